# ganfll

ganfll is a 10 MHz on-chip RC frequency reference for an automotive microcontroller, in place of a
crystal. It is a sampling frequency-locked loop on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V) that locks
the period of a current-starved ring VCO to the discharge time of R0·C0 down to a resistive divider's tap,
T = R0·C0·ln(1 + R1/R2). The temperature coefficient of R0·C0 is cancelled in the divider: R2 is a
trimmed series of rppd and rsil segments, so R0 stays a single rppd resistor. After one trim at 27 °C the
target is ±0.8% from -40 to 125 °C. One pin selects a 2.5 MHz low-power range.

```
            EN  RANGE                    FT[11:0]  TC[3:0]
             |    |                          |        |
        +----+----+-------+         +--------+--------+--------+
        |  phase generator |  RST   | front end: R0, C0 bank   |  SC0, STAP  +-------------+
 CLK <--+  (SystemVerilog, +------->| (x4 in the slow range),  +------------>| integrator  |
        |   d_cosim)       |  DIS   | R1, R2 with TC segments, |             | Gm-C, clamp |
        +--+-------^-------+  SMP   | reset/discharge/sample   |             +------+------+
           | drivers|        INT    +--------------------------+                    | VCTRL
           v        |  CKL                                                          v
        switch gates +------------------------------------------------------ ring VCO <-- bias
```

## Results

The figures are from the CI run on a clean clone of commit d0a1612 on 2026-12-23 (`.ci/run`, which runs
`signoff run signoff/ganfll.toml` and `signoff run signoff/ganfll_frontend.toml`). Every bench that lists
ganfll_frontend simulates its layout as Magic extracts it, and the other blocks from their schematics.
"typ" is tt, typical passives, 1.2 V, 27 °C; "slow" is ss, wcs, 1.08 V, -40 °C; "fast" is ff, bcs, 1.32
V, 125 °C. Rows that sweep temperature or supply do so at the corner's process and passives. Rows not
met, and parts not built yet, are listed in `signoff/pending`. The commits after d0a1612 change
`signoff/pending`, the documents and the layout scripts' structure (with the same geometry), and CI ran
again on a clean clone of 5c27f30 (see CPU time below).

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner: loop trimmed at the corner | ±0.1% | +0.004% | +0.038% | +0.005% | met |
| fast_error: fast range after one trim, -40/27/125 °C, 1.08/1.2/1.32 V | ±0.8% | -0.368% | -0.348% | -0.381% | met |
| fast_error_tight (stretch) | ±0.4% | -0.368% | -0.348% | -0.381% | met |
| slow_error: slow range on the fast range's code, same 9 points | ±0.8% | -0.337% | -0.353% | not measured | open |
| lock_time: EN to within 0.1% | ≤ 20 µs | 3.44 µs | 4.28 µs | 3.29 µs | met |
| loop_stability: gain per update, fast range | 0.2 to 1.5 | 0.90 | 0.82 | 0.61 | met |
| mismatch_spread: 3σ of 30 samples before trim | ±1.5% | ±0.87% | | | met |
| supply_sensitivity_fast | ≤ 4000 ppm/V | 4480 | 5128 | 1266 | open |
| supply_sensitivity_slow | ≤ 4000 ppm/V | 2224 | 2645 | not measured | open |
| supply_power: fast range, locked | ≤ 150 µW | 33.5 µW | | | met |
| trim_range_down, trim_range_up | ≥ 20% | 26.04, 26.08% | 26.44, 26.48% | 25.48, 25.45% | met |
| trim_step: largest step over all 4096 codes | ≤ 0.1% | 0.078% | 0.077% | 0.073% | met |
| bias_startup | ≤ 2 µs | 0.19 µs | 0.21 µs | 0.40 µs | met |
| jitter (stretch), estimate from .noise | ≤ 500 ppm | 2883 ppm | 2271 ppm | 2821 ppm | printed, unmet |
| model_agreement, model_fast_error | ±0.1%, ±0.8% | | | | not built |
| logic_bench, logic_reset, flow rows | | | | | not built |

