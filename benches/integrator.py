#!/usr/bin/env python3
"""Integrator bench: Gm, DC gain and offset where the loop locks, at 1.08 and 1.32 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, measure, spice, vco  # noqa: E402

SUPPLIES = (1.08, 1.32)
VCTRL_LOW = 0.3
VCTRL_HEADROOM = 0.35

# figures of integrator_gain.sp, printed for each supply
FIGURES = {
    "gm_us": "gm_{}_us",
    "offset_mv": "offset_{}_mv",
    "dc_gain_db": "dc_gain_{}_db",
    "gm_slow_us": "gm_slow_{}_us",
    "offset_slow_mv": "offset_slow_{}_mv",
    "dc_gain_slow_db": "dc_gain_slow_{}_db",
}


def main():
    ctx = spice.Context.from_args(__doc__)
    gains, low_margins, high_margins = {}, {}, {}
    for vdd in SUPPLIES:
        label = f"{vdd:.2f}".replace(".", "v")

        # the loop locks where the VCO runs at 10 MHz
        vctrl, kvco = vco.lock_point(ctx, vdd, label)
        print(f"vctrl_{label}_v = {vctrl:.4f}")
        print(f"kvco_{label}_mhz_per_v = {kvco * 1e-6:.3f}")
        low_margins[label] = (vctrl - VCTRL_LOW) * 1e3
        high_margins[label] = (vdd - VCTRL_HEADROOM - vctrl) * 1e3

        body = blocks.deck_body("integrator_gain.sp", {"vctrl": f"{vctrl:.5f}"})
        try:
            values = ctx.run(f"integrator_{label}", body, expect=list(FIGURES), vdd=vdd)
        except spice.SimulationError:
            # Source stepping alone missed the operating point at the slow corner and 1.32 V
            # (VCTRL 0.642 V), where gmin stepping first finds it.
            values = ctx.run(f"integrator_{label}_gmin", body.replace(" gminsteps=0", ""),
                             expect=list(FIGURES), vdd=vdd)
        for key, name in FIGURES.items():
            print(f"{name.format(label)} = {values[key]:.4f}")
        gains[f"fast_{label}"] = values["dc_gain_db"]
        gains[f"slow_{label}"] = values["dc_gain_slow_db"]
        print(f"gm_ratio_{label} = {values['gm_slow_us'] / values['gm_us']:.4f}")

    print(f"dc_gain_db = {blocks.lowest(gains)[1]:.3f}")
    print(f"vctrl_low_margin_mv = {blocks.lowest(low_margins)[1]:.2f}")
    print(f"vctrl_high_margin_mv = {blocks.lowest(high_margins)[1]:.2f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"integrator: {error}", file=sys.stderr)
        sys.exit(1)
