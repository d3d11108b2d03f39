# Mysdra

Mysdra is a 5 V SKY130 excitation current driver for a process-tomography chip. It drives a sinusoidal current of 500 uA peak into a floating load of 100 ohm to 1 kohm, from 100 kHz to 5 MHz. Two slow loops set the current. The amplitude loop demodulates the voltage across two sense resistors with the in-phase clock and scales the sine path until the filtered level equals the control voltage. The quadrature loop demodulates the same voltage with the quadrature clock and scales a cosine path until the quadrature level is zero. Both paths are four-quadrant multipliers of flipped-voltage-follower squarers, summed into a pair of cascoded 1:10 current amplifiers with output common-mode feedback. A slow differential servo senses the DC across the load and the sense resistors and trims the current amplifiers' inputs, so the electrodes carry almost no DC. Each DDA holds its x at the common mode of its own references, so the references may sit up to 100 mV off mid-rail. A guard holds the amplitude loop from power-up until the current path is up, and limits the multipliers' summed output to about 1.2 times 500 uA, so an open load or stopped clocks cannot wind the current far up.

```
 sinp,sinn --> mult_s --+                              +- rsense -> ioutp -+
                        +--> iamp_p, iamp_n (1:10) ----+                  load
 cosp,cosn --> mult_c --+        ^ cmfb, servo         +- rsense <- ioutn -+
                ^ x       ^ x   <-- guard (start-up hold, current limit)
              dda_i     dda_q <-- hold -- tmux <-- tm0, tm1
                ^ refcm   ^ refcm (references' common mode)
             ^  ^  ^    ^  ^                 |
       lpf_ip lpf_in lpf_c  lpf_qp lpf_qn    tbuf --> atest
             ^  ^              ^  ^
      chop_ip, chop_in     chop_qp, chop_qn <-- clkbuf_i, clkbuf_q <-- clki, clkib, clkq, clkqb
```