The integrator now takes its bias from a core of its own with an rppd resistor, whose current is close
to PTAT, so its Gm follows 1/R instead of 1/T. Before, the loop gain per update spread from about 0.2
(ss, wcs, 125 °C) to 1.8 (ff, -40 °C), and the slow range did not settle at the slow corner and rang at
the fast corner. Now it settles in both, with about 0.5 and 1.4 an update. At the fast corner the slow
bench still stopped at -40 °C and 1.32 V, the point stepped 0.24 V from 1.08 V, where the update error
had not come within 0.01% over three updates when a jump of +0.12% came and the run's 14 updates ran
out. supply_sensitivity_fast is above its limit at typical and slow. Once locked, the update error
wanders by about ±0.02% at the 1 ns step, which moves that figure by about 1000 ppm/V, and a 16 µs run
at typical puts the 1.08 V side at about 5300 ppm/V (doc/design_notes.rst, Whole loop).

Rows of the project's own, from the same run:

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| table_agreement: loop against the front end's lock period (R10, R15) | ±0.05% | -0.012% | +0.013% | -0.024% | met |
| stepped_supply_agreement: slow range, 27 °C, 1.08 V stepped against alone (R22) | ±0.01% | +0.0049% | +0.0056% | not measured | open |
| discharge_window_supply (R8, R12) | ±5 ps/V | -0.18 | +0.81 | -1.05 | met |
| discharge_edges, driver_edges | ≤ 150 ps, ≤ 1 ns | 72, 305 ps | 80, 370 ps | 64, 253 ps | met |
| follower, boost1, boost2 phase margin (R13) | ≥ 45° | 71.2, 73.2, 73.5° | 78.4, 75.3, 74.2° | 61.1, 71.8, 72.3° | met |
| integrator_gain_at_lock (R14) | ≥ 70 dB | 80.3 dB | 70.7 dB | 75.6 dB | met |
| vco_lock_above_low_end, below_high_end | ≥ 0 mV | 170, 260 mV | 315, 115 mV | 61, 369 mV | met |
| vco_top_frequency | ≤ 25 MHz | 19.7 MHz | 14.1 MHz | 24.5 MHz | met |
| vco_gain_low, vco_gain_high | ≥ 20.6, ≤ 38.4 MHz/V | 27.8, 31.2 | 28.0, 28.1 | 23.8, 26.9 | met |
| vco_start_level | ±30% | +4.9% | -22.9% | +22.4% | met |
| bias_current: the VCO's reference | 0.65 to 1.21 µA | 0.93 µA | 0.79 µA | 1.17 µA | met |
| integrator's bias current (printed) | | 0.93 µA | 0.66 µA | 1.34 µA | |
| frontend_droop_held, frontend_droop_before (R2) | ±0.1 mV | +0.011, -0.011 mV | -0.002, -0.009 mV | +0.641, -0.178 mV | open |

The mismatch spread combines the integrator's offset and the divider's ratio through the front end's
slope at lock. The jitter figure is an estimate from .noise of the integrator, the sampled nodes and the
VCO's V-to-I, since ngspice has no periodic noise analysis, and the ring's own switching devices are not
in it.

