import re

import pytest

from ganfll import spice


def fake_kit(root):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    (folder / "osdi").mkdir()
    for name in spice.OSDI:
        (folder / "osdi" / name).write_text("")
    return folder


def test_a_missing_kit_fails_before_ngspice_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    missing = str(tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models")
    with pytest.raises(spice.SimulationError, match=re.escape(missing)):
        spice.corner_header("typ")

    def run(*args, **kwargs):
        raise AssertionError("ngspice ran without a kit")

    monkeypatch.setattr(spice.subprocess, "run", run)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    ctx = spice.Context(header, netlist, tmp_path / "run", 1.2, 27.0)
    with pytest.raises(spice.SimulationError, match=re.escape(missing)):
        ctx.run("p", ".tran 1n 1u\n")


def test_the_header_follows_pdk_root(tmp_path, monkeypatch):
    models = fake_kit(tmp_path / "kit") / "models"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    libraries = [line for line in spice.corner_header("slow").splitlines() if line.startswith(".lib")]
    assert len(libraries) == 6
    assert all(line.split()[1].startswith(f"{models}/corner") for line in libraries)


def test_the_start_up_file_follows_pdk_root(tmp_path, monkeypatch):
    osdi = fake_kit(tmp_path / "kit") / "osdi"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(spice, "USERINIT", tmp_path / "spiceinit")
    assert spice.userinit_folder() == tmp_path / "spiceinit"
    lines = (tmp_path / "spiceinit" / ".spiceinit").read_text().splitlines()
    assert [line for line in lines if line.startswith("osdi")] == [f"osdi {osdi / name}" for name in spice.OSDI]
    assert {"set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"} <= set(lines)
