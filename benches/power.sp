ganfll supply power, locked, fast range
.param ft=2048 tc=8 range_bit=0 t_enable=0.5u
.include $ROOT/benches/ganfll_pins.spice
.csparam half={vdd/2} supply={vdd}
.tran 1n 6.7u 0 1n uic
.control
save v(xdut.ldis) i(vsupply)
run
* four whole updates once locked; the locked current repeats every update
meas tran update_start when v(xdut.ldis)=$&half rise=1 td=4.5u
meas tran update_end when v(xdut.ldis)=$&half rise=5 td=4.5u
meas tran supply_current avg i(vsupply) from=update_start to=update_end
let power_uw = -supply_current * supply * 1e6
echo "supply_uw = $&power_uw"
.endc
.end
