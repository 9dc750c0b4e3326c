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

RESULTS_TABLE

## Running it

The project needs ngspice 45 with d_cosim and `vlnggen`, Verilator, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with NumPy and pytest (`requirements.txt`), and `signoff`, the sign-off command
installed on the design machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

    make lock     # builds the phase generator and runs the whole loop, trimmed at the typical corner
    make test     # measurement tests, then signoff run signoff/ganfll.toml

`.ci/run` installs the Python packages, builds everything and calls `make test`, then prints
`signoff/pending`, the rows and parts that are not met or not built yet.
