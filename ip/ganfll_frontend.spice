* ganfll switched RC front end
* The cap sizes are set on the extracted layout (build/layout/ganfll_frontend.gds), whose wiring and
* plate capacitance the schematic does not carry, so the schematic alone locks about 14% short.
.subckt ganfll_frontend VDD VSS ENA RSTB DIS DISB SMP SMPB RNG RNGB
+ FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 FT0 TC3 TC2 TC1 TC0 SC0 STAP

* reset
* L = 0.3 um leaks five times less than minimum length at ff and 125 C, for the same on-resistance
xmrst c0 RSTB VDD VDD sg13_lv_pmos w=3u l=0.3u  $ 0.01% within half a period in both ranges at ss, -40 C, 1.08 V

* R0 and the discharge T-switch
* R0 is drawn as four series segments, so each carries its own contact resistance
xr0u1 c0 r0n1 VSS rppd w=1u l=34.655u b=0  $ 36 kohm with the switch
xr0u2 r0n1 r0n2 VSS rppd w=1u l=34.655u b=0
xr0u3 r0n2 r0n3 VSS rppd w=1u l=34.655u b=0
xr0u4 r0n3 r0b VSS rppd w=1u l=34.655u b=0
xmdis1 r0b DIS dmid VSS sg13_lv_nmos w=13u l=0.13u ng=4  $ with xmdis2 about 108 ohm, 0.3% of R0
xmdis2 dmid DIS VSS VSS sg13_lv_nmos w=13u l=0.13u ng=4
xmdismid dmid DIS VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ holds the midpoint high while off, so xmdis1 sees Vgs < 0
* The dummy is a quarter of xmdis1, not half, because the midpoint takes most of xmdis1's channel
* charge at turn-off. This width gave the smallest supply term of the lock period of those tried.
xmdisdum r0b DISB r0b VSS sg13_lv_nmos w=3u l=0.13u

* fixed part of C0
* Each fast-range cap is two halves, drawn on either side of its middle copy so that a linear
* gradient moves the fast part and the copies alike. A half keeps the whole's area and perimeter charge.
xcfixa c0 VSS cap_cmim w=19.29u l=19.29u  $ 2.3 pF on c0 at 0x800 with the extracted wiring
xcfixb c0 VSS cap_cmim w=19.29u l=19.29u

* coarse bank, FT[11:6]
* The bottom plate of an off bit floats. It is tied to C0 through pre during reset, so it carries
* no charge and follows C0 without going below ground, and the T-switch keeps it from leaking.
xmpre c0 RSTB pre VDD sg13_lv_pmos w=0.3u l=0.13u
* In the slow range at 0xFC0 and above no off plate joins pre. xcpre then keeps pre's own
* capacitance on c0, as the floating plates do at every other code.
xcpre c0 pre cap_cmim w=14.1u l=14.1u
* The bits are binary on the extracted layout, where a small bit's plate wiring is a larger share.
xcc0a c0 cb0 cap_cmim w=2.36u l=2.36u  $ 0.82 ns LSB, 0.82% of the period
xcc0b c0 cb0 cap_cmim w=2.36u l=2.36u
xmc0 cb0 FT6 cm0 VSS sg13_lv_nmos w=0.16u l=0.13u
xmcg0 cm0 FT6 VSS VSS sg13_lv_nmos w=0.16u l=0.13u
xmcp0 cm0 FT6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr0 pre FT6 cb0 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc1a c0 cb1 cap_cmim w=3.310u l=3.310u
xcc1b c0 cb1 cap_cmim w=3.310u l=3.310u
xmc1 cb1 FT7 cm1 VSS sg13_lv_nmos w=0.31u l=0.13u
xmcg1 cm1 FT7 VSS VSS sg13_lv_nmos w=0.31u l=0.13u
xmcp1 cm1 FT7 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr1 pre FT7 cb1 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc2a c0 cb2 cap_cmim w=4.685u l=4.685u
xcc2b c0 cb2 cap_cmim w=4.685u l=4.685u
xmc2 cb2 FT8 cm2 VSS sg13_lv_nmos w=0.62u l=0.13u
xmcg2 cm2 FT8 VSS VSS sg13_lv_nmos w=0.62u l=0.13u
xmcp2 cm2 FT8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr2 pre FT8 cb2 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc3a c0 cb3 cap_cmim w=6.615u l=6.615u
xcc3b c0 cb3 cap_cmim w=6.615u l=6.615u
xmc3 cb3 FT9 cm3 VSS sg13_lv_nmos w=1.25u l=0.13u
xmcg3 cm3 FT9 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
xmcp3 cm3 FT9 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr3 pre FT9 cb3 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc4a c0 cb4 cap_cmim w=9.380u l=9.380u
xcc4b c0 cb4 cap_cmim w=9.380u l=9.380u
xmc4 cb4 FT10 cm4 VSS sg13_lv_nmos w=2.50u l=0.13u
xmcg4 cm4 FT10 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
xmcp4 cm4 FT10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr4 pre FT10 cb4 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc5a c0 cb5 cap_cmim w=13.285u l=13.285u
xcc5b c0 cb5 cap_cmim w=13.285u l=13.285u
xmc5 cb5 FT11 cm5 VSS sg13_lv_nmos w=5u l=0.13u  $ 280 ohm with xmcg5, 0.15 ns with cc5
xmcg5 cm5 FT11 VSS VSS sg13_lv_nmos w=5u l=0.13u
xmcp5 cm5 FT11 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr5 pre FT11 cb5 VDD sg13_lv_pmos w=0.15u l=0.13u

