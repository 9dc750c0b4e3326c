Design notes
============

Each design failure met while building ganfll, with its cause and the fix. The newest are at the end of
each section.

Bias
----

* The output mirrors gave 25 to 55% more current than the core. The lv NMOS output resistance is low
  (about 20% per 0.4 V at L = 2 to 4 um) and the output drains sit about 0.4 V above M1's drain. The outputs
  and M2 are now cascoded from NC, one cascode Vgs above a replica of NB.
* At the slow corner the bias took 1.1 us to start, because NC charged slowly through a quarter-current leg
  into about 200 fF of cascode gates. Smaller cascodes (2u/0.5u) brought it to 0.16 us.
* The current stayed at 3 uA whatever the resistor. The start-up sense device was ten times weaker than the
  pull-up, so the kick never released. The sense device is now a full copy of M1.
* The current spread was +60% at the fast corner with an rppd resistor alone. Most of the resistor is now
  rsil, whose +3100 ppm/K cancels much of the PTAT rise. The spread is now -20% and +33% of typical.
* The current was still +33% of typical at the fast corner, against the budget of 30%, because a
  quarter of the core resistor was rppd. The rppd segment is now a 928 um rsil segment of the same
  resistance, and ``benches/bias.sp`` prints the current: 0.93 uA at typical, -15% at the slow corner
  and +26% at the fast corner.
* The loop gain per update followed the integrator's Gm over temperature, because the rsil core held
  the current nearly flat and a weak-inversion pair's Gm goes as the current over n*Ut. From block
  runs at 1.2 V (VCO and integrator at the fast and slow ranges' lock levels), Gm times the VCO's
  relative gain was 2.1 times higher at -40 C than at 125 C on either process, and 3.3 times higher at
  ff, bcs, -40 C than at ss, wcs, 125 C. The slow range rang at the first and did not settle within
  its run at the second (see Whole loop). The integrator now has a core of its own with an rppd
  resistor, whose current is close to PTAT (0.75, 0.93 and 1.16 uA at -40, 27 and 125 C, typical),
  so its Gm follows 1/R instead of 1/T. The same block runs then spread 2.1 times over the four
  crossings, and the VCO keeps the rsil core. ``benches/bias.sp`` prints both currents, and the row
  bias_current holds the VCO's.

Integrator
----------

* The DC gain was 48 dB. The current sinks were close to triode and the lv NMOS intrinsic gain is only 25 to
  45. A one-transistor gain boost on each folding node gives 72 to 86 dB.
* At the fast corner Gm collapsed to 1 uS, because the boost's Vgs put the folding nodes at 0.1 V, the sinks
  went into triode and the branches starved. A weaker boost device (0.3u/2u), wider sinks and more sink
  current fixed it.
* The top mirror went into triode once the branch current rose. PCAS is lowered with a longer diode (0.3u/8u).
* In the slow range the gain was 49 dB and Gm was not a quarter, because Gm fell four times while the branches
  carried more current. The sink bias leg now scales with RNG.
* The gain bench printed empty figures. The vector lived in the previous dc plot, so each figure is now
  printed right after it is computed.
* The two cascode boosts had 37 to 41 degrees of phase margin at every corner. Each boost loop
  crossed unity at 40 to 55 MHz, close to the pole of its folding node. ``benches/stability.py``
  found this with Tian's probe in the gate of each boost device. A 25 fF cmim on each boost output
  (xcng1, xcng2) now sets the dominant pole, which gives 63 degrees or more with unity at 7 to
  11 MHz, three times the integrator's own 2 MHz.
* At the slow corner the gain fell below 70 dB under about 0.45 V of VCTRL, because the boost's Vgs
  held the folding nodes at 0.36 V, and at the fast corner the gain was 65.5 dB where the loop
  locked at 1.08 V (0.288 V, design review R14). The boost device is 0.6u/4u now, which has more
  gain at 125 C and puts the folding nodes at 0.33 V at the slow corner, and the VCO locks higher
  (see VCO). The gain where the loop locks is now 70.6 dB or more at every corner.
* The operating point of the integrator failed at the slow corner with Newton, gmin and source
  stepping, and ngspice fell back to a transient operating point that failed now and then.
  Source stepping works with rshunt=1e12 (1 pA/V on every node, far below the output
  conductance), but only from a fresh start. The stability bench therefore resets the circuit
  before every analysis and sets its sources again.
* The loop ran 0.169% faster than the front end's lock period at the fast corner and 0.055% at
  typical (row table_agreement), because the output gating left charge on C_INT every update.
  ``benches/integrator_gating.py`` runs the integrator with its bias and ganfll_drivers, pulses INT
  for h6 of a 10 MHz update, and finds the input at which VCTRL does not drift over a whole update. At
  the fast corner that input was 0.672 mV (0.201 mV at typical, -0.001 mV at slow), which is the
  0.7 mV that the loop kept between C0 and the tap. It had four parts. The single-stage dummy follower
  sat 29.2 mV above VCTRL at the fast corner (12.5 mV at typical), because its mirror's output sat at
  VCTRL and its diode at VDD - Vsg, so OUT dumped that step onto C_INT at each INT edge and the
  cascodes took about 10 ns to recover from it. The gating switches left channel charge. The clamp
  PMOS leaked about 0.1 nA into VCTRL at 125 C. The fast corner also had 0.13 mV of systematic offset,
  because F1 and F2 sat at 0.17 V and the sinks were barely saturated, so the NMOS side's output
  conductance was 3.3 nS.

  The follower is now two stages with a diode load and sits 2.2 to 3.4 mV below VCTRL in the fast
  range. The gating switches are at minimum width (0.15 um), and the NMOS dummy is 0.18 um so that it
  returns the charge the switches leave on OUT. The clamp PMOS is 0.3 um instead of 1 um, and the NMOS
  is 2 um instead of 0.5 um. The boost device is 0.3 um wide instead of 0.6 um, which lifts F1 and F2
  to 0.21 V at the fast corner. Two earlier versions were run in the loop. With a current-source load
  on the follower's second stage, a 0.3 um NMOS dummy and the old boost, the loop gave -0.036% (fast),
  +0.033% (typical) and +0.062% (slow). With the narrower boost and a 0.22 um NMOS dummy it gave
  -0.028%, -0.002% and +0.035%, but that follower had about 68 dB of gain, and its first pole below
  3 kHz put the loop phase at -75 degrees or more at 10 kHz, where the stability bench starts, so the
  bench could not measure it. The diode load fixes that.

  The figures below are from ``benches/integrator_gating.py --corner X``,
  ``benches/loop.py --corner X``, ``benches/integrator.py --corner X`` and
  ``benches/stability.py --corner X``, each run outside signoff on the extracted front end.

  .. list-table::
     :header-rows: 1

     * - Figure
       - typ
       - slow
       - fast
     * - zero-drift input, before (mV)
       - 0.201
       - -0.001
       - 0.672
     * - zero-drift input, now (mV)
       - 0.036
       - -0.044
       - 0.158
     * - DUMMY - VCTRL, now (mV)
       - -2.37
       - -3.42
       - -2.18
     * - table_offset_pct, now
       - -0.023
       - +0.032
       - -0.042
     * - loop error_pct, now
       - -0.012
       - -0.020
       - +0.007
     * - dc_gain_db, now
       - 80.26
       - 70.07
       - 75.12
     * - pm_follower_deg, now
       - 71.2
       - 76.9
       - 63.5

  The boosts keep 71.8 degrees or more. The lock bench at typical gives a loop gain of 1.012 and
  3.39 us to lock. The slow range at the slow corner and 1.08 V has 70.07 dB, close to its limit, and
  its gain before the change was not rerun here. The fast corner's table_offset_pct is within 0.008%
  of its limit. At the slow corner the narrower clamp leaves C_INT 8.5 mV short of VSTART at its
  release in the gating bench, against 0.02 mV before. Not run: the crossings, the mismatch bench, the
  slow range in the whole loop, the supply terms and the integrator's range below the lock level.
  The gating bench's figures have tests (``tests/test_integrator_gating.py``).
* With the integrator's own bias the stability bench stopped at the slow corner (``signoff sim`` of
  the stability bench with the circuits of df6c5a6, outside CI): in the slow range at 1.32 V the follower's
  loop phase was -49 degrees at 10 kHz, the bench's first point, so it could not tell negative
  feedback. The lower current at ss and -40 C (0.66 uA against 0.79) puts the follower's first pole
  under 10 kHz. The sweep now starts at 100 Hz, and the follower has 78.4 degrees there.

