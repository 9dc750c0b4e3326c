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
xloadvco IBVCO IBVCO VDD VDD sg13_lv_pmos w=2u l=4u

.option method=gear reltol=1e-4
.tran 1n 10u 0 5n

.control
save i(vprobe)
run

* last time outside 10% of the final current
let current = i(vprobe)
let final = current[length(current) - 1]
let outside = abs(current - final) gt 0.1 * abs(final)
let start = (vecmax(time * outside) - 100n) * 1e6

* A core that never starts has no final current to settle to. We print the run's length then,
* so the row fails on its value instead of on a missing figure.
if final < 100n
  let start = 10
end
echo "start_us = $&start"
let current_ua = final * 1e6
echo "current_ua = $&current_ua"
.endc
.end
