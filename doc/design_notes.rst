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
