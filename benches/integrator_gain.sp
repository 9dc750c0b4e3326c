ganfll integrator transconductance, DC gain and systematic offset, both ranges
* benches/integrator.py sets vctrl to the level at which the loop locks
.param range_bit=0 vctrl={(0.3 + vdd - 0.35)/2}
xdut VDD VSS INP INN INT INTB CLAMP CLAMPB RNG RNGB IBINT VSTART VCTRL ganfll_integrator
xbias VDD VSS VDD IBINT IBVCO ganfll_bias
xvcoload IBVCO IBVCO VDD VDD sg13_lv_pmos w=2u l=4u
vsupply VDD 0 {vdd}
vground VSS 0 0

* inputs at the tap level
vtap INP 0 {vdd/4}
vinput INN INP 0

* phases: output gated onto VCTRL, clamp open
vint INT 0 {vdd}
vintb INTB 0 0
vclamp CLAMP 0 0
vclampb CLAMPB 0 {vdd}
vstart VSTART 0 0.5
vrange RNG 0 {range_bit*vdd}
vrangeb RNGB 0 {vdd - range_bit*vdd}

vmid VMID 0 {vctrl}
vhold VCTRL VMID 0

.option method=gear reltol=1e-4 rshunt=1e12 noopiter gminsteps=0

.control
save i(vhold)

* current into C_INT against the input, then against the output voltage
* The output steps are 5 mV, because near the low end of VCTRL the gain changes by several dB
* over 25 mV.
dc vinput -1m 1m 0.5m
let gm = -deriv(i(vhold))
let fastgm = gm[2] * 1e6
echo "gm_us = $&fastgm"
let offset = -i(vhold)[2] / gm[2] * 1e3
echo "offset_mv = $&offset"
dc vhold -10m 10m 5m
let gout = -deriv(i(vhold))
let gain_db = 20 * log10(dc1.gm[2] / abs(gout[2]))
echo "dc_gain_db = $&gain_db"

* slow range
alterparam range_bit=1
reset
dc vinput -1m 1m 0.5m
let gm = -deriv(i(vhold))
let slowgm = gm[2] * 1e6
echo "gm_slow_us = $&slowgm"
let offset_slow = -i(vhold)[2] / gm[2] * 1e3
echo "offset_slow_mv = $&offset_slow"
dc vhold -10m 10m 5m
let gout = -deriv(i(vhold))
let gain_slow_db = 20 * log10(dc3.gm[2] / abs(gout[2]))
echo "dc_gain_slow_db = $&gain_slow_db"
.endc
.end