VCO
---

* The ring did not oscillate in a transient that starts from the DC operating point, which sits exactly at
  the ring's balance point, and gear integration damps the growth. Benches ramp the supply, and whole-loop
  runs start from all nodes at 0 with the supply ramped up (uic).
* Frequency per current varied threefold over corners (23 MHz/uA slow, 8 fast), because the node capacitance
  was the next stage's gate capacitance. Each ring node now carries a 3 x 3 um cmim, giving 12.8 to 15.5
  MHz/uA.
* The duty cycle was 57 to 60%, from a large restore inverter with a low trip point on one ring node. The
  restore inverter is now small (1 um long) with the PMOS four times the NMOS, giving 51 to 53%.
* The maximum frequency was 32 MHz with a linear V-to-I. A PMOS limiter biased from IBIAS in series with the
  V-to-I mirror holds it to 21 MHz at the fast corner.
* Kvco was 24 MHz/V with 380 kohm of degeneration; 230 kohm gives 29 to 33 MHz/V.
* At ff, 125 C and 1.08 V the VCO reached 10 MHz at 0.288 V of VCTRL, below the 0.3 V low end of
  the integrator's range. The V-to-I device and its replica are 8 um long now instead of 4 um,
  which adds about 40 mV of Vgs at -40 C and 75 mV at 125 C, where it is needed. The lock level now
  spans 0.361 to 0.642 V over the corners at 1.08 and 1.32 V, and Kvco fell by about 10% to 24 to
  31 MHz/V. The loop gain that the lock bench measures at typical did not move (0.408 against
  0.409).
* The start level put the VCO 33% fast at ff, 125 C and 1.08 V, against 30%, and 27% slow at ss,
  -40 C and 1.32 V. The replica was fed from the bias alone, and the bias current is highest at
  the fast corner, where the ring needs the least current (bcs capacitors). The ring also needs
  its current in proportion to VDD, which the bias does not follow. The replica is now fed mostly
  through rppd from VDD, 1.5 Mohm into VSTART and 1.0 Mohm into SR, with 0.28 uA left from the
  bias. The feed into SR bypasses the replica's Vgs, so it does not drop at ss and -40 C, where
  the Vgs is highest and the ring needs the most current. A PMOS switch on IBIAS opens both
  resistors when the bias is off. The start error is now -22.9% to +22.4% at the three corners
  and -22.7% to +20.3% at the crossings (``benches/vco.py`` at each corner and crossing, outside CI),
  and the VCO with its bias draws 0.6 uA more at typical (9.06 against 8.47 uA at 1.2 V, a 2 us
  transient of the VCO and its bias).
* What is left is mostly the product of the rppd and cmim corners, which move together in the
  kit's corners: bcs runs fast and wcs slow by about 20% for any feed of the form V/R. A feed
  from the bias alone is worse, and rhigh in the feed made it worse again, since its temperature
  coefficient is large.

Drivers
-------

* DIS/DISB skew was 650 ps, because the DISB transmission gate had its gate and source swapped. It was
  reconnected.
* DIS fell 28 ps later than it rose at 1.2 V. Wider PMOS in stages 1 and 3 bring the difference to 3 ps.
* With the first discharge flip-flop the window moved +25 ps/V against the VCO period at typical and
  +40 ps/V at slow. The slave's transmission gate got its NMOS gate one clock inverter after its
  PMOS gate, so DIS rose one inverter delay late and that delay scales with VDD. Narrowing the master's
  pull-up balanced it for a sharp clock only. With the VCO's own 0.5 ns clock edge the window still
  moved 6 ps/V at typical. The flip-flop now squares the clock with two inverters and takes both
  phases of its gates from one node, one through an inverter and one through an always-on
  transmission gate, so both halves of each gate open together. The master's NMOS (0.3 um) sets the
  remaining balance, which holds within 1 ps/V for clock edges from 0.2 to 1.5 ns.
* The window figure moved 1 to 3 ps/V with the time steps at reltol 1e-4, and single windows spread by
  1 ps. The drivers bench runs at reltol 1e-5 and trtol 1 (xtrtol in a co-simulated run), where the
  windows of one run agree within 0.05 ps.
* Under signoff the same bench read -0.49 ps/V with windows spread by 0.5 ps, because the header's
  .option (reltol 1e-4, xtrtol 7) won over the deck's. The tolerances are now set with option in the
  control section, and signoff's run gives -1.47 ps/V at typical, as the run outside it did.
* With the three-stage RSTB driver in, the window moved 5.8 ps/V at the slow corner (0.009 at fast),
  against 5 ps/V. The master's NMOS sets the balance of the DIS delays, and its width was swept at the
  slow corner: 0.26 um gave +16.4 ps/V, 0.30 um +5.85 and 0.35 um -6.15. At 0.31 um the drivers bench
  (``benches/drivers_supply.py --corner``, schematic drivers, extracted front end) gives +3.73 ps/V at
  slow, +0.80 at typical and -0.71 at fast.

Whole loop
----------

* The first whole-loop transient stopped at its operating point with every node at NaN, although each block
  found its own operating point. The combination of the ring, the floating bank plates and the bridges left
  no DC solution that gmin or source stepping could reach. Whole-loop runs now start from all nodes at 0 and
  ramp the supply over 0.1 us (uic), which is also how the chip powers up.
* A 3 us whole-loop transient took 118 CPU seconds, 15 times the plan's cost. Loading the 240 PSP devices
  takes 3 ms an iteration, and the co-simulation made ngspice cut trtol to 1. Keeping trtol at 7 for the
  XSPICE parts (option xtrtol) took it to 65 s.
