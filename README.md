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
| `benches/model/servo.sp` | servo | its two RC sections, its integrator's transconductance and pole, and its own loop crossover and margin as a check |
| `benches/model/loopnoise.sp` | both DDAs, one sense filter leg and one control filter leg | each DDA's input-referred noise at 1 kHz and both leg resistances |

The command bench `model` in signoff/mysdra.toml runs `python3 -m mysdra.model.bench`, which runs these decks, writes the parameters to parameters.json in its run folder, runs the phase deck on the whole driver at 2 MHz, and prints each delay term, the envelope loops' figures, the model's delay, the driver's delay and `error_deg`, the magnitude of their difference. It exits 1 when a run fails or a figure is missing. `make sweep-frequency`, `make sweep-load` and `make sigma` run the model over the long sweeps outside CI and write doc/sweep_frequency.md, doc/sweep_load.md and doc/sigma.md with their plots in doc/figures/.

The model bench in the CI run of commit 4353326 on 23 December 2026 printed the figures below. The loop figures hold with the other loop closed and the carrier's rotation at 5 MHz. They meet the plan's amplitude crossover of at least 11 kHz at ff_hot, its quadrature crossover of at least 8 kHz, and its ceiling of 0.46 of the filter pole at ss_cold, where the crossover is 0.42 of the 51.5 kHz pole. The drive bench's own overshoot, 0.36%, 3.8% and 0.01%, agrees with the model's.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model's delay at 2 MHz | 0.236 deg | 0.238 deg | 0.240 deg |
| driver's delay at 2 MHz, no mismatch | 0.215 deg | 0.218 deg | 0.213 deg |
| model.error_deg (model_phase, at most 0.3 deg) | 0.022 deg | 0.020 deg | 0.027 deg |
| envelope loop crossover | 16.2 kHz | 21.7 kHz | 11.6 kHz |
| coupled phase margin | 67.5 deg | 61.8 deg | 71.1 deg |
| coupled damping | 0.88 | 0.71 | 0.98 |
| overshoot on a control step | 0.11% | 3.2% | 0% |

The model holds the DC servo as a loop, as a shunt across the outputs through its sense legs, and as a noise source, but not the DC current. Its noise is the same three terms as noise_1m, from the filter legs, both DDAs' input-referred noise and the carrier path, and its output impedance adds every filter and servo leg to the current amplifiers' outputs. The model bench runs smallsig on the same netlist and prints both errors, with rows of the project's own at 20%. doc/datasheet.md gathers every figure for a user.

## Results

