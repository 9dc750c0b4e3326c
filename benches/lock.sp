ganfll lock from an enable step with no initial condition, then a small trim step
* The codes are mid-scale and the typical TC code: lock is judged against the loop's own final frequency.
* Once locked, FT4 is set in the gap after an integration, 16 fine steps (about 0.5%), so the next
* reset charges the new bank in full, and the loop gain comes from the small-signal settling that follows.
.param ft=2048 tc=8 range_bit=0 t_enable=0.5u
.include $ROOT/benches/ganfll_pins.spice
.csparam supply={vdd}
.options method=gear reltol=1e-4 xtrtol=7 rshunt=1e12
.tran 1n 10u 0 1n uic
.control
save v(en) v(clk) v(xdut.ldis) v(xdut.lint) v(xdut.vctrl) v(xdut.vstart) v(ft4)
* stop at the start of an integration after 7 us, then 65 ns later in the gap h7 that follows it
stop when time > 7u when v(xdut.lint) > 0.5
run
delete all
let gap = time[length(time) - 1] + 65n
stop when time > $&gap
resume
delete all
* the pin sources are pwl: FT4 rises 1 ns after the stop, with a 0.1 ns edge behind its 1 kohm
let ft4_from = time[length(time) - 1] + 1n
let ft4_to = ft4_from + 0.1n
alter @vft4[pwl] = [ 0 0 $&ft4_from 0 $&ft4_to $&supply ]
resume
wrdata lock.txt v(en) v(clk) v(xdut.ldis) v(xdut.lint) v(xdut.vctrl) v(xdut.vstart) v(ft4)
.endc
.end
