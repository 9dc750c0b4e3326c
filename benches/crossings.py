#!/usr/bin/env python3
"""The block benches once at the crossings of the specification's ranges, outside CI (make crossings)."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ganfll_bias", "ganfll_frontend", "ganfll_integrator", "ganfll_vco", "ganfll_drivers"]

# name: process, passives, temperature, supplies of the bias deck
CROSSINGS = {
    "ss_wcs_cold": ("ss", "wcs", -40.0, (1.08, 1.32)),
    "ff_bcs_hot": ("ff", "bcs", 125.0, (1.08, 1.32)),
    "ff_wcs_hot": ("ff", "wcs", 125.0, (1.32,)),
    "ss_bcs_cold": ("ss", "bcs", -40.0, (1.08,)),
}

# The command benches sweep 1.08 and 1.32 V themselves.
BENCHES = {
    "stability": ["pm_follower_deg", "pm_boost1_deg", "pm_boost2_deg"],
    "integrator": ["dc_gain_db", "vctrl_1v08_v", "vctrl_1v32_v", "offset_1v08_mv", "offset_1v32_mv"],
    "vco": ["vctrl_low_margin_mv", "vctrl_high_margin_mv", "kvco_min_mhz_per_v", "kvco_max_mhz_per_v",
            "f_top_mhz", "start_error_pct"],
    "droop": ["droop_held_mv", "droop_before_mv"],
}


def command(name, header, netlist, workdir, vdd, temp):
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(workdir),
               SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER=name)
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    (workdir / "bench.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise spice.SimulationError(f"{name}: {proc.stderr.strip()}")
    return spice.parse_values(proc.stdout)


def main():
    base = ROOT / "build" / "crossings"
    failed = 0
    for crossing, (process, passive, temp, supplies) in CROSSINGS.items():
        for vdd in supplies:
            label = f"{crossing}_{vdd:.2f}".replace(".", "v")
            workdir = base / label / "bias"
            workdir.mkdir(parents=True, exist_ok=True)
            header = workdir / "header.spice"
            header.write_text(spice.point_header(label, process, passive, vdd, temp))
            netlist = workdir / "cells.spice"
            netlist.write_text("".join(f".include {ROOT / 'ip' / cell}.spice\n" for cell in CELLS))
            ctx = spice.Context(header, netlist, workdir, vdd, temp, label)
            try:
                values = ctx.run("bias", blocks.deck_body("bias.sp"), expect=["start_us", "current_ua", "int_current_ua"])
                print(f"{label} bias: start_us = {values['start_us']:.3f}, current_ua = {values['current_ua']:.4f}, "
                      f"int_current_ua = {values['int_current_ua']:.4f}")
            except spice.SimulationError as error:
                print(f"{label} bias: failed, {error}")
                failed += 1

        vdd = supplies[0]
        for name, figures in BENCHES.items():
            workdir = base / crossing / name
            workdir.mkdir(parents=True, exist_ok=True)
            header = workdir / "header.spice"
            header.write_text(spice.point_header(crossing, process, passive, vdd, temp))
            netlist = workdir / "cells.spice"
            netlist.write_text("".join(f".include {ROOT / 'ip' / cell}.spice\n" for cell in CELLS))
            try:
                values = command(name, header, netlist, workdir, vdd, temp)
                shown = ", ".join(f"{key} = {values[key]:.4g}" for key in figures)
                print(f"{crossing} {name}: {shown}, cpu_s = {values['cpu_s']:.1f}")
            except (spice.SimulationError, KeyError) as error:
                print(f"{crossing} {name}: failed, {error}")
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
