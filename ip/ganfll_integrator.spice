* ganfll_integrator: PMOS-input folded-cascode Gm onto C_INT, with output gating and start clamp
.subckt ganfll_integrator VDD VSS INP INN INT INTB CLAMP CLAMPB RNG RNGB IBIAS VSTART VCTRL

* bias input, about 1 uA out of IBIAS
xref IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=4u

* tail, one unit always on and three more in the fast range
* The unit is 0.53 um rather than 0.6 um so that Gm in the slow range is close to a quarter.
xtail1 TAIL IBIAS VDD VDD sg13_lv_pmos w=0.53u l=4u
xtail3 TAIL PFAST VDD VDD sg13_lv_pmos w=1.8u l=4u ng=3
xrngon PFAST RNG IBIAS VDD sg13_lv_pmos w=0.3u l=0.13u
xrngoff PFAST RNGB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* input pair
* Large and in weak inversion for offset and gm per current. Bulk on its own source keeps the
* tail in saturation at 1.08 V and -40 C with the inputs at VDD/4.
xinp F1 INP TAIL TAIL sg13_lv_pmos w=20u l=1.5u ng=4
xinn F2 INN TAIL TAIL sg13_lv_pmos w=20u l=1.5u ng=4

* folded sinks
* Long and narrow so their gm, and with it their share of the offset, stays about 0.7 of the pair's.
xsink1 F1 NBIAS VSS VSS sg13_lv_nmos w=3u l=10u
xsink2 F2 NBIAS VSS VSS sg13_lv_nmos w=3u l=10u

* cascodes
xncas1 X1 NG1 F1 VSS sg13_lv_nmos w=2u l=1u
xncas2 OUT NG2 F2 VSS sg13_lv_nmos w=2u l=1u
xpcas1 X1 PCAS T1 VDD sg13_lv_pmos w=2u l=1u
xpcas2 OUT PCAS T2 VDD sg13_lv_pmos w=2u l=1u

* cascode boost
* The lv NMOS loses about 20% of its current per 0.4 V even at L = 10 um, which limits a plain
* cascode to about 50 dB. A one-transistor boost on each side regulates F1 and F2 and gives 70 dB.
* Its Vgs also sets F1 and F2, which is the low limit of VCTRL.
* L = 4 um rather than 2 um gives the boost more gain at 125 C and a lower Vgs at -40 C.
* At 0.6 um the fast corner put F1 and F2 at 0.17 V, where the sinks were barely saturated, and the
* output conductance of 3.9 nS gave 0.13 mV of systematic offset at the lock level. 0.3 um lifts
* them to 0.21 V there and halves the conductance. The slow corner keeps 70.1 dB in the slow range.
xboost1 NG1 F1 VSS VSS sg13_lv_nmos w=0.3u l=4u
xboost2 NG2 F2 VSS VSS sg13_lv_nmos w=0.3u l=4u
xbload1 NG1 IBIAS VDD VDD sg13_lv_pmos w=0.5u l=8u
xbload2 NG2 IBIAS VDD VDD sg13_lv_pmos w=0.5u l=8u
* Without them each boost loop crossed unity near the pole of its folding node, with 37 to 41
* degrees of phase margin. 25 fF on the boost output gives 63 degrees or more, and the boost
* still crosses unity at three times the integrator's 2 MHz.
xcng1 NG1 VSS cap_cmim w=4.1u l=4.1u
xcng2 NG2 VSS cap_cmim w=4.1u l=4.1u

* top mirror
xtop1 T1 X1 VDD VDD sg13_lv_pmos w=2u l=4u
xtop2 T2 X1 VDD VDD sg13_lv_pmos w=2u l=4u

* bias legs, the sink leg scaled down in the slow range so the branches keep their output resistance
xlegn1 NBIAS IBIAS VDD VDD sg13_lv_pmos w=0.13u l=4u
xlegn2 NBIAS PFAST VDD VDD sg13_lv_pmos w=0.37u l=4u
xdion NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.8u l=10u
xlegp PCAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u
xdiop PCAS PCAS VDD VDD sg13_lv_pmos w=0.3u l=8u

* output gating, minimum switches to keep the charge on OUT small
* Each switch leaves part of its channel charge on OUT at turn-off, and OUT then hands it to
* DUMMY rather than C_INT, so the gating left a net charge on C_INT every update. The NMOS dummy
* is a little wider than the NMOS switch to return it. Its width sets the loop's offset against
* the front-end table (benches/integrator_gating.py, about 0.007 mV per 0.01 um at the inputs).
xintn OUT INT VCTRL VSS sg13_lv_nmos w=0.15u l=0.13u
xintp OUT INTB VCTRL VDD sg13_lv_pmos w=0.15u l=0.13u
xdumn OUT INTB DUMMY VSS sg13_lv_nmos w=0.18u l=0.13u
xdump OUT INT DUMMY VDD sg13_lv_pmos w=0.15u l=0.13u

* dummy follower
* A single stage sat 13 to 29 mV above VCTRL, because its mirror's output sat at VCTRL and its
* diode at VDD - Vsg, and OUT jumped by that much at each INT edge. Here the mirror drives a
* PMOS stage into a diode load, which keeps its two drains within 0.1 V of each other, and DUMMY
* stays 2 to 4 mV below VCTRL.
* The diode holds the follower's gain near 35 dB. Its first pole falls under 10 kHz in the slow
* range at the slow corner and -40 C, where the bias is lowest, so the stability bench starts at 100 Hz.
xfol1 X VCTRL FS VSS sg13_lv_nmos w=2u l=1u
xfol2 FD DUMMY FS VSS sg13_lv_nmos w=2u l=1u
xfolm1 FD FD VDD VDD sg13_lv_pmos w=1u l=2u
xfolm2 X FD VDD VDD sg13_lv_pmos w=1u l=2u
xfolt FS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u
xfolo DUMMY X VDD VDD sg13_lv_pmos w=4u l=2u
xfolk DUMMY DUMMY VSS VSS sg13_lv_nmos w=0.3u l=4u
xfolc DUMMY X cap_cmim w=6u l=6u

* integrating capacitor, 1.25 pF for a loop gain of about 0.9 per update
xcint VCTRL VSS cap_cmim w=28.9u l=28.9u

* start clamp
* The PMOS is narrow because its drain leaks into VCTRL at 125 C, about 0.1 nA per um of width with
* its gate at VDD, which is charge that the loop must cancel every update. The NMOS, which does
* not leak, is wider. At the slow corner C_INT then comes within 9 mV of VSTART in 0.9 us.
xclampn VCTRL CLAMP VSTART VSS sg13_lv_nmos w=2u l=0.13u
xclampp VCTRL CLAMPB VSTART VDD sg13_lv_pmos w=0.3u l=0.13u

* wire load on VCTRL, estimated
xwire VCTRL VSS cparasitic c=10f

.ends ganfll_integrator
