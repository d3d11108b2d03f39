# Mysdra datasheet

Mysdra is a 5 V SKY130 excitation current driver for a process-tomography chip. It drives a sinusoidal current of 500 uA peak into a floating load of 100 ohm to 1 kohm, at any carrier from 100 kHz to 5 MHz, and holds the phase of that current to the references and clocks that you supply. Every device is a g5v0d10v5 MOSFET, a res_high_po resistor or a cap_mim_m3_1 capacitor, and nothing is trimmed.

The carrier path is open loop. Two four-quadrant multipliers built from flipped-voltage-follower squarers scale your sine and cosine references by their DC x inputs. Their sink currents add in a pair of cascoded 1:10 current amplifiers, one for each side of the load, and an output common-mode loop holds both outputs at vdd/2. A slow differential servo low-passes the voltage across the load and both sense resistors and steers a small current pair on the current amplifiers' inputs, so the DC load current stays near zero whatever the mismatch of the current amplifiers and multipliers. Two matched 500 ohm sense resistors sit in series with the load.

Two slow loops act on the envelope of the carrier. The amplitude loop demodulates the voltage across each sense resistor with the in-phase clock, filters it, and integrates its difference from the filtered control voltage in a differential difference amplifier (DDA) whose output is the sine multiplier's x. The quadrature loop demodulates the same voltages with the quadrature clock and integrates the quadrature level toward zero through the cosine multiplier's x. Because the loops correct only the envelope, the carrier path needs no gain at the carrier frequency. The phase of the load current is set by the instant at which the quadrature demodulator switches, not by the poles of the transconductor, so the quadrature clock edges that you supply are the phase reference of the driver.

Each DDA holds its outputs at the common mode of its own references, which a pair of 1 Mohm legs across each reference pair senses (refcm), so the squarers' quiescent current does not depend on where your references sit. A guard block holds the amplitude loop's DDA from power-up until a timer, charged from the bias current, releases it about 13 us after the bias arrives. When the supply ramps from 0 V in 5 us with the bias, the current path is up by then and the current rises without winding up. The timer does not watch the supply, so with a supply ramp of 50 us or slower it releases dda_i before the current amplifiers can deliver current, x_i winds up, and the start-up peak exceeds its 10% row while the supply ramps (Design failures, guard). The same block copies the current amplifiers' input diodes and pulls both multipliers' x toward zero whenever the summed output exceeds about 1.18 to 1.23 times the 500 uA level, so an open load or stopped clocks cannot wind the current up.

Each demodulator shorts its outputs during the non-overlap gap of its clock, which keeps the effective edge at the centre of the gap. The control voltage passes a copy of the sense filter, so a control step sees the same pole as the sensed level and the amplitude settles without a zero in its step response.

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

Mysdra holds no synthesised logic. Its only decoding is four 5 V gates in tmux, which every bench simulates as transistors, so no logic bench, reset test or digital flow applies to it.

## Functions

Mysdra does the following for you:

- It drives a differential sinusoidal current of 500 uA peak into a floating load of 100 ohm to 1 kohm, from 100 kHz to 5 MHz, on one 4.5 to 5.5 V supply.
- It sets the amplitude from a differential DC control voltage, whose sign sets the polarity.
- It holds the phase of the load current to your quadrature clock edges, with a delay of 0.04 to 0.49 deg at 2 MHz over 8 mismatch samples at each of tt, ss_cold and ff_hot, read with no capacitance on the output pins.
- It keeps the amplitude flat within 0.32% from 100 kHz to 5 MHz, so you need not retune it when you change the carrier.
- It lets a production tester read the driver's uncompensated phase with a DC meter on one pin.
- It offers a differential output impedance of at least 212 kohm at tt, ss_cold and ff_hot, and a THD of -61.9 dBc or better at 1 MHz.
- It holds the DC load current within 1.33 uA of zero over 8 mismatch samples at each of tt, ss_cold and ff_hot, so the electrodes see no polarising current.
- It accepts references whose common mode lies anywhere within 100 mV of vdd/2.
- It starts from power-up at the full control within 10% of its final current when the supply ramps from 0 V in 5 us with the bias, references and clocks present. With a supply ramp of 50 us or slower it overshoots by more than 10% while the supply ramps. After an open load or stopped clocks it returns at most about 1.3 times the set current, and settles again within 30 us.

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd | supply | 4.5 to 5.5 V | positive supply of every block |
| vss | supply | 0 V | ground and NMOS bodies |
| sinp, sinn | input | vdd/2 plus or minus 0.25 V each, 0.5 V peak differential | sine reference, the phase reference of the load current |
| cosp, cosn | input | as sinp and sinn | cosine reference, 90 deg ahead of the sine |
| clki, clkib | input | 5 V CMOS | in-phase demodulator pair, clki high while the sine is positive |
| clkq, clkqb | input | 5 V CMOS | quadrature demodulator pair, clkq high while the cosine is positive |
| vctlp, vctln | input | DC, differential around vdd/2, about 0.32 V at tt | amplitude control, whose sign sets the polarity |
| ibias | input | 10 uA into the pin | bias current for every block |
| tm0, tm1 | input | 5 V CMOS | test mode, both low for normal mode |
| ioutp, ioutn | output | common mode at vdd/2, 0.5 V peak across 1 kohm | differential current into the floating load |
| atest | output | DC, into at most 10 Mohm and 100 pF | analog test pin, buffered by tbuf |

