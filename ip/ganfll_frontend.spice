* ganfll switched RC front end
.subckt ganfll_frontend VDD VSS ENA RSTB DIS DISB SMP SMPB RNG RNGB
+ FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 FT0 TC3 TC2 TC1 TC0 SC0 STAP

* reset
* L = 0.3 um leaks five times less than minimum length at ff and 125 C, for the same on-resistance
xmrst c0 RSTB VDD VDD sg13_lv_pmos w=3u l=0.3u  $ 0.01% within half a period in both ranges at ss, -40 C, 1.08 V

* R0 and the discharge T-switch
xr0 c0 r0b VSS rppd w=1u l=139.439u b=0  $ 36 kohm with the switch
xmdis1 r0b DIS dmid VSS sg13_lv_nmos w=13u l=0.13u ng=4  $ with xmdis2 about 108 ohm, 0.3% of R0
xmdis2 dmid DIS VSS VSS sg13_lv_nmos w=13u l=0.13u ng=4
xmdismid dmid DIS VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ holds the midpoint high while off, so xmdis1 sees Vgs < 0
* The dummy is a quarter of xmdis1, not half, because the midpoint takes most of xmdis1's channel
* charge at turn-off. This width gave the smallest supply term of the lock period of those tried.
xmdisdum r0b DISB r0b VSS sg13_lv_nmos w=3u l=0.13u

* fixed part of C0
xcfix c0 VSS cap_cmim w=30.605u l=30.605u  $ C0 is 2.0 pF in all at code 0x800

* coarse bank, FT[11:6]
* The bottom plate of an off bit floats. It is tied to C0 through pre during reset, so it carries
* no charge and follows C0 without going below ground, and the T-switch keeps it from leaking.
xmpre c0 RSTB pre VDD sg13_lv_pmos w=0.3u l=0.13u
xcc0 c0 cb0 cap_cmim w=3.333u l=3.333u  $ 17.2 fF LSB, 0.85% of the period
xmc0 cb0 FT6 cm0 VSS sg13_lv_nmos w=0.16u l=0.13u
xmcg0 cm0 FT6 VSS VSS sg13_lv_nmos w=0.16u l=0.13u
xmcp0 cm0 FT6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr0 pre FT6 cb0 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc1 c0 cb1 cap_cmim w=4.736u l=4.736u
xmc1 cb1 FT7 cm1 VSS sg13_lv_nmos w=0.31u l=0.13u
xmcg1 cm1 FT7 VSS VSS sg13_lv_nmos w=0.31u l=0.13u
xmcp1 cm1 FT7 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr1 pre FT7 cb1 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc2 c0 cb2 cap_cmim w=6.719u l=6.719u
xmc2 cb2 FT8 cm2 VSS sg13_lv_nmos w=0.62u l=0.13u
xmcg2 cm2 FT8 VSS VSS sg13_lv_nmos w=0.62u l=0.13u
xmcp2 cm2 FT8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr2 pre FT8 cb2 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc3 c0 cb3 cap_cmim w=9.525u l=9.525u
xmc3 cb3 FT9 cm3 VSS sg13_lv_nmos w=1.25u l=0.13u
xmcg3 cm3 FT9 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
xmcp3 cm3 FT9 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr3 pre FT9 cb3 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc4 c0 cb4 cap_cmim w=13.492u l=13.492u
xmc4 cb4 FT10 cm4 VSS sg13_lv_nmos w=2.50u l=0.13u
xmcg4 cm4 FT10 VSS VSS sg13_lv_nmos w=2.50u l=0.13u
xmcp4 cm4 FT10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr4 pre FT10 cb4 VDD sg13_lv_pmos w=0.15u l=0.13u
xcc5 c0 cb5 cap_cmim w=19.102u l=19.102u
xmc5 cb5 FT11 cm5 VSS sg13_lv_nmos w=5u l=0.13u  $ 280 ohm with xmcg5, 0.15 ns with cc5
xmcg5 cm5 FT11 VSS VSS sg13_lv_nmos w=5u l=0.13u
xmcp5 cm5 FT11 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmcr5 pre FT11 cb5 VDD sg13_lv_pmos w=0.15u l=0.13u