Every block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/mysdra.spice` wires them. The block ports and levels are in `doc/blocks.md`, the review of the plan in `doc/design_review.rst`, the crossings of the corners in `doc/crossings.md`, and the design failures met so far in `doc/failures.md`.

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

## Drawn core

The core of the output path, mult, iamp and cmfb, is drawn by one Magic Tcl script, `layout/core.tcl`, from the kit's device generators. `make layout` writes build/layout/NAME.gds for each block. Each block has its own sign-off configuration of kind analog, `signoff/NAME.toml`, which runs DRC in KLayout and Magic, LVS with netgen, and one row on that block alone at the three corners.

| block | size | matching | own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| mult | 80.2 x 73.4 um | squarer quad in common centroid, FVF pairs side by side, 106 PMOS units in one interleaved array | x for 50 uA a port (mult_row.x_full_v), 0.15 to 0.5 V | 0.317 V | 0.210 V | 0.481 V |
| iamp | 90.5 x 74.0 um | 1:10 mirror and cascodes as eleven units, the input unit in the middle | output impedance of one side at 1 MHz (iamp_row.zout_kohm), at least 158.6 kohm | 269 kohm | 312 kohm | 242 kohm |
| cmfb | 134.2 x 85.6 um | tails and reference in one common-centroid row, ABBA sense pairs | CM-loop margin (cmfb.cmfb_margin_deg), at least 45 deg | 58.7 deg | 45.8 deg | 65.0 deg |

The block figures are from the same CI run as the results below, where `signoff run signoff/NAME.toml` simulated each row on the extracted layout and each of the three configurations ended SIGNOFF PASS. All three have zero DRC errors and match in LVS. The pictures in doc/figures/layout_NAME.png are written by `make pictures`.

The driver's benches simulate the three drawn blocks from their extraction, with capacitance only. Magic lists every drawn unit and dummy as its own transistor, which made the drive bench 2.6 times slower, so `make merged` extracts each block and `python3 -m mysdra.merge` writes each set of equal parallel units as one `m=N mult=N` instance and drops the dummies. The kit needs that form for the mismatch of an N-unit array. The other nine blocks are simulated from their schematics, and signoff marks every row's netlist as schematic for that reason.

## Model

`mysdra/model/` is a Python model of the driver's errors and noise, in numpy and scipy, one function a mechanism: the amplitude and quadrature loops on the envelope (`envelope`), the 2f ripple and its effect on the fundamental (`ripple`), each phase-delay term (`delay`), amplitude against frequency and load (`flatness`), output impedance (`impedance`) and output current noise (`noise`). Its parameters come from block decks run at the same corner on the same netlist as the driver.

| deck | blocks | parameters |
|---|---|---|
| `benches/model/envelope.sp` | the five filters, both DDAs, tmux | filter pole and tap attenuation, integrator unity-gain frequency and DC gain, both DDAs' input offsets |
| `benches/model/carrier.sp` | both multipliers, both iamps, cmfb, rsense, the four demodulators and their filters, bias | sense resistance, multiplier gain, pole and offset, current gain and pole, capacitance on the load pins, the reference pins' lag, each side's output impedance, the noise of the multipliers and the current amplifiers |
| `benches/model/demodulator.sp` | both clock buffers, the four demodulators and their filters, rsense | the sensed lag at which the quadrature level is zero at 2 MHz |

The command bench `model` in signoff/mysdra.toml runs `python3 -m mysdra.model.bench`, which runs these decks, writes the parameters to parameters.json in its run folder, runs the phase deck on the whole driver at 2 MHz, and prints each delay term, the envelope loops' figures, the model's delay, the driver's delay and `error_deg`, the magnitude of their difference. It exits 1 when a run fails or a figure is missing. `make sweep-frequency`, `make sweep-load` and `make sigma` run the model over the long sweeps outside CI and write doc/sweep_frequency.md, doc/sweep_load.md and doc/sigma.md with their plots in doc/figures/.

The model bench in the CI run of commit bd89920 on 23 December 2026 printed the figures below. The loop figures hold with the other loop closed and the carrier's rotation at 5 MHz. They meet the plan's amplitude crossover of at least 11 kHz at ff_hot, its quadrature crossover of at least 8 kHz, and its ceiling of 0.46 of the filter pole at ss_cold, where the crossover is 0.42 of the 51.5 kHz pole. The drive bench's own overshoot, 0.36%, 3.8% and 0.01%, agrees with the model's.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model's delay at 2 MHz | 0.236 deg | 0.238 deg | 0.240 deg |
| driver's delay at 2 MHz, no mismatch | 0.219 deg | 0.222 deg | 0.217 deg |
| model.error_deg (model_phase, at most 0.3 deg) | 0.018 deg | 0.016 deg | 0.023 deg |
| envelope loop crossover | 16.2 kHz | 21.7 kHz | 11.6 kHz |
| coupled phase margin | 67.5 deg | 61.8 deg | 71.1 deg |
| coupled damping | 0.88 | 0.71 | 0.98 |
| overshoot on a control step | 0.11% | 3.2% | 0% |

The model holds neither the DC servo nor the DC current. The servo's loop crosses near 9 kHz and has little gain at the carrier, and the phase deck that the model is held to runs with the servo in. The model's output impedance and noise are read with each current amplifier at its quiescent current, and come out 1.7 to 1.9 times and 0.7 to 0.8 times the smallsig rows, so the rows below are the figures to use for both. doc/datasheet.md gathers every figure for a user.

## Results

All figures are from one whole `signoff run signoff/mysdra.toml` made by `.ci/run` on a clean clone of commit bd89920 on 23 December 2026, the CI run of that commit, with mult, iamp and cmfb extracted. It ended SIGNOFF PASS, and signoff/mult.toml, iamp.toml and cmfb.toml ended SIGNOFF PASS. Rows with mismatch give the range over their 8 fixed-seed samples.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt (drive.iout_ua) | 485 to 515 uA | 495.5 uA | | | met |
| function (drive.iout_ua) | 475 to 525 uA | 495.5 uA | 496.2 uA | 494.9 uA | met |
| flatness (flat.flatness_pct) | at most 1% | 0.23% | 0.28% | 0.19% | met |
| phase_2m (phase.delay_deg) | at most 3 deg | 0.03 to 0.25 deg | 0.05 to 0.25 deg | 0.02 to 0.25 deg | met |
| zout_1m (smallsig.zout_kohm) | at least 100 kohm | 231 kohm | 212 kohm | 251 kohm | met |
| thd_1m (drive.thd_dbc) | at most -40 dBc | -63.0 dBc | -62.0 dBc | -63.9 dBc | met |
| noise_1m (smallsig.noise_pa), .noise estimate | at most 300 pA/rtHz | 100 pA/rtHz | 110 pA/rtHz | 92 pA/rtHz | met |
| settle (drive.settle_us) | at most 100 us | 35 us | 40 us | 41 us | met |
| overshoot (drive.overshoot_pct) | at most 10% | 0.36% | 3.8% | 0.01% | met |
| testmode_1m (testmode.error_deg) | at most 1 deg | 0.06 to 0.12 deg | 0.07 to 0.13 deg | 0.09 to 0.15 deg | met |
| supply_current (drive.idd_ma) | at most 8 mA | 4.54 mA | | | met |
| stability (stability.margin_deg) | at least 45 deg | 46.8 deg | 46.0 deg | 47.6 deg | met |
| startup (drive.started) | 1 | 1 | 1 | 1 | met |
| model_phase (model.error_deg) | at most 0.3 deg | 0.018 deg | 0.016 deg | 0.023 deg | met |
| phase_5m, stretch (flat.delay_5m_deg) | at most 2 deg | 0.53 deg | 0.52 deg | 0.51 deg | met |
| zout_1m_stretch, stretch (smallsig.zout_kohm) | at least 300 kohm | 231 kohm | 212 kohm | 251 kohm | missed |

The benches also print figures of their own beside the rows.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC load current in the last test state, 8 samples (testmode.dc_ua) | -0.52 to 0.64 uA | -0.66 to 0.66 uA | -0.48 to 0.71 uA |
| largest DC load current in a period after power-up (drive.dc_peak_ua) | -25.0 uA | -33.2 uA | -16.5 uA |
| DC load current within 5 uA from (drive.dc_within_us) | 10 us | 12 us | 9 us |
| THD at 100 kHz (flat.thd_100k_dbc) | -43.4 dBc | -41.0 dBc | -46.3 dBc |
| THD at 5 MHz (flat.thd_5m_dbc) | -54.2 dBc | -55.1 dBc | -50.4 dBc |
| DDA common modes within 0.1 V of vcm (drive.dda_cm_us) | 7.7 us | 8.7 us | 7.2 us |
| amplitude peak on the way to the 400 uA level (drive.startup_peak_ua) | 418 uA | 529 uA | 397 uA |
| uncompensated delay at 1 MHz, 8 samples (testmode.uncompensated_deg) | 0.19 to 2.29 deg | -0.47 to 2.61 deg | 0.96 to 2.34 deg |
| DC servo crossover and margin at 1 kohm (stability.servo_crossover_khz, servo_margin_deg) | 9.2 kHz, 57.2 deg | 8.8 kHz, 53.6 deg | 9.8 kHz, 60.9 deg |

The DC figures count from the start of the 5 us supply ramp. The largest DC falls while the supply ramp ends and the driver starts, and the servo brings it within 5 uA by the times above. The 100 kHz distortion is mostly third harmonic, from the 2f ripple of the envelope loops on x, and the second harmonic that the servo once added is gone (Design failures, servo). The test mode reads the real delay, so the spread of the uncompensated delay does not reach testmode_1m. In smallsig the held operating point reproduces the running x within 1.8%, and the fully-on switches carry less than 1e-5 % of the output noise. The weakest loop is the positive FVF of the multiplier at x = 0.5 V (46.0 deg at ss_cold). smallsig opens the servo's reference at its held points, so noise_1m leaves out the servo's own noise, which its block bench puts at 12.6 to 14.4 pA/rtHz across 1 kohm, about 1 pA/rtHz more in RSS.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project. All three were caught in the CI run of commit bd89920.

| fault | slip | caught by |
|---|---|---|
| dda_output_capacitor_slip | the DDA output capacitors written 3.8 um where 38 um was meant | the stability row in signoff/mysdra.toml, -56.6 deg at ff_hot |
| iamp_missing_drain_via | one iamp output unit drawn without its drain vias | LVS in signoff/iamp.toml |
| dda_degeneration_half_length | every DDA degeneration resistor drawn at half its length, which raises the integrators' unity-gain frequency about 1.8 times and, in the model, the amplitude loop's crossover at ss_cold from about 22 to 35 kHz against its 52 kHz filter pole | the overshoot row in signoff/mysdra.toml, 14.6% at ss_cold |

## CPU time

Each bench is one ngspice process on one thread. The times below are the run times of each bench at tt in the CI run of commit bd89920, with 8 benches sharing 8 cores.

| bench | simulated | CPU time at tt |
|---|---|---|
| drive | enable, 200 us at 1 MHz | 10.4 minutes |
| phase | 60 us at 2 MHz, each of 8 samples | 4.4 minutes |
| flat | 100 us at 100 kHz, 70 us at 1 MHz and 70 us at 5 MHz | 18.4 minutes |
| testmode | 120 us at 1 MHz, each of 8 samples | 5.9 minutes |
| smallsig | 60 us at 1 MHz, then two held operating points with .ac and .noise | 3.3 minutes |
| stability | .ac of eleven local loops | 33 seconds |
| model | the three model decks, then 60 us of the driver at 2 MHz | 7.1 minutes |

The whole `.ci/run` took 59.5 minutes on 8 cores, 395 CPU-minutes in all, against the 30 minutes that CI aims at and the 150 CPU-minutes of the plan's budget. The machine of that run is slower than the one of the earlier whole runs. The phase deck of the commit before the servo took 5.8 minutes at tt on it, alone with one other run, where it took 2.6 minutes in the CI run of commit 3d48f11 with 8 benches sharing 8 cores, and the same deck with the servo took 5.4 minutes beside it. The fault that reruns the drive bench at three corners adds about 30 CPU-minutes. Drawing, extracting and merging the core take under a minute.

## Test-mode procedure

Drive the chip at its operating point, then hold tm1 low and tm0 high and read atest (V01), set tm1 high and tm0 low and read V10, then set both high and read V11. The uncompensated phase delay is minus the arctangent of (V01 - V11) / (V10 - V11). The buffer's offset and gain cancel in the ratio. In every test state the quadrature correction is held at zero, and it starts again from zero when you return to normal mode.

Wait at least 30 us after each change of state before you read atest, and average over whole periods of the drive. At a 3 degree delay the quadrature reading lies only about 2 mV from the reference, so a reading must be good to about 0.1 mV for 0.3 degree of accuracy. The test-mode bench reads 5 periods at 1 MHz after 60 us in state 01 and 30 us in each of the others.

## Commands

You need ngspice, Magic, the sky130A kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off command. `make pictures` also needs the Python in $PYTHON_EXE, which has KLayout's module. Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything which failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | the drive bench at tt, printing its figures |
| `make check` | the measurement tests, the drawn core and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws mult, iamp and cmfb into build/layout |
| `make merged` | draws, extracts and merges the core that the driver simulates |
| `make pictures` | writes the block pictures in doc/figures |
| `make crossings` | every block bench and the stability bench at every corner of benches/blocks.toml, and the drive bench at its crossings |
| `make bench-phase CORNER=ss_cold` | one bench at one corner |
| `make blocks` | every block bench at tt |
| `make parameters` | the model bench at each corner, which writes build/model/CORNER/spec/model/CORNER/parameters.json |
| `make sweep-frequency` | the model from 100 kHz to 5 MHz at each corner, doc/sweep_frequency.md and its plot |
| `make sweep-load` | the model from 100 ohm to 1 kohm at each corner, doc/sweep_load.md and its plot |
| `make sigma` | the block decks with 16 mismatch samples at each corner, then the 3-sigma delay and the untrimmed amplitude spread in doc/sigma.md |

CI runs `.ci/run`, which installs make and the Python packages, checks for ngspice, Magic and signoff, and calls `make check`. The block benches of `make blocks`, the crossings and the model's sweeps are not part of CI.

Mysdra holds no synthesised logic. Its only decoding is four 5 V gates in `tmux`, which every bench simulates as transistors.
