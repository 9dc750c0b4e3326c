ganfll lock from an enable step with no initial condition
* The codes are mid-scale and the typical TC code: lock is judged against the loop's own final frequency.
.param ft=2048 tc=8 range_bit=0 t_enable=0.5u
.include $ROOT/benches/ganfll_pins.spice
.tran 0.5n 12u uic
.control
save v(en) v(clk) v(xdut.ldis) v(xdut.lint) v(xdut.vctrl) v(xdut.vstart)
run
wrdata lock.txt v(en) v(clk) v(xdut.ldis) v(xdut.lint) v(xdut.vctrl) v(xdut.vstart)
.endc
.end
