# Mysdra

Mysdra is a 5 V SKY130 excitation current driver for a process-tomography chip. It drives a sinusoidal current of 500 uA peak into a floating load of 100 ohm to 1 kohm, from 100 kHz to 5 MHz. Two slow loops set the current. The amplitude loop demodulates the voltage across two sense resistors with the in-phase clock and scales the sine path until the filtered level equals the control voltage. The quadrature loop demodulates the same voltage with the quadrature clock and scales a cosine path until the quadrature level is zero. Both paths are four-quadrant multipliers of flipped-voltage-follower squarers, summed into a pair of cascoded 1:10 current amplifiers with output common-mode feedback. A slow differential servo senses the DC across the load and the sense resistors and trims the current amplifiers' inputs, so the electrodes carry almost no DC. Each DDA holds its x at the common mode of its own references, so the references may sit up to 100 mV off mid-rail. A guard holds the amplitude loop for about 13 us after the bias arrives. When the supply ramps from 0 V in 5 us with the bias, references and clocks present, the current path is up by then and the start-up peak stays within 10%. With a supply ramp of 50 us or slower the guard releases the loop too early, and the current overshoots by more than 10% while the supply ramps. The guard also limits the multipliers' summed output to about 1.2 times 500 uA, so an open load or stopped clocks cannot wind the current far up.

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
| `benches/model/servo.sp` | servo | its two RC sections, its integrator's transconductance and pole, and its own loop crossover and margin as a check |
| `benches/model/loopnoise.sp` | both DDAs, one sense filter leg and one control filter leg | each DDA's input-referred noise at 1 kHz and both leg resistances |

The command bench `model` in signoff/mysdra.toml runs `python3 -m mysdra.model.bench`, which runs these decks, writes the parameters to parameters.json in its run folder, runs the phase deck on the whole driver at 2 MHz, and prints each delay term, the envelope loops' figures, the model's delay, the driver's delay and `error_deg`, the magnitude of their difference. It exits 1 when a run fails or a figure is missing. `make sweep-frequency`, `make sweep-load` and `make sigma` run the model over the long sweeps outside CI and write doc/sweep_frequency.md, doc/sweep_load.md and doc/sigma.md with their plots in doc/figures/.

The model bench in the CI run of commit 6d00c27 on 24 December 2026 printed the figures below. The loop figures hold with the other loop closed and the carrier's rotation at 5 MHz. They meet the plan's amplitude crossover of at least 11 kHz at ff_hot, its quadrature crossover of at least 8 kHz, and its ceiling of 0.46 of the filter pole at ss_cold. The drive bench's own overshoot is 0.44%, 5.8% and 0.01%. The model gives 3.9% at ss_cold, because it holds one filter pole for the sense and control filters, while the control filter's 62.5 kohm legs put its pole at several hundred kHz.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model's delay at 2 MHz | 0.236 deg | 0.238 deg | 0.239 deg |
| driver's delay at 2 MHz, no mismatch | 0.215 deg | 0.219 deg | 0.213 deg |
| model.error_deg (model_phase, at most 0.3 deg) | 0.021 deg | 0.020 deg | 0.026 deg |
| envelope loop crossover | 16.2 kHz | 21.7 kHz | 11.5 kHz |
| coupled phase margin | 66.8 deg | 60.8 deg | 70.6 deg |
| coupled damping | 0.85 | 0.68 | 0.97 |
| overshoot on a control step | 0.28% | 3.9% | 0% |
| load current noise near a 1 MHz carrier, model against smallsig | 334.6 against 338.7 pA/rtHz | 284.8 against 289.1 pA/rtHz | 396.8 against 402.8 pA/rtHz |
| output impedance at 1 MHz, model against smallsig | 215.9 against 225.3 kohm | 208.6 against 211.7 kohm | 222.1 against 234.6 kohm |

The model holds the DC servo as a loop, as a shunt across the outputs through its sense legs, and as a noise source, but not the DC current. Its noise is the same three terms as noise_1m, from the filter legs, both DDAs' input-referred noise and the carrier path, and its output impedance adds every filter and servo leg to the current amplifiers' outputs. The carrier deck takes x's common mode at the held peak from a copy of dda_i, because the DDA's output common mode rises with its differential output and sets the current amplifiers' bias there. The model bench runs smallsig on the same netlist and prints both errors, with rows of the project's own at 20%. doc/datasheet.md gathers every figure for a user.

