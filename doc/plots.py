#!/usr/bin/env python3
"""Datasheet plots: the lock transient from benches/lock.sp's waveform, and the temperature curve from
benches/temperature_curve.py's CSV."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import measure  # noqa: E402


def lock_plot(waveform, vdd, title, output):
    time, (enable, _, discharge, _, vctrl, vstart) = measure.load_wrdata(waveform, 6)
    start = measure.rising_edges(time, enable, vdd / 2)[0]
    update_end, update_freq = measure.update_frequencies(measure.rising_edges(time, discharge, vdd / 2))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot((update_end - start) * 1e6, update_freq / 1e6, marker=".", linewidth=1)
    top.axhline(10.0, color="grey", linewidth=0.5)
    top.set_ylabel("frequency per update (MHz)")
    top.set_title(title, fontsize=9)
    top.grid(True, linewidth=0.3)
    bottom.plot((time - start) * 1e6, vctrl, linewidth=1, label="VCTRL")
    bottom.plot((time - start) * 1e6, vstart, linewidth=1, linestyle="--", label="VSTART")
    bottom.set_xlabel("time from EN (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def temperature_plot(table, output):
    """Frequency error against temperature, a line for each corner; failed points are marked on the axis."""
    lines = [line for line in table.read_text().splitlines() if line and not line.startswith("#")]
    header, rows = lines[0].split(","), [line.split(",", 6) for line in lines[1:]]
    column = {name: index for index, name in enumerate(header)}
    source = [line[2:] for line in table.read_text().splitlines() if line.startswith("#")][:2]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in dict.fromkeys(row[column["corner"]] for row in rows):
        mine = [row for row in rows if row[column["corner"]] == corner]
        done = [row for row in mine if row[column["error_pct"]]]
        failed = [row for row in mine if not row[column["error_pct"]]]
        label = f"{corner} (TC {mine[0][column['tc']]}, FT {mine[0][column['code']]})"
        line, = axes.plot([float(row[column["temp_c"]]) for row in done],
                          [float(row[column["error_pct"]]) for row in done], marker=".", linewidth=1, label=label)
        if failed:
            axes.plot([float(row[column["temp_c"]]) for row in failed], [0.0] * len(failed), "x",
                      color=line.get_color(), label=f"{corner}: run failed")
    for bound in (-0.8, 0.8):
        axes.axhline(bound, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency error (%)")
    axes.set_title("\n".join(source), fontsize=7)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock", "temperature"])
    parser.add_argument("input", type=Path, help="lock.txt of benches/lock.sp, or the temperature CSV")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="ganfll lock from EN, schematic, typical corner")
    parser.add_argument("--output", type=Path)
    args = parser.parse_args()
    if args.kind == "lock":
        lock_plot(args.input, args.vdd, args.title, args.output or Path(__file__).parent / "lock.png")
    else:
        temperature_plot(args.input, args.output or Path(__file__).parent / "temperature_curve.png")
