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

The figures of this table are from the schematic, from `signoff run signoff/ganfll.toml` in the CI run
of 2026-12-21 on the commit that added it, before the front end was drawn. Since then every bench that
lists ganfll_frontend simulates its extracted layout, and the table has not been run again; the front
end's own figures are in the next section. "typ" is tt,
typical passives, 1.2 V, 27 °C; "slow" is ss, wcs, 1.08 V, -40 °C; "fast" is ff, bcs, 1.32 V, 125 °C.
Rows that are not met, not run at every corner, or not built yet are listed in `signoff/pending`.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner: loop trimmed at the corner | ±0.1% | +0.015% | -0.002% | -0.003% | met |
| fast_error: fast range after one trim, 9 points | ±0.8% | -0.36% (worst) | not run | not run | open |
| fast_error_tight (stretch) | ±0.4% | -0.36% (worst) | not run | not run | printed |
| slow_error: slow range on the fast range's code, 9 points | ±0.8% | +0.28% (worst) | not run | not run | open |
| lock_time: EN to within 0.1% | ≤ 20 µs | 3.93 µs | 5.49 µs | 4.02 µs | met |
| loop_stability: loop gain per update | 0.2 to 1.5 | 0.67 | 0.65 | 0.45 | met |
| mismatch_spread: 3σ of 30 samples before trim | ±1.5% | -0.72 to +0.82% | | | met |
| supply_sensitivity_fast | ≤ 4000 ppm/V | 4334 ppm/V | not run | not run | open |
| supply_sensitivity_slow | ≤ 4000 ppm/V | 2552 ppm/V | not run | not run | open |
| supply_power: fast range, locked | ≤ 150 µW | 28.1 µW | | | met |
| trim_range_down, trim_range_up | ≥ 20% | 27.07%, 27.08% | 27.10%, 27.09% | 26.93%, 26.87% | met |
| trim_step: largest step over all 4096 codes | ≤ 0.1% | 0.085% | 0.084% | 0.052% | met |
| bias_startup | ≤ 2 µs | 0.11 µs | 0.16 µs | 0.38 µs | met |
| jitter (stretch), estimate from .noise | ≤ 500 ppm | 2836 ppm | 2229 ppm | 2898 ppm | printed, unmet |
| model_agreement, model_fast_error | ±0.1%, ±0.8% | | | | not built |
| logic_bench, logic_reset, flow rows | | | | | not built |

The mismatch spread combines the integrator's offset (σ 0.97 mV over the 30 samples) and the divider's
ratio through the front end's slope at lock (4.10 V/µs). The jitter figure is an estimate from .noise
of the integrator, the sampled nodes and the VCO's V-to-I; the ring's own switching devices are not in
it, since ngspice has no periodic noise analysis. It is dominated by the V-to-I's current noise.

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
with Verilator (for d_cosim), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout and Magic for the front end's
layout, and `signoff`, the sign-off command. The last line that `signoff run` prints is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `.ci/run` runs `make test` on a clean clone and prints the run's wall and CPU time.

### Front-end layout

`make layout` draws the front end into `build/layout/ganfll_frontend.gds` (`layout/ganfll_frontend.py`,
described in `doc/frontend_layout.rst`), and `signoff run signoff/ganfll_frontend.toml` checks it
alone on the extracted netlist. The figures below are from that run (`-j 2`) on the commit that added
this section, except where a command is named.

| Row or figure | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| DRC (kit's KLayout deck), LVS | 0 errors, match | 0, match | | | met |
| area, extracted wiring capacitance | | 94,249 µm², 2441 fF | | | |
| frontend_trim_step: largest step over 4096 codes | ≤ 0.1% | 0.0788% | 0.0789% | 0.0740% | met |
| trim bracket margin around 100 ns | | 25.1% | 16.3% | 3.5% | |
| slow_ratio_000: T_slow/T_fast at 0x000 | 3.996 to 4.004 | 4.0016 | 4.0755 | 3.9473 | unmet, listed |
| slow_ratio_800 | 3.996 to 4.004 | 4.0036 | 4.0573 | 3.9580 | unmet, listed |
| slow_ratio_fff | 3.996 to 4.004 | 3.9952 | 4.0412 | 3.9469 | unmet, listed |
| layout fault (f on a lane): trim_step | must fail | 0.350% | 0.328% | 0.377% | caught |
| CPU time, trim / ranges bench | | 127 / 36 s | 93 / 33 s | 93 / 28 s | |

The whole front-end run took 720 CPU s and 6.8 minutes of wall time on two cores. The ratio rows miss
at the slow and fast corners because the MIM corners scale the caps but not the extracted capacitance
(see `doc/design_notes.rst`). Benches run outside signoff (`make lock`, `python3 benches/...`) still
include the schematic of `ip/`, which now locks about 14% short of the extracted front end, since the cap
sizes are set on the extraction.

### Design review runs

| Case | Run | Result |
|---|---|---|
| R1, divider TC | `benches/frontend_tc.py`, typical, TC 0 and 15 | slope +60.7 and -60.2 ppm/K, best code 8 |
| R7, start level | `benches/lock.sp` from EN, no initial condition | VCTRL 0.508 V against VSTART 0.509 V at the first integration (typ) |
| R8, R12, S2, discharge window | `benches/drivers_supply.py` with the discharge flip-flop, every corner, 1.08 and 1.32 V, run outside CI | window -1.47 ps/V (typical), +0.79 ps/V (slow), -3.05 ps/V (fast) against 5; DIS and DISB edges 68 to 79 ps |
| R10, front-end table | `benches/trim.py` with the switches driven through ganfll_drivers, run outside CI | lock period at 0x800, TC 8, typical: 100.006 ns before, 100.278 ns after |
| R9, CPU time | cpu_s of every command bench, table below | unmet for the loop and slow benches |

### CPU time

| Bench | CPU per run | Bound (printed, gates nothing) | Runs in CI |
|---|---|---|---|
| loop (trim table, then about 15 µs of loop) | 579 to 708 s | 600 s | 3 corners |
| whole-loop transient, scaled to 30 µs | 749 to 934 s | 60 s (the plan's) | 3 corners |
| fast (TC search, trim, 9 loop points) | 2335 to 2509 s | 2400 s | typical |
| slow (fast-range trim, 9 slow-range points) | 3354 to 3722 s | 2400 s | typical |
| lock (12 µs deck) | about 460 s, from a run outside CI at 38.6 CPU s/µs (the deck prints no CPU time) | | 3 corners |
| trim | 113 to 192 s; with ganfll_drivers 124 to 191 s, outside CI | 300 s | 3 corners |
| mismatch, one sample | 14 to 18 s; with ganfll_drivers 13 to 15 s, outside CI | 60 s | 30 samples |
| jitter | 49 to 63 s | 120 s | 3 corners |
| drivers (window and edges, loop open) | 168 to 225 s, outside CI | 400 s | 3 corners |

The CPU times span the last two CI runs of 2026-12-21. CPU time moves by up to a quarter from run to
run with the machine's load (the fast bench took 2844, 2335 and 2509 s in three runs). CI (`.ci/run` on
a clean clone) took 1449 and 1467 s of wall time on 8 cores, about 24 minutes, of which the signoff run
is nearly all. The fast and slow sweeps are not run at the slow and
fast corners yet: at this cost they would add about 3 CPU hours.