* The first trimmed loop run at typical locked 0.27% below the period that the front-end table gave for
  its code (9.974 MHz at 0x7FB, where the table said 100.00 ns). One code away was still 0.26% low, so a
  neighbour alone could not trim it. The loop's own offset is now measured in the first run and the
  second code is the one the table gives with that offset. The offset itself (about 1.1 mV at the
  comparison) is not yet explained; the integrator's measured systematic offset accounts for 0.09 mV.
* The discharge instants move about -700 ps/V against the VCO's edges at typical, against the review's
  5 ps/V. The path from the VCO edge to the switch gate is the level restore, the clock buffers, the
  bridges (a fixed 0.3 ns) and the driver chain, and its CMOS delays scale with VDD. The window between
  the two instants moves -10.6 ps/V (-106 ppm/V of the period), which is what reaches the frequency.
  The instants cannot be held and their rows were dropped (design review R12). The window now comes
  from the discharge flip-flop in the drivers and moves -3.1 to +0.8 ps/V over the corners.
* The front-end table lacked the real drivers, and the loop locked 0.27% below it. With the switches
  driven through ganfll_drivers and its flip-flop, the table's lock period at 0x800 and TC 8 moved
  from 100.006 to 100.278 ns (+0.272%) at typical. The lock bench at that code ended at 9.9741 MHz
  (100.260 ns), 0.018% above the table. The same front end now gives T_slow / T_fast = 3.9915 at
  0x800 (3.9997 with the bench inverters), because the drivers add the same 0.27 ns to both ranges.
* The jitter estimate is about 2840 ppm at typical against the 500 ppm stretch row. The VCO's V-to-I
  runs at about 1 uA, and its current noise, averaged over one period, dominates. An earlier version of
  the estimate also counted the start-level replica's noise, which is not in the loop once the clamp is
  released; VCTRL now comes from a quiet source at the replica's level.
* A deck that measured at {vdd/2} inside .control failed, because braces are not expanded there. The
  level is passed in with .csparam.
* With C_INT at 2.0 pF the loop gain per update was 0.45 to 0.67, which took about ten updates to settle
  and made every whole-loop run long. C_INT is 1.25 pF now. The small-signal gain from the lock bench at
  the mid-scale code is 0.94 (typical), 1.12 (slow) and 0.63 (fast). The fast corner runs at 12.2 MHz on
  that code, and the gain goes with the square of the period, so trimmed to 10 MHz it is about 0.94 there.
* At a gain near 1 the error fell from -1% to the numerical floor in one update, and the loop-gain measure
  (ratios of consecutive update errors, both between 2e-4 and 2e-2) found nothing. The frequency of a whole
  update also mixes the VCTRL levels before and after its integration. The lock bench now steps FT4 at the
  start of a reset once locked, about 0.5%, and the gain comes from the three still periods before each
  integration, as a least-squares ratio through zero that takes the step into the floor too.
* The first integration after the clamp's release is slew-limited, and at the fast corner the next one moved
  VCTRL the wrong way (-5.2%, then +1.0% and +1.8%). The settling from a large error is therefore not used
  for the loop gain.
* A 2 ns step limit left 0.05 ns of numerical jitter on every VCO period and moved the locked period by
  about 0.03% against 0.5 ns (typical corner, 14 periods). 1 ns gave 0.027 ns and 0.01% for 17% less CPU
  time than 0.5 ns, so loop runs and the lock bench use 1 ns.
* With the discharge flip-flop and the extracted front end, the slow range at 4 ns (and at 2 ns) never
  settled: the update frequency wandered by 0.5% (0.3%) once locked, and 2 ns at 1.32 V stopped with
  'timestep too small'. At 1 ns it settled within 0.01% (typical, FT 2122). Before the flip-flop, on the
  schematic, 4 ns had agreed with 1 ns within 0.005%. The slow range now runs at 1 ns too, which doubles
  its cost an update.
* The whole loop stopped with 'timestep too small' at the fast corner (FT 3733, 1.9 us after the start)
  and at one point of the typical sweep, on the extracted front end. rshunt=1e12 (1 pA/V to ground on
  every node) let the same run through, and signoff's options carry it now. A run that still stops so is
  run again from the start with half the step limit.
* The loop bench, the fast and slow benches each built the whole trim table (64 fine codes through the
  drivers, about 270 CPU s a corner under load) only to choose a first code. They simulate every eighth
  fine code now and interpolate, since the loop run measures its own offset; the trim bench keeps all 64.
* The first CI run with every corner took 14,660 CPU s and 40 minutes on 8 cores, against 10,000 and 30.
  The slow sweeps at 1 ns were most of it. A transient that steps the supply and the pin drivers from
  1.2 V to 1.08 and 1.32 V, to save the start-ups of a temperature's other two points, was tried at
  typical (FT 2116): each step kicked the loop by 5 to 12% for a few updates, and it took six to eight
  updates to come back within 0.05%, against twelve for a run from EN. It was dropped, and every point
  runs from its own start.
* At the fast corner the slow range rang at -40 °C: at 1.32 V the update frequency alternated between
  +1.65% and -3.61% and never settled, and at 1.2 V it decayed by a factor of only 0.8 to 0.9 an update
  (slow bench, FT 3629, TC 8). The slow range's gain per update is about 1.8 there, against 0.66 at
  typical, since Gm rises at low temperature and the slow range's Gm, set by one tail unit, is a larger
  share than a quarter at ff. Two fixes were tried outside CI and neither is in. A 0.35 µm tail unit
  instead of 0.53 µm settled that point (-0.215%, gain about 1.4) but took the slow range's DC gain
  to 61 dB at the slow corner, because the sink leg no longer matched the tail. With the sink leg
  rescaled as well (tail 0.35 µm and 1.98 µm, sink legs 0.13 µm / 8 µm and 0.435 µm / 4 µm) the gain was
  70.9 dB or more in both ranges at every corner and the fast-corner point settled at -0.236%, but at
  the slow corner, -40 °C and 1.08 V the slow range then wandered between -0.37% and -0.54% over ten
  updates instead of settling at -0.25%, and the boosts' phase margin fell to 50 degrees. The cause of
  the wander is not found. slow_error stays open at the fast corner.
* The loop ran 0.169% faster than the front end's own lock period at the fast corner (-0.055% at
  typical, row table_agreement). A loop run at FT 3594 with the sampled nodes saved (fast corner, run
  outside CI) showed why. SMP connects SC0 and STAP to C0 and the tap, and INT starts while SMP is
  still on. At each INT rising edge VCTRL steps up by 0.27 mV, the jump of OUT from the dummy level
  onto C_INT (design review R15). To cancel it, the loop settles with C0 0.66 to 0.79 mV above the
  tap during INT, which at the fast corner's slope (about 4.6 V/us) is 0.16 ns early, or the whole
  offset. The front-end table has no integrator, so it does not see this. The output gating and
  the dummy follower are mended (see Integrator).