## Results

All figures are from one whole `signoff run signoff/mysdra.toml` made by `.ci/run` on a clean clone of commit 6d00c27 on 24 December 2026, the CI run of that commit, with mult, iamp and cmfb extracted. It ended SIGNOFF OPEN, because two rows that miss stand in signoff/pending: noise_1m at tt and ff_hot, and recovery_peak. Every other row was met, and signoff/mult.toml, iamp.toml and cmfb.toml ended SIGNOFF PASS in the same run. Rows with mismatch give the range over their 8 fixed-seed samples. Rows marked own are the project's own rows in signoff/mysdra.toml, and they gate CI as the locked rows do once met.

The table holds the three corners of that run. The specification's fourth corner, ss_hot (ss, 4.5 V, 105 C, resistors and capacitors high), is not met yet. In `signoff sim` at ss_hot on commit 08aabc3 the driver met testmode_1m (0.10 to 0.19 deg over 8 samples) and stability (71.3 deg), but the drive, flatness, phase, smallsig and model benches gave no value. There x_i for 500 uA sits at 0.508 V, above the 0.5 V top of the multiplier's own row, and the amplitude loop is too slow to settle within those benches' windows. signoff/pending lists each row without a value at ss_hot.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt (drive.iout_ua) | 485 to 515 uA | 494.9 uA |  |  |
| function (drive.iout_ua) | 475 to 525 uA | 494.9 uA | 495.4 uA | 494.3 uA |
| flatness (flat.flatness_pct) | at most 1% | 0.25 % | 0.32 % | 0.19 % |
| phase_2m (phase.delay_deg), no capacitance on the output pins | at most 3 deg | 0.04 to 0.48 deg | 0.03 to 0.48 deg | 0.04 to 0.49 deg |
| zout_1m (smallsig.zout_kohm) | at least 100 kohm | 225 kohm | 212 kohm | 235 kohm |
| thd_1m (drive.thd_dbc) | at most -40 dBc | -63.7 dBc | -61.9 dBc | -64.0 dBc |
| noise_1m (smallsig.noise_pa), .noise estimate | at most 300 pA/rtHz | 339 pA/rtHz | 289 pA/rtHz | 403 pA/rtHz |
| settle (drive.settle_us), at 500 uA from the start of a 5 us supply ramp | at most 100 us | 35 us | 43 us | 50 us |
| overshoot (drive.overshoot_pct) | at most 10% | 0.44 % | 5.79 % | 0.01 % |
| testmode_1m (testmode.error_deg) | at most 1 deg | 0.08 to 0.16 deg | 0.08 to 0.16 deg | 0.09 to 0.18 deg |
| supply_current (drive.idd_ma) | at most 8 mA | 4.20 mA |  |  |
| stability (stability.margin_deg) | at least 45 deg | 64.4 deg | 60.6 deg | 65.5 deg |
| startup (drive.started) | 1 | 1 | 1 | 1 |
| model_phase (model.error_deg) | at most 0.3 deg | 0.021 deg | 0.020 deg | 0.026 deg |
| phase_5m, stretch (flat.delay_5m_deg), no capacitance on the output pins | at most 2 deg | 0.51 deg | 0.51 deg | 0.49 deg |
| zout_1m_stretch, stretch (smallsig.zout_kohm) | at least 300 kohm | 225 kohm | 212 kohm | 235 kohm |
| refcm_thd, own (refcm.thd_dbc) | at most -40 dBc | -63.5 dBc | -61.7 dBc | -63.8 dBc |
| refcm_current_min, own (refcm.iout_min_ua) | at least 475 uA | 493.6 uA | 493.8 uA | 492.7 uA |
| refcm_current_max, own (refcm.iout_max_ua) | at most 525 uA | 496.7 uA | 498.1 uA | 495.7 uA |
| refcm_supply_current, own (refcm.idd_ma) | at most 8 mA | 4.20 mA |  |  |
| startup_peak, own (drive.startup_peak_pct), from the start of a 5 us supply ramp | at most 10% | 0.3 % | 5.9 % | 0.4 % |
| recovery_peak, own (recovery.peak_ratio) | at most 1.2 | 1.30 | 1.28 |  |
| recovery_time, own (recovery.recovery_us) | at most 100 us | 28 us | 28 us |  |
| stability_lock, own (stability.margin_deg) | at least 55 deg | 64.4 deg | 60.6 deg | 65.5 deg |
| model_noise, own (model.noise_error_pct) | at most 20% | 1.2 % | 1.5 % | 1.5 % |
| model_zout, own (model.zout_error_pct) | at most 20% | 4.2 % | 1.5 % | 5.3 % |

