ganfll VCO frequency, gain, start level and duty cycle
xdut VDD VSS VCTRL IBVCO RNG RNGB CKO VSTART ganfll_vco
xbias VDD VSS VDD IBINT IBVCO ganfll_bias
xdrv VDD VSS VDD VSS VSS VSS VSS VDD RNG CKO
+ ENA RSTB DIS DISB SMP SMPB INT INTB CLAMP CLAMPB RNGOUT RNGBOUT CLK CKL ganfll_drivers
* A short supply ramp gives the ring nodes unequal starts, so the ring never sits at its balance point.
vsupply VDD 0 pwl(0 0 50n {vdd})
vground VSS 0 0

* the integrator's bias diode
xloadint IBINT IBINT VDD VDD sg13_lv_pmos w=2u l=4u

* control voltage through 10 kohm, from the source or from VSTART
vcontrol VSOURCE 0 0.5
rcontrol VSOURCE VCTRL 10k
rtie VSTART VCTRL 1e12

* range select, altered for the slow range run
vrange RNG 0 0
vrangeb RNGB 0 {vdd}

.option method=gear reltol=1e-4
.save v(VDD) v(CKO) v(VSTART)

.control
* start level, control tied to VSTART
alter rcontrol = 1e12
alter rtie = 10k
tran 1n 1.5u 0 10n
let mid = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran vst find v(vstart) at=1.4u
meas tran sa when v(cko)=$&mid rise=3
meas tran sb when v(cko)=$&mid rise=8
meas tran sc when v(cko)=$&mid fall=8
set vstart_v = "$&vst"
let f = 5 / (sb - sa) / 1e6
set f_start_mhz = "$&f"
let d = 100 * (sc - sb) * 5 / (sb - sa)
set duty_pct = "$&d"
set midv = "$&mid"

* fixed control voltages
alter rcontrol = 10k
alter rtie = 1e12
alter vcontrol dc = 0.3
tran 1n 1.5u 0 10n
meas tran la when v(cko)=$midv rise=2
meas tran lb when v(cko)=$midv rise=6
let f = 4 / (lb - la) / 1e6
set f_0p3_mhz = "$&f"

alter vcontrol dc = 0.5
tran 1n 1.5u 0 10n
meas tran ma when v(cko)=$midv rise=3
meas tran mb when v(cko)=$midv rise=8
let f = 5 / (mb - ma) / 1e6
set f_0p5_mhz = "$&f"

alter vcontrol dc = 0.7
tran 1n 1.5u 0 10n
meas tran ha when v(cko)=$midv rise=3
meas tran hb when v(cko)=$midv rise=8
let f = 5 / (hb - ha) / 1e6
set f_0p7_mhz = "$&f"

* gain over 100 mV centred on the start level
let vbelow = $vstart_v - 0.05
alter vcontrol dc = $&vbelow
tran 1n 1.5u 0 10n
meas tran ba when v(cko)=$midv rise=3
meas tran bb when v(cko)=$midv rise=8
let f = 5 / (bb - ba) / 1e6
set f_below = "$&f"

let vabove = $vstart_v + 0.05
alter vcontrol dc = $&vabove
tran 1n 1.5u 0 10n
meas tran aa when v(cko)=$midv rise=3
meas tran ab when v(cko)=$midv rise=8
let f = 5 / (ab - aa) / 1e6
let k = (f - $f_below) / 0.1
set kvco_mhz_per_v = "$&k"

* slow range at the start level
alter rcontrol = 1e12
alter rtie = 10k
let high = 2 * $midv
alter vrange dc = $&high
alter vrangeb dc = 0
tran 4n 4u 0 20n
meas tran wa when v(cko)=$midv rise=2
meas tran wb when v(cko)=$midv rise=6
let f = 4 / (wb - wa) / 1e6
set f_slow_mhz = "$&f"

echo "vstart_v = $vstart_v"
echo "f_start_mhz = $f_start_mhz"
echo "duty_pct = $duty_pct"
echo "f_0p3_mhz = $f_0p3_mhz"
echo "f_0p5_mhz = $f_0p5_mhz"
echo "f_0p7_mhz = $f_0p7_mhz"
echo "kvco_mhz_per_v = $kvco_mhz_per_v"
echo "f_slow_mhz = $f_slow_mhz"
.endc
.end
