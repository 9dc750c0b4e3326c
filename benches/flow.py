#!/usr/bin/env python3
"""Flow bench: the phase generator through the stock OpenROAD flow, with its route, slack and power."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("ihp-sg13g2") / "ganfll_phasegen" / "base"
JUDGED_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"

# The flow times and reports the logic at the VCO's highest frequency. Its
# power report takes OpenSTA's default activity (0.1 transitions per clock
# period on the data inputs, carried through the logic, and the clock at its
# full rate), and we scale the dynamic part to the 10 MHz range.
FLOW_MHZ = 25.0
TARGET_MHZ = 10.0


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


def route_violations(metrics_text):
    """Detailed route's DRC count from the route step's metrics (JSON)."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"route metrics: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"route metrics: {key} is {value!r}, not a count")
    return value


def corner_slack(report_text):
    """{corner: (setup_ns, hold_ns)} from the table that flow/corner_slack.tcl writes."""
    lines = [line.split() for line in report_text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise ReportError("corner slack: no header line")
    table = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise ReportError(f"corner slack: bad line {' '.join(fields)!r}")
        corner, setup, hold = fields
        values = (number(setup, f"{corner} setup slack"), number(hold, f"{corner} hold slack"))
        # OpenSTA gives a slack of 1e30 s where no path is constrained
        if max(abs(value) for value in values) > 1e6:
            raise ReportError(f"corner slack: no constrained path at {corner}")
        table[corner] = values
    return table


def worst_slack(table, corners=JUDGED_CORNERS):
    """Worst setup and hold slack over the given corners."""
    missing = [corner for corner in corners if corner not in table]
    if missing:
        raise ReportError(f"corner slack: no row for {', '.join(missing)}")
    setup = min(table[corner][0] for corner in corners)
    hold = min(table[corner][1] for corner in corners)
    return setup, hold


def corner_power(finish_text, corner=POWER_CORNER):
    """Total row of report_power at one corner of the final report: internal, switching, leakage, total in W."""
    lines = finish_text.splitlines()
    try:
        start = lines.index(f"Corner: {corner}")
    except ValueError:
        raise ReportError(f"final report: no power at corner {corner}") from None
    for line in lines[start + 1:]:
        if line.startswith("Corner:"):
            break
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise ReportError(f"final report: short power line {line!r}")
            return tuple(number(text, f"{corner} power") for text in fields[1:5])
    raise ReportError(f"final report: no total power at corner {corner}")


def power_uw(internal, switching, leakage, mhz=TARGET_MHZ):
    return ((internal + switching) * mhz / FLOW_MHZ + leakage) * 1e6


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def run_flow(work):
    log = work / "flow.log"
    with log.open("w") as output:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise ReportError("flow failed (exit {}), end of {}:\n{}".format(result.returncode, log, "\n".join(tail)))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    logs, reports, results = (work / folder / DESIGN for folder in ("logs", "reports", "results"))
    if not (results / "6_final.gds").is_file():
        raise ReportError(f"no final layout in {results}")
    violations = route_violations(read(logs / "5_2_route.json"))
    setup, hold = worst_slack(corner_slack(read(reports / "6_corner_slack.rpt")))
    internal, switching, leakage, _ = corner_power(read(reports / "6_finish.rpt"))

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"logic_power_uw_10mhz = {power_uw(internal, switching, leakage):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