* fine bank behind cser, FT[5:0]
* The fine caps are switched at their top plates by PMOS, because f swings between VDD and about
* 0.6 V and a floating bottom plate would follow it below ground.
xcser c0 f cap_cmim w=5.686u l=5.686u  $ fine span 1.07 coarse steps
xcfine f VSS cap_cmim w=4.637u l=4.637u  $ largest fine step 0.04% at 0x800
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
xcf0 fc0 VSS cap_cmim w=1.139u l=1.139u
xmf0 f ftb0 fc0 VDD sg13_lv_pmos w=0.15u l=0.13u
xcf1 fc1 VSS cap_cmim w=1.633u l=1.633u
xmf1 f ftb1 fc1 VDD sg13_lv_pmos w=0.15u l=0.13u
xcf2 fc2 VSS cap_cmim w=2.331u l=2.331u
xmf2 f ftb2 fc2 VDD sg13_lv_pmos w=0.15u l=0.13u
xcf3 fc3 VSS cap_cmim w=3.318u l=3.318u
xmf3 f ftb3 fc3 VDD sg13_lv_pmos w=0.15u l=0.13u
xcf4 fc4 VSS cap_cmim w=4.714u l=4.714u
xmf4 f ftb4 fc4 VDD sg13_lv_pmos w=0.30u l=0.13u
xcf5 fc5 VSS cap_cmim w=6.688u l=6.688u
xmf5 f ftb5 fc5 VDD sg13_lv_pmos w=0.50u l=0.13u

* slow range, three more copies of the array
* Capacitance on c0 that does not scale (R0's body, switch junctions, wiring, the disconnected
* copies) and the charge that C0 loses to R0 after the switch opens would make the slow period
* short. The copies of cfix are therefore larger, trimmed so that the lock period is four times
* the fast one at 0x800 within 0.01%. The copied coarse caps are 0.4% smaller than the originals,
* because the two series switches of a slow-range bit make it look larger, and the ratio then
* holds at the extreme codes as well.
xsfixa c0 sfix cap_cmim w=30.836u l=30.836u
xsfixb c0 sfix cap_cmim w=30.836u l=30.836u
xsfixc c0 sfix cap_cmim w=30.836u l=30.836u
xms sfix RNG sm VSS sg13_lv_nmos w=14u l=0.13u ng=4  $ 100 ohm with xmsg for 4.3 pF
xmsg sm RNG VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4
xmsp sm RNG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmsr pre RNG sfix VDD sg13_lv_pmos w=0.15u l=0.13u
xsc0a c0 sb0 cap_cmim w=3.327u l=3.327u
xsc0b c0 sb0 cap_cmim w=3.327u l=3.327u
xsc0c c0 sb0 cap_cmim w=3.327u l=3.327u
xmsc0 sb0 RNG scm0 VSS sg13_lv_nmos w=0.16u l=0.13u
xmscg0 scm0 RNG cb0 VSS sg13_lv_nmos w=0.16u l=0.13u
xmscp0 scm0 RNG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmscr0 pre RNG sb0 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc1a c0 sb1 cap_cmim w=4.726u l=4.726u
xsc1b c0 sb1 cap_cmim w=4.726u l=4.726u
xsc1c c0 sb1 cap_cmim w=4.726u l=4.726u
xmsc1 sb1 RNG scm1 VSS sg13_lv_nmos w=0.31u l=0.13u
xmscg1 scm1 RNG cb1 VSS sg13_lv_nmos w=0.31u l=0.13u
xmscp1 scm1 RNG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmscr1 pre RNG sb1 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc2a c0 sb2 cap_cmim w=6.706u l=6.706u
xsc2b c0 sb2 cap_cmim w=6.706u l=6.706u
xsc2c c0 sb2 cap_cmim w=6.706u l=6.706u
xmsc2 sb2 RNG scm2 VSS sg13_lv_nmos w=0.62u l=0.13u
xmscg2 scm2 RNG cb2 VSS sg13_lv_nmos w=0.62u l=0.13u
xmscp2 scm2 RNG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmscr2 pre RNG sb2 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc3a c0 sb3 cap_cmim w=9.505u l=9.505u
xsc3b c0 sb3 cap_cmim w=9.505u l=9.505u
xsc3c c0 sb3 cap_cmim w=9.505u l=9.505u
xmsc3 sb3 RNG scm3 VSS sg13_lv_nmos w=1.25u l=0.13u
xmscg3 scm3 RNG cb3 VSS sg13_lv_nmos w=1.25u l=0.13u
xmscp3 scm3 RNG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmscr3 pre RNG sb3 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc4a c0 sb4 cap_cmim w=13.465u l=13.465u
xsc4b c0 sb4 cap_cmim w=13.465u l=13.465u
xsc4c c0 sb4 cap_cmim w=13.465u l=13.465u
xmsc4 sb4 RNG scm4 VSS sg13_lv_nmos w=2.50u l=0.13u
xmscg4 scm4 RNG cb4 VSS sg13_lv_nmos w=2.50u l=0.13u
xmscp4 scm4 RNG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmscr4 pre RNG sb4 VDD sg13_lv_pmos w=0.15u l=0.13u
xsc5a c0 sb5 cap_cmim w=19.064u l=19.064u
xsc5b c0 sb5 cap_cmim w=19.064u l=19.064u
xsc5c c0 sb5 cap_cmim w=19.064u l=19.064u
xmsc5 sb5 RNG scm5 VSS sg13_lv_nmos w=5u l=0.13u
xmscg5 scm5 RNG cb5 VSS sg13_lv_nmos w=5u l=0.13u
xmscp5 scm5 RNG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmscr5 pre RNG sb5 VDD sg13_lv_pmos w=0.15u l=0.13u
xssera c0 fs cap_cmim w=5.686u l=5.686u
xsserb c0 fs cap_cmim w=5.686u l=5.686u
xsserc c0 fs cap_cmim w=5.686u l=5.686u
* PMOS T-switch, because fs and fs2 sit between 0.6 V and VDD
xmsf fs RNGB sfm VDD sg13_lv_pmos w=0.5u l=0.13u
xmsfg sfm RNGB fs2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmsfn sfm RNGB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmsfrst fs2 RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsfinea fs2 VSS cap_cmim w=4.637u l=4.637u
xsfineb fs2 VSS cap_cmim w=4.637u l=4.637u
xsfinec fs2 VSS cap_cmim w=4.637u l=4.637u
xsf0a sft0 VSS cap_cmim w=1.139u l=1.139u
xsf0b sft0 VSS cap_cmim w=1.139u l=1.139u
xsf0c sft0 VSS cap_cmim w=1.139u l=1.139u
xmsfb0 fs2 ftb0 sft0 VDD sg13_lv_pmos w=0.15u l=0.13u
xsf1a sft1 VSS cap_cmim w=1.633u l=1.633u
xsf1b sft1 VSS cap_cmim w=1.633u l=1.633u
xsf1c sft1 VSS cap_cmim w=1.633u l=1.633u
xmsfb1 fs2 ftb1 sft1 VDD sg13_lv_pmos w=0.30u l=0.13u
xsf2a sft2 VSS cap_cmim w=2.331u l=2.331u
xsf2b sft2 VSS cap_cmim w=2.331u l=2.331u
xsf2c sft2 VSS cap_cmim w=2.331u l=2.331u
xmsfb2 fs2 ftb2 sft2 VDD sg13_lv_pmos w=0.45u l=0.13u
xsf3a sft3 VSS cap_cmim w=3.318u l=3.318u
xsf3b sft3 VSS cap_cmim w=3.318u l=3.318u
xsf3c sft3 VSS cap_cmim w=3.318u l=3.318u
xmsfb3 fs2 ftb3 sft3 VDD sg13_lv_pmos w=0.45u l=0.13u
xsf4a sft4 VSS cap_cmim w=4.714u l=4.714u
xsf4b sft4 VSS cap_cmim w=4.714u l=4.714u
xsf4c sft4 VSS cap_cmim w=4.714u l=4.714u
xmsfb4 fs2 ftb4 sft4 VDD sg13_lv_pmos w=0.90u l=0.13u
xsf5a sft5 VSS cap_cmim w=6.688u l=6.688u
xsf5b sft5 VSS cap_cmim w=6.688u l=6.688u
xsf5c sft5 VSS cap_cmim w=6.688u l=6.688u
xmsfb5 fs2 ftb5 sft5 VDD sg13_lv_pmos w=1.50u l=0.13u

