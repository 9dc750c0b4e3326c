import subprocess

import pytest

from ganfll import spice

# one bridged input, the logic and one bridged output into a load
DECK = """vin in 0 pulse(0 1.2 0 0.1n 0.1n 5n 10n)
ain [in in in] [d0 d1 d2] logic_in
alogic [d0 d1 d2] [q0 q1 q2 q3 q4 q5 q6] logic
aout [q0] [out] logic_out
rload out 0 1k
.model logic_in adc_bridge(in_low=0.6 in_high=0.6)
.model logic d_cosim simulation="{library}"
.model logic_out dac_bridge(out_low=0 out_high=1.2)
"""
BATCH = """.control
tran 0.1n 50n
meas tran out_end find v(out) at=40n
.endc
"""
MESSAGE = "d_cosim failed to load simulation binary"


@pytest.fixture
def ctx(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    return spice.Context(header, netlist, tmp_path / "run", 1.2, 27.0)


def test_a_missing_logic_library_fails_the_run(ctx, tmp_path):
    body = DECK.format(library=tmp_path / "nokit" / "missing.so") + BATCH
    with pytest.raises(spice.SimulationError, match=MESSAGE):
        ctx.run("cosim", body, expect=["out_end"])
    assert MESSAGE in (ctx.workdir / "cosim.log").read_text()


def test_the_same_deck_passes_with_the_built_library(ctx):
    library = spice.ROOT / "build" / "cosim" / "ganfll_phasegen.so"
    assert library.is_file(), "run make cosim first"
    assert "out_end" in ctx.run("cosim", DECK.format(library=library) + BATCH, expect=["out_end"])


def test_a_missing_logic_library_fails_a_paused_run(ctx, tmp_path):
    body = DECK.format(library=tmp_path / "nokit" / "missing.so") + ".tran 0.1n 50n\n"
    session = spice.Session(ctx, "cosim_session", body)
    try:
        session.send("save out")
        with pytest.raises(spice.SimulationError, match=MESSAGE):
            session.send("run")
    finally:
        session.close()


def test_the_message_fails_a_run_that_exits_0(ctx, monkeypatch):
    log = f"\nInstance: alogic   Message: {MESSAGE} /x/missing.so.\n\nout_end = 0\n"
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout=log, stderr=""))
    with pytest.raises(spice.SimulationError, match=MESSAGE):
        ctx.run("cosim", ".tran 1n 1u\n", expect=["out_end"])
    assert spice.first_marker(log, spice.LOAD_FAILURES) == MESSAGE
    assert spice.first_marker("out_end = 0\n", spice.LOAD_FAILURES) is None
