#!/usr/bin/env python3
"""Datasheet plots from a lock run's waveform (benches/lock.sp writes lock.txt)."""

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


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", type=Path)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="ganfll lock from EN, schematic, typical corner")
    parser.add_argument("--output", type=Path, default=Path(__file__).parent / "lock.png")
    args = parser.parse_args()
    lock_plot(args.waveform, args.vdd, args.title, args.output)
