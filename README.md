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

The figures are from the CI run on a clean clone of commit 5f6f0ef on 2026-12-22 (`.ci/run`, which runs
`signoff run signoff/ganfll.toml` and `signoff run signoff/ganfll_frontend.toml`). Every bench that lists
ganfll_frontend simulates its layout as Magic extracts it, and the other blocks from their schematics.
"typ" is tt, typical passives, 1.2 V, 27 °C; "slow" is ss, wcs, 1.08 V, -40 °C; "fast" is ff, bcs, 1.32
V, 125 °C. Rows that sweep temperature or supply do so at the corner's process and passives. Rows not
met, and parts not built yet, are listed in `signoff/pending`.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner: loop trimmed at the corner | ±0.1% | -0.004% | -0.015% | +0.023% | met |
| fast_error: fast range after one trim, -40/27/125 °C, 1.08/1.2/1.32 V | ±0.8% | -0.354% | -0.348% | -0.353% | met |
| fast_error_tight (stretch) | ±0.4% | -0.354% | -0.348% | -0.353% | met |
| slow_error: slow range on the fast range's code, same 9 points | ±0.8% | -0.308% | not settled at 125 °C | rings at -40 °C | open |
| lock_time: EN to within 0.1% | ≤ 20 µs | 3.39 µs | 4.71 µs | 3.62 µs | met |
| loop_stability: gain per update, fast range | 0.2 to 1.5 | 0.91 | 0.94 | 0.59 | met |
| mismatch_spread: 3σ of 30 samples before trim | ±1.5% | ±0.87% | | | met |
| supply_sensitivity_fast | ≤ 4000 ppm/V | 3682 | 5203 | 1505 | open |
| supply_sensitivity_slow | ≤ 4000 ppm/V | 2372 | not measured | not measured | open |
| supply_power: fast range, locked | ≤ 150 µW | 31.2 µW | | | met |
| trim_range_down, trim_range_up | ≥ 20% | 26.04, 26.08% | 26.44, 26.48% | 25.48, 25.45% | met |
| trim_step: largest step over all 4096 codes | ≤ 0.1% | 0.077% | 0.077% | 0.073% | met |
| bias_startup | ≤ 2 µs | 0.10 µs | 0.16 µs | 0.38 µs | met |
| jitter (stretch), estimate from .noise | ≤ 500 ppm | 2874 ppm | 2266 ppm | 2812 ppm | printed, unmet |
| model_agreement, model_fast_error | ±0.1%, ±0.8% | | | | not built |
| logic_bench, logic_reset, flow rows | | | | | not built |

The slow range's loop gain spreads widely over the corners. At ff and -40 °C it rings with a gain of
about 1.8 an update, and at ss, wcs and 125 °C it falls to about 0.2, so that the loop has not come
within 0.02% over three updates when the run ends. The slow bench stops at the first point that does not
settle, so the slow corner's and the fast corner's slow-range figures are not printed.

Rows of the project's own, from the same run:

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| table_agreement: loop against the front end's lock period (R10, R15) | ±0.05% | -0.023% | +0.044% | -0.042% | met |
| stepped_supply_agreement: slow range, 27 °C, 1.08 V stepped against alone (R22) | ±0.01% | +0.0028% | not measured | not measured | open |
| discharge_window_supply (R8, R12) | ±5 ps/V | +0.34 | +2.11 | -1.13 | met |
| discharge_edges, driver_edges | ≤ 150 ps, ≤ 1 ns | 72, 305 ps | 80, 370 ps | 64, 253 ps | met |
| follower, boost1, boost2 phase margin (R13) | ≥ 45° | 71.2, 73.2, 73.5° | 76.9, 75.6, 74.3° | 63.5, 71.8, 72.4° | met |
| integrator_gain_at_lock (R14) | ≥ 70 dB | 80.3 dB | 70.1 dB | 75.1 dB | met |
| vco_lock_above_low_end, below_high_end | ≥ 0 mV | 170, 260 mV | 315, 115 mV | 61, 369 mV | met |
| vco_top_frequency | ≤ 25 MHz | 19.7 MHz | 14.1 MHz | 24.5 MHz | met |
| vco_gain_low, vco_gain_high | ≥ 20.6, ≤ 38.4 MHz/V | 27.7, 31.2 | 28.0, 28.1 | 23.9, 26.8 | met |
| vco_start_level | ±30% | +4.9% | -22.8% | +22.4% | met |
| bias_current | 0.65 to 1.21 µA | 0.93 µA | 0.79 µA | 1.17 µA | met |
| frontend_droop_held, frontend_droop_before (R2) | ±0.1 mV | +0.011, -0.011 mV | -0.002, -0.009 mV | +0.641, -0.178 mV | open |

The mismatch spread combines the integrator's offset and the divider's ratio through the front end's
slope at lock. The jitter figure is an estimate from .noise of the integrator, the sampled nodes and the
VCO's V-to-I, since ngspice has no periodic noise analysis, and the ring's own switching devices are not
in it.