The benches also print figures of their own beside the rows.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC load current in the last test state, 8 samples (testmode.dc_ua) | -1.28 to 1.07 uA | -1.26 to 1.07 uA | -1.33 to 1.07 uA |
| largest DC load current in a period after power-up (drive.dc_peak_ua) | -8.5 uA | -11.4 uA | -5.6 uA |
| DC load current within 5 uA from (drive.dc_within_us) | 21 us | 23 us | 16 us |
| DC load current within 5 uA at 100 kHz, from flat's settled start (flat.dc_within_100k_us) | 50 us | 50 us | 40 us |
| largest DC load current at 100 kHz (flat.dc_peak_100k_ua) | -34.2 uA | -33.3 uA | -33.5 uA |
| THD at 100 kHz (flat.thd_100k_dbc) | -44.3 dBc | -41.9 dBc | -47.3 dBc |
| THD at 5 MHz (flat.thd_5m_dbc) | -52.5 dBc | -52.0 dBc | -49.1 dBc |
| DDA common modes within 0.1 V of vcm (drive.dda_cm_us) | 7.1 us | 8.0 us | 6.2 us |
| amplitude peak at 500 uA from the start of a 5 us supply ramp (drive.startup_peak_ua) | 497 uA | 524 uA | 492 uA |
| uncompensated delay at 1 MHz, 8 samples (testmode.uncompensated_deg) | -0.94 to 2.36 deg | -1.95 to 2.66 deg | 0.06 to 2.46 deg |
| DC servo crossover at 1 kohm (stability.servo_crossover_khz) | 9.3 kHz | 9.0 kHz | 9.7 kHz |
| DC servo margin (stability.servo_margin_deg) | 64.4 deg | 60.6 deg | 67.8 deg |
| output common-mode error over the four reference common modes (refcm.output_cm_mv) | 13.2 mV | 12.8 mV | 14.9 mV |
| peak after the open load (recovery.open_peak_ratio) | 1.287 | 1.276 |  |
| peak after the stopped clocks (recovery.clock_peak_ratio) | 1.298 | 1.284 |  |
| noise_1m's carrier path at 1 MHz (smallsig.noise_peak_pa) | 98.5 pA/rtHz | 107.6 pA/rtHz | 91.8 pA/rtHz |
| noise_1m's amplitude loop term (smallsig.noise_amplitude_pa) | 236.1 pA/rtHz | 196.1 pA/rtHz | 285.8 pA/rtHz |
| noise_1m's quadrature loop term (smallsig.noise_quadrature_pa) | 222.0 pA/rtHz | 183.1 pA/rtHz | 268.5 pA/rtHz |
| model's noise near a 1 MHz carrier (model.noise_pa) | 334.6 pA/rtHz | 284.8 pA/rtHz | 396.8 pA/rtHz |
| model's output impedance at 1 MHz (model.zout_kohm) | 215.9 kohm | 208.6 kohm | 222.1 kohm |


The DC figures of the drive bench count from the start of the 5 us supply ramp. The guard holds the amplitude loop until about 13 us, so the current and its DC transient start later than before, and the servo brings the DC within 5 uA by the times above. The 100 kHz DC figures count from the flatness bench's settled start at the cosine peak, not from enable. The 100 kHz distortion is mostly third harmonic, from the 2f ripple of the envelope loops on x. The test mode reads the real delay, so the spread of the uncompensated delay does not reach testmode_1m. In smallsig the held operating point reproduces the running x within 1.8%. The weakest local loop is the DDA common-mode loop at ff_hot. noise_1m is the root-sum-square of the three smallsig terms above. The envelope loops' terms dominate it, and about 300 pA/rtHz of them comes from the four sense filters' 1 Mohm legs. smallsig holds the servo's correction at its running level, so the servo's noise is in noise_1m. The load current after an open load or stopped clocks misses the 1.2 of its own row, and signoff/pending lists it with its three recorded attempts.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project. All three were caught in the CI run of commit 6d00c27.

