#!/usr/bin/env python3
"""Jitter bench: rms period jitter estimated from .noise of the integrator, the front end's sampled
nodes and the VCO's V-to-I. An estimate, since ngspice has no periodic noise analysis; the ring's own
switching devices are not in it."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from ganfll import jitter, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 100e-9
T_INT = PERIOD / 2
C_INT = 1.25e-12  # the integrator's 28.9 um square cmim

INTEGRATOR = """
.option itl1=500 rshunt=1e12
xdut VDD 0 INP INN VDD 0 0 VDD 0 VDD IBINT VSTART VCTRL ganfll_integrator
xbias VDD 0 VDD IBINT IBVCO ganfll_bias
xvcoload IBVCO IBVCO VDD VDD sg13_lv_pmos w=2u l=4u
vsupply VDD 0 {vdd}
vtap INP 0 {vdd/4}
vinput INN INP 0 ac 1
vstart VSTART 0 0.5
* a resistive load keeps the output at mid-range, so the Gm noise shows at VCTRL
vmid VMID 0 {(0.3 + vdd - 0.35)/2}
rload VCTRL VMID 100k
.control
noise v(VCTRL) vinput dec 20 1k 1g
setplot noise1
wrdata integrator_noise.txt inoise_spectrum
.endc
"""

SAMPLED = """
.option rshunt=1e12 itl1=500
xfe VDD 0 VDD VDD VDD 0 VDD 0 0 VDD FT11 0 0 0 0 0 0 0 0 0 0 0 TC3 0 0 0 SC0 STAP ganfll_frontend
xint VDD 0 STAP SC0 0 VDD 0 VDD 0 VDD IBINT VSTART VCTRL ganfll_integrator
xbias VDD 0 VDD IBINT IBVCO ganfll_bias
xvcoload IBVCO IBVCO VDD VDD sg13_lv_pmos w=2u l=4u
vsupply VDD 0 {vdd} ac 1
vft FT11 0 {vdd}
vtc TC3 0 {vdd}
vstart VSTART 0 0.5
.control
noise v(SC0,STAP) vsupply dec 20 1k 100g
setplot noise1
wrdata sampled_noise.txt onoise_spectrum
.endc
"""

# the kit's poly resistors must make thermal noise, or every figure here reads low
RC_CHECK = """
xr top 0 0 rppd w=1u l=139.439u b=0
xc top 0 cap_cmim w=36.5u l=36.5u
vdrive drive 0 0 ac 1
rdrive drive top 1e12
.control
noise v(top) vdrive dec 20 1k 100g
setplot noise1
wrdata rc_noise.txt onoise_spectrum
.endc
"""

# the VCO on the bias block, with VCTRL from the deck
VCO_ON_BIAS = """
.option itl1=500 rshunt=1e12
xvco VDD 0 VCTRL IBVCO 0 VDD CKO VSTART ganfll_vco
xbias VDD 0 VDD IBINT IBVCO ganfll_bias
xintload IBINT IBINT VDD VDD sg13_lv_pmos w=2u l=2u
vsupply VDD 0 {vdd}
"""

# the start level, with VCTRL tied to it
VCO_LEVEL = VCO_ON_BIAS + """
vtie VCTRL VSTART 0
.control
op
let level = v(vstart)
echo "vstart_v = $&level"
.endc
"""

# VCTRL from a quiet source at the start level, near where the loop locks at every corner
VCO_NOISE = VCO_ON_BIAS + """
vctrl VCTRL 0 LEVEL ac 1
.control
noise v(xvco.nb) vctrl dec 20 1k 1g
setplot noise1
wrdata vco_noise.txt inoise_spectrum
.endc
"""

VCO_TRAN = """
xvco VDD 0 VCTRL IBVCO 0 VDD CKO VSTART ganfll_vco
xbias VDD 0 VDD IBINT IBVCO ganfll_bias
xintload IBINT IBINT VDD VDD sg13_lv_pmos w=2u l=2u
vsupply VDD 0 pwl(0 0 50n {vdd})
vctrl source VSTART LEVEL
rctrl source VCTRL 10k
xload CKO VDD 0 cko_load
.subckt cko_load in vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
.options method=gear reltol=1e-4
.csparam half={vdd/2}
.tran 0.2n 3u uic
.control
save v(cko)
run
meas tran ta when v(cko)=$&half rise=3 td=0.6u
meas tran tb when v(cko)=$&half rise=11 td=0.6u
let f = 8 / (tb - ta)
echo "f_hz = $&f"
.endc
"""


def spectrum(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise measure.MeasurementError(f"{path}: not a noise spectrum")
    # wrdata writes the amplitude density in V/sqrt(Hz)
    return data[:, 0], data[:, 1] ** 2


def main():
    ctx = spice.Context.from_args(__doc__)

    ctx.run("rc_noise", RC_CHECK)
    freq, density = spectrum(ctx.workdir / "rc_noise.txt")
    rc_ratio = jitter.integrate(freq, density) / (jitter.BOLTZMANN * (ctx.temp + 273.15) / 2.0e-12)
    print(f"rc_noise_over_kt_c = {rc_ratio:.3f}")
    if not 0.8 < rc_ratio < 1.25:
        raise measure.MeasurementError(f"a 36 kohm rppd into 2 pF gave {rc_ratio:.2f} kT/C of noise")

    gain_body = (ROOT / "benches" / "integrator_gain.sp").read_text().split("\n", 1)[1].rsplit(".end", 1)[0]
    gm = ctx.run("integrator_gain", gain_body, expect=["gm_us"])["gm_us"] * 1e-6

    ctx.run("integrator_noise", INTEGRATOR)
    freq, density = spectrum(ctx.workdir / "integrator_noise.txt")
    integrator_v2 = jitter.integrate(freq, density, jitter.integrate_and_dump(T_INT))

    ctx.run("sampled_noise", SAMPLED)
    freq, density = spectrum(ctx.workdir / "sampled_noise.txt")
    # the Gm integrates while the inputs are still connected, so both see the same window
    sampled_v2 = jitter.integrate(freq, density, jitter.integrate_and_dump(T_INT))

    level = ctx.run("vco_level", VCO_LEVEL, expect=["vstart_v"])["vstart_v"]
    ctx.run("vco_noise", VCO_NOISE.replace("LEVEL", f"{level:.5f}"))
    freq, density = spectrum(ctx.workdir / "vco_noise.txt")
    vco_v2 = jitter.integrate(freq, density, jitter.integrate_and_dump(PERIOD))

    levels = (-0.02, 0.02)
    freqs = [ctx.run(f"vco_{name}", VCO_TRAN.replace("LEVEL", str(level)), expect=["f_hz"])["f_hz"]
             for name, level in zip(("below", "above"), levels)]
    kvco = (freqs[1] - freqs[0]) / (levels[1] - levels[0])

    # loop gain from the measured Gm and Kvco, on the exponential's slope at the tap
    slope = -ctx.vdd / 4 * math.log(4) / PERIOD
    loop_gain = gm * T_INT / C_INT * abs(slope) * PERIOD ** 2 * kvco
    sigma_v = math.sqrt(integrator_v2 + sampled_v2)
    loop_ppm = jitter.loop_period_ppm(sigma_v, loop_gain, slope, PERIOD)
    vco_ppm = jitter.vco_period_ppm(vco_v2, kvco, 1 / PERIOD)

    print(f"integrator_uv = {math.sqrt(integrator_v2) * 1e6:.2f}")
    print(f"sampled_uv = {math.sqrt(sampled_v2) * 1e6:.2f}")
    print(f"vco_uv = {math.sqrt(vco_v2) * 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"loop_gain = {loop_gain:.3f}")
    print(f"loop_ppm = {loop_ppm:.2f}")
    print(f"vco_ppm = {vco_ppm:.2f}")
    print(f"period_ppm = {math.hypot(loop_ppm, vco_ppm):.2f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
