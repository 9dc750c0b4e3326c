* ganfll_bias: two constant-gm references with start-up, about 1 uA at each output
.subckt ganfll_bias VDD VSS ENA IBINT IBVCO

* enable inverter
xinvp ENB ENA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xinvn ENB ENA VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* core NMOS, weak inversion so that the current is n*Ut*ln(4)/R
xm1 NB NB VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xm2a D2 NB SRC VSS sg13_lv_nmos w=10u l=2u ng=2
xm2b D2 NB SRC VSS sg13_lv_nmos w=10u l=2u ng=2
xm2c D2 NB SRC VSS sg13_lv_nmos w=10u l=2u ng=2
xm2d D2 NB SRC VSS sg13_lv_nmos w=10u l=2u ng=2
* The lv NMOS has a low output resistance even at L = 2 um (about 20% current change over 0.4 V),
* so M2 and the outputs are cascoded to sit at the same drain voltage as M1.
xc2 PC NC D2 VSS sg13_lv_nmos w=2u l=0.5u

* core PMOS mirror
xm3 PC PC VDD VDD sg13_lv_pmos w=2u l=4u
xm4 NB PC VDD VDD sg13_lv_pmos w=2u l=4u

* core resistor
* All of it is rsil, whose +3100 ppm/K cancels most of the PTAT rise, so the current stays within
* -15% and +26% of typical over the corners. Plain rppd would give +60% at the fast corner, and a
* quarter of rppd in the mix gave +33%.
xr1 SRC R1 VSS rsil w=0.5u l=928u b=0
xr2 R1 R2 VSS rsil w=0.5u l=650u b=0
xr3 R2 R3 VSS rsil w=0.5u l=650u b=0
xr4 R3 R4 VSS rsil w=0.5u l=650u b=0
xr5 R4 VSS VSS rsil w=0.5u l=650u b=0

* cascode bias, a quarter-size copy of M1 under a cascode replica
* NC sits one cascode Vgs above a copy of NB, so the mirror drains track NB.
xm5 NC PC VDD VDD sg13_lv_pmos w=0.5u l=4u
xc5 NC NC D5 VSS sg13_lv_nmos w=0.5u l=0.5u
xm6 D5 D5 VSS VSS sg13_lv_nmos w=2.5u l=2u

* integrator's core, the same loop with rppd
* The integrator's Gm goes as its current over n*Ut. rsil holds the main core's current nearly flat
* over temperature, which left Gm times the VCO's relative gain 2.1 times higher at -40 C than at
* 125 C in block runs. From rppd,
* whose TC is small, the current is close to PTAT, so Gm follows 1/R and not 1/T.
xm1i NBI NBI VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xm2ia D2I NBI SRCI VSS sg13_lv_nmos w=10u l=2u ng=2
xm2ib D2I NBI SRCI VSS sg13_lv_nmos w=10u l=2u ng=2
xm2ic D2I NBI SRCI VSS sg13_lv_nmos w=10u l=2u ng=2
xm2id D2I NBI SRCI VSS sg13_lv_nmos w=10u l=2u ng=2
xc2i PCI NC D2I VSS sg13_lv_nmos w=2u l=0.5u
xm3i PCI PCI VDD VDD sg13_lv_pmos w=2u l=4u
xm4i NBI PCI VDD VDD sg13_lv_pmos w=2u l=4u
xr1i SRCI VSS VSS rppd w=0.5u l=93.5u b=0

* outputs
xmoi DI NBI VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xcoi IBINT NC DI VSS sg13_lv_nmos w=2u l=0.5u
xmov DV NB VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xcov IBVCO NC DV VSS sg13_lv_nmos w=2u l=0.5u

* power down
xpoff PC ENA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnoff NB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xncoff NC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpoffi PCI ENA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnoffi NBI ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* start-up
* KICK is pulled up weakly once enabled and pulled down by a copy of M1 once the core runs.
* While it is high, xkick draws current through M3 into the M1 diode. About 0.15 uA stays in xpu.
xpu KICK ENB VDD VDD sg13_lv_pmos w=0.15u l=40u
xsense KICK NB VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xkoff KICK ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkick PC KICK NB VSS sg13_lv_nmos w=0.5u l=0.5u
xpui KICKI ENB VDD VDD sg13_lv_pmos w=0.15u l=40u
xsensei KICKI NBI VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xkoffi KICKI ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkicki PCI KICKI NBI VSS sg13_lv_nmos w=0.5u l=0.5u

.ends ganfll_bias
