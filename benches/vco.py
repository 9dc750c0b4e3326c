#!/usr/bin/env python3
"""VCO bench: where the loop locks, Kvco, top frequency, start level and range ratio, at 1.08 and 1.32 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, measure, spice, vco  # noqa: E402

SUPPLIES = (1.08, 1.32)
VCTRL_LOW = 0.3
VCTRL_HEADROOM = 0.35


def main():
    ctx = spice.Context.from_args(__doc__)
    low, high, top, start, ratio, gain = {}, {}, {}, {}, {}, {}
    for vdd in SUPPLIES:
        label = f"{vdd:.2f}".replace(".", "v")

        # the loop locks where the VCO runs at 10 MHz
        vctrl, kvco = vco.lock_point(ctx, vdd, label)
        low[label] = (vctrl - VCTRL_LOW) * 1e3
        high[label] = (vdd - VCTRL_HEADROOM - vctrl) * 1e3
        gain[label] = kvco * 1e-6
        print(f"vctrl_{label}_v = {vctrl:.4f}")
        print(f"kvco_{label}_mhz_per_v = {gain[label]:.3f}")

        # VCTRL at the supply
        top[label] = vco.frequency_hz(ctx, vdd, vdd, f"top_{label}")[0] * 1e-6
        print(f"f_top_{label}_mhz = {top[label]:.3f}")

        # start level, VCTRL tied to the replica
        freq, level = vco.frequency_hz(ctx, 0.0, vdd, f"start_{label}", start_level=True)
        start[label] = measure.error_pct(freq, vco.TARGET_HZ)
        print(f"vstart_{label}_v = {level:.4f}")
        print(f"start_error_{label}_pct = {start[label]:.2f}")

        # slow range at the fast range's lock level
        slow, _ = vco.frequency_hz(ctx, vctrl, vdd, f"slow_{label}", range_bit=1, scale=4.0)
        ratio[label] = vco.TARGET_HZ / slow
        print(f"range_ratio_{label} = {ratio[label]:.4f}")

    print(f"vctrl_low_margin_mv = {blocks.lowest(low)[1]:.2f}")
    print(f"vctrl_high_margin_mv = {blocks.lowest(high)[1]:.2f}")
    print(f"kvco_min_mhz_per_v = {blocks.lowest(gain)[1]:.3f}")
    print(f"kvco_max_mhz_per_v = {-blocks.lowest({key: -value for key, value in gain.items()})[1]:.3f}")
    print(f"f_top_mhz = {-blocks.lowest({key: -value for key, value in top.items()})[1]:.3f}")
    print(f"start_error_pct = {blocks.largest_magnitude(start)[1]:.2f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