* The temperature curve at the fast corner (ff, bcs, FT 3629, TC 8, 1.2 V) did not settle at -25, 0, 5,
  10 and 20 °C, while -40, -30, -20, 15 and 27 °C did. At 20 °C the update frequency alternates between
  +0.11% and +0.56% for the last ten updates, and at 0 °C it wanders between -0.39% and +1.16%. At
  -35 °C the run stopped with 'timestep too small' at all three step scales. The cause is not found.
* ``.ci/run`` printed a CPU total of 0 s in the CI run of 2026-12-22, because ``times`` ran in a
  pipeline, that is in a subshell with no children. It now writes to a file from the shell that ran
  make. This was checked with a stand-in make that burns 3 s (printed 3 s), not with a whole CI run.
* The temperature curve took its commit for the CSV header at the end of the run, after a later commit
  had moved HEAD. It now takes it at the start, and the typical CSV's header was corrected to 0678be1.
* A run from EN costs as many updates as the points it measures, so the fast and slow sweeps were most
  of CI's CPU time. Stepping the supply within one run at each temperature (design review R22), with
  VDD, EN and every high pin ramped together over 0.1 us, was tried at typical on FT 1985, TC 6.
  In the fast range it saved nothing. After each step the update frequency crept by about 0.04% an
  update for several updates, so a stepped point needed 10 to 12 updates to pass the settling check,
  as many as a run from EN (95 CPU s a point either way), and 27 °C, 1.08 V stepped down from 1.2 V
  came out 0.018% below the same point run alone (0.011% with a 0.5 ns step limit), against the 0.01%
  the plan asks. The fast range therefore keeps a run for every point. In the slow range each step
  settled in six to eight updates, a temperature of three supplies took 433 CPU s instead of about
  600, and the six stepped points were within 0.004% of the separate runs of the last CI. The slow
  bench now steps, and runs 27 °C and 1.08 V alone at every corner as the row
  stepped_supply_agreement.
* The update frequency of a locked fast-range run scattered by about 0.013% (one sigma) from update
  to update with the 1 ns step limit, and by about 0.003% with 0.5 ns for 20% more CPU time (typical,
  27 °C, 1.08 V, 14 us). The slow range scatters by about 0.002% at 1 ns. The scatter is numerical. It
  limits what a three-update measurement of the fast range can resolve to about 0.01%. The step limit
  stays at 1 ns.
* In the first CI run with the stepped slow range, 27 °C and 1.08 V stepped from 1.2 V came out
  +0.0117% (typical) and +0.0113% (slow) from the same point run alone, against 0.01%. Both runs were
  measured while the slow range was still settling by about 0.005% an update, because the settling
  check took any three updates within 0.05%. The slow range now needs its three within 0.02%, which
  its scatter of 0.002% allows. The slow bench at typical then gave +0.0028%, outside CI.
* The same CI run lost the fast bench at the fast corner (125 °C, 1.32 V) and the lock bench at the
  slow corner to 'timestep too small' at all three step scales, with the integrator before R15's fix.
  A fourth scale (0.3) is tried now. The lock bench passed at the slow corner with the mended
  integrator, with and without the pin sources as pwl (4.706 us to lock either way). The slow bench at
  typical still needed the half step at -40 °C and 27 °C.
* The power bench measured over four locked updates from 4.5 us in a run that ended at 6.3 us, and found
  no fourth update. The run now ends at 6.7 us.
* With the slow range's settling check at 0.02%, the CI run of 5f6f0ef found that the slow range at the
  slow corner's process and passives settles far too slowly. At 125 °C and 1.2 V the update error went
  -0.69, -0.54, -0.45, -0.39, -0.36, -0.34, -0.33 and -0.32%, a gain of about 0.2 an update, against
  about 0.9 in the fast range at the same corner. At the looser 0.05% check of the run before, the same
  bench printed figures that were taken while still settling. The slow range's gain thus spans about 0.2
  (ss, 125 °C) to 1.8 (ff, -40 °C). Gm and Kvco in the slow range do not track the fast range's over
  temperature and process, and the fix belongs in the integrator's slow-range tail and the VCO's slow
  range together. It is not made. slow_error stays open at the slow and fast corners.
* With the integrator's own rppd bias (see Bias) the slow range settled at every corner in the CI
  run of 7a8d842. At ss, wcs and 125 C the update error fell by about half an update (-11.6, -5.9,
  -3.0, -1.6, -0.95, -0.63, -0.47%), and at ff, bcs, -40 C and 1.32 V it alternated and settled in
  about six updates (+0.16, -0.55, -0.16, -0.30, -0.24, -0.26%), where it had rung between +1.65%
  and -3.61%. slow_error was -0.338% (typical), -0.354% (slow) and -0.275% (fast), and
  supply_sensitivity_slow 2500, 2622 and 1399 ppm/V.
* The same run gave stepped_supply_agreement +0.0016% (typical), +0.0112% (slow) and -0.0032%
  (fast). At the slow corner the point run alone was still rising by about half its distance an
  update when its three updates came within the 1e-4 check (-0.050, -0.030, -0.018, -0.013, -0.015%),
  and the stepped point came from above. Three settling checks have now missed the row at one corner
  by about 0.001%: 5e-4 (+0.0117% at typical), 2e-4 (+0.0116% at the slow corner, outside CI) and
  1e-4 (+0.0112%). The slow range is now measured two updates after it first passes the check, which
  takes a quarter of the residue for about 35 CPU s a point. The CI run of d0a1612 then gave +0.0049%
  (typical) and +0.0056% (slow).
* supply_sensitivity_fast came out 5568 ppm/V at typical and 10094 at the slow corner in that run,
  against 3682 and 5203 the run before. A 16 us run at typical, 27 C (FT 1981, TC 6), outside CI at
  7a8d842 on the extracted front end, shows why the
  figure moves: once locked, the update error wanders by +-0.02% over a few updates at 1.08 V
  (-0.052% to -0.098%, mean -0.07%) and at 1.32 V (+0.009% to +0.030%, mean +0.02%), which is the
  numerical scatter of the 1 ns step. The row takes the larger of the two half-slopes from the 1.2 V
  trim point, so the scatter of three points of three updates each moves it by about 1000 ppm/V. With
  the long run's mean at 1.08 V and the CI run's trim point (-0.006%), the 1.08 V half-slope at
  typical is about 5300 ppm/V, above the 4000 of the row, so the row is unmet at typical as well and
  the terms of design review R11 stand. The CI run of d0a1612 gave 4480, 5128 and 1266 ppm/V.
* In the CI run of d0a1612 the slow bench stopped at the fast corner. At -40 C the 1.32 V point,
  stepped 0.24 V from 1.08 V, alternated about -0.24% with the gain of about 1.4 and had not come
  within 1e-4 over three updates (-0.250, -0.231, -0.242%) when the update error jumped to -0.117 and
  -0.022% and fell back to -0.337%, and the 14 updates after the step ran out. The jump is not
  explained; at that gain the loop passes numerical noise on with little damping. The run of 7a8d842,
  with the drivers before the CK1 fix (see Drivers layout), had settled there at about -0.248%.
