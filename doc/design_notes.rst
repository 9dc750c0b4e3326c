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

Drivers
-------

* DIS/DISB skew was 650 ps, because the DISB transmission gate had its gate and source swapped. It was
  reconnected.
* DIS fell 28 ps later than it rose at 1.2 V. Wider PMOS in stages 1 and 3 bring the difference to 3 ps.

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
  Listed as unmet.
* The jitter estimate is about 2840 ppm at typical against the 500 ppm stretch row. The VCO's V-to-I
  runs at about 1 uA, and its current noise, averaged over one period, dominates. An earlier version of
  the estimate also counted the start-level replica's noise, which is not in the loop once the clamp is
  released; VCTRL now comes from a quiet source at the replica's level.
* A deck that measured at {vdd/2} inside .control failed, because braces are not expanded there. The
  level is passed in with .csparam.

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
* T_slow/T_fast moves from 3.947 (fast corner) to 4.075 (slow corner) at 0x000. The MIM corners scale
  the caps by ±10% but not the extracted wiring and plate capacitance, and the fast range carries about
  15% of such capacitance (c0's own and the floating copies') against 3% in the slow range. No size of
  the copies holds the ratio at all three corners. A slow-range capacitance that does not scale either
  (a switched metal capacitor of about 1.5 pF), or much less floating plate in the fast range, would.
  Listed as unmet.
* At 0xFFF in the slow range no coarse bit is off, so pre floats alone, and its 30 fF to ground, which
  every other code adds to c0 through the floating plates, drops out. The slow period at 0xFC0 and above
  is 1 ns short, and T_slow/T_fast is 3.9952 at 0xFFF at typical while 0x000 and 0x800 hold. Listed.
* KLayout ends a script that raises SystemExit with status 0, so a failed layout build looked like a
  good one. The script leaves through sys.exit(1).
* Vias came out 0.185 µm wide (V1.a) where their centres were off the 5 nm grid. Centres are snapped
  before the via is drawn.
