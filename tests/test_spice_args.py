import pytest

from ganfll import spice


def test_corner_reaches_the_context(monkeypatch):
    seen = []
    monkeypatch.setattr(spice.Context, "from_env", classmethod(lambda cls, corner=None: seen.append(corner)))
    spice.Context.from_args("bench", ["--corner", "fast"])
    spice.Context.from_args("bench", [])
    assert seen == ["fast", None]


@pytest.mark.parametrize("argv", [["--corner", "nokit"], ["--corners", "fast"], ["fast"]])
def test_other_arguments_fail(argv):
    with pytest.raises(SystemExit):
        spice.Context.from_args("bench", argv)
