* ganfll top level: 10 MHz sampling FLL with divider temperature compensation
* The phase generator is rtl/ganfll_phasegen.sv, built by make into build/cosim/ganfll_phasegen.so.

.subckt ganfll VDD VSS EN RANGE TC3 TC2 TC1 TC0
+ FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 FT0 CLK RDY

* analog blocks
xbias VDD VSS ENA IBINT IBVCO ganfll_bias
xfe VDD VSS ENA RSTB DIS DISB SMP SMPB RNG RNGB
+ FT11 FT10 FT9 FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 FT0 TC3 TC2 TC1 TC0
+ SC0 STAP ganfll_frontend
xint VDD VSS STAP SC0 INT INTB CLAMP CLAMPB RNG RNGB IBINT VSTART VCTRL ganfll_integrator
xvco VDD VSS VCTRL IBVCO RNG RNGB CKO VSTART ganfll_vco
xdrv VDD VSS EN LRST LDIS LSMP LINT LCLAMP LRNG CKO
+ ENA RSTB DIS DISB SMP SMPB INT INTB CLAMP CLAMPB RNG RNGB CLK CKL ganfll_drivers

* logic input pins, estimated
xwckl CKL VSS cparasitic c=5f
xwen EN VSS cparasitic c=3f
xwrange RANGE VSS cparasitic c=3f

* phase generator
* Bridge levels come from the run's vdd and switch at vdd/2, with 0.1 ns edges and delays, so the
* logic adds no supply dependence of its own. The vectors are listed MSB first, as d_cosim maps them.
ain [RANGE EN CKL] [drange den dclk] ganfll_logic_in
aphase [drange den dclk] [drdy dclamp drng dint dsmp ddis drst] ganfll_logic
aout [drdy dclamp drng dint dsmp ddis drst] [RDY LCLAMP LRNG LINT LSMP LDIS LRST] ganfll_logic_out
.model ganfll_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model ganfll_logic d_cosim simulation="$ROOT/build/cosim/ganfll_phasegen.so" delay=0.1n
.model ganfll_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

.ends ganfll