* Runs that stopped with 'timestep too small' and were run again took about half of the slow bench's
  CPU time (13 retries in the CI run of dd7e17a, and four of them in one slow bench at the slow
  corner with the new bias). In the one case traced, the step collapsed at a VCO edge, one bridge
  delay before the phase generator's outputs switched, with Newton failing at every step size
  ("cause unrecorded"). The stop does not follow the step limit: six limits from 0.8 to 1 ns on two
  decks that had stopped gave 4 stops in 12 runs within 5 us. With the phase generator's outputs
  switching in 0.2 ns instead of 0.1 ns, the same twelve ran through, but the CI run of 7a8d842
  still had 13 retries and lost the lock bench at the slow corner and the power deck, so the edges
  are back at 0.1 ns. The lock bench was not retried at all, because ngspice had exited with status 1
  and the run's error named the exit status before the stop; the stop is now looked for first. Without xtrtol (trtol 1) the traced deck ran through at twice the CPU time.
  Retries now come first at 0.93 and 0.87 of the step, which cost little more than the first run,
  and every bench that runs the whole loop retries, the power bench among them (it was a deck
  that signoff ran once). The cause is not found.

* The slow range needed a 1 ns step because at 2 ns it settled at +0.04% and then jumped to +0.37 to
  +0.41% from its ninth update with VCTRL unchanged, and at 4 ns it wandered between -0.7 and +0.9%
  (typical, 27 °C, 1.2 V, FT 1979, TC 6). We saved c0, the tap, SC0, STAP, DIS, DISB, INT, SMP and
  VCTRL over the run at 1 ns and at 2 ns. The held C0, the tap and the sampled difference simply
  followed the discharge window, and the window itself was wrong: from the jump on it was 1.35 to 1.47 ns
  longer than the VCO period in every update, where at 1 ns it stayed within 0.02 ns (at 4 ns it was off
  by up to 4.3 ns in some updates). With the flip-flop's inner nodes saved, DIS rose about 2 ns before the
  VCO edge that should raise it. In the step that ends on that edge, after a 2 ns step, the solver
  moved the slave latch to its other state while both slave transmission gates were still off (SLAVE
  fell from 1.2 to 0.22 V in one 0.19 ns step with CKP at 0 V), and the truncation error test, held at
  trtol 7 by xtrtol for the co-simulated runs, took the step. With trtol 1 the window stays within 3 ps
  of the period at 2 and 4 ns, and the locked slow range came out +0.0216% at 1 ns, +0.0222% at 2 ns and
  +0.026% at 4 ns, scattering by about 0.001% an update. Whole-loop sessions now set xtrtol=1 in their
  control section, since signoff's header sets xtrtol for every run, and the slow range runs at 2 ns.
  A slow-range update costs about as much at 2 ns and trtol 1 as at 1 ns and trtol 7.
* The same tolerance was behind the fast range's scatter. A locked fast-range update scattered by
  0.010% (one sigma) at 1 ns and 0.0064% at 0.5 ns with trtol 7, neighbouring updates correlated by
  about 0.35, and by 0.0039% at trtol 2, 0.0096% at trtol 3 and 0.0022% at trtol 1 (1 ns, 21 updates each,
  typical, 1.2 V). At trtol 1 the step still mattered: 1.08 V came out -0.0297% at 1 ns, -0.0406% at
  0.5 ns and -0.0408% at 0.25 ns (FT 1973, TC 6), while 1.2 and 1.32 V moved by 0.001 and 0.002%. A 1 ns
  step thus took about 900 ppm/V off the low half-slope. The fast range now runs at 0.5 ns with trtol 1,
  which costs about 1.6 times as much an update as 1 ns with trtol 7, because the edges set the step
  at trtol 1. The locked level moves with the tolerance too (-0.033% at trtol 1, -0.013% at 2, -0.023% at
  3 and -0.008% at 7, 1 ns), so the trim codes of the sweeps moved by a few steps (FT 1979 to 1973 at
  typical).