The fast range's error over temperature in 5 °C steps, trimmed at 27 °C and 1.2 V (`make
temperature-curve`, whole loop on the extracted front end, `doc/temperature_curve_*.csv` and
`doc/temperature_curve.png`), was run at commits 0678be1 and 6a686da, with the integrator before the mend
of design review R15 and before its own bias, and not run again since. It ran from -0.355% at -40 °C to
-0.004% at 45 °C at typical, from -0.268% to +0.063% at the slow corner's process and passives, and from
-0.358% to +0.056% at the fast corner's. At the fast corner the loop did not settle at -25, 0, 5, 10 and
20 °C (at 20 °C the update frequency alternates between +0.11% and +0.56%), and the run at -35 °C stopped
with 'timestep too small'. These six points are marked on the plot as failed and listed in
`signoff/pending`.

## Running it

Two commands do all of the set-up on a fresh machine and run the design. The first installs the Python
packages, builds the phase generator's co-simulation model, trims the whole loop at the typical corner and
prints the locked frequency (`freq_mhz`). The second runs the unit tests and then signs off every
configuration in `signoff/`.

```
make lock
make test
```

The project needs, besides the packages in `requirements.txt`, what the machine image carries: ngspice 45
with Verilator (for d_cosim), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout and Magic for the
layouts, Icarus Verilog, Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`) for the phase generator, and
`signoff`, the sign-off command. The last line that `signoff run` prints is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `.ci/run` runs `make test` on a clean clone and prints the run's wall and CPU time.

### Phase generator

`rtl/ganfll_phasegen.sv` is co-simulated in every whole-loop run. Every output comes from
flip-flops, so none can glitch when the period counter moves. `make logic` runs its self-checking
Icarus testbench (`tb/ganfll_phasegen_tb.sv`, at 48% and 53% clock duty) and its reset test
(`tb/ganfll_phasegen_reset_tb.sv`), and `make flow` takes it through the kit's stock OpenROAD flow
(`flow/run.sh`, in `build/flow`) with the VCO clock at 25 MHz and a 5% derate at the flow's slow and
fast corners.