All figures are from one whole `signoff run signoff/mysdra.toml` made by `.ci/run` on a clean clone of commit 4353326 on 23 December 2026, the CI run of that commit, with mult, iamp and cmfb extracted. It ended SIGNOFF FAIL, because two of the 24 mismatch samples of phase_2m (ss_cold sample 3) and of testmode_1m (tt sample 6) gave no value while the guard's first current limit, 5 to 11% above 500 uA, tripped on the carrier's peaks in those samples (Design failures, guard). Every other row was met. The limit was then raised, so the recovery_peak figures here are those of that earlier limit, and the recovery bench on commit 16d77e6 reads 1.29 at tt and 1.27 at ss_cold (signoff/pending). signoff/mult.toml, iamp.toml and cmfb.toml ended SIGNOFF PASS in the same run. Rows with mismatch give the range over their 8 fixed-seed samples. Rows marked own are the project's own rows in signoff/mysdra.toml, and they gate CI as the locked rows do once met.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt (drive.iout_ua) | 485 to 515 uA | 495.5 uA |  |  |
| function (drive.iout_ua) | 475 to 525 uA | 495.5 uA | 496.2 uA | 494.9 uA |
| flatness (flat.flatness_pct) | at most 1% | 0.25 % | 0.31 % | 0.20 % |
| phase_2m (phase.delay_deg) | at most 3 deg | 0.00 to 0.42 deg | 0.15 to 0.42 deg | 0.04 to 0.42 deg |
| zout_1m (smallsig.zout_kohm) | at least 100 kohm | 231 kohm | 212 kohm | 251 kohm |
| thd_1m (drive.thd_dbc) | at most -40 dBc | -62.8 dBc | -61.8 dBc | -63.7 dBc |
| noise_1m (smallsig.noise_pa), .noise estimate | at most 300 pA/rtHz | 100 pA/rtHz | 111 pA/rtHz | 92 pA/rtHz |
| settle (drive.settle_us), from enable at 500 uA | at most 100 us | 33 us | 42 us | 49 us |
| overshoot (drive.overshoot_pct) | at most 10% | 0.36 % | 3.77 % | 0.01 % |
| testmode_1m (testmode.error_deg) | at most 1 deg | 0.07 to 0.16 deg | 0.08 to 0.15 deg | 0.09 to 0.18 deg |
| supply_current (drive.idd_ma) | at most 8 mA | 4.24 mA |  |  |
| stability (stability.margin_deg) | at least 45 deg | 64.4 deg | 60.6 deg | 60.4 deg |
| startup (drive.started) | 1 | 1 | 1 | 1 |
| model_phase (model.error_deg) | at most 0.3 deg | 0.022 deg | 0.020 deg | 0.027 deg |
| phase_5m, stretch (flat.delay_5m_deg) | at most 2 deg | 0.52 deg | 0.50 deg | 0.50 deg |
| zout_1m_stretch, stretch (smallsig.zout_kohm) | at least 300 kohm | 231 kohm | 212 kohm | 251 kohm |
| refcm_thd, own (refcm.thd_dbc) | at most -40 dBc | -62.7 dBc | -61.3 dBc | -63.6 dBc |
| refcm_current_min, own (refcm.iout_min_ua) | at least 475 uA | 494.1 uA | 494.0 uA | 493.7 uA |
| refcm_current_max, own (refcm.iout_max_ua) | at most 525 uA | 498.0 uA | 500.4 uA | 496.8 uA |
| refcm_supply_current, own (refcm.idd_ma) | at most 8 mA | 4.24 mA |  |  |
| startup_peak, own (drive.startup_peak_pct) | at most 10% | 0.4 % | 6.6 % | 0.4 % |
| recovery_peak, own (recovery.peak_ratio) | at most 1.2 | 1.12 | 1.12 |  |
| recovery_time, own (recovery.recovery_us) | at most 100 us | 27 us | 24 us |  |
| stability_lock, own (stability.margin_deg) | at least 55 deg | 64.4 deg | 60.6 deg | 60.4 deg |

The benches also print figures of their own beside the rows.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC load current in the last test state, 8 samples (testmode.dc_ua) | -1.29 to 1.07 uA | -1.28 to 0.59 uA | -1.33 to 1.08 uA |
| largest DC load current in a period after power-up (drive.dc_peak_ua) | -9.1 uA | -12.6 uA | -6.1 uA |
| DC load current within 5 uA from (drive.dc_within_us) | 21 us | 22 us | 17 us |
| DC load current within 5 uA at 100 kHz, from flat's settled start (flat.dc_within_100k_us) | 50 us | 50 us | 40 us |
| largest DC load current at 100 kHz (flat.dc_peak_100k_ua) | -35.2 uA | -34.3 uA | -34.3 uA |
| THD at 100 kHz (flat.thd_100k_dbc) | -43.5 dBc | -41.2 dBc | -46.1 dBc |
| THD at 5 MHz (flat.thd_5m_dbc) | -52.7 dBc | -52.5 dBc | -49.4 dBc |
| DDA common modes within 0.1 V of vcm (drive.dda_cm_us) | 7.5 us | 8.7 us | 7.0 us |
| amplitude peak from enable at 500 uA (drive.startup_peak_ua) | 498 uA | 528 uA | 493 uA |
| uncompensated delay at 1 MHz, 8 samples (testmode.uncompensated_deg) | -0.92 to 2.38 deg | -1.93 to 2.68 deg | 0.11 to 2.50 deg |
| DC servo crossover at 1 kohm (stability.servo_crossover_khz) | 9.3 kHz | 9.0 kHz | 9.7 kHz |
| DC servo margin (stability.servo_margin_deg) | 64.4 deg | 60.6 deg | 67.8 deg |
| output common-mode error over the four reference common modes (refcm.output_cm_mv) | 13.4 mV | 13.0 mV | 15.1 mV |
| peak after the open load (recovery.open_peak_ratio) | 1.125 | 1.084 |  |
| peak after the stopped clocks (recovery.clock_peak_ratio) | 1.117 | 1.115 |  |