* fine bank behind cser, FT[5:0]
* The fine caps are switched at their top plates by PMOS, because f swings between VDD and about
* 0.6 V and a floating bottom plate would follow it below ground.
xcsera c0 f cap_cmim w=4.005u l=4.005u  $ fine span 1.03 coarse steps
xcserb c0 f cap_cmim w=4.005u l=4.005u
* cfine is smaller than designed by the wiring on f, which shrinks the span as much as cfine does
xcfine f VSS cap_cmim w=4.300u l=4.300u  $ largest fine step 0.08% at 0x000
xmfrst f RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.3u
xmfin0 ftb0 FT0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmfip0 ftb0 FT0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmfin1 ftb1 FT1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmfip1 ftb1 FT1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmfin2 ftb2 FT2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmfip2 ftb2 FT2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmfin3 ftb3 FT3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmfip3 ftb3 FT3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmfin4 ftb4 FT4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmfip4 ftb4 FT4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmfin5 ftb5 FT5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmfip5 ftb5 FT5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xcf0 fc0 VSS cap_cmim w=1.145u l=1.145u
xmf0 f ftb0 fc0 VDD sg13_lv_pmos w=0.15u l=0.13u
xcf1 fc1 VSS cap_cmim w=1.635u l=1.635u
xmf1 f ftb1 fc1 VDD sg13_lv_pmos w=0.15u l=0.13u
xcf2 fc2 VSS cap_cmim w=2.33u l=2.33u
xmf2 f ftb2 fc2 VDD sg13_lv_pmos w=0.15u l=0.13u
xcf3 fc3 VSS cap_cmim w=3.32u l=3.32u
xmf3 f ftb3 fc3 VDD sg13_lv_pmos w=0.15u l=0.13u
xcf4 fc4 VSS cap_cmim w=4.715u l=4.715u
xmf4 f ftb4 fc4 VDD sg13_lv_pmos w=0.30u l=0.13u
xcf5 fc5 VSS cap_cmim w=6.69u l=6.69u
xmf5 f ftb5 fc5 VDD sg13_lv_pmos w=0.50u l=0.13u