| Row or figure | Limit | Figure | Status |
|---|---|---|---|
| logic_bench: testbench failures | 0 | 0 (47,992 phase checks) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | met |
| flow_routing: route violations | 0 | 0 | met |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5% derate | ≥ 0 ns | 11.09, 0.177 ns | met |
| logic power at 10 MHz, typical (flow's power report, scaled from 25 MHz) | | 15.1 µW | |
| logic fault (INT from one flip-flop) | must fail | 3272 failures | caught |

### Front-end layout

`make layout` draws the front end into `build/layout/ganfll_frontend.gds` (`layout/ganfll_frontend.py`,
described in `doc/frontend_layout.rst`) and the switch and clock drivers into
`build/layout/ganfll_drivers.gds` (`layout/ganfll_drivers.py`, described in `doc/drivers_layout.rst`).
Both scripts draw with the helpers of `layout/sheet.py`. `signoff run signoff/ganfll_frontend.toml`
checks both layouts and simulates the front end driven through the drivers, each as Magic extracts it.
The figures are from the CI run of d0a1612, which ended SIGNOFF PASS for this configuration.

| Row or figure | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| DRC (kit's KLayout deck), LVS: front end | 0 errors, match | 0, match (246 devices) | | | met |
| DRC, LVS: drivers | 0 errors, match | 0, match (78 devices) | | | met |
| area, extracted wiring capacitance: front end | | 93,273 µm², 3467 fF | | | |
| area: drivers | | 2,955 µm² | | | |
| frontend_trim_step: largest step over 4096 codes | ≤ 0.1% | 0.0769% | 0.0771% | 0.0726% | met |
| trim bracket margin around 100 ns | | 27.1% | 12.9% | 5.1% | |
| slow_ratio_000: T_slow/T_fast at 0x000 | 3.996 to 4.004 | 3.9969 | 3.9994 | 4.0032 | met |
| slow_ratio_800 | 3.996 to 4.004 | 3.9992 | 4.0014 | 4.0013 | met |
| slow_ratio_fff | 3.996 to 4.004 | 4.0004 | 4.0028 | 3.9968 | met |
| layout fault (f on a lane): trim_step | must fail | 0.329% | 0.370% | 0.349% | caught |
| CPU time, trim / ranges bench | | 306 / 100 s | 275 / 83 s | 265 / 65 s | |

The ratio holds over the MIM corners because a metal finger capacitor of about 1.0 pF, drawn beside the
fixed range copies, gives the slow range four times the fast range's wiring capacitance as well as four
times its MIM. That capacitor is in the layout and its extraction only. In the drivers, a small finger
capacitor on D2 holds DIS back by as much as the wiring holds DISB back, because the ratio moved by 0.01
when DISB rose 50 to 120 ps after DIS fell. The whole-loop configuration (signoff/ganfll.toml) still
simulates the drivers' schematic: with the extracted drivers the discharge window moves -50.9, -121.6 and
-26.1 ps/V (typical, slow, fast) against 5 ps/V, as listed in `signoff/pending`. Benches run outside
signoff (`make lock`, `python3 benches/...`) use the extracted front end that `make extract` leaves in
`build/extracted/`.

### Design review runs

| Case | Run | Result |
|---|---|---|
| R1, divider TC | `benches/frontend_tc.py`, typical, TC 0 and 15 | slope +60.7 and -60.2 ppm/K, best code 8 |
| R7, start level | `benches/lock.py` from EN, every corner, outside CI | VCTRL 0.508 V against VSTART 0.509 V at the first integration (typical) |
| R8, R12, S2, L1, discharge window | `benches/drivers_supply.py` in the CI run above | window -0.18 ps/V (typical), +0.81 (slow), -1.05 (fast) against 5 |
| R10, R15, front-end table | row table_agreement in the CI run above | -0.012% (typical), +0.013% (slow), -0.024% (fast), against 0.05% |
| R11, supply terms | `make supply-terms`, typical only, outside CI | see doc/design_review.rst |
| R9, R18, CPU time | cpu_s of every command bench, table below | over the plan's budget |
| crossings | `make crossings`, schematic, outside CI | every block works; droop as at the fast corner (doc/design_notes.rst) |

### CPU time

| Bench | CPU per run in CI | Bound (printed, gates nothing) | Runs in CI |
|---|---|---|---|
| fast (TC search, trim table, 8 loop points) | 1241 to 1723 s | 800 s | 3 corners |
| slow (fast-range trim, 3 stepped slow-range runs and one alone) | 2236 s (typical), 3486 s (slow); the fast corner stopped | 1300 s | 3 corners |
| loop (lean trim table, then the loop at two codes) | 244 to 365 s | 300 s | 3 corners |
| lock (10 µs from EN with a code step) | 197 to 532 s | | 3 corners |
| trim (64 fine codes and every bank bit) | 231 to 361 s | 150 s | 3 corners, and 3 in the front end's run |
| drivers (window and edges, loop open) | 309 to 339 s | 400 s | 3 corners |
| mismatch, one sample | 17 to 25 s | 16 s | 30 samples and 3 corners |
| jitter, stability, integrator, VCO, droop | 21 to 87 s each | 60 to 120 s | 3 corners |

The CI run on a clean clone of d0a1612 took 2634 s of wall time and 20,029 CPU s on 8 cores (`.ci/run`
prints both), and the run of 5c27f30, with the same figures (both configurations ended as in the tables
above: ganfll SIGNOFF OPEN, ganfll_frontend SIGNOFF PASS), 2318 s and 17,806 CPU s, against the plan's
30 minutes and 10,000 CPU s, as listed in `signoff/pending`. Under
`make test` every ngspice run of the command benches first takes one of eight slots (GANFLL_SLOTS,
`python/ganfll/spice.py`), so the runs of all benches never outnumber the cores. Before, signoff started
the benches of every corner at once with three or four runs each, and each run's CPU time grew by up
to twice (a 3 µs whole-loop deck run 8 at a time outside CI took 33% more CPU time each than alone). A whole-loop run
costs about 16 CPU s a microsecond of simulated time in the fast range, and a slow-range update four
times as long about 17 s. Runs that stop with 'timestep too small' are run again at 0.93 and 0.87 of
the step before the half; the slow bench at the slow corner still lost two runs to it.