## Modes

| tm1 | tm0 | mode | quadrature correction | atest carries |
|---|---|---|---|---|
| 0 | 0 | normal | active | reference tap |
| 0 | 1 | test | held at zero, dda_q reset | quadrature level (V01) |
| 1 | 0 | test | held at zero, dda_q reset | in-phase level (V10) |
| 1 | 1 | test | held at zero, dda_q reset | reference tap (V11) |

In every test state the quadrature loop is held, so the load current carries its uncompensated phase while you measure it. The amplitude loop keeps running. When you return to normal mode the quadrature loop starts again from zero, as it does at enable.

To read the uncompensated phase delay with a DC meter on atest, follow these steps:

1. Drive the chip at its operating point in normal mode, with the carrier and load that you want to characterise.
2. Set tm1 low and tm0 high, wait, and average atest over whole periods of the carrier. This is V01.
3. Set tm1 high and tm0 low, wait, and average atest in the same way. This is V10.
4. Set both high, wait, and average atest again. This is V11.
5. Take the uncompensated delay, positive for a lagging current, as minus the arctangent of (V01 - V11) / (V10 - V11).
6. Set both low to return to normal mode, and allow the settling time of the table below before you rely on the phase again.

The offset and gain of the test buffer cancel in the ratio. Wait at least 30 us after each change of state. The procedure is verified in the test-mode bench, which averages 5 periods at 1 MHz after 60 us in state 01 and after 30 us in each of the other states, so use at least those waits. At a 3 deg delay the quadrature reading lies only about 2 mV from the reference, so your meter must resolve about 0.1 mV for 0.3 deg of accuracy.

## Operating conditions

| condition | value | note |
|---|---|---|
| supply | 4.5 to 5.5 V | the corners run 4.5 V (ss_cold and ss_hot), 5.0 V (tt) and 5.5 V (ff_hot) |
| power-up | supply ramped from 0 V in 5 us, with the bias, references and clocks present | enable is the start of this ramp, settle and startup_peak count from it, and the start-up peak holds for this ramp only |
| temperature | -40 to 105 C | -40 C at ss_cold, 27 C at tt, 105 C at ff_hot and ss_hot |
| load | 100 ohm to 1 kohm, floating | every figure below is taken at 1 kohm |
| carrier | 100 kHz to 5 MHz | |
| bias | 10 uA into ibias | |
| references | 0.5 V peak differential, common mode within 100 mV of vdd/2 | verified through 200 ohm source resistors, the common mode by the refcm bench |
| clocks | 5 V CMOS, 2 ns gaps, 1 ns edges | verified through 50 ohm source resistors |
| control | about pi Vctl / (4 Rs) of peak current | verified through 1 kohm source resistors |
| pin capacitance | at most 0.3 pF on each of ioutp and ioutn | lies outside the loops, so it takes part of the current from the load and adds delay, and the delay rows below are taken without it |

The corners are tt (tt, 5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, resistors and capacitors high), ff_hot (ff, 5.5 V, 105 C, resistors and capacitors low) and ss_hot (ss, 4.5 V, 105 C, resistors and capacitors high). ss_hot is not met yet. There x_i for 500 uA sits at 0.508 V, above the 0.5 V top of the multiplier's own row, and the amplitude loop settles too slowly for the drive, flatness, phase and small-signal benches to read a value, so the figures below hold at the other three corners only. At ss_hot the test-mode error is 0.10 to 0.19 deg over 8 samples and the worst local loop keeps 71.3 deg (`signoff sim` at ss_hot on commit 08aabc3), and signoff/pending lists every row without a value there. Five crossings of these pairings (slow and cold with fast passives, fast and hot at 4.5 V, fast and hot with slow passives, and fast or slow at -40 C and 5.5 V with typical passives) were run once outside CI with `make crossings` (Crossings, section Results).