* With three updates a supply point at trtol 7 moved the supply figure by about 1000 ppm/V, and eight
  at 0.5 ns by about 400 ppm/V. The three supply points at 27 °C are now measured over eight updates in
  the fast range and four in the slow range, after their settling check passes, and the check must hold
  again over all of them. The benches print the signed half-slopes and the span beside the row, and
  the standard error of the row's figure from each point's scatter (supply_resolution_ppm_per_v, held
  at 200 ppm/V by a row of the project's own). The standard error is widened for the correlation of
  neighbouring updates. In the fast range the trimmed run's second code is measured the same way and
  serves as the 1.2 V point when it is the nearer code, which saves a run from EN.
* The CI run of 550bc1c on a shared machine ended SIGNOFF FAIL, because the front end's ranges bench
  waited 28 minutes for one of the eight ngspice slots that the whole loop's sweeps held and signoff
  stopped it at its 30-minute time-out. signoff's time-out counts from a command's start, the wait for
  a slot included. We sized the time-outs rather than make the slots fair, because a fair queue still
  leaves a bench behind everything that asked before it, and that wait has no bound but the CPU time
  of both configurations over the core count. Every command bench of both configurations now has 110
  minutes, more than 13,200 CPU s over two cores, and CI itself stops at 120.
* With the co-simulation library missing, ngspice printed "d_cosim failed to load simulation binary"
  as an instance message, ran the whole loop with no logic and exited 0, and the run function passed
  it. It is now a failure, named ahead of a stop for non-convergence since no other step can mend it.
  The models and the osdi libraries came from a kit path written into the code and into
  spice/.spiceinit. Both now come from PDK_ROOT, and the start-up file for runs outside signoff is
  written into build/spiceinit.
* The drivers bench ran 3.5 µs and measured its windows after 1.2 µs. It now measures them after
  0.8 µs, where the VCO and its start level have settled (the window moved from -0.18 to +0.02 ps/V
  at typical, within its 0.2 ps spread). Ending at 2.4 µs lost the bench at the slow corner in the
  CI run of 1998e06, because the start clamp is released at 2.28 µs there and INT had not yet risen
  for its edge to be timed. It ends at 3.1 µs, and gave +1.1 ps/V and the same edges at the slow
  corner outside CI (160 CPU s, against 309 to 339 before).
* Stops with 'timestep too small' still come at single points of the sweeps with trtol 1, at the
  slow range's -40 °C point three times in a row at typical. One of them was traced: at typical, -40 °C,
  1.2 V, FT 1973, TC 6, slow range at 4 ns, the run stops at 10.83 µs every time, with or without
  itl4=100, at the rising CKL edge that starts h2, where the phase generator changes no output and only
  the discharge flip-flop switches. The phase generator's last events before it were 183 ns earlier.
  The cause is not found.

* The terms bench (``make supply-terms``) now trims as the fast bench does and measures the loop's
  supply points the same way, and prints every slope signed: the low and high half-slopes about
  1.2 V and the span, in both ranges, for the front end alone through the drivers (its lock period),
  its window skew, the integrator's systematic offset and the whole loop. Run outside CI at 1998e06's
  code (schematic blocks, extracted front end):

  .. list-table::
     :header-rows: 1

     * - Span, ppm/V
       - typical, fast
       - typical, slow
       - slow corner, fast
       - slow corner, slow
     * - front end alone
       - +2139
       - +1656
       - +3117
       - +1647
     * - window skew
       - -17
       - -8
       - +63
       - +6
     * - integrator offset
       - +36
       - +26
       - +267
       - +393
     * - whole loop
       - +3108
       - +2232
       - +4879
       - +2376
     * - loop less the terms
       - +950
       - +557
       - +1433
       - +330

  The signs now agree: the front end alone gives a positive slope, as the loop does, where the old bench
  gave -3198 ppm/V for its fixed share and -696 for the loop. The loop still has 950 to 1433 ppm/V in
  the fast range that the terms do not hold, and its low half-slope is the steeper one (typical: loop
  +3603 and +2613, front end alone +2119 and +2158; slow corner: loop +5389 and +4369). The largest
  miss, 1702 ppm/V on the slow corner's high half, is well outside the 300 ppm/V that the account must
  close to before anything is sized from it, so nothing is sized, and supply_terms_closure is listed.
  Neither bench yet has the sampling switches' charge on the held C0 or the integrator's gating, which
  the loop has and the front end alone does not. At the slow corner's process and passives the fast
  range's supply figure is +5389 ppm/V on the low half, against 4000.
* The whole CI cannot come under 12,000 CPU s with these benches. A whole-loop update costs about
  10 CPU s in the fast range and 13 in the slow range at trtol 1, and a point run from EN needs about
  eleven updates. The fast and slow sweeps need about 120 fast and 100 slow updates a corner with
  their trims, about 10,000 CPU s for three corners before any retry. The trim bench, which both
  configurations and the layout fault run (nine times, about 300 CPU s each), adds about 2,700, and
  the other benches about 4,000. The benches run at typical outside CI: fast 1718 CPU s (two supply
  points run from EN and the third taken from the trimmed run), slow 2816 (two of its four runs stopped with
  'timestep too small' once, one of them 58 µs into a 60 µs run, and ran again from the start), loop
  258 to 286, drivers 147 (it was 309 to 339 in CI), lock 171.

Front end
---------

* The tap sat at 0.280 V, because the fixed rsil was wired in parallel with TC bit 3 by a node-name slip.
  The chain was renumbered.
* The crossing was found 240 ns early. When SMP first closed, STAP at 0 V pulled the tap below c0. The
  measures now start at the last bench cycle.
* C0 drooped 0.14 mV before the discharge even at 27 °C, because the floating copy plates leaked through
  the wide off RNG switch. Every bottom-plate switch is now a T-switch.
* The slow range drifted 0.15 mV while held, because an NMOS T-switch cannot pass the fine node (0.6 V to
  VDD). It is a PMOS T-switch now.
* The fine span was 0.43 of design in the fast range and 9.8 times in the slow range. Shared fine plates
  left the off bits 75% connected through the copies. The copies have their own plates now.
* At 125 °C c0 rose 80 mV during the hold. Floating plates started at 0.45 V, swung below ground and
  pumped charge into C0. The off plates are tied to C0 during reset.
* Fine plates below ground at 125 °C put about 1 mV on c0. The fine caps are switched at their top
  plates by PMOS.
* C0 ended the reset 7.8 mV short of VDD, because the plates were precharged to VDD through a weak PMOS
  that fought the reset. They are precharged to C0 instead.
* A 3 mV kick on c0 at the end of the reset came from the channel charge of a 1 um long precharge PMOS.
  It is minimum size now.
* The front end alone does not find its operating point with the default iteration limit and no shunts,
  because the off plates and the fine node float. Its benches use itl1=500 and rshunt=1e12 (1 pA/V).
* The slow-corner crossing never came for 0xFFF, because the 140 ns window was shorter than 154 ns. The
  window is 170 ns.
* The reset PMOS at 1 um / 0.13 um leaked 12 nA at ff and 125 °C. It is 3 um / 0.3 um now.
* The lock period is 1.6 ns below the crossing period, and the crossing-period ratio of the ranges was
  3.95, because C0 keeps charging R0's body and the switch node after the switch opens. The range copies
  are sized on the lock period (T_slow / T_fast = 3.9997 at 0x800).
* The half-width dummy of the plan left -3110 ppm/V on the lock period with the bench's 0.1 ns edges, and
  no dummy left +2950 ppm/V. A quarter-width dummy gives -710 ppm/V. This is to be rechecked with the
  real drivers at every corner.
* C0 rose 0.58 mV while held and fell 0.20 mV before the discharge at ff, 125 C, 1.32 V, against
  0.1 mV (``benches/droop.py``). A copy of the front end with a 0 V source in series with every
  transistor terminal on c0 and on the nodes coupled to it gave the currents at code 0x800. While
  held, the reset PMOS leaks 5.9 nA into c0 and the fine-bank switches and the fine precharge
  leak 8.4 nA into f, of which cser passes about 0.56. Before the discharge, the slow-range copies'
  bottom plate (sfix) loses 3.4 nA through xmsr, pre and the off precharge PMOS of the on coarse
  bit (xmcr5) into its grounded plate, and f loses 6.8 nA into the off fine caps. These are
  subthreshold currents of lv transistors at Vgs = 0, and for the reset PMOS they are nearly
  proportional to W/L at L of 0.3 um and more, so a longer device does not help. In a scratch copy
  with the fine switches at L = 0.3 um (same W/L) and the bank's precharge switches (xmpre, xmcr,
  xmscr, xmsr) at L = 1 um, the droop bench gave +0.51 mV held and -0.12 mV before at 1.32 V. With
  the reset PMOS also narrowed to 2u/0.3u it gave +0.42 and -0.11 mV, but that device then settles
  C0 at the largest code to only 0.03% in half a period at the slow corner, so the reset phase
  would have to grow. The 0.1 mV budget needs less than 2.7 nA on c0 over the 75 ns hold, while
  the reset PMOS alone leaks 3.7 nA at 2 um, so the budget is out of reach with lv switches at the
  present reset time. The front end is not changed here. Listed in signoff/pending.

* Driven through ganfll_drivers, the front end found no operating point for some codes (0x01a and 0x038
  at typical, TC 15 at -40 C), with NaN on c0 after every gmin and source step. The benches now hold
  the flip-flop's latches and the gate lines at their levels with the reset on (.ic), give C0 VDD
  as a first guess, skip the direct solve and step gmin by 3. A start from all nodes at 0 (uic)
  was tried and dropped: the off fine plates then start far from where they settle, and at the
  fast corner the fine span grew so that trim_step read 0.118% instead of 0.052%.