The DC figures of the drive bench count from the start of the 5 us supply ramp. The guard holds the amplitude loop until about 13 us, so the current and its DC transient start later than before, and the servo brings the DC within 5 uA by the times above. The 100 kHz DC figures count from the flatness bench's settled start at the cosine peak, not from enable. The 100 kHz distortion is mostly third harmonic, from the 2f ripple of the envelope loops on x. The test mode reads the real delay, so the spread of the uncompensated delay does not reach testmode_1m. In smallsig the held operating point reproduces the running x within 1.8%. The weakest local loop is the DDA common-mode loop at ff_hot. smallsig opens the servo's reference at its held points, so noise_1m leaves out the servo's own noise, which its block bench puts at 12.6 to 14.5 pA/rtHz across 1 kohm. The load current after an open load or stopped clocks misses the 1.2 of its own row, and signoff/pending lists it with its three recorded attempts.

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project. All three were caught in the CI run of commit 4353326.

| fault | slip | caught by |
|---|---|---|
| dda_output_capacitor_slip | the DDA output capacitors written 3.8 um where 38 um was meant | the stability row in signoff/mysdra.toml, -54.8 deg at ff_hot |
| iamp_missing_drain_via | one iamp output unit drawn without its drain vias | LVS in signoff/iamp.toml |
| dda_degeneration_half_length | every DDA degeneration resistor drawn at half its length, which raises the integrators' unity-gain frequency about 1.8 times and, in the model, the amplitude loop's crossover at ss_cold from about 22 to 35 kHz against its 52 kHz filter pole | the overshoot row in signoff/mysdra.toml, 14.6% at ss_cold |

## CPU time

Each bench is one ngspice process on one thread. The times below are the run times of each bench at tt in the CI run of commit 4353326, with 8 benches sharing 8 cores.

| bench | simulated | run time at tt |
|---|---|---|
| drive | enable at the full control, 200 us at 1 MHz | 9.1 minutes |
| phase | 60 us at 2 MHz, each of 8 samples | 4.0 minutes |
| flat | 100 us at 100 kHz, 70 us at 1 MHz and 70 us at 5 MHz | 14.8 minutes |
| testmode | 120 us at 1 MHz, each of 8 samples, now 140 us | 4.0 minutes |
| smallsig | 60 us at 1 MHz, then two held operating points with .ac and .noise | 2.1 minutes |
| stability | .ac of eleven local loops | 24 seconds |
| refcm | 100 us at 1 MHz, four reference common modes | 3.7 minutes |
| recovery | 140 us at 1 MHz, open load and stopped clocks | 4.7 minutes |

`time bash .ci/run` on a clean clone with an empty HOME took 47.5 minutes and 328 CPU-minutes (user and system) for commit 4353326, mostly alone on this 8-core machine. The same command on commit ef3d76c took 42.9 minutes and 253 CPU-minutes on the same machine while other simulations ran beside it. So the run is over the 125% of ef3d76c's CPU time that its budget allows, and over the plan's 150 CPU-minutes, and signoff/pending lists it. The recovery bench adds about 10 CPU-minutes and the refcm bench about 11. The test-mode bench now runs 140 us instead of 120 us (Design failures, testmode), which adds about 16 CPU-minutes to the runs measured above. The fault that reruns the drive bench at three corners adds about 30 CPU-minutes. Drawing, extracting and merging the core take under a minute.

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