* slow range, three more copies of the array
* Capacitance on c0 that does not scale (R0's body, switch junctions, the plates and wiring of the
* floating copies) and the charge that C0 loses to R0 after the switch opens make the copies
* differ from three times the fast part. The MIM corners scale only the MIM, so the fixed copies
* come with a metal finger capacitor from c0 to sfix (about 1 pF, drawn in the layout and present
* in the extraction only) that gives the slow range four times the fast range's wiring capacitance.
* Sizes are set on the extracted layout at typical: each copied bit gives four times its fast step,
* and the fixed copies and the finger capacitor center T_slow/T_fast over the three corners.
xsfixa c0 sfix cap_cmim w=27.585u l=27.585u
xsfixb c0 sfix cap_cmim w=27.585u l=27.585u
xsfixc c0 sfix cap_cmim w=27.585u l=27.585u
xms sfix RNG sm VSS sg13_lv_nmos w=14u l=0.13u ng=4  $ 100 ohm with xmsg for 4.3 pF
xmsg sm RNG VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4
xmsp sm RNG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmsr pre RNG sfix VDD sg13_lv_pmos w=0.15u l=0.13u
xsc0a c0 sb0 cap_cmim w=3.475u l=3.475u
xsc0b c0 sb0 cap_cmim w=3.475u l=3.475u
xsc0c c0 sb0 cap_cmim w=3.475u l=3.475u
xmsc0 sb0 RNG scm0 VSS sg13_lv_nmos w=0.16u l=0.13u
xmscg0 scm0 RNG cb0 VSS sg13_lv_nmos w=0.16u l=0.13u
* L = 1 um, because in the slow range this pull-up leaks into the plates of every off bit
xmscp0 scm0 RNG VDD VDD sg13_lv_pmos w=0.15u l=1u
xmscr0 pre RNG sb0 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc1a c0 sb1 cap_cmim w=4.805u l=4.805u
xsc1b c0 sb1 cap_cmim w=4.805u l=4.805u
xsc1c c0 sb1 cap_cmim w=4.805u l=4.805u
xmsc1 sb1 RNG scm1 VSS sg13_lv_nmos w=0.31u l=0.13u
xmscg1 scm1 RNG cb1 VSS sg13_lv_nmos w=0.31u l=0.13u
xmscp1 scm1 RNG VDD VDD sg13_lv_pmos w=0.15u l=1u
xmscr1 pre RNG sb1 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc2a c0 sb2 cap_cmim w=6.755u l=6.755u
xsc2b c0 sb2 cap_cmim w=6.755u l=6.755u
xsc2c c0 sb2 cap_cmim w=6.755u l=6.755u
xmsc2 sb2 RNG scm2 VSS sg13_lv_nmos w=0.62u l=0.13u
xmscg2 scm2 RNG cb2 VSS sg13_lv_nmos w=0.62u l=0.13u
xmscp2 scm2 RNG VDD VDD sg13_lv_pmos w=0.15u l=1u
xmscr2 pre RNG sb2 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc3a c0 sb3 cap_cmim w=9.460u l=9.460u
xsc3b c0 sb3 cap_cmim w=9.460u l=9.460u
xsc3c c0 sb3 cap_cmim w=9.460u l=9.460u
xmsc3 sb3 RNG scm3 VSS sg13_lv_nmos w=1.25u l=0.13u
xmscg3 scm3 RNG cb3 VSS sg13_lv_nmos w=1.25u l=0.13u
xmscp3 scm3 RNG VDD VDD sg13_lv_pmos w=0.15u l=1u
xmscr3 pre RNG sb3 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc4a c0 sb4 cap_cmim w=13.35u l=13.35u
xsc4b c0 sb4 cap_cmim w=13.35u l=13.35u
xsc4c c0 sb4 cap_cmim w=13.35u l=13.35u
xmsc4 sb4 RNG scm4 VSS sg13_lv_nmos w=2.50u l=0.13u
xmscg4 scm4 RNG cb4 VSS sg13_lv_nmos w=2.50u l=0.13u
xmscp4 scm4 RNG VDD VDD sg13_lv_pmos w=0.15u l=1u
xmscr4 pre RNG sb4 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc5a c0 sb5 cap_cmim w=18.88u l=18.88u
xsc5b c0 sb5 cap_cmim w=18.88u l=18.88u
xsc5c c0 sb5 cap_cmim w=18.88u l=18.88u
xmsc5 sb5 RNG scm5 VSS sg13_lv_nmos w=5u l=0.13u
xmscg5 scm5 RNG cb5 VSS sg13_lv_nmos w=5u l=0.13u
xmscp5 scm5 RNG VDD VDD sg13_lv_pmos w=0.15u l=1u
xmscr5 pre RNG sb5 VDD sg13_lv_pmos w=0.15u l=0.13u
xssera c0 fs cap_cmim w=5.685u l=5.685u
xsserb c0 fs cap_cmim w=5.685u l=5.685u
xsserc c0 fs cap_cmim w=5.685u l=5.685u
* PMOS T-switch, because fs and fs2 sit between 0.6 V and VDD
xmsf fs RNGB sfm VDD sg13_lv_pmos w=0.5u l=0.13u
xmsfg sfm RNGB fs2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmsfn sfm RNGB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmsfrst fs2 RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsfinea fs2 VSS cap_cmim w=4.445u l=4.445u
xsfineb fs2 VSS cap_cmim w=4.445u l=4.445u
xsfinec fs2 VSS cap_cmim w=4.445u l=4.445u
xsf0a sft0 VSS cap_cmim w=1.145u l=1.145u
xsf0b sft0 VSS cap_cmim w=1.145u l=1.145u
xsf0c sft0 VSS cap_cmim w=1.145u l=1.145u
xmsfb0 fs2 ftb0 sft0 VDD sg13_lv_pmos w=0.15u l=0.13u
xsf1a sft1 VSS cap_cmim w=1.635u l=1.635u
xsf1b sft1 VSS cap_cmim w=1.635u l=1.635u
xsf1c sft1 VSS cap_cmim w=1.635u l=1.635u
xmsfb1 fs2 ftb1 sft1 VDD sg13_lv_pmos w=0.30u l=0.13u
xsf2a sft2 VSS cap_cmim w=2.33u l=2.33u
xsf2b sft2 VSS cap_cmim w=2.33u l=2.33u
xsf2c sft2 VSS cap_cmim w=2.33u l=2.33u
xmsfb2 fs2 ftb2 sft2 VDD sg13_lv_pmos w=0.45u l=0.13u
xsf3a sft3 VSS cap_cmim w=3.32u l=3.32u
xsf3b sft3 VSS cap_cmim w=3.32u l=3.32u
xsf3c sft3 VSS cap_cmim w=3.32u l=3.32u
xmsfb3 fs2 ftb3 sft3 VDD sg13_lv_pmos w=0.45u l=0.13u
xsf4a sft4 VSS cap_cmim w=4.715u l=4.715u
xsf4b sft4 VSS cap_cmim w=4.715u l=4.715u
xsf4c sft4 VSS cap_cmim w=4.715u l=4.715u
xmsfb4 fs2 ftb4 sft4 VDD sg13_lv_pmos w=0.90u l=0.13u
xsf5a sft5 VSS cap_cmim w=6.69u l=6.69u
xsf5b sft5 VSS cap_cmim w=6.69u l=6.69u
xsf5c sft5 VSS cap_cmim w=6.69u l=6.69u
xmsfb5 fs2 ftb5 sft5 VDD sg13_lv_pmos w=1.50u l=0.13u