* Even so, at TC 15, -40 C and the fast corner, and at three of the 30 mismatch samples, every node
  was NaN from the first iteration with every start, and a transient from 0 V with the supply ramped
  failed at its first point too. The same deck solved at -35 and -45 C, or with the supply 1 mV
  higher or lower. The benches now also try the held and latched starts with the supply 1 mV off at
  time zero, settling to its value within the first nanosecond, long before the first measure. That
  solved the fast-corner point and mismatch sample 7. Samples 20 and 29 still failed with every start
  and with the supply 3 or 10 mV off. With the front end as redrawn for the range ratio, all 30
  samples solved in the CI run of 2026-12-22 (commit 50dfd91). The device that returns NaN has not
  been found.
* The integrator bench found no operating point at the slow corner and 1.32 V (VCTRL 0.642 V) once the
  VCO's new start level had moved the lock point, because its deck skips gmin stepping
  (gminsteps=0) and source stepping alone failed there. The bench now runs the deck again with gmin
  stepping when the first run fails. ``signoff sim signoff/ganfll.toml integrator --corner slow`` then
  gave 70.8 dB.

Runs at the crossings
---------------------

Each block bench was run once outside CI with ``make crossings`` (``benches/crossings.py``), on the
schematic, at the crossings of the specification's ranges, at commit a864e3d with the integrator's
own bias. The integrator, stability, VCO and droop benches run 1.08 and 1.32 V themselves and print
the worse case, so the slow corner's row covers ss at -40 C with 1.32 V, and the fast corner's row
covers ff at 125 C with 1.08 V. The bias deck ran at the supplies given and prints the VCO's and the
integrator's currents. The typical row is from the CI run of 7a8d842 for comparison. Figures outside
their row are marked with an asterisk and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 20 16 15 9 13 9 8 8 14

   * - Process, passives, temperature
     - Bias start; VCO, integrator current
     - Phase margin: follower, boost 1, boost 2 (deg)
     - Gain at lock (dB)
     - VCTRL at lock, 1.08 / 1.32 V
     - Kvco (MHz/V)
     - f at VCTRL = VDD (MHz)
     - Start level
     - C0 held, before (mV)
   * - tt, typical, 27 C (1.2 V)
     - 0.19 us; 0.931, 0.931 uA
     - 71.2, 73.2, 73.5
     - 80.3
     - 0.470 / 0.544 V
     - 27.8 to 31.2
     - 19.7
     - +4.9%
     - +0.011, -0.011
   * - ss, wcs, -40 C (1.08 and 1.32 V)
     - 0.21 us; 0.794, 0.662 uA; 0.18 us; 0.815, 0.679 uA
     - 78.4, 75.3, 74.2
     - 70.7
     - 0.615 / 0.642 V
     - 27.9 to 28.1
     - 14.1
     - -22.8%
     - +0.003, -0.001
   * - ff, bcs, 125 C (1.08 and 1.32 V)
     - 0.47 us; 1.120, 1.268 uA; 0.40 us; 1.174, 1.341 uA
     - 61.1, 71.8, 72.3
     - 75.6
     - 0.361 / 0.449 V
     - 23.9 to 26.8
     - 24.5
     - +22.4%
     - +0.801 *, -0.248 *
   * - ff, wcs, 125 C (bias at 1.32 V)
     - 0.40 us; 0.896, 1.056 uA
     - 72.2, 74.7, 75.1
     - 74.8
     - 0.479 / 0.579 V
     - 20.6 to 24.4
     - 16.1
     - -22.7%
     - +0.462 *, -0.190 *
   * - ss, bcs, -40 C (bias at 1.08 V)
     - 0.19 us; 1.079, 0.827 uA
     - 71.8, 73.0, 71.0
     - 72.0
     - 0.511 / 0.537 V
     - 33.8 to 34.3
     - 21.6
     - +20.3%
     - +0.004, -0.003

No block stopped working at a crossing. The droop is from the schematic front end here, and the
extracted front end gives +0.641 and -0.178 mV at the fast corner in CI. Before the integrator's own
bias, the fast corner's gain at lock was 70.6 dB and the slow corner's 70.8 dB; the higher current
at 125 C lifts the first to 75.6 dB, and the slow corner keeps 70.7 dB. The whole loop was not run at
the crossings here. At ff with wcs passives Kvco (20.64 MHz/V) sits just above its limit of 20.6 MHz/V.

Layout
------

* The first drawing ran every bottom-plate net through a corridor beside the array and a channel under
  it, about 90 fF each. An off bit's plate floats, so that capacitance sits in series with the bit and
  is added to c0. The extracted period at 0x800 was 134 ns, and step_pct 3.4%. The switches now sit in a
  row under their own caps, mirrored, with the floating nets on short collectors just under the plates
  and only driven nets on lanes below the switches.
* pre ran beside RNG and RSTB in the corridor and carried 185 fF. It is floating with the copies in the
  fast range, so all of it loaded c0. xmpre moved into the array and pre runs on one short line per row
  to a vertical beside the spine (42 fF).
* With f on a lane among the driven lines (28 to 39 fF) the fine span fell to 0.7 coarse steps, a gap of
  up to 0.5% at the coarse boundaries. f now has its own collector over the fine switches (13 fF), and
  cfine is 4.3 µm instead of 4.635 µm, since the wiring on f shrinks the span as cfine does. The planted
  layout fault puts f back on a lane.
* The remaining extraction (about 185 fF on c0, mostly TopMetal1 plates and the spine, and the plates and
  wiring of the floating copies) made the period at 0x800 15% long, and 0x000 no longer reached 100 ns
  at the slow corner. The fixed halves are 19.29 µm instead of 21.625 µm. Each cap size was then set on
  the extracted netlist at typical: the coarse bits binary to bit 0, cfine for a fine span of 1.03 coarse
  steps, and each copy for four times its fast step. The schematic alone now locks about 14% short.
* A small bit's plate wiring is a large share of it. Moving the collectors 0.6 µm further apart took
  bit 0 from 0.846 to 0.820 ns, which put a coarse boundary at +0.096%. Every change of the drawing is
  followed by a check of the coarse steps on the extraction.
* The fine LSB cap (1.139 µm) is under the kit's least MIM area of 1.30 µm² (MIM.f). It is 1.145 µm, and
  so are its copies. With fc0's own 1.9 fF its step is 45% above binary, which makes the first fine
  step (0x000 to 0x001) the largest of the table, 0.079% at the slow corner.
* T_slow/T_fast moved from 3.947 (fast corner) to 4.075 (slow corner) at 0x000. The MIM corners scale
  the caps by ±10% but not the extracted wiring and plate capacitance, and the fast range carried about
  15% of such capacitance (c0's own and the floating copies') against 3% in the slow range. No size of
  the copies could hold the ratio at all three corners. The ratio holds over the MIM corner only if the
  slow range has four times the fast range's MIM and four times its other capacitance. A metal finger
  capacitor from c0 to sfix (54 fingers on M2 to M4, left of the fixed copies in row 1, about 1.0 pF in
  the extraction) is now switched in with the fixed copies, and the copies lost the same share of
  MIM (xsfix 27.585 µm instead of 30.865 µm). Its capacitance is wiring, like what it balances, so the
  split also holds if the wiring follows the MIM corner, as the kit's own cparasitic element does with
  cap_cpara. The finger capacitor is in the extraction only, not in the schematic.
