ganfll drivers, discharge gate edges and delays
xdut VDD VSS VDD LRST LDIS LSMP LINT LCLAMP LRNG CKI
+ ENA RSTB DIS DISB SMP SMPB INT INTB CLAMP CLAMPB RNG RNGB CLK CKL ganfll_drivers
vsupply VDD 0 {vdd}
vground VSS 0 0

* discharge input through a bridge-like source
vdis LDISSOURCE 0 pulse(0 {vdd} 5n 0.1n 0.1n 20n 60n)
rdis LDISSOURCE LDIS 100

* other inputs held
vrst LRST 0 0
vsmp LSMP 0 0
vint LINT 0 0
vclamp LCLAMP 0 0
vrng LRNG 0 0
vcki CKI 0 0

* discharge T-switch and dummy, as in the front end, with C0 near the tap voltage
vc0 C0HOLD 0 0.3
rc0 C0HOLD R0B 1k
xmdis1 R0B DIS DMID VSS sg13_lv_nmos w=13u l=0.13u ng=4
xmdis2 DMID DIS VSS VSS sg13_lv_nmos w=13u l=0.13u ng=4
xmdismid DMID DIS VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmdisdum R0B DISB R0B VSS sg13_lv_nmos w=6.5u l=0.13u ng=2

* estimated loads, about 30 fF on each switch gate line and 100 fF on the clock pin
xcena ENA VSS cap_cmim w=4.3u l=4.3u
xcrstb RSTB VSS cap_cmim w=4.3u l=4.3u
xcsmp SMP VSS cap_cmim w=4.3u l=4.3u
xcsmpb SMPB VSS cap_cmim w=4.3u l=4.3u
xcint INT VSS cap_cmim w=4.3u l=4.3u
xcintb INTB VSS cap_cmim w=4.3u l=4.3u
xcclamp CLAMP VSS cap_cmim w=4.3u l=4.3u
xcclampb CLAMPB VSS cap_cmim w=4.3u l=4.3u
xcrng RNG VSS cap_cmim w=4.3u l=4.3u
xcrngb RNGB VSS cap_cmim w=4.3u l=4.3u
xcclk CLK VSS cap_cmim w=8u l=8u
xckln CKLOAD CKL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcklp CKLOAD CKL VDD VDD sg13_lv_pmos w=1u l=0.13u

.option method=gear reltol=1e-4
.tran 1p 40n 0 5p
.save v(VDD) v(LDIS) v(DIS) v(DISB)

.control
run
let supply = v(vdd)[0]
let vlow = 0.1 * supply
let vmid = 0.5 * supply
let vhigh = 0.9 * supply
meas tran tdisr trig v(dis) val=$&vlow rise=1 targ v(dis) val=$&vhigh rise=1
meas tran tdisf trig v(dis) val=$&vhigh fall=1 targ v(dis) val=$&vlow fall=1
meas tran tdisbr trig v(disb) val=$&vlow rise=1 targ v(disb) val=$&vhigh rise=1
meas tran tdisbf trig v(disb) val=$&vhigh fall=1 targ v(disb) val=$&vlow fall=1
meas tran tplh trig v(ldis) val=$&vmid rise=1 targ v(dis) val=$&vmid rise=1
meas tran tphl trig v(ldis) val=$&vmid fall=1 targ v(dis) val=$&vmid fall=1
meas tran tskewon trig v(dis) val=$&vmid rise=1 targ v(disb) val=$&vmid fall=1
meas tran tskewoff trig v(dis) val=$&vmid fall=1 targ v(disb) val=$&vmid rise=1

* skew is the larger of the two edges, with its sign (positive: DISB crosses later)
let skew = tskewon
if abs(tskewoff) > abs(tskewon)
  let skew = tskewoff
end
let dis_rise_ps = tdisr * 1e12
let dis_fall_ps = tdisf * 1e12
let disb_rise_ps = tdisbr * 1e12
let disb_fall_ps = tdisbf * 1e12
let dis_skew_ps = skew * 1e12
let dis_tplh_ps = tplh * 1e12
let dis_tphl_ps = tphl * 1e12
echo "dis_rise_ps = $&dis_rise_ps"
echo "dis_fall_ps = $&dis_fall_ps"
echo "disb_rise_ps = $&disb_rise_ps"
echo "disb_fall_ps = $&disb_fall_ps"
echo "dis_skew_ps = $&dis_skew_ps"
echo "dis_tplh_ps = $&dis_tplh_ps"
echo "dis_tphl_ps = $&dis_tphl_ps"
.endc
.end
