#!/usr/bin/env python3
"""Logic bench: the phase generator's testbench at two duty cycles and its reset test, in Icarus."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ganfll_phasegen.sv"
TESTBENCH = ROOT / "tb" / "ganfll_phasegen_tb.sv"
RESET_TEST = ROOT / "tb" / "ganfll_phasegen_reset_tb.sv"

# one run on each side of 50%, the upper one at the VCO's highest duty cycle
DUTY_PCT = (48, 53)
TIMEOUT_S = 120

TESTBENCH_NAMES = ("duty_pct", "phase_checks", "overlap_checks", "edge_checks", "pulse_checks",
                   "clamp_releases", "ready_rises", "ready_falls", "range_applies", "failures")
RESET_NAMES = ("reset_checks", "unknown_outputs")

FIRST_WORD = re.compile(r"\w+")
COUNT = re.compile(r"(\w+) = (\d+)")


class BenchError(Exception):
    pass


def parse(text, names, nonzero):
    """Each name exactly once as "name = N" with N a whole number, and the counts in nonzero above zero."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        word = FIRST_WORD.match(line)
        if not word or word.group() not in names:
            continue
        match = COUNT.fullmatch(line)
        if not match:
            raise BenchError(f"garbled line: {line!r}")
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = int(value)

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"missing line: {', '.join(missing)}")
    for name in nonzero:
        if values[name] == 0:
            raise BenchError(f"{name} = 0, so the checks did not run")
    return values


def parse_testbench(text):
    return parse(text, TESTBENCH_NAMES, ("phase_checks", "edge_checks", "pulse_checks"))


def parse_reset(text):
    return parse(text, RESET_NAMES, ("reset_checks",))


def run(command, workdir, log_name):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (workdir / log_name).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{log}")
    return result.stdout


def compile_bench(source, image, workdir):
    run(["iverilog", "-g2012", "-o", image, str(source), str(RTL)], workdir, f"{image}.log")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in (RTL, TESTBENCH, RESET_TEST):
        if not source.is_file():
            raise BenchError(f"{source} not found")

    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ganfll_logic_"))
    workdir.mkdir(parents=True, exist_ok=True)

    compile_bench(TESTBENCH, "testbench.vvp", workdir)
    compile_bench(RESET_TEST, "reset.vvp", workdir)

    runs = {}
    for duty in DUTY_PCT:
        text = run(["vvp", "-n", "testbench.vvp", f"+duty={duty}"], workdir, f"testbench_duty{duty}.log")
        runs[duty] = parse_testbench(text)
        if runs[duty]["duty_pct"] != duty:
            raise BenchError(f"the run at {duty}% reports a duty of {runs[duty]['duty_pct']}%")
    reset = parse_reset(run(["vvp", "-n", "reset.vvp"], workdir, "reset.log"))

    for duty in DUTY_PCT:
        print(f"failures_duty{duty} = {runs[duty]['failures']}")
    print(f"failures = {sum(values['failures'] for values in runs.values())}")
    for name in ("phase_checks", "edge_checks", "pulse_checks"):
        print(f"{name} = {sum(values[name] for values in runs.values())}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
