import subprocess
from pathlib import Path

import pytest

from ganfll import spice


def context(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    return spice.Context(header, netlist, tmp_path / "run", 1.2, 27.0)


def fake_ngspice(monkeypatch, returncode, stdout):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_a_stop_for_non_convergence_is_named_whatever_the_exit_status(tmp_path, monkeypatch):
    ctx = context(tmp_path)
    fake_ngspice(monkeypatch, 1, "doAnalyses: TRAN:  Timestep too small; time = 4.5e-06\n")
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        ctx.run("p", ".tran 1n 1u\n")


def test_another_failure_gives_the_exit_status(tmp_path, monkeypatch):
    ctx = context(tmp_path)
    fake_ngspice(monkeypatch, 1, "Error on line 3\n")
    with pytest.raises(spice.SimulationError, match="exited 1"):
        ctx.run("p", ".tran 1n 1u\n")


def test_values_of_a_clean_run_are_returned(tmp_path, monkeypatch):
    ctx = context(tmp_path)
    fake_ngspice(monkeypatch, 0, "gain = 2.5\n")
    assert ctx.run("p", ".tran 1n 1u\n", expect=["gain"])["gain"] == 2.5
    fake_ngspice(monkeypatch, 0, "other = 1\n")
    with pytest.raises(spice.SimulationError, match="no value for gain"):
        ctx.run("p", ".tran 1n 1u\n", expect=["gain"])


def test_a_paused_run_that_stops_names_the_stop_before_the_abort():
    # the output of a paused loop run at the fast corner's -40 C point, as ngspice printed it
    output = (Path(__file__).parent / "cases" / "session_timestep_stop.txt").read_text()
    assert spice.session_problem(output) == "Timestep too small"
    assert spice.session_problem(output.replace("Timestep too small", "Timestep fine")) == "simulation(s) aborted"
    assert spice.session_problem("ngspice 36 -> run\nNo. of Data Rows : 8245\n") is None