* divider
xr1 VDD tap VSS rppd w=1u l=700.389u b=0  $ tap at VDD/4
xr2p tap d5 VSS rppd w=1u l=194.430u b=0
xr2s d5 d4 VSS rsil w=1u l=748.798u b=0  $ 8.58% of R2, flat period near TC = 8
xrtp3 d4 tp3 VSS rppd w=1u l=9.070u b=0  $ 0.5% of R2 per unit, equal to its rsil twin at 27 C
xmtp3 tp3 tcb3 d3 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4  $ 67 ohm, five in the path make Ron2 = 333 ohm
xrts3 d4 ts3 VSS rsil w=1u l=348.390u b=0
xmts3 ts3 TC3 d3 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xmtn3 tcb3 TC3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmtpp3 tcb3 TC3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrtp2 d3 tp2 VSS rppd w=1u l=4.399u b=0
xmtp2 tp2 tcb2 d2 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xrts2 d3 ts2 VSS rsil w=1u l=173.539u b=0
xmts2 ts2 TC2 d2 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xmtn2 tcb2 TC2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmtpp2 tcb2 TC2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrtp1 d2 tp1 VSS rppd w=1u l=2.063u b=0
xmtp1 tp1 tcb1 d1 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xrts1 d2 ts1 VSS rsil w=1u l=86.114u b=0
xmts1 ts1 TC1 d1 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xmtn1 tcb1 TC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmtpp1 tcb1 TC1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrtp0 d1 tp0 VSS rppd w=1u l=0.895u b=0
xmtp0 tp0 tcb0 d0 VSS sg13_lv_nmos w=10.6u l=0.13u ng=4
xrts0 d1 ts0 VSS rsil w=1u l=42.401u b=0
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

* wiring, estimates until layout
xwc0 c0 VSS cparasitic c=10f
xwtap tap VSS cparasitic c=5f
.ends ganfll_frontend
