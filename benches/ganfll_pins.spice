* ganfll driven from its pins as on the microcontroller: codes from registers behind 1 kohm
* The deck sets .param ft, tc, range_bit and t_enable before including this file.
.include $ROOT/ip/ganfll.spice

* supply ramped up through the grid, with on-chip decoupling; runs start from all nodes at 0 (uic)
vsupply supply 0 pwl(0 0 0.1u {vdd})
rsupply supply VDD 0.5
xdecap VDD 0 cap_cmim w=80u l=80u

* enable and range
venable enable_drive 0 pwl(0 0 {t_enable} 0 {t_enable+0.1n} {vdd})
renable enable_drive EN 1k
vrange range_drive 0 pwl(0 {vdd*range_bit})
rrange range_drive RANGE 1k

* trim codes, one source a bit; every pin source is a pwl, so that a run can step it with the supply
vft11 ft11_drive 0 pwl(0 {vdd*(floor(ft/2048)-2*floor(ft/4096))})
rft11 ft11_drive FT11 1k
vft10 ft10_drive 0 pwl(0 {vdd*(floor(ft/1024)-2*floor(ft/2048))})
rft10 ft10_drive FT10 1k
vft9 ft9_drive 0 pwl(0 {vdd*(floor(ft/512)-2*floor(ft/1024))})
rft9 ft9_drive FT9 1k
vft8 ft8_drive 0 pwl(0 {vdd*(floor(ft/256)-2*floor(ft/512))})
rft8 ft8_drive FT8 1k
vft7 ft7_drive 0 pwl(0 {vdd*(floor(ft/128)-2*floor(ft/256))})
rft7 ft7_drive FT7 1k
vft6 ft6_drive 0 pwl(0 {vdd*(floor(ft/64)-2*floor(ft/128))})
rft6 ft6_drive FT6 1k
vft5 ft5_drive 0 pwl(0 {vdd*(floor(ft/32)-2*floor(ft/64))})
rft5 ft5_drive FT5 1k
vft4 ft4_drive 0 pwl(0 {vdd*(floor(ft/16)-2*floor(ft/32))})
rft4 ft4_drive FT4 1k
vft3 ft3_drive 0 pwl(0 {vdd*(floor(ft/8)-2*floor(ft/16))})
rft3 ft3_drive FT3 1k
vft2 ft2_drive 0 pwl(0 {vdd*(floor(ft/4)-2*floor(ft/8))})
rft2 ft2_drive FT2 1k
vft1 ft1_drive 0 pwl(0 {vdd*(floor(ft/2)-2*floor(ft/4))})
rft1 ft1_drive FT1 1k
vft0 ft0_drive 0 pwl(0 {vdd*(floor(ft/1)-2*floor(ft/2))})
rft0 ft0_drive FT0 1k
vtc3 tc3_drive 0 pwl(0 {vdd*(floor(tc/8)-2*floor(tc/16))})
rtc3 tc3_drive TC3 1k
vtc2 tc2_drive 0 pwl(0 {vdd*(floor(tc/4)-2*floor(tc/8))})
rtc2 tc2_drive TC2 1k
vtc1 tc1_drive 0 pwl(0 {vdd*(floor(tc/2)-2*floor(tc/4))})
rtc1 tc1_drive TC1 1k
vtc0 tc0_drive 0 pwl(0 {vdd*(floor(tc/1)-2*floor(tc/2))})
rtc0 tc0_drive TC0 1k

xdut VDD 0 EN RANGE TC3 TC2 TC1 TC0 FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 FT0 CLK RDY ganfll

* loads: 100 fF on CLK, a flop input on RDY
xclkload CLK 0 cap_cmim w=8.1u l=8.1u
xrdyload RDY 0 cparasitic c=5f
