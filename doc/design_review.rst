Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases by hand and from the kit's model files, and the plan
was changed where a case held. A second reading of the plan and the specification added cases S1 to S4,
and the later reviews added R10 to R37 and the labelled nets. This table keeps each finding, what was
done about it and the run that covers it. "Run" means the named bench was simulated in this project, and
the result column gives what it printed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rsil in the VDD-side leg adds TC at every code, so the best code leaves +1.7% at 125 °C.
     - blocks the design
     - The trimmed rppd/rsil leg R2 goes to ground and R1 (rppd) to VDD.
     - ``benches/frontend_tc.py`` at typical, -40/27/125 °C, TC 0 and 15. Run: the period's slope is +60.7 ppm/K at code 0 and -60.2 ppm/K at code 15, so it changes sign; code 8 is flattest.
   * - R2
     - The discharge switch leaks the held sample at 125 °C (1 to 6% of frequency).
     - fails fast_error, slow_error
     - Small T-switch with its midpoint pulled high while off, on-resistance balanced against R2's path.
     - ``benches/droop.py`` at every corner in signoff/ganfll.toml (frontend_droop_held, frontend_droop_before). Run (signoff run of 2026-12-22 at commit 0678be1 (extracted front end)): held +0.011 mV and before -0.011 mV at typical, -0.002 and -0.009 mV at slow, +0.641 and -0.178 mV at fast (1.32 V; +0.602 and -0.149 mV at 1.08 V), against 0.1 mV. Unmet at the fast corner, listed. The leaking devices and the attempts are in doc/design_notes.rst.
   * - R3
     - The overlap charge of the discharge switch puts a fixed 1.8 to 4 mV on C0, -3700 to -8400 ppm/V.
     - fails supply_sensitivity_fast
     - Smaller switch and a half-width dummy driven by the complementary phase.
     - supply_sensitivity_fast at every corner. Run (signoff run of 2026-12-22 at commit 0678be1 (extracted front end)): 3672 ppm/V at typical, 6065 at slow and 1584 at fast, against 4000; unmet at the slow corner, listed. The dummy is quarter width, not half: with the bench's 0.1 ns edges half width left -3110 ppm/V and quarter width -710 ppm/V on the front end alone. The terms are in R11's row.
   * - R4
     - Slow discharge gate edges make the window grow with VDD, about +7000 ppm/V.
     - fails supply_sensitivity_fast
     - Discharge gate edges of 0.15 ns or faster; on-resistances balanced as Ron2/R2 = (Ron0/R0)/k.
     - ``benches/drivers_supply.py`` (rows discharge_edges and driver_edges), with the VCO, bias, logic and drivers loaded by the front end, at 1.08 and 1.32 V. Run (signoff run of 2026-12-22 at commit 0678be1 (extracted front end)): the slowest DIS or DISB edge is 71.6 ps (typical), 80.3 ps (slow) and 64.3 ps (fast), and the slowest other driver edge 305, 370 and 253 ps. supply_sensitivity_fast as for R3.
   * - R5
     - Six coarse bits of 0.7% cannot reach 10 MHz at the bcs passive corner.
     - fails lock_every_corner
     - Coarse steps of about 0.8% and a fine span of 1.1 coarse steps, about ±25% in all.
     - trim bench at every corner in CI. Run (signoff run of 2026-12-22 at commit 0678be1 (extracted front end)): the extreme codes bracket 100 ns with 27.1% (typical), 12.9% (slow) and 5.1% (fast) to spare, and lock_every_corner is met at every corner (-0.024%, -0.013%, +0.008%).
   * - R6
     - The curvature budget was four times too small.
     - margin
     - The budget carries +0.30% one-sided; the TC step is halved to about 8 ppm/K.
     - ``make temperature-curve`` (doc/temperature_curve_*.csv), trimmed at 27 °C and 1.2 V: -0.355% to -0.004% at typical, -0.268% to +0.063% at slow and -0.358% to +0.056% at fast, where 6 of 35 points did not settle or stopped (listed). fast_error at every corner (signoff run of 2026-12-22 at commit 0678be1 (extracted front end)): worst -0.375% (typical), -0.337% (slow) and -0.374% (fast).
   * - R7
     - The VCTRL start level does not exist while EN is low, so the loop slews from 0 V.
     - fails lock_time at ss
     - The clamp holds VCTRL at the replica start level for 16 VCO periods after EN, and the VCO runs only
       once the bias does.
     - ``benches/lock.sp`` from EN with no initial condition at typical. Run at every corner on the extracted front end with the start level fed from VDD: VCTRL 0.508 V against a start level of 0.509 V at the first integration (typical), lock in 2.6 µs (typical), 4.7 µs (slow) and 3.9 µs (fast). ``benches/vco.py`` (vco_start_level) at every corner: -22.9% to +22.4%.
   * - R8
     - Bridges with fixed levels fake a supply term of about ±8300 ppm/V.
     - false figure
     - Bridge levels from each point's VDD, thresholds at VDD/2, edges and delays of 0.1 ns. Since S2 the
       bridges no longer reach the window, which the discharge flip-flop takes from the VCO's edges.
     - ``benches/drivers_supply.py`` (row discharge_window_supply), window less the VCO period at 1.08 and 1.32 V. Run (CI run of d0a1612, extracted front end, drivers' schematic with the flip-flop's clock on its own net, L1): -0.18 ps/V (typical), +0.81 ps/V (slow) and -1.05 ps/V (fast), against 5 ps/V; +0.34, +2.11 and -1.13 ps/V at 0678be1. The first run, through the bridges and before the flip-flop, gave -10.6 ps/V at typical. See R12 for the two instant rows.
   * - R9
     - CI time was understated and could pass the 120-minute limit.
     - margin
     - Trim code from the table, the loop at that code and its neighbour, the neighbour started from the
       locked VCTRL, short faults, cpu_s printed by every command bench.
     - CPU time of each bench and of the whole CI run in the README. Run: a whole-loop transient costs about 16 CPU s a microsecond alone, and the CI run on a clean clone of 5f6f0ef took 3080 s of wall time and 21,350 CPU s on 8 cores, against 30 minutes and 10,000 CPU s. Each bench's CPU time roughly doubles under CI's load. The CPU-time rows are printed stretch rows and gate nothing. Listed.
   * - R12
     - R8's run judged the on and off instants, which both follow the CMOS delay from the ring to the
       switch (-699 and -710 ps/V at typical) and can never hold 5 ps/V. Only their difference, the
       window, reaches the frequency.
     - false figure
     - The two instant rows (discharge_on_supply, discharge_off_supply) are dropped. The window row
       stays at 5 ps/V and runs at every corner with the discharge flip-flop.
     - ``benches/drivers_supply.py`` at every corner, as for R8. The instants now move -945 ps/V each (typical, CI run of d0a1612) and are printed only.
   * - R13
     - The integrator's dummy follower and its two cascode boosts are feedback loops with no stability run.
     - fails the specification's stability requirement
     - A 25 fF capacitor on each boost output; the boosts had 37 to 41 degrees of phase margin without it.
     - ``benches/stability.py`` at every corner (follower_phase_margin, boost1_phase_margin, boost2_phase_margin), Tian's probe at the lock VCTRL, 1.08 and 1.32 V, both ranges, output gated either way, swept from 100 Hz. Run (CI run of d0a1612, with the integrator's own bias): at least 71.2, 73.2 and 73.5 degrees at typical, 78.4, 75.3 and 74.2 slow, 61.1, 71.8 and 72.3 fast. The crossings (``make crossings``) give 61.1 degrees or more.
   * - R14
     - At ff, bcs, 125 °C and 1.08 V the loop locks with VCTRL at 0.286 V, below the integrator's range.
     - margin
     - The VCO's V-to-I device is twice as long, so the loop locks higher, and the boost device is 0.6u/4u.
     - ``benches/integrator.py`` (integrator_gain_at_lock) and ``benches/vco.py`` (vco_lock_above_low_end) at every corner. Run: the loop locks at 0.361 V there with 70.6 dB of gain (65.5 dB at 0.288 V before), and with the integrator's own bias, whose current rises with temperature, 75.6 dB (CI run of d0a1612). The integrator's range below the lock level was not run again since the boost change, listed.
   * - R10
     - At typical, FT 0x800 and TC 8, the loop locked 0.27% below the period of its own front-end table.
     - fails model_agreement, adds to the supply rows
     - The front-end benches drive the switches through ganfll_drivers and the discharge flip-flop, as
       the loop does (the table had bench inverters). The 0.27% was the real drivers' charge and timing,
       which the table lacked; the window's skew is only -2 ps.
     - Row table_agreement (loop.table_offset_pct, ±0.05%) at every corner. Run (signoff run of 2026-12-22 at commit 0678be1 (extracted front end)): -0.055% (typical), +0.020% (slow) and -0.169% (fast); at the fast corner the offset was the OUT jump of R15. With R15 mended, ``benches/loop.py`` outside signoff gave -0.023%, +0.032% and -0.042%.
   * - R11
     - The supply rows were missed with no account of their terms.
     - fails supply_sensitivity_fast
     - A bench of the terms (``benches/supply_terms.py``, ``make supply-terms``). Each range is run at
       1.08 and 1.32 V on the front end alone through the drivers and in the whole loop, and the two
       ranges are solved for fixed terms F, which shrink four times in the slow range, and relative
       terms R (fast = F + R, slow = F/4 + R).
     - Run outside CI at typical only, extracted front end, 3 um dummy. Front end alone: -1783 ppm/V
       (fast range) and +615 (slow), so F = -3198 and R = +1415 ppm/V. Whole loop: -696 and +1687, so
       F = -3177 and R = +2482. The integrator's offset gives +37 and +27 ppm/V. The loop adds no fixed
       term to the front end's and about +1050 ppm/V of relative terms that are not located yet. The
       two kinds cancel in the fast range only in part. Not run at the slow or fast corner. The row
       itself: 4480, 5128 and 1266 ppm/V in the CI run of d0a1612, unmet at typical and slow; the 1 ns
       step's scatter moves it by about 1000 ppm/V (doc/design_notes.rst, Whole loop).
   * - R15
     - The dummy follower sits 15 mV above VCTRL in the locked loop, so OUT jumps at every gating edge.
     - margin, adds to R11
     - The follower is two stages with a diode load and sits 2 to 4 mV below VCTRL. The gating switches
       are at minimum width with a slightly wider NMOS dummy, the clamp PMOS is narrower because it
       leaks into VCTRL at 125 °C, and a narrower boost lifts the folding nodes at the fast corner.
       See the design notes (Integrator).
     - A whole-loop run at the fast corner (FT 3594, extracted front end, outside CI) showed VCTRL stepping up 0.27 mV at every INT edge before the fix. ``benches/integrator_gating.py`` at every corner, outside CI: the input that leaves VCTRL still over an update fell from 0.201, -0.001 and 0.672 mV (typical, slow, fast) to 0.036, -0.044 and 0.158 mV. Row table_agreement in CI.
   * - R16
     - RDY stays high through a range change.
     - fails the user's use of RDY
     - RDY falls while EN is low and when a change of RANGE is applied at an update boundary, and rises
       64 updates (25.6 µs in the fast range) after the clamp release or the change.
     - ``benches/logic.py`` (row logic_bench): the Icarus testbench changes RANGE both ways and toggles
       EN, at 48% and 53% duty, and checks every fall and rise of RDY. Run: 0 failures; with RDY made
       not to fall on a range change, 150.
   * - R17
     - INT and SMP are decoded from the period counter with the clock level and pulse at every h7-to-h0
       edge in silicon.
     - fails in silicon
     - Every output comes from flip-flops: SMP and the discharge D input from one falling-edge flip-flop
       each, RST and INT as in R23. The discharge window does not depend on the logic at all: the
       flip-flop in ganfll_drivers takes both of its edges from the VCO (S2).
     - ``benches/logic.py`` (row logic_bench) checks every phase of every update and that no output
       changes off the clock edge that should move it. Run: 0 failures at 48% and 53% duty; the
       previous RTL gave 2261, among them the zero-width RST and SMP pulses at the counter edges. The
       whole-loop lock bench at typical gave the same figures with both (3.43686 µs, gain 0.898827). The
       gate-level simulation of the flow's netlist is not built yet, listed.
   * - R18
     - The corners did not fit in CI at the first cut's cost.
     - margin
     - Loop gain near 1 (C_INT 1.25 pF), runs of about twelve updates measured over three, a 1 ns step
       limit in both ranges, and CPU goals for the command benches.
     - .ci/run prints the whole run's CPU time; the figures are in the README. The integrator's Gm now
       follows 1/R, not 1/T (its own rppd bias), and the slow range settles at every corner: about 0.5
       an update at ss, wcs and 125 °C and about 1.4 at ff and -40 °C, where it rang at 1.8 before. The
       lock bench gives 0.90, 0.82 and 0.61 in the fast range (CI run of d0a1612). Every ngspice run
       under make test takes one of eight slots, so the runs of all benches never outnumber the cores.
       Still over the plan's budget, listed.
   * - R20
     - The loop-gain measure (ratios of consecutive update errors within 2e-4 to 2e-2) cannot see a gain
       near 1.
     - fails lock_time and loop_stability
     - The lock bench steps FT4 by 16 fine codes once locked, and the gain is the least-squares ratio of
       the errors of the still periods before each integration, which takes a step into the floor too.
     - ``tests/test_measure.py`` and ``tests/test_lock.py`` at L = 0.3 to 1.4, 1 - L = 0.1 and -0.2
       among them, a slew start, one step into the floor and garbled input; lock bench at every corner.
   * - R21
     - Neither kind of supply term fits its share, and the flip-flop acts on neither.
     - fails supply_sensitivity_fast
     - See R11's run. The dummy alone cannot zero the fixed term on the extracted front end: at typical
       its width moved the front end's fixed term from -3198 (3 um) to -2385 (6 um) and -2201 ppm/V
       (12 um).
     - Front end alone through the drivers at 1.08, 1.2 and 1.32 V in both ranges, run outside CI.
   * - R22
     - The CPU table was costed at the fast machine's rate and left out the faults.
     - margin
     - The slow bench steps the supply within one run at each temperature: 1.2 V from EN, then VDD, EN
       and every high pin ramped together over 0.1 us to 1.08 V and then to 1.32 V, each measured once
       settled again. The fast range gained nothing from it (a stepped point needed as many updates
       as a run from EN) and keeps a run for every point. See the design notes (Whole loop).
     - Row stepped_supply_agreement: the slow bench runs 27 °C and 1.08 V alone at every corner and
       prints the stepped point against it (±0.01%). The slow range is measured two updates after it
       first comes within 1e-4, since a point closing in by half an update passed that check up to
       0.011% short (+0.0112% at the slow corner in the CI run of 7a8d842). Run: see the README for the
       CI run of d0a1612. .ci/run's CPU total, in the README.
   * - R23
     - RST and INT cannot come from single flip-flops, since each starts on a rising edge and ends on a
       falling one.
     - blocks the logic as written
     - RST is the AND of a rising-edge flip-flop high in h0 and h1 and a falling-edge one high in h7 and
       h0; INT the AND of a rising-edge flip-flop high in h6 and h7 (once the clamp is released) and the
       falling-edge SMP flip-flop, high in h5 and h6.
     - ``benches/logic.py`` as for R17. The planted fault ``tests/faults/logic_integrate_single_flop.patch``
       takes INT from its rising-edge flip-flop alone, a whole period long. Run: 3272 failures.
   * - S1
     - The slow range was signed off with its own trim code, but the chip has one FT code for both ranges.
       Capacitance on C0 that does not scale by four leaves the slow period about 0.75% short.
     - fails slow_error in use
     - The slow bench runs with the code found in the fast range. The front end switches in a fixed
       capacitance with the range copies so that the slow period is four fast periods at the same code.
     - slow bench in CI. Run at typical: worst +0.28% over the nine points on the fast range's code. T_slow / T_fast is 3.998 to 4.0005 over the code range (front end alone).
   * - S2
     - The rise/fall skew of the real phase logic changes the discharge window with VDD, up to
       1800 ppm/V, and no row sees it.
     - fails supply_sensitivity in silicon
     - Both discharge edges come from one transistor D flip-flop in ganfll_drivers, clocked by the VCO's
       rising edge. The phase generator supplies only D, from a falling-edge flip-flop, half a period
       ahead of each edge. EN low sets the flip-flop, so DIS holds C0 at ground.
     - ``benches/drivers_supply.py`` at every corner, as for R8. The front-end benches (trim, TC search, mismatch) drive the switches through the same drivers and flip-flop, clocked from a bench clock. Run: the trim table's lock period at 0x800 and TC 8 (typical) moved from 100.006 to 100.278 ns, and the lock bench at the same code (typical) ended at 9.9741 MHz, 0.018% above the table's 9.9722 MHz.
   * - S3
     - The fine bank behind a series capacitor is not additive, so single-bit runs hide a 0.2% jump at
       the coarse boundaries.
     - fails trim_step
     - The trim table simulates all 64 fine codes and takes step_pct over all 4096 codes, coarse
       boundaries included.
     - trim bench in CI, ``tests/test_trim.py``. Run: step_pct 0.085% (typical), 0.084% (slow), 0.052% (fast).
   * - S4
     - fast_error, slow_error and mismatch_spread can pass on the schematic front end, though they are
       required with the extracted front end.
     - false pass
     - The front end is drawn (``layout/ganfll_frontend.py``), and its ``layout`` key in
       signoff/ganfll.toml hands every bench that lists it Magic's extraction.
     - ``signoff sim signoff/ganfll.toml trim --corner typ`` simulates the extracted netlist. Run: step_pct
       0.079%, 0x800 at 98.9 ns. fast_error and slow_error have not been rerun on it.
   * - R19
     - The floating plates of the slow-range copies load C0 in the fast range only, so the slow period comes
       out short on the extracted front end.
     - fails slow_error
     - The copies are sized again on the extracted netlist, each copied bit for four times its fast step.
       A metal finger capacitor from c0 to sfix (about 1.0 pF) gives the slow range four times the fast
       range's wiring capacitance, so the ratio holds over the MIM corner. A MIM from c0 to pre keeps
       pre's capacitance at 0xFFF, and the slow-range T-switch pull-ups are 1 µm long against leakage.
     - ``benches/ranges.py`` in signoff/ganfll_frontend.toml, rows slow_ratio_000, _800 and _fff (3.996 to
       4.004). Run: the CI run of d0a1612, with the front end and the drivers both extracted and the
       drivers' D2 capacitor 1.9 µm high (L1), gave 3.9969, 3.9992 and 4.0004 at typical, 3.9994,
       4.0014 and 4.0028 at the slow corner, and 4.0032, 4.0013 and 3.9968 at the fast corner, and the
       configuration ended SIGNOFF PASS.
   * - Smaller
     - The benches probe v(xfe.c0) and v(xfe.tap), which are not ports, and under a layout fault only
       labelled nets are probed.
     - stops a fault run
     - c0 and tap are labelled on metal in the top cell, as every port is.
     - The layout fault (``tests/faults/frontend_fine_node_on_a_lane.patch``) runs the trim bench to its
       figure: step_pct 0.33 to 0.38%.
   * - L1
     - Found while drawing the drivers: net CK1 had two drivers, the output clock chain's first inverter
       (from CKI) and the discharge flip-flop's third clock inverter (from CKS), which switched about two
       inverter delays apart and fought on every edge.
     - margin, moves the discharge window
     - The flip-flop's clock is a net of its own (CKF). The master's pull-down went from 0.31 to 0.26 µm
       to balance the DIS delays again, and the drawn drivers' D2 capacitor from 1.95 to 1.9 µm high.
     - ``benches/drivers_supply.py`` at every corner (discharge_window_supply) and ``benches/ranges.py``
       in signoff/ganfll_frontend.toml. Run: see R8 and R19. With the extracted drivers the window moves
       -50.9, -121.6 and -26.1 ps/V (``signoff sim`` on a copy of signoff/ganfll.toml that gives the
       drivers their layout), so the whole loop still simulates the drivers' schematic, listed.
   * - R24
     - With other simulations on the machine, the front end's ranges bench waited 28 minutes for an
       ngspice slot that the whole loop's sweeps held and reached signoff's 30-minute time-out. On a
       2-core machine the CI of 17,800 to 20,000 CPU s cannot finish within 120 minutes.
     - CI red, nothing lands
     - Every command bench of both configurations has a 110-minute time-out, more than the CPU time of
       both configurations over two cores. The slow range's 1 ns step was traced to a numerical fault
       (trtol 7) and now runs at 2 ns with trtol 1. The drivers bench measures its windows from 0.8 µs
       and ends at 3.1 µs instead of 3.5 µs.
     - The final CI run with two busy processes beside it, and .ci/run's CPU total (README). The CPU
       goal of 10,000 s is not met, listed.
   * - R25
     - The integrator's random offset (about 1.06 mV sigma) gives each part its own supply slope of about
       2350 ppm/V sigma, which corner runs never show.
     - fails supply_sensitivity_fast in silicon
     - Offset cancellation within every update, with the supply work that follows the model and the logic.
     - Not built yet.
   * - R26
     - The discharge switch's overlap charge after cut-off, the reset PMOS's and the sampling switches'
       are fixed in volts, and a full-swing dummy cannot return them.
     - fails supply_sensitivity_fast
     - Cancelling charges that are fixed in volts too, sized from a charge account, with the supply work.
     - Not built yet.
   * - R27
     - The discharge window holds its row on the drivers' schematic only; the drawn drivers move it -51
       to -122 ps/V.
     - fails discharge_window_supply in silicon
     - Both window edges retimed at the switch and drawn mirror-symmetric, with the supply work.
     - Not built yet.
   * - R28
     - The supply figure came from three updates with a 0.02% scatter and bent back at 1.32 V, and the
       terms bench disagreed with it in sign.
     - false figure
     - The scatter was numerical (trtol 7). Whole-loop sessions run at trtol 1, the fast range at 0.5 ns,
       and each supply point at 27 °C is measured over eight updates (four in the slow range) after its
       settling check. The benches print the signed half-slopes and the span, and the row's standard
       error. The terms bench runs on the fast bench's own trim and measures the loop the same way.
     - ``tests/test_supply_measure.py`` (known slopes and scatter, either order, garbled points) and
       ``tests/test_loop_figures.py``; rows supply_resolution_fast and supply_resolution_slow (200 ppm/V)
       at every corner; ``make supply-terms`` at typical and slow, outside CI (design notes).
   * - R29
     - A phase generator that does not load only prints an instance message, and the run passes.
     - false figure
     - "d_cosim failed to load simulation binary" fails the run and the paused session.
     - ``tests/test_cosim_load.py`` runs ngspice on a deck with a missing library, run and paused, and
       on the built library.
   * - R30
     - The kit path is written into the code and into spice/.spiceinit.
     - fails on any other install
     - Models and osdi libraries come from PDK_ROOT; the start-up file is written into build/spiceinit.
     - ``tests/test_kit_root.py``: a kit root named nokit fails before ngspice runs, and the header and
       start-up file follow PDK_ROOT.
   * - R31
     - An EN toggle while locked stops the simulator, and no bench shows a relock.
     - mode changes unverified
     - A modes bench, with the supply work.
     - Not built yet.
   * - R32
     - The slow range's loop gain spans about 0.5 to 1.4 against 0.58 to 0.90 in the fast range.
     - fails slow_error at the fast corner
     - The slow range keeps the fast range's Gm and switches in three more C_INT units, with the supply
       work.
     - Not built yet.
   * - R33
     - Sized on the charge account as it stood, the dummies would double the fast row.
     - false figure
     - Nothing is sized until the front end alone and the loop's terms match the signed row within
       300 ppm/V in both ranges at typical and at the slow corner.
     - ``make supply-terms`` prints the terms, the loop's signed slopes and closure_ppm_per_v. Run: see
       the design notes.
   * - R34
     - The relative term (+1415 ppm/V on the front end alone, +2482 in the loop) has no share that it can
       meet and is not located.
     - fails supply_spread
     - Each switch path's on-resistance and the divider ratio against supply, with the supply work.
     - Not built yet.
   * - R35
     - Choppers at the folding nodes leave the top mirror's offset and the duty and lag residues, about
       twice the residual budget.
     - fails the residual share
     - The whole signal path chopped, or auto-zero, chosen by a residual bench, with the supply work.
     - Not built yet.
   * - R36
     - A clocked final stage needs both clock phases, and one inverter between them moves the window.
     - fails discharge_window_supply on the extracted drivers
     - Both phases from one node with equal loads and edges under 0.1 ns, with the supply work.
     - Not built yet.
   * - R37
     - The new rows do not fit the CPU goal, and a fixed order of configurations does not stop a queue
       inside one.
     - CI past 120 minutes on 2 cores
     - Time-outs sized for the queue (R24). Each new row is costed before it is built, and the mismatch
       rows of the supply work run on the shortest circuit that shows them.
     - The 110-minute time-outs in both configurations; the mismatch rows are not built yet.
