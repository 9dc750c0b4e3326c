ganfll bias start-up from an enable step
xdut VDD VSS ENA IBINT IBVCO ganfll_bias
vsupply VDD 0 {vdd}
vground VSS 0 0

* enable through a driver impedance
venable ENSOURCE 0 pulse(0 {vdd} 100n 0.1n 0.1n 20u 40u)
renable ENSOURCE ENA 1k

* IBIAS diodes of the integrator and the VCO
vprobe LOADINT IBINT 0
xloadint LOADINT LOADINT VDD VDD sg13_lv_pmos w=2u l=4u
vprobev LOADVCO IBVCO 0
xloadvco LOADVCO LOADVCO VDD VDD sg13_lv_pmos w=2u l=4u

.option method=gear reltol=1e-4
.tran 1n 10u 0 5n

.control
save i(vprobe) i(vprobev)
run

* last time outside 10% of the final current, the later of the two cores
let start = 0
let integrator = i(vprobe)
let reference = i(vprobev)
let final_int = integrator[length(integrator) - 1]
let final_ref = reference[length(reference) - 1]
let outside = (abs(integrator - final_int) gt 0.1 * abs(final_int)) + (abs(reference - final_ref) gt 0.1 * abs(final_ref))
let start = (vecmax(time * (outside gt 0)) - 100n) * 1e6

* A core that never starts has no final current to settle to. We print the run's length then,
* so the row fails on its value instead of on a missing figure.
if final_int < 100n
  let start = 10
end
if final_ref < 100n
  let start = 10
end
echo "start_us = $&start"

* the VCO's reference, which sets its floor, current limit and start level
let current_ua = final_ref * 1e6
echo "current_ua = $&current_ua"

* the integrator's, close to PTAT
let int_current_ua = final_int * 1e6
echo "int_current_ua = $&int_current_ua"
.endc
.end
