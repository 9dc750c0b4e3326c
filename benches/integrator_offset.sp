ganfll integrator input-referred offset at the tap level
xdut VDD VSS INP INN INT INTB CLAMP CLAMPB RNG RNGB IBINT VSTART VCTRL ganfll_integrator
xbias VDD VSS VDD IBINT IBVCO ganfll_bias
xvcoload IBVCO IBVCO VDD VDD sg13_lv_pmos w=2u l=4u
vsupply VDD 0 {vdd}
vground VSS 0 0

* INP at the tap level, INN swept around it
vtap INP 0 {vdd/4}
vinput INN INP 0

* fast range, output gated onto VCTRL, clamp open
vint INT 0 {vdd}
vintb INTB 0 0
vclamp CLAMP 0 0
vclampb CLAMPB 0 {vdd}
vstart VSTART 0 0.5
vrange RNG 0 0
vrangeb RNGB 0 {vdd}

* VCTRL held at the middle of its range
vmid VMID 0 {(0.3 + vdd - 0.35)/2}
vhold VCTRL VMID 0

.option method=gear reltol=1e-4

.control
save i(vhold)
dc vinput -20m 20m 0.01m

* The current falls monotonically as INN rises, so the points with current still flowing into
* C_INT count the steps up to the zero crossing. This needs no measure that could fail.
let charging = i(vhold) gt 0
let steps = mean(charging) * length(charging)
let crossing = -20m + (steps - 0.5) * 0.01m
let offset = -crossing * 1e3
echo "offset_mv = $&offset"
.endc
.end