* In the slow range at 0xFC0 and above no coarse bit is off, so pre floated alone and its 30 fF to ground
  dropped out. pre also followed c0 only through the PMOS precharge switches, which stop conducting
  near the end of the discharge at ss and -40 °C, so pre's share moved with the MOS corner. A 14.1 µm
  MIM from c0 to pre (xcpre, in row 1) now carries pre along with c0 at every code and corner.
* At ff and 125 °C T_slow/T_fast at 0x000 rose by 0.016 while both alone moved it by less than 0.001.
  In the slow range the pull-up of the copy T-switch (xmscp) of every off bit leaks from VDD into the
  joined plates, which slows the discharge in that range only. These pull-ups are 0.15 µm / 1 µm now,
  which took the rise at ff and 125 °C from 0.016 to 0.006.
* After these changes the remaining corner terms are about +0.003 at the slow corner (mostly -40 °C and
  the ss MOS junctions on c0), and at 0xFFF -0.004 at the fast corner, because the copied bits carry a
  little more MIM than four times their share. The fixed copies, bit 5's copy (18.88 µm) and bit 4's
  copy (13.35 µm) were set on the extraction to center the three codes between the corners.
* The trim and range benches of signoff/ganfll_frontend.toml stopped with an unknown subcircuit once
  they drove the switches through ganfll_drivers, because the configuration handed them the front end
  alone. It now lists ganfll_drivers as a cell without a layout, so those rows are judged on the
  extracted front end with the drivers' schematic, which signoff does not sign off.
* KLayout ends a script that raises SystemExit with status 0, so a failed layout build looked like a
  good one. The script leaves through sys.exit(1).
* Vias came out 0.185 µm wide (V1.a) where their centres were off the 5 nm grid. Centres are snapped
  before the via is drawn.

Drivers layout
--------------

* The first drawing of the PMOS row had 78 M2.b errors, one under every gate. The via from a PMOS
  stub up to M4 sat at the stub's end, and its pad came 0.15 µm under the gate contact's pad, which left
  a notch of M2. The stubs now run on 0.5 µm and the vias sit there. The ntap1 ties had the same notch
  once their vias moved down, so every via of the PMOS row now sits at one height, below the stub ends.
* With CKP on the lane beside MASTERB, the drivers bench on the extracted drivers gave a discharge window
  of +49 ps/V at typical, against +0.34 ps/V on the schematic. CKP rises at the capture edge and coupled
  1.95 fF into MASTERB, which the NOR's 0.31 µm NMOS holds low before DIS rises, so the DIS rising edge
  came late, and later at low supply. With both clocks on the outer lanes, beside the supplies, the
  window still moved +28 ps/V, which shows that the added wiring load on the latch moves the window too.
  CKP now runs beside MASTER and Q, and MASTERB between MASTERP and the static ENAN. The 2.2 fF from CKP
  into MASTER offsets the load, and the window moved +0.62 ps/V at typical in that drawing.
* With the first drawing (every device in the one wide channel, commit d1a41fa) signoff's run gave
  T_slow/T_fast of 3.9869, 3.9922 and 3.9946 at typical and 3.9851, 3.9878 and 3.9860 at the fast corner,
  below 3.996, while the trim step was still met. The cause is the DISB chain. A deck from the range
  bench's own body with the DISB crossings added showed DISB rising 119 ps after DIS fell at typical,
  against 1.3 ps with the schematic drivers, so the dummy no longer took the switch's charge. The always-on
  gate at the head of the DISB chain is two 0.15 µm devices, and D2B carried 5.8 fF of wiring.
* The discharge gates then got a channel of their own, three lanes high, with their supplies on rails,
  which halved the wiring on every net of both chains (D2B 2.8 fF). The ratios did not move at typical
  (3.9870 at 0x000) and rose by 0.003 at the fast corner, because both chains got faster and DISB still
  rose 51 ps after DIS fell. Taking the wiring capacitance of D2, D3, D2B and D3B out of
  this extraction brought the typical ratios back to 3.9977, 3.9999 and 4.0010. Putting the DISB chain's own wiring below 1 fF is not possible with stubs
  across a channel.
* The paths are now matched in delay. A metal finger capacitor from D2 to VSS holds DIS back, and its
  size was set with the range bench on the extraction at all three corners: 8 fingers 2 µm high left
  typical at 3.9917, 16 fingers pushed it to 4.0033 to 4.0043, and 12 fingers 2 µm high put the fast
  corner's 0x000 at 4.0042. 12 fingers 1.9 µm high gave 3.9962 to 4.0002 at typical, 3.9966 to 4.0030
  at the fast corner and 3.9985 to 4.0025 at the slow corner, and 1.95 µm splits the remaining margin
  between the typical and fast corners. These runs called benches/ranges.py directly on signoff's corner
  headers, and only signoff's run below signs the rows.
* The first drawing of the short channel shorted VDD to VSS in LVS. The gates of xtg were routed to the
  channel's VSS and VDD lanes like any other pin, so the NMOS gate's stub went up through the lowered
  PMOS row to the VDD lane and met the PMOS gate's stub, which is on VSS. The two gates now go to short
  lanes of their own (VSS_TIE and VDD_TIE) that the tie column feeds.
* With the discharge gates on their short channel the window of the drivers bench moved from +0.62 to
  -11.9 ps/V at typical, and to -12.4 ps/V with the finger capacitor on D2, outside the whole loop's
  limit of ±5 ps/V. This is open. The whole-loop configuration still simulates the drivers' schematic,
  and the slow and fast corners have not been run with the extracted drivers.
* Net CK1 had two drivers in the schematic: xck1 from CKI, which feeds CKL and CLK, and xfck1 from
  CKS, which clocks the discharge flip-flop. Both switched the same way about two inverter delays
  apart and fought for that time on every edge, and the master's pull-down width (0.31 um) had been
  set with the fight in place. The flip-flop's clock is now a net of its own (CKF, in the channel
  lane beside CK1). The drivers bench on the schematic then gave -7.6, -12.4 and -5.0 ps/V (typical,
  slow, fast), so the pull-down was swept again: 0.27 um gave -1.75, -1.86 and -1.85 ps/V, and 0.26 um
  -0.18, +0.81 and -1.05 ps/V, which is kept. With the split the range bench gave 4.0041 at 0x000 at
  the fast corner with the D2 capacitor 1.95 um high, and 3.9962 at typical with 1.85 um. At 1.9 um
  and with the 0.26 um pull-down it gives 3.9969 to 4.0004 at typical, 3.9994 to 4.0028 at the slow
  corner and 3.9968 to 4.0032 at the fast corner (``signoff sim signoff/ganfll_frontend.toml
  ranges``).
