#!/usr/bin/env python3
"""Stability bench: phase margin of the integrator's dummy follower and its two cascode boosts."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, measure, spice, stability, vco  # noqa: E402

SUPPLIES = (1.08, 1.32)

# loop, the device whose gate is cut, and the node that drove it
LOOPS = {
    "follower": ("xfol2", "DUMMY"),
    "boost1": ("xboost1", "F1"),
    "boost2": ("xboost2", "F2"),
}

# output gated onto C_INT (h6), or onto the dummy follower (every other phase)
GATING = {"int": (1, 0), "dummy": (0, 1)}
SWEEP = "ac dec 10 100 10g"
MAX_SHIFT_MV = 1.0
HOLD = "100k"


def deck(netlist_text, loop, vctrl):
    """The integrator on its own bias, cut at one loop's gate with Tian's probe in the cut.

    VCTRL is held through 1 ohm while the input offset is found, and through 100 kohm during the ac
    runs, where C_INT shorts it above 1.3 MHz, well below the loops' unity-gain frequencies of 7 MHz
    and more.
    A larger resistor lets the operating point settle on a second solution, with the output
    cascode in triode, which lies on the resistor's line too.
    The VCO's ring is left out, because its balance point makes the operating point slow to find,
    and VSTART is held at VCTRL, so the open clamp passes nothing.
    """
    device, node = LOOPS[loop]
    return [
        stability.broken_subckt(netlist_text, "ganfll_integrator", device, node, "ganfll_integrator_cut"),
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "xbias VDD VSS VDD IBINT IBVCO ganfll_bias",
        "xint VDD VSS INP INN INT INTB CLAMP CLAMPB RNG RNGB IBINT VSTART VCTRL LOOPIN LOOPOUT "
        "ganfll_integrator_cut",
        "",
        "* the VCO's V-to-I device and its degeneration on VCTRL, its bias diode on IBVCO",
        "xvcoin VDD VCTRL SV VSS sg13_lv_nmos w=0.5u l=8u",
        "xvcors SV VSS VSS rppd w=0.5u l=450u b=0",
        "xvcoload IBVCO IBVCO VDD VDD sg13_lv_pmos w=2u l=4u",
        f"vstart VSTART 0 {vctrl:.5f}",
        "",
        "* the tap's Thevenin resistance and the sampling switch",
        "vtap TAPSOURCE 0 {vdd/4}",
        "vinput C0SOURCE TAPSOURCE 0",
        "rtap TAPSOURCE INP 45k",
        "rc0 C0SOURCE INN 10k",
        "",
        "vint INT 0 {vdd}",
        "vintb INTB 0 0",
        "vclamp CLAMP 0 0",
        "vclampb CLAMPB 0 {vdd}",
        "vrange RNG 0 0",
        "vrangeb RNGB 0 {vdd}",
        f"vhold HOLD 0 {vctrl:.5f}",
        "rhold HOLD VCTRL 1",
        "vprobe LOOPIN LOOPOUT dc 0 ac 1",
        "iprobe 0 LOOPOUT dc 0 ac 0",
        "",
        # Newton and gmin stepping fail on the integrator at the slow corner, and ngspice falls
        # back to a transient operating point. Source stepping finds it once every node has 1 pA/V
        # to ground, far below the integrator's own output conductance.
        ".option method=gear reltol=1e-4 rshunt=1e12 noopiter gminsteps=0",
        ".control",
    ]


def setting(vdd, range_bit, state, offset, hold, injection):
    """The sources of one analysis, after a reset.

    ngspice's source stepping fails at the slow corner when it starts from an earlier solution, so
    every analysis starts from a reset, which also drops the earlier alter commands.
    """
    int_level, intb_level = GATING[state]
    return ["reset",
            f"alter vrange dc = {vdd * range_bit}", f"alter vrangeb dc = {vdd * (1 - range_bit)}",
            f"alter vint dc = {vdd * int_level}", f"alter vintb dc = {vdd * intb_level}",
            f"alter vinput dc = {offset}", f"alter rhold = {hold}",
            f"alter vprobe acmag = {1 if injection == 'voltage' else 0}",
            f"alter iprobe acmag = {1 if injection == 'current' else 0}"]


def control(vdd, vctrl, name):
    """Offset, then both injections in each range and gating state; one file for each case."""
    lines, plots, files = [], 0, []
    for range_bit in (0, 1):
        # input offset with the output gated onto VCTRL, so that no current flows into C_INT
        lines += setting(vdd, range_bit, "int", 0, 1, None)
        lines += ["dc vinput -5m 5m 0.05m", "meas dc offset when i(vhold)=0", f'set offset{range_bit} = "$&offset"']
        offset = f"$offset{range_bit}"
        for state in GATING:
            case = f"range{range_bit}_{state}"
            # VCTRL must stay where it is held
            lines += setting(vdd, range_bit, state, offset, HOLD, None)
            lines += ["op", f"let shift = (v(VCTRL) - {vctrl:.5f}) * 1e3", f'echo "shift_{case}_mv = $&shift"']
            lines += setting(vdd, range_bit, state, offset, HOLD, "voltage")
            lines += [SWEEP, "let outr = real(v(LOOPOUT))", "let outi = imag(v(LOOPOUT))",
                      "let inr = real(v(LOOPIN))", "let ini = imag(v(LOOPIN))"]
            lines += setting(vdd, range_bit, state, offset, HOLD, "current")
            lines += [SWEEP, "let probr = real(i(vprobe))", "let probi = imag(i(vprobe))"]
            plots += 2
            voltage = f"ac{plots - 1}"
            files.append((f"{name}_{case}.txt", range_bit, state))
            lines.append(f"wrdata {files[-1][0]} {voltage}.outr {voltage}.outi {voltage}.inr {voltage}.ini "
                         "probr probi")
    return lines + [".endc"], files


def main():
    ctx = spice.Context.from_args(__doc__)
    netlist_text = spice.expand(ctx.netlist.read_text())
    margins = {loop: {} for loop in LOOPS}
    for vdd in SUPPLIES:
        label = f"{vdd:.2f}".replace(".", "v")
        vctrl, _ = vco.lock_point(ctx, vdd, label, gain=False)
        print(f"vctrl_{label}_v = {vctrl:.4f}")
        for loop in LOOPS:
            run_name = f"stability_{loop}_{label}"
            lines, files = control(vdd, vctrl, run_name)
            values = ctx.run(run_name, "\n".join(deck(netlist_text, loop, vctrl) + lines) + "\n", vdd=vdd)
            shifts = {key: value for key, value in values.items() if key.startswith("shift_")}
            if len(shifts) != len(files):
                raise measure.MeasurementError(f"{run_name}: {len(shifts)} VCTRL checks printed, not {len(files)}")
            key, shift = blocks.largest_magnitude(shifts)
            if abs(shift) > MAX_SHIFT_MV:
                raise measure.MeasurementError(f"{run_name}: VCTRL moved {shift:.2f} mV from its hold level in {key}")
            margins[loop].update(measured(ctx, loop, label, files))
    for loop in LOOPS:
        print(f"pm_{loop}_deg = {blocks.lowest(margins[loop])[1]:.2f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


def measured(ctx, loop, label, files):
    """Phase margin of each case, printed with its unity-gain frequency."""
    margins = {}
    for name, range_bit, state in files:
        freq, v_out, v_in, i_probe = stability.read_probe(ctx.workdir / name)
        gain = stability.tian_loop_gain(v_out, v_in, i_probe)
        case = f"{label}_{'slow' if range_bit else 'fast'}_{state}"
        try:
            margin, unity = stability.phase_margin(freq, gain)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{loop}, {case}: {error}") from error
        print(f"pm_{loop}_{case}_deg = {margin:.2f}")
        print(f"unity_{loop}_{case}_mhz = {unity * 1e-6:.3f}")
        margins[case] = margin
    return margins


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