| fault | slip | caught by |
|---|---|---|
| dda_output_capacitor_slip | the DDA's CM capacitors written 7.6 um where 76 um was meant | the stability row in signoff/mysdra.toml, -78.3 deg at ss_cold |
| iamp_missing_drain_via | one iamp output unit drawn without its drain vias | LVS in signoff/iamp.toml |
| dda_degeneration_half_length | every DDA degeneration resistor drawn at half its length, which raises the integrators' unity-gain frequency about 1.8 times | the overshoot row in signoff/mysdra.toml, 27.0% at ss_cold |

## CPU time

Each bench is one ngspice process on one thread, and the transient benches use the KLU solver, which took 11% less CPU than the default one in the phase bench. The times below are the run times of each bench at tt in the CI run of commit 6d00c27, with 8 benches sharing 8 cores.

| bench | simulated | run time at tt |
|---|---|---|
| drive | enable at the full control, 200 us at 1 MHz | 6.7 minutes |
| phase | 60 us at 2 MHz, each of 8 samples | 3.3 minutes |
| flat | 100 us at 100 kHz, 70 us at 1 MHz and 70 us at 5 MHz | 12.3 minutes |
| testmode | 140 us at 1 MHz, each of 8 samples | 4.6 minutes |
| smallsig | 60 us at 1 MHz, three held operating points with .ac and .noise | 2.7 minutes |
| stability | .ac of eleven local loops | 18 seconds |
| refcm | 100 us at 1 MHz, four reference common modes | 2.5 minutes |
| recovery | 140 us at 1 MHz, open load and stopped clocks | 4.5 minutes |
| model | block decks, the phase deck at 2 MHz and smallsig | 7.5 minutes |

`time bash .ci/run` on a clean clone with an empty HOME took 45.2 minutes and 296.9 CPU-minutes (user and system) for commit 6d00c27, alone on this 8-core machine. Every part of that run took about 1.4 times as long as in the run of commit 561ed7e, which took 35.0 minutes and 193.8 CPU-minutes, unchanged blocks too (the cmfb block's rows 23 s against 16 s). One smallsig operating-point deck took 19.1 s of CPU on the idle machine after the run against 13.8 s two hours before it, so the machine itself ran slower. The same command took 47.5 minutes and 328 CPU-minutes for commit 4353326, and 42.9 minutes and 253 CPU-minutes for commit ef3d76c while other simulations ran beside it. So this run takes 117% of the CPU time of ef3d76c's run as measured here, and the run of commit 561ed7e took 77%. Drawing, extracting and merging the core take under a minute.

## Test-mode procedure

Drive the chip at its operating point, then hold tm1 low and tm0 high and read atest (V01), set tm1 high and tm0 low and read V10, then set both high and read V11. The uncompensated phase delay is minus the arctangent of (V01 - V11) / (V10 - V11). The buffer's offset and gain cancel in the ratio. In every test state the quadrature correction is held at zero, and it starts again from zero when you return to normal mode.

Wait at least 30 us after each change of state before you read atest, and average over whole periods of the drive. At a 3 degree delay the quadrature reading lies only about 2 mV from the reference, so a reading must be good to about 0.1 mV for 0.3 degree of accuracy. The test-mode bench reads 5 periods at 1 MHz after 80 us in state 01 and 30 us in each of the others.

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
| `make zout-closed` | the driver into 1 kohm and into 100 ohm at 1 MHz and at 4 MHz with the loops closed, and its Norton output impedance |

CI runs `.ci/run`, which installs make and the Python packages, checks for ngspice, Magic and signoff, and calls `make check`. The block benches of `make blocks`, the crossings and the model's sweeps are not part of CI.

Mysdra holds no synthesised logic. Its only decoding is four 5 V gates in `tmux`, which every bench simulates as transistors.
