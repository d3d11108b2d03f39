# Mysdra

Mysdra is a 5 V SKY130 excitation current driver for a process-tomography chip. It drives a sinusoidal current of 500 uA peak into a floating load of 100 ohm to 1 kohm, from 100 kHz to 5 MHz. Two slow loops set the current. The amplitude loop demodulates the voltage across two sense resistors with the in-phase clock and scales the sine path until the filtered level equals the control voltage. The quadrature loop demodulates the same voltage with the quadrature clock and scales a cosine path until the quadrature level is zero. Both paths are four-quadrant multipliers of flipped-voltage-follower squarers, summed into a pair of cascoded 1:10 current amplifiers with output common-mode feedback.

```
 sinp,sinn --> mult_s --+                              +- rsense -> ioutp -+
                        +--> iamp_p, iamp_n (1:10) ----+                  load
 cosp,cosn --> mult_c --+        ^ cmfb                +- rsense <- ioutn -+
                ^ x       ^ x
              dda_i     dda_q <-- hold -- tmux <-- tm0, tm1
             ^  ^  ^    ^  ^                 |
       lpf_ip lpf_in lpf_c  lpf_qp lpf_qn    tbuf --> atest
             ^  ^              ^  ^
      chop_ip, chop_in     chop_qp, chop_qn <-- clkbuf_i, clkbuf_q <-- clki, clkib, clkq, clkqb
```

Every block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/mysdra.spice` wires them. The block ports and levels are in `doc/blocks.md`, the review of the plan in `doc/design_review.rst`, and the design failures met so far in `doc/failures.md`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 4.5 to 5.5 V |
| sinp, sinn, cosp, cosn | input | references, 0.5 V peak differential around vdd/2 |
| clki, clkib, clkq, clkqb | input | non-overlapping demodulator clocks, 2 ns gaps centred on the zero crossings |
| vctlp, vctln | input | DC control, about 0.32 V for 500 uA at tt |
| ibias | input | 10 uA into the pin |
| tm0, tm1 | input | test mode |
| ioutp, ioutn | output | current into the floating load |
| atest | output | analog test pin |

## Results

All figures are from the schematic view. Only the drive bench has run on the whole driver so far, at tt, in a shortened 100 us form (enable, control step at 80 us). Every other row is open and listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt (drive.iout_ua) | 485 to 515 uA | 413 uA, 16 us after the step and still rising | not run | not run | pending |
| function (drive.iout_ua) | 475 to 525 uA | as above | not run | not run | pending |
| supply_current (drive.idd_ma) | at most 8 mA | 9.8 mA | | | pending |
| flatness, phase_2m, zout_1m, thd_1m, noise_1m, settle, overshoot, testmode_1m, stability, startup, model_phase | as the specification | not run | not run | not run | pending |

Both loops settle in that run: the in-phase level reached 384 uA at the 80% control (400 uA wanted) and the current's delay fell to 0.7 degree at 1 MHz as the quadrature loop closed.

## Test-mode procedure

Drive the chip at its operating point, then hold tm1 low and tm0 high and read atest (V01), set tm1 high and tm0 low and read V10, then set both high and read V11. The uncompensated phase delay is minus the arctangent of (V01 - V11) / (V10 - V11). The buffer's offset and gain cancel in the ratio. In every test state the quadrature correction is held at zero, and it starts again from zero when you return to normal mode.

## Commands

You need ngspice, the sky130A kit under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` means signed off.

| command | what it does |
|---|---|
| `make` | the drive bench at tt, printing its figures |
| `make check` | the measurement tests and `signoff run` on every configuration in `signoff/` |
| `make bench-phase CORNER=ss_cold` | one bench at one corner |
| `make blocks` | every block bench at tt |

CI runs `.ci/run`, which installs the Python packages and calls `make check`. The CPU time of each bench at tt is not recorded yet, because only the shortened drive run has been timed (1 minute 47 seconds for 60 us of simulation).