The fast range's error over temperature in 5 °C steps, trimmed at 27 °C and 1.2 V (`make
temperature-curve`, whole loop on the extracted front end, `doc/temperature_curve_*.csv` and
`doc/temperature_curve.png`), was run at commits 0678be1 and 6a686da, with the integrator before the mend
of design review R15, and not run again since. It ran from -0.355% at -40 °C to -0.004% at 45 °C at
typical, from -0.268% to +0.063% at the slow corner's process and passives, and from -0.358% to +0.056%
at the fast corner's. At the fast corner the loop did not settle at -25, 0, 5, 10 and 20 °C (at 20 °C the
update frequency alternates between +0.11% and +0.56%), and the run at -35 °C stopped with 'timestep too
small'. These six points are marked on the plot as failed and listed in `signoff/pending`.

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
layouts, and `signoff`, the sign-off command. The last line that `signoff run` prints is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `.ci/run` runs `make test` on a clean clone and prints the run's wall and CPU time.

### Front-end layout

`make layout` draws the front end into `build/layout/ganfll_frontend.gds` (`layout/ganfll_frontend.py`,
described in `doc/frontend_layout.rst`) and the switch and clock drivers into
`build/layout/ganfll_drivers.gds` (`layout/ganfll_drivers.py`, described in `doc/drivers_layout.rst`).
`signoff run signoff/ganfll_frontend.toml` checks both and simulates the front end driven through the
drivers, each as Magic extracts it. The figures are from that run, with `-j 3`, at commit 46569e9. A
second run at a5133b4, with the same layouts and the four front-end rows taken off `signoff/pending`,
gave the same figures and ended SIGNOFF PASS. The front-end layout has not changed since 0678be1.

| Row or figure | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| DRC (kit's KLayout deck), LVS: front end | 0 errors, match | 0, match (246 devices) | | | met |
| DRC, LVS: drivers | 0 errors, match | 0, match (78 devices) | | | met |
| area, extracted wiring capacitance: front end | | 93,273 µm², 3467 fF | | | |
| area, extracted wiring capacitance: drivers | | 2,961 µm², 214 fF | | | |
| frontend_trim_step: largest step over 4096 codes | ≤ 0.1% | 0.0770% | 0.0771% | 0.0726% | met |
| trim bracket margin around 100 ns | | 27.1% | 12.9% | 5.1% | |
| slow_ratio_000: T_slow/T_fast at 0x000 | 3.996 to 4.004 | 3.9965 | 3.9989 | 4.0036 | met |
| slow_ratio_800 | 3.996 to 4.004 | 3.9995 | 4.0011 | 4.0016 | met |
| slow_ratio_fff | 3.996 to 4.004 | 4.0007 | 4.0025 | 3.9970 | met |
| layout fault (f on a lane): trim_step | must fail | | 0.330 to 0.370% | | caught |
| CPU time, trim / ranges bench | | 503 / 80 s | 239 / 63 s | 226 / 62 s | |

The ratio holds over the MIM corners because a metal finger capacitor of about 1.0 pF, drawn beside the
fixed range copies, gives the slow range four times the fast range's wiring capacitance as well as four
times its MIM. That capacitor is in the layout and its extraction only. In the drivers, a small finger
capacitor on D2 holds DIS back by as much as the wiring holds DISB back, because the ratio moved by 0.01
when DISB rose 50 to 120 ps after DIS fell. The whole-loop configuration (signoff/ganfll.toml) still
simulates the drivers' schematic. Benches run outside signoff (`make lock`, `python3 benches/...`) use the
extracted front end that `make extract` leaves in `build/extracted/`.

### Design review runs

| Case | Run | Result |
|---|---|---|
| R1, divider TC | `benches/frontend_tc.py`, typical, TC 0 and 15 | slope +60.7 and -60.2 ppm/K, best code 8 |
| R7, start level | `benches/lock.py` from EN, every corner, outside CI | VCTRL 0.508 V against VSTART 0.509 V at the first integration (typical) |
| R8, R12, S2, discharge window | `benches/drivers_supply.py` in the CI run above | window +0.34 ps/V (typical), +2.11 (slow), -1.13 (fast) against 5 |
| R10, R15, front-end table | row table_agreement in the CI run above | -0.023% (typical), +0.044% (slow), -0.042% (fast), against 0.05% |
| R11, supply terms | `make supply-terms`, typical only, outside CI | see doc/design_review.rst |
| R9, R18, CPU time | cpu_s of every command bench, table below | over the plan's budget |

### CPU time

| Bench | CPU per run in CI | Bound (printed, gates nothing) | Runs in CI |
|---|---|---|---|
| fast (TC search, trim table, 8 loop points) | 1893 to 2117 s (1084 s alone at typical) | 800 s | 3 corners |
| slow (fast-range trim, 3 stepped slow-range runs and one alone) | 3796 s at typical (3032 s alone); the slow and fast corners stop early | 1300 s | 3 corners |
| loop (lean trim table, then the loop at two codes) | 285 to 680 s | 300 s | 3 corners |
| lock (10 µs from EN with a code step) | 218 to 272 s | | 3 corners |
| trim (64 fine codes and every bank bit) | 226 to 290 s | 150 s | 3 corners, and 3 in the front end's run |
| drivers (window and edges, loop open) | 266 to 323 s | 400 s | 3 corners |
| mismatch, one sample | 16 to 18 s | 16 s | 30 samples and 3 corners |
| jitter, stability, integrator, VCO, droop | 20 to 56 s each | 60 to 120 s | 3 corners |

The CI run on a clean clone of 5f6f0ef took 3080 s of wall time and 21,350 CPU s on 8 cores (`.ci/run`
prints both), against the plan's 30 minutes and 10,000 CPU s, as listed in `signoff/pending`. The two
sign-off runs share the machine, and signoff runs the benches of every corner at once, the longest
first. Each bench's CPU time then grows with the load: the fast bench took 1084 CPU s alone at typical
and 1893 s in CI. A whole-loop run costs about 16 CPU s a microsecond of simulated time alone in the fast
range, and a slow-range update four times as long costs about 17 s. The slow bench steps the supply
within one run at each temperature (design review R22), which took a temperature's three points from
about 600 to 433 CPU s at typical. Runs that stop with 'timestep too small' are run again at a smaller
step, and such retries took the loop bench at the slow corner to 680 s and the slow bench at the slow
corner to 46 minutes.