### Clocks

You must provide both clock pairs non-overlapping, with a 2 ns gap centred on each zero crossing of the matching reference. The benches time the gaps on the reference sources, ahead of their 200 ohm source resistors, and measure the delay against the sine at the pins. The quadrature edges set the phase. The model's edge term is 360 f t, so every nanosecond by which your quadrature gaps fall late against the cosine's zero crossings (a quarter period from the sine's) adds 0.72 deg of delay at 2 MHz and 1.8 deg at 5 MHz. Inside Mysdra the effective quadrature edge falls 0.35 ns after the gap centre at the clock source at tt in the model bench of the CI run of commit 561ed7e, which is 0.25 deg at 2 MHz. The chop block bench reads 0.40 ns (tt) and 0.43 ns (ss_cold) for the same edge with a DC level (Mysdra design review, R4).

### Control voltage

The peak load current is about pi Vctl / (4 Rs), where Rs is one sense resistor, so you set Vctl = 4 Rs I / pi. The model bench of the CI run of commit 561ed7e gives Rs as 500.4 ohm (tt), 553.5 ohm (ss_cold) and 446.4 ohm (ff_hot), and the control that the model sets for 500 uA is 0.3186 V, 0.3524 V and 0.2842 V at those corners (Model frequency sweep). The sense resistors are untrimmed res_high_po, and the plan puts their spread at up to 18% over process and temperature (Mysdra architecture, section Operating point). A fixed control voltage therefore gives a fixed current only at one corner. Every bench sets its control for 500 uA from a replica rsense that it measures in its own operating point, and you should do the same, or trim the control at test.

If you fix the control at 0.32125 V, the value that gives 500 uA with the model's nominal tt parameters, the model gives 452.2 uA at ss_cold and 560.3 uA at ff_hot, 9.6% low and 12.1% high, while mismatch adds at most 1.23% (3 sigma) within a corner (Model sigma run, section Untrimmed amplitude at 1 MHz).

## Electrical characteristics

Every figure holds at 500 uA peak into 1 kohm with the control set as above. Figures whose run is the CI run of commit 561ed7e come from the one whole `signoff run signoff/mysdra.toml` that `.ci/run` made on a clean clone of that commit on 24 December 2026 (Mysdra README, section Results), in which mult, iamp and cmfb were simulated from their extracted layout and the other nine blocks from their schematics. Rows with mismatch give the range over 8 fixed-seed samples. Figures whose run is the model bench of that CI run come from the bench `model` at each corner, which ran the model's block decks on the same netlists and the phase and small-signal decks beside them. `make parameters` repeats it outside CI, and figures from its run on commit c7c7672 name that run. The model sweeps and the sigma run are generated tables (Model frequency sweep, Model load sweep and Model sigma run), made by `make sweep-frequency`, `make sweep-load` and `make sigma` on the present circuits, and each names its commit. The sigma run's 16 mismatch samples a corner use the schematics of every block.

| parameter | condition | limit | typ (tt) | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|---|
| peak load current | 1 MHz, tt alone (function_tt) | 485 to 515 uA | 494.9 uA |  |  | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| peak load current | 1 MHz (function) | 475 to 525 uA | 494.9 uA | 495.4 uA | 494.3 uA | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| amplitude flatness | 100 kHz, 1 MHz and 5 MHz (flatness) | at most 1% | 0.24 % | 0.32 % | 0.19 % | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| phase delay at 2 MHz | against the sine pins, 8 samples, no capacitance on the output pins (phase_2m) | at most 3 deg | 0.04 to 0.48 deg | 0.04 to 0.48 deg | 0.04 to 0.49 deg | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| phase delay at 5 MHz | stretch, no mismatch, no capacitance on the output pins (phase_5m) | at most 2 deg | 0.51 deg | 0.51 deg | 0.49 deg | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| differential output impedance | 1 MHz (zout_1m) | at least 100 kohm | 225 kohm | 212 kohm | 235 kohm | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| differential output impedance | 1 MHz, stretch (zout_1m_stretch) | at least 300 kohm | 225 kohm, missed | 212 kohm, missed | 235 kohm, missed | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| closed-loop output impedance | Norton impedance from the load current into 100 ohm and 1 kohm, loops closed, 1 MHz |  | 1129 kohm |  |  | schematic with mult, iamp and cmfb extracted | `make zout-closed` on commit 40a1520 |
| closed-loop output impedance | same, 4 MHz |  | 1097 kohm |  |  | schematic with mult, iamp and cmfb extracted | `make zout-closed` on commit 40a1520 |
| THD of the load current | 1 MHz (thd_1m) | at most -40 dBc | -63.7 dBc | -61.9 dBc | -64.0 dBc | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| THD of the load current | 100 kHz |  | -44.3 dBc | -41.9 dBc | -47.3 dBc | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| THD of the load current | 5 MHz |  | -52.6 dBc | -52.0 dBc | -49.1 dBc | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| output current noise | 1 MHz carrier, .noise estimate of the carrier path with both envelope loops' noise mixed onto the carrier (noise_1m) | at most 300 pA/rtHz | 339 pA/rtHz, missed | 289 pA/rtHz | 403 pA/rtHz, missed | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| settling from enable | to 1% of final, from the start of a 5 us supply ramp (settle) | at most 100 us | 35 us | 43 us | 50 us | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| overshoot | control step from 80% to 100%, share of the step (overshoot) | at most 10% | 0.44 % | 5.80 % | 0.01 % | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| DDA common modes at vcm | within 0.1 V, from the start of the 5 us supply ramp |  | 7.1 us | 8.0 us | 6.2 us | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| start-up | every block at its operating point (startup) | 1 | 1 | 1 | 1 | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| amplitude peak at start-up | from the start of a 5 us supply ramp at the full control, above the final current (startup_peak, own row) | at most 10% | 0.3 % | 5.9 % | 0.4 % | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| references' common mode | -100, -50, +50 and +100 mV from vdd/2, worst THD at 1 MHz (refcm_thd, own row) | at most -40 dBc | -63.5 dBc | -61.7 dBc | -63.8 dBc | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| references' common mode | same levels, peak load current from least to greatest (refcm_current_min and _max, own rows) | 475 to 525 uA | 493.6 to 496.7 uA | 493.8 to 498.1 uA | 492.7 to 495.7 uA | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| references' common mode | same levels, supply current (refcm_supply_current, own row) | at most 8 mA at tt | 4.20 mA | 4.71 mA | 3.95 mA | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| references' common mode | same levels, output common-mode error | within 100 mV (plan) | 13.2 mV | 12.3 mV | 15.1 mV | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| current after a fault | 20 us of open load, then 20 us of stopped clocks, largest amplitude over the set current (recovery_peak, own row) | at most 1.2 | 1.30 | 1.28 |  | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| recovery after a fault | to within 1% of the set current (recovery_time, own row) | at most 100 us | 28 us | 21 us |  | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| DC load current at 100 kHz | time from flat's settled start after which it stays within 5 uA |  | 50 us | 50 us | 40 us | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| DC load current at 100 kHz | largest mean over one period from flat's settled start |  | -34.2 uA | -33.3 uA | -33.5 uA | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| local loop phase margin | worst of eleven local loops at the lock's corners (stability_lock, own row) | at least 55 deg | 64.4 deg | 60.6 deg | 65.5 deg | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| output current noise, carrier path | 1 MHz offset, drive held at its peak |  | 98.5 pA/rtHz | 107.6 pA/rtHz | 91.8 pA/rtHz | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| output current noise, amplitude loop | 1 kHz at the held peak, times pi/4, mixed onto the carrier |  | 236.1 pA/rtHz | 196.1 pA/rtHz | 285.8 pA/rtHz | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| output current noise, quadrature loop | input-referred 1 kHz noise over the sensed level, halved |  | 222.0 pA/rtHz | 183.1 pA/rtHz | 268.5 pA/rtHz | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| DC servo's share of the carrier-path noise | power at the held peak |  | 0.60 % | 0.44 % | 0.77 % | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| model against transistors, noise | noise_1m's three terms (model_noise, own row) | at most 20% | 1.2 % | 1.5 % | 1.5 % | model against schematic with mult, iamp and cmfb extracted | model bench, `make parameters` on commit c7c7672 |
| model against transistors, output impedance | 1 MHz (model_zout, own row) | at most 20% | 4.2 % | 1.5 % | 5.3 % | model against schematic with mult, iamp and cmfb extracted | model bench, `make parameters` on commit c7c7672 |
| DC load current | test-mode bench, last 5 periods of the last state, 8 samples | under 5 uA (plan) | -1.28 to 1.07 uA | -1.26 to 1.07 uA | -1.33 to 1.07 uA | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| DC load current after power-up | largest mean over one period, from the start of the supply ramp |  | -8.5 uA | -11.4 uA | -5.6 uA | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| DC load current after power-up | time from the start of the supply ramp after which it stays within 5 uA |  | 21 us | 23 us | 16 us | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| DC servo loop | crossover and phase margin at 1 kohm |  | 9.3 kHz, 64.4 deg | 9.0 kHz, 60.6 deg | 9.7 kHz, 67.8 deg | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| DC servo loop | phase margin at 100 ohm |  | 75.2 deg | 72.0 deg | 78.1 deg | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| test-mode error | 1 MHz, against the measured uncompensated delay, 8 samples (testmode_1m) | at most 1 deg | 0.08 to 0.16 deg | 0.08 to 0.16 deg | 0.09 to 0.17 deg | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| uncompensated delay | 1 MHz, quadrature loop held, 8 samples |  | -0.94 to 2.36 deg | -1.95 to 2.66 deg | 0.06 to 2.46 deg | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| supply current | 500 uA peak at 1 MHz (supply_current) | at most 8 mA at tt | 4.20 mA | 4.71 mA | 3.95 mA | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| local loop phase margin | worst of eleven local loops (stability) | at least 45 deg | 64.4 deg | 60.6 deg | 65.5 deg | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| output common mode, driver | largest excursion from vdd/2 over the last 10 periods at 1 MHz | within 100 mV (plan) | 13.2 mV | 12.5 mV | 14.8 mV | schematic with mult, iamp and cmfb extracted | CI run of commit 561ed7e |
| output common mode | iamp pair with cmfb at 100 kHz, 1 MHz and 5 MHz, largest excursion from vdd/2 | within 100 mV (plan) | 11.5 mV | 8.8 mV | 25.3 mV | schematic, iamp block bench | crossings run (Crossings, section Results) |
| model against transistors | delay at 2 MHz, no mismatch (model_phase) | at most 0.3 deg | 0.021 deg | 0.019 deg | 0.026 deg | model against schematic with mult, iamp and cmfb extracted | model bench of the CI run of commit 561ed7e |
| delay at 2 MHz, model | no mismatch |  | 0.236 deg | 0.238 deg | 0.239 deg | model | model bench of the CI run of commit 561ed7e |
| delay at 2 MHz, driver | phase bench, no mismatch, no capacitance on the output pins |  | 0.215 deg | 0.219 deg | 0.213 deg | schematic with mult, iamp and cmfb extracted | model bench of the CI run of commit 561ed7e |
| envelope loop crossover | both loops |  | 16.2 kHz | 21.7 kHz | 11.5 kHz | model | model bench of the CI run of commit 561ed7e |
| amplitude loop phase margin | alone |  | 72.9 deg | 66.1 deg | 78.5 deg | model | model bench of the CI run of commit 561ed7e |
| coupled phase margin | both loops closed, 5 MHz carrier rotation |  | 66.8 deg | 60.8 deg | 70.6 deg | model | model bench of the CI run of commit 561ed7e |
| amplitude loop damping | alone |  | 0.88 | 0.72 | 1.00 | model | model bench of the CI run of commit 561ed7e |
| coupled damping | both loops closed, 5 MHz carrier rotation |  | 0.85 | 0.68 | 0.97 | model | model bench of the CI run of commit 561ed7e |
| overshoot, model | control step, share of the step |  | 0.28% | 3.9% | 0% | model | model bench of the CI run of commit 561ed7e |
| settling, model | control step, to 1% |  | 26.0 us | 30.9 us | 49.0 us | model | model bench of the CI run of commit 561ed7e |
| amplitude flatness, model | 47 frequencies from 100 kHz to 5 MHz | at most 1% | 0.165% | 0.217% | 0.120% | model | Model frequency sweep on commit c7c7672 |
| peak load current, model | 1 MHz, control set for 500 uA as the benches set it | 475 to 525 uA | 495.79 uA | 496.37 uA | 495.16 uA | model | Model frequency sweep on commit c7c7672 |
| phase delay at 5 MHz, model | no mismatch | at most 2 deg | 0.590 deg | 0.595 deg | 0.597 deg | model | Model frequency sweep on commit c7c7672 |
| uncompensated delay, model | 1 MHz, quadrature loop held, no mismatch | | 1.359 deg | 1.192 deg | 1.699 deg | model | Model frequency sweep on commit c7c7672 |
| differential output impedance, model | 1 MHz | at least 100 kohm | 216 kohm | 209 kohm | 222 kohm | model | Model frequency sweep on commit c7c7672 |
| output current noise, model | near a 1 MHz carrier, three terms | at most 300 pA/rtHz | 334.6 pA/rtHz | 284.8 pA/rtHz | 396.8 pA/rtHz | model | Model frequency sweep on commit c7c7672 |
| output current noise, model | near a 100 kHz carrier, three terms |  | 370.5 pA/rtHz | 339.6 pA/rtHz | 420.4 pA/rtHz | model | Model frequency sweep on commit c7c7672 |
| amplitude spread over load, model | 100 ohm to 1 kohm, at 1 MHz and at 5 MHz | | at most 0.001% | at most 0.001% | at most 0.001% | model | Model load sweep on commit c7c7672 |
| delay over load, model | 100 ohm to 1 kohm, 1 MHz | | 0.090 to 0.118 deg | 0.089 to 0.119 deg | 0.094 to 0.119 deg | model | Model load sweep on commit c7c7672 |
| delay over load, model | 100 ohm to 1 kohm, 5 MHz | | 0.451 to 0.590 deg | 0.446 to 0.595 deg | 0.470 to 0.597 deg | model | Model load sweep on commit c7c7672 |
| delay at 2 MHz, model, mean -+ 3 sigma | 16 samples a corner | at most 3 deg | -0.131 to 0.535 deg | -0.124 to 0.537 deg | -0.136 to 0.538 deg | model, schematic block decks | Model sigma run on commit e8a652d |
| uncompensated delay, model, mean -+ 3 sigma | 1 MHz, quadrature loop held, 16 samples a corner | | -1.204 to 3.905 deg | -2.356 to 4.745 deg | -0.144 to 3.534 deg | model, schematic block decks | Model sigma run on commit e8a652d |
| untrimmed current, model | 1 MHz, control fixed at 0.32125 V, mean of 16 samples | | 500.2 uA | 452.4 uA | 560.5 uA | model, schematic block decks | Model sigma run on commit e8a652d |
| untrimmed current spread, model | 3 sigma of 16 samples, share of 500 uA | | 1.16% | 1.11% | 1.23% | model, schematic block decks | Model sigma run on commit e8a652d |

In the CI run of commit 561ed7e the DC servo holds the DC load current within 1.33 uA of zero over the test-mode bench's 8 samples at each of tt, ss_cold and ff_hot, against the 5 uA that the electrodes allow. Without it, mismatch between the two sides of the current amplifiers and multipliers left up to 20.6 uA at ss_cold. After power-up the DC peaks while the supply ramp ends and the driver starts, and it is within 5 uA by 23 us after the start of the supply ramp at the latest. smallsig holds the servo's correction at its running level at its held points, with its hold node tied to its diode, so the servo's devices and its 2 Mohm sense legs are in noise_1m and zout_1m. The servo gives 0.44 to 0.77% of the carrier term's noise power.

At 100 kHz the distortion is mostly third harmonic, which the 2f ripple of the envelope loops makes on x, and it is -41.0 dBc at worst (ss_cold). Only 1 MHz has a THD limit.

The plan asks for an amplitude crossover of at least 11 kHz at ff_hot and of at most 0.46 of the filter pole at ss_cold with a damping of at least 0.65 there, and for a quadrature crossover of at least 8 kHz at every corner with a coupled margin of at least 60 deg (Mysdra architecture, section Budgets). The model bench of the CI run of commit 561ed7e puts both loops at 11.5 kHz at ff_hot and at 21.7 kHz at ss_cold, which is 0.44 of the 48.9 kHz filter pole there, with a coupled damping of 0.68 and a coupled margin of 60.8 deg, so every target is met. The margin at ss_cold is thin because the loop factor follows the squarers' mobility and spreads 2.8 to 1 from ss_cold to ff_hot, while the DDA's res_high_po degeneration takes back only 1.4 to 1 of it. The filter has no capacitor of its own, so the DDA input gates set its pole.

At 2 MHz the model's delay is the sum of the terms below, at tt in the model bench of the CI run of commit 561ed7e. The quadrature edge sets almost all of it, and the lag of the sine pins behind their sources is subtracted because the delay is taken against the pins.

| term at 2 MHz, tt | delay |
|---|---|
| quadrature demodulator edge | 0.250 deg |
| pin capacitance, 0.17 pF on each output into 1 kohm | 0.061 deg |
| loop residual | 0.002 deg |
| quadrature offset and 2f ripple | under 0.001 deg |
| sine pins behind their sources | -0.077 deg |
| total, model | 0.236 deg |

In the model bench of `make parameters` on commit c7c7672 the model holds the transistors' delay at 2 MHz within 0.026 deg, their output impedance at 1 MHz within 5.3% and their noise near a 1 MHz carrier within 1.5%, at every corner. Its 3-sigma delay at 2 MHz stays inside the 3 deg limit at every corner, as the 8 transistor samples do. Its sampled uncompensated delay at tt spreads from -0.39 to 2.95 deg over 16 samples (Model sigma run), close to the -0.94 to 2.36 deg of the 8 transistor samples in the CI run of commit 561ed7e, but for the spread that a tester will read you should use the transistor range. At 100 kHz it understates the 2f ripple's pull on the fundamental. Its flatness is at most 0.22%, while the transistors' is up to 0.32% (ss_cold), so for flatness you should use the transistor rows. The model's output impedance takes the current amplifiers' outputs from the carrier deck with x's common mode from the amplitude integrator, and adds the filter legs, the servo's legs and the servo loop.


## Typical curves

The curves are the model's, from the model sweeps on commit c7c7672 and the sigma run on commit e8a652d, with the control set for 500 uA into 1 kohm at each corner.

![Model amplitude and delay against frequency](figures/sweep_frequency.png)

Against frequency the amplitude spreads by at most 0.22% and falls only below about 500 kHz, where the 2f ripple of the loops moves the fundamental. The delay grows almost in proportion to frequency, because the quadrature edge term 360 f t sets most of it, and is nearly the same at the three corners (Model frequency sweep on commit c7c7672).

![Model amplitude and delay against load](figures/sweep_load.png)

Against load the amplitude does not move, because the loops sense the current itself, and the delay grows linearly with the load, because the pin capacitance beyond the sense point adds a lag of atan(w C_pin R_L / 2) (Model load sweep on commit c7c7672).

![Model delays and untrimmed current over mismatch samples](figures/sigma.png)

Over 16 mismatch samples a corner the closed-loop delay at 2 MHz stays between 0.004 and 0.38 deg, the uncompensated delay spreads over at most 4.7 deg in a corner, and a control fixed at the tt value gives three separate clusters, one a corner, each about 1.2% wide (Model sigma run on commit e8a652d).

## Layout

The output path's core, mult, iamp and cmfb, is drawn by one Magic Tcl script from the kit's device generators. Each block passed DRC in KLayout and Magic with zero errors, matched in LVS with netgen, and met its own row on its extraction at the three corners in the CI run of commit 4353326. The driver's benches simulate these three blocks from their extraction, with capacitance only and each set of equal parallel units merged into one instance.

| block | size | matching | own row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| mult | 80.2 x 73.4 um | squarer quad in common centroid, FVF pairs side by side, 106 PMOS units in one interleaved array | x for 50 uA a port | 0.15 to 0.5 V | 0.317 V | 0.210 V | 0.481 V |
| iamp | 90.5 x 74.0 um | 1:10 mirror and cascodes as eleven units, the input unit in the middle | output impedance of one side at 1 MHz | at least 158.6 kohm | 269 kohm | 312 kohm | 242 kohm |
| cmfb | 134.2 x 85.6 um | tails and reference in one common-centroid row, ABBA sense pairs | CM-loop margin | at least 45 deg | 58.7 deg | 45.8 deg | 65.0 deg |

The multiplier, with its PMOS array at the top and its two compensation capacitors, each with its nulling resistor, in the middle row:

![mult layout](figures/layout_mult.png)

The current amplifier, with the mirror row at the bottom, the cascodes above it and the NMOS row at the top:

![iamp layout](figures/layout_iamp.png)

The output common-mode loop, with its integrating capacitor as four MIM units at the lower right:

![cmfb layout](figures/layout_cmfb.png)

The other eleven blocks (rsense, chop, clkbuf, lpf, dda, tmux, tbuf, bias, servo, refcm and guard) are not drawn, and neither is the top level that joins the blocks, so no floorplan, routing between blocks or pin placement exists yet. The drawn cmfb degeneration resistors extract near 159 kohm where the schematic meant 135 kohm, because the extraction names the kit's res_high_po_0p35 model and each segment joint adds resistance. The driver simulates the drawn value and meets its rows with it (Design failures, cmfb).

## What is not checked

- ngspice has no periodic noise analysis, so noise_1m is an estimate from .noise, not a measurement of the running, clocked driver. smallsig takes the carrier path's noise at a 1 MHz offset from the drive held at its peak and at 20% of it. It adds the amplitude loop's noise as the load current's .noise at 1 kHz at the held peak, times pi/2 for the held demodulator and halved for the mixing onto the carrier, and the quadrature loop's as its input-referred .noise at 1 kHz over its sensed level per ampere, halved, and sums the three as powers. The loops' noise at other offsets and its correlation between the two loops are not modelled.
- noise_1m misses its 300 pA/rtHz at tt (339) and ff_hot (403), and meets it at ss_cold (289). About 300 pA/rtHz of it comes from the four sense filters' 1 Mohm legs, which also carry the load's swing and set most of the output admittance. Legs of a third met the limit at every corner but moved the test-mode estimate 0.5 deg from the delay it should read and cut the closed-loop output impedance to a third, so they were not kept (Design failures, noise_1m).
- Only mult, iamp and cmfb are drawn. The other nine blocks are simulated from their schematics with estimated wire loads, and the extraction holds capacitance only, with no wire resistance. Antenna and density rules are not run.
- The stretch output impedance of 300 kohm is missed, 212 kohm at ss_cold, where it was 226 kohm before the servo's 2 Mohm sense legs joined the outputs. Before the servo, `make zout-split` put 1.78 of the 2.95 uS at 1 MHz in the envelope filter legs, whose outputs the DDA input gates hold at AC ground, and 1.09 uS in the current amplifiers at their peak. Three attempts reached at best 276 kohm in an undrawn copy (Design failures).
- The planted circuit fault that moves a figure of the model, every DDA degeneration resistor at half length, is caught by the overshoot row at ss_cold (27.0% in the CI run of commit 561ed7e). It is one fault, not a search over slips.
- The model is held to the transistors on one figure, the delay at 2 MHz without mismatch (model_phase). Its sampled spreads come from block decks on the schematics, not from the driver's own samples.
- The model holds the DC servo's loop, legs and noise but not the DC load current. The sweeps were made on commit c7c7672 and the sigma run on commit e8a652d, which hold the same circuits.
- The crossings ran once outside CI, with the drawn core extracted, on commit 2b153e0, whose guard had a lower current limit than the released one. The guard block bench was run again at every corner on the released guard. The recovery bench runs at tt and ss_cold only, and the refcm bench only at 1 MHz into 1 kohm.
- The model's mismatch samples run the block decks on the schematics of every block, the drawn core included.
- The model is compared with the transistors only on the delay at 2 MHz. Its figures at other frequencies and loads are compared with the transistors only where a CI row gives a figure (flatness and delay at 5 MHz into 1 kohm, output impedance and noise at 1 MHz).
- In the CI run the flat and smallsig benches found their operating points only through ngspice's transient fallback. smallsig checks its held point against the running x (within 1.8%), and flat reads its figures only once two windows agree.
- The servo's start-up is read only from the drive bench, whose supply ramps from 0 V in 5 us, at each corner and crossing, at 1 MHz. At 100 kHz the flat bench reads the DC settling from its settled start, not from enable. A start-up deck outside the project, run while the servo's integrator was degenerated, put the DC within 5 uA from 75 us after enable at ss_cold at 100 kHz, against about 70 us before.
- The guard's current limit is fixed near 1.2 times 500 uA. At a lower control it still allows that absolute level, so it bounds the current after a fault relative to the set value only at 500 uA. The fault peak of 1.29 times the set current misses the 1.2 of its own row (signoff/pending).
- The guard's start-up hold starts its timer when the bias current arrives. After the bias is removed with the supply on, the timer capacitor stays charged, so a restart of the bias alone is not held.
- Supply current is checked at tt alone, as the specification asks.