* divider
* R1 and R2's rppd part are equal unit segments, interleaved in one row in the layout
xr1u1 VDD r1n1 VSS rppd w=1u l=38.655u b=0
xr1u2 r1n1 r1n2 VSS rppd w=1u l=38.655u b=0
xr1u3 r1n2 r1n3 VSS rppd w=1u l=38.655u b=0
xr1u4 r1n3 r1n4 VSS rppd w=1u l=38.655u b=0
xr1u5 r1n4 r1n5 VSS rppd w=1u l=38.655u b=0
xr1u6 r1n5 r1n6 VSS rppd w=1u l=38.655u b=0
xr1u7 r1n6 r1n7 VSS rppd w=1u l=38.655u b=0
xr1u8 r1n7 r1n8 VSS rppd w=1u l=38.655u b=0
xr1u9 r1n8 r1n9 VSS rppd w=1u l=38.655u b=0
xr1u10 r1n9 r1n10 VSS rppd w=1u l=38.655u b=0
xr1u11 r1n10 r1n11 VSS rppd w=1u l=38.655u b=0
xr1u12 r1n11 r1n12 VSS rppd w=1u l=38.655u b=0
xr1u13 r1n12 r1n13 VSS rppd w=1u l=38.655u b=0
xr1u14 r1n13 r1n14 VSS rppd w=1u l=38.655u b=0
xr1u15 r1n14 r1n15 VSS rppd w=1u l=38.655u b=0
xr1u16 r1n15 r1n16 VSS rppd w=1u l=38.655u b=0
xr1u17 r1n16 r1n17 VSS rppd w=1u l=38.655u b=0
xr1u18 r1n17 tap VSS rppd w=1u l=38.655u b=0
xr2pu1 tap r2pn1 VSS rppd w=1u l=38.655u b=0
xr2pu2 r2pn1 r2pn2 VSS rppd w=1u l=38.655u b=0
xr2pu3 r2pn2 r2pn3 VSS rppd w=1u l=38.655u b=0
xr2pu4 r2pn3 r2pn4 VSS rppd w=1u l=38.655u b=0
xr2pu5 r2pn4 d5 VSS rppd w=1u l=38.655u b=0
* The fixed rsil share is 8.58% of R2, flat period near TC = 8. Its segments are 0.14 um longer than
* an even split, to make up for the unit R2 segments and keep the tap at VDD/4.
xr2su1 d5 r2sn1 VSS rsil w=1u l=36.335u b=0
xr2su2 r2sn1 r2sn2 VSS rsil w=1u l=36.335u b=0
xr2su3 r2sn2 r2sn3 VSS rsil w=1u l=36.335u b=0
xr2su4 r2sn3 r2sn4 VSS rsil w=1u l=36.335u b=0
xr2su5 r2sn4 r2sn5 VSS rsil w=1u l=36.335u b=0
xr2su6 r2sn5 r2sn6 VSS rsil w=1u l=36.335u b=0
xr2su7 r2sn6 r2sn7 VSS rsil w=1u l=36.335u b=0
xr2su8 r2sn7 r2sn8 VSS rsil w=1u l=36.335u b=0
xr2su9 r2sn8 r2sn9 VSS rsil w=1u l=36.335u b=0
xr2su10 r2sn9 r2sn10 VSS rsil w=1u l=36.335u b=0
xr2su11 r2sn10 r2sn11 VSS rsil w=1u l=36.335u b=0
xr2su12 r2sn11 r2sn12 VSS rsil w=1u l=36.335u b=0
xr2su13 r2sn12 r2sn13 VSS rsil w=1u l=36.335u b=0
xr2su14 r2sn13 r2sn14 VSS rsil w=1u l=36.335u b=0
xr2su15 r2sn14 r2sn15 VSS rsil w=1u l=36.335u b=0
xr2su16 r2sn15 r2sn16 VSS rsil w=1u l=36.335u b=0
xr2su17 r2sn16 r2sn17 VSS rsil w=1u l=36.335u b=0
xr2su18 r2sn17 r2sn18 VSS rsil w=1u l=36.335u b=0
xr2su19 r2sn18 r2sn19 VSS rsil w=1u l=36.335u b=0
xr2su20 r2sn19 d4 VSS rsil w=1u l=36.335u b=0
xrtp3 d4 tp3 VSS rppd w=1u l=9.070u b=0  $ 0.5% of R2 per unit, equal to its rsil twin at 27 C
xmtp3 tp3 tcb3 d3 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4  $ 67 ohm, five in the path make Ron2 = 333 ohm
xrts3u1 d4 ts3n1 VSS rsil w=1u l=33.66u b=0
xrts3u2 ts3n1 ts3n2 VSS rsil w=1u l=33.66u b=0
xrts3u3 ts3n2 ts3n3 VSS rsil w=1u l=33.66u b=0
xrts3u4 ts3n3 ts3n4 VSS rsil w=1u l=33.66u b=0
xrts3u5 ts3n4 ts3n5 VSS rsil w=1u l=33.66u b=0
xrts3u6 ts3n5 ts3n6 VSS rsil w=1u l=33.66u b=0
xrts3u7 ts3n6 ts3n7 VSS rsil w=1u l=33.66u b=0
xrts3u8 ts3n7 ts3n8 VSS rsil w=1u l=33.66u b=0
xrts3u9 ts3n8 ts3n9 VSS rsil w=1u l=33.66u b=0
xrts3u10 ts3n9 ts3 VSS rsil w=1u l=33.66u b=0
xmts3 ts3 TC3 d3 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xmtn3 tcb3 TC3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmtpp3 tcb3 TC3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrtp2 d3 tp2 VSS rppd w=1u l=4.4u b=0
xmtp2 tp2 tcb2 d2 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xrts2u1 d3 ts2n1 VSS rsil w=1u l=33.66u b=0
xrts2u2 ts2n1 ts2n2 VSS rsil w=1u l=33.66u b=0
xrts2u3 ts2n2 ts2n3 VSS rsil w=1u l=33.66u b=0
xrts2u4 ts2n3 ts2n4 VSS rsil w=1u l=33.66u b=0
xrts2u5 ts2n4 ts2 VSS rsil w=1u l=33.66u b=0
xmts2 ts2 TC2 d2 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xmtn2 tcb2 TC2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmtpp2 tcb2 TC2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrtp1 d2 tp1 VSS rppd w=1u l=2.065u b=0
xmtp1 tp1 tcb1 d1 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xrts1u1 d2 ts1n1 VSS rsil w=1u l=42.4u b=0
xrts1u2 ts1n1 ts1 VSS rsil w=1u l=42.4u b=0
xmts1 ts1 TC1 d1 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xmtn1 tcb1 TC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmtpp1 tcb1 TC1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrtp0 d1 tp0 VSS rppd w=1u l=0.895u b=0
xmtp0 tp0 tcb0 d0 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xrts0u1 d1 ts0 VSS rsil w=1u l=42.4u b=0
xmts0 ts0 TC0 d0 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xmtn0 tcb0 TC0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmtpp0 tcb0 TC0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* Ron2/R2 = (Ron0/R0)/0.541, so the switch resistance of both paths cancels over supply and temperature
xmen d0 ENA VSS VSS sg13_lv_nmos w=10.6u l=0.13u ng=4

* sampling
* both paths alike, so their charge injection cancels at the integrator
xmsmp c0 SMP SC0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmsmpd SC0 SMPB SC0 VSS sg13_lv_nmos w=0.25u l=0.13u
xmstp tap SMP STAP VSS sg13_lv_nmos w=0.5u l=0.13u
xmstpd STAP SMPB STAP VSS sg13_lv_nmos w=0.25u l=0.13u

.ends ganfll_frontend
