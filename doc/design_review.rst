Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the requirements and the plan, and worked concrete cases through it at the worst corner. Each fault below was shown with a failing case, and the fix is now part of the design. The differential DC servo came later, because mismatch left up to 20.6 uA of DC in the load, and it was reviewed in the same way from its circuit and the driver's benches. R19 to R24 are its faults. R25 to R34 came from a review of the whole driver as built, run just outside the lock's corners and conditions: the references' common mode off mid-rail, the stability bench at the crossings, a start from enable at the full control, an open load, stopped clocks, a 100 kHz carrier, noise at low offsets and a fresh clone. The last column names the run that covers it and its status, from the whole sign-off run that the README's results table quotes, with mult, iamp and cmfb extracted from their layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - R1
     - High
     - The control entered the amplitude DDA directly while the sensed level passed the filter pole, so the step response had a zero. At a 60 degree margin it overshot by 14% at tt and 23% at ss_cold.
     - The control passes ``lpf_c``, a copy of the sense filter, before pair c of ``dda_i``. The crossover is held at most 0.46 of the filter pole. Overshoot is taken against the step.
     - ``drive.overshoot_pct`` (overshoot row) at every corner. Met, at most 3.8% (ss_cold).
   * - R2
     - High
     - Squarer gain follows mobility, so the crossover spread 2.2 to 1 and 1% settling took 108 us at ff_hot. The DDA outputs also had to slew 2.25 V from 0 V at enable.
     - The DDA pairs are degenerated with res_high_po, so the crossover follows Gm/C of passives. The DDA common-mode loop brings its outputs to vcm within 5 us of enable.
     - ``drive.settle_us`` (settle row) and ``drive.dda_cm_us`` at every corner. Met, settling in at most 41 us (ff_hot) and the DDA common modes at vcm by 8.7 us (ss_cold).
   * - R3
     - High
     - Two 250 kohm filter legs a node into grounded capacitors gave 98 kohm of output impedance at ff_hot with wiring, and averaging the in-phase filters joined the two output sides.
     - Filter legs of 1 Mohm with one capacitor across each filter. No filter joins the two sides, because ``dda`` has three pairs and sums the resistors itself.
     - ``smallsig.zout_kohm`` (zout_1m row). Met, at least 212 kohm (ss_cold) with the drawn mult, iamp and cmfb extracted.
   * - R4
     - Medium
     - In the non-overlap gap the demodulator outputs floated and kept the old sign, which moved the quadrature reference by half the gap.
     - Each ``chop`` shorts its outputs in the gap from a gap phase that ``clkbuf`` makes.
     - ``chop.edge_ns`` (clkbuf and chop into their filters) at tt and ss_cold, ``phase.delay_deg`` and ``testmode.error_deg``. With a clock buffer whose first stage is four times as wide, the effective edge is 0.40 ns (tt) and 0.43 ns (ss_cold) after the gap centre for a DC level. With the driver's sine, ``benches/model/demodulator.sp`` puts the quadrature null 0.246 deg (tt) and 0.244 deg (ss_cold) late at 2 MHz, within the 0.3 deg budget of the clock path. The phase and test-mode rows are met.
   * - R5
     - Medium
     - The plan let 3% of 2f ripple through at 100 kHz, which moves the fundamental by 0.6% and takes flatness to 1.3%.
     - Ripple is budgeted by its effect on the fundamental, and flatness comes from the Fourier fundamental over whole periods.
     - ``flat.flatness_pct`` (flatness row) at every corner. Met, at most 0.28% (ss_cold).
   * - R6
     - High
     - A control voltage fixed at tt gives 451 uA at ss_cold and 561 uA at ff_hot, while every row is held at 500 uA.
     - Every bench sets the control for 500 uA from a replica ``rsense`` measured in its own operating point.
     - function_tt and function rows (``drive.iout_ua``). Met, 494.9 to 496.2 uA.
   * - R7
     - High on 2 cores
     - Eight mismatch samples and long runs at 5 MHz put CI at up to 148 minutes on 2 cores.
     - Only drive starts from enable. Phase, flat, smallsig and testmode start from ``.ic`` values of the filter and DDA outputs computed from the design equations (``benches/operating.spice``).
     - CPU time of each bench at tt in the README. CI took 59.5 minutes and 395 CPU-minutes on 8 cores of a machine that runs the same deck about 2.2 times slower than the one of the earlier runs, so the time stays an open item.
   * - R8
     - Medium
     - ``.ac`` and ``.noise`` recompute the operating point, where the DDAs rail at a zero crossing, a static demodulator passes the peak instead of its 2/pi average, and a fully-on switch gives negative noise.
     - smallsig holds the drive at its peak and at 20% with the in-phase clocks static, the control scaled by pi/2 and ``dda_q`` in test-mode reset, and fails unless the held x is within 2% of the running x.
     - ``smallsig.x_error_pct`` and the run's own failure, zout_1m and noise_1m rows. The held x is within 1.8% of the running x at every corner.
   * - R9
     - Medium
     - With a 5 kHz quadrature crossover, 0.62 degrees of a 6 degree error remained at 80 us, most of the model's tolerance.
     - Quadrature crossover at least 8 kHz, and phase, flat and testmode read their figures only when two windows 10 us apart agree within 0.03 degrees and 0.1%.
     - The window check in ``mysdra.post`` fails the run otherwise. Every phase, flatness and test-mode run gave a value at every corner and sample.
   * - R10
     - High
     - The open list held one entry over every row, so a row met in one run could regress in the next without failing CI, and one line quoted a supply current that was no longer true.
     - ``signoff/pending`` holds one line a row, with its worst figure, corner and run, and a row leaves the list as soon as it is met.
     - The whole ``signoff run``. Done.
   * - R11
     - High
     - The test taps loaded each in-phase filter output with 12 Mohm and the control filter with 8 Mohm. With 1 Mohm legs the loop balanced levels attenuated by 12/13 and 8/9, and the current settled 3.7% low (477 uA at tt).
     - The control filter's taps are 12 Mohm each, so all five filters see the same load, and the ``.ic`` values use 12/13.
     - function_tt and function rows. Met at every corner.
   * - R12
     - High
     - The smallsig x check measured a vector that was never saved and went on with a stale value, and ``.noise`` named a node as its input source, so every noise run aborted.
     - The check measures a saved vector and quits on any missing measure or vector, ``.noise`` takes the load's series source as its input, and the held points keep both clock pairs static.
     - zout_1m and noise_1m rows with ``smallsig.x_error_pct`` beside them, at every corner. Met.
   * - R13
     - Medium
     - The bench clocks stood at 5 V while vdd ramped from 0 V and forward-biased the clock gates' junctions into vdd. The DDA common modes reached vcm 10.4 us (tt) and 14.8 us (ss_cold) after the start.
     - The bench clocks follow vdd. The vcm divider is 125 kohm a side, and the DDA common-mode sense is unbalanced 3:1, so it can raise the PMOS tails fourfold while the outputs are far below vcm.
     - startup row (``drive.started`` with ``drive.dda_cm_us``) at every corner. Met.
   * - R14
     - High
     - Phase, flatness and test-mode windows disagreed by up to 0.39 deg or 1.7%, so those rows gave no value.
     - The DDA input gates had pulled the filter pole down to 21 kHz. The filter now has no capacitor of its own, so the DDA input gates alone set its pole, 55.7 kHz at tt and 51.5 kHz at ss_cold in the model's envelope deck, with the DDA gates and the test taps. The ``.ic`` values follow the multiplier's mobility and the cosine path's design lag, and the runs are long enough for the slowest loops at ff_hot (phase 60 us, test mode 60, 30 and 30 us a state). The envelope loops' crossover and damping come from the model.
     - flatness, phase_2m and testmode_1m giving a value at every corner and sample. Done. The model bench gives the envelope loops' crossover, 16.2 kHz (tt), 21.7 kHz (ss_cold) and 11.6 kHz (ff_hot), in the model bench of the CI run of commit bd89920, which meets the plan's 11 kHz at ff_hot and 0.46 of the filter pole at ss_cold (0.42). The DDA integrating capacitors are 0.8 pF a piece for that.
   * - R15
     - Medium
     - Arrays written as ``m=N`` on kit devices carried the mismatch of one unit.
     - Every arrayed kit device carries ``mult=N`` beside ``m=N``. The remaining spread of the uncompensated delay, -1.3 to 2.7 deg over the tt samples of the CI run of commit 3d48f11 and 0.19 to 2.29 deg in the CI run of commit bd89920, comes from the cosine multiplier's FVF input offset, up to 12 mV against an x of 0.32 V. ``benches/blocks/testmode_draws.sp`` reproduces each sample's delay within 0.09 deg with the same mismatch draws, and the hold switches, the current amplifiers and the sine path add under 0.03 deg of spread. Most of the offset is the current mismatch of the 5-unit PMOS sources. Four times their area would roughly halve the spread, which the test mode reads and so does not need.
     - phase_2m and testmode_1m over their samples, and the block decks mult_offset, dda_hold, iamp_delay and testmode_draws with 8 samples at tt. Done.
   * - R16
     - Medium
     - Overshoot on the control step was 11.9% at ss_cold, and the amplitude peaked at 575 uA after enable.
     - The higher filter pole damps the amplitude loop, and the drive bench prints the start-up peak as ``drive.startup_peak_ua``.
     - overshoot row at every corner, and ``drive.startup_peak_ua``. Met, 3.8% at ss_cold, where the start-up peak is 529 uA against the 400 uA level.
   * - R17
     - Medium
     - THD fell to -47.9 dBc at ss_cold and -45.8 dBc at ff_hot.
     - The DDA output common-mode offset, 50 to 60 mV, moved the squarers' quiescent current and cut the iamp input at the signal trough. The offset is now under 10 mV.
     - thd_1m row at every corner. Met, -62.0 dBc at worst (ss_cold).
   * - R18
     - High
     - No stability bench existed.
     - ``benches/stability.sp`` opens each local loop (output CMFB, DDA CMFB, both FVF loops at both ends of x, tbuf) with a zero-volt probe and a current injector and prints Middlebrook's margin of each, and the smallest as ``stability.margin_deg``. The envelope loops are chopped, so ``.ac`` cannot open them, and their crossover and damping come from the model.
     - stability row at every corner. Met, 46.0 deg at worst (positive FVF at ss_cold). The stability bench also opens the DC servo's loop at 1 kohm and 100 ohm, at least 53.6 deg (ss_cold). The envelope loops' margins come from the model bench, with the other loop closed and the 5 MHz rotation: at least 61.8 deg and a damping of 0.71 (ss_cold).
   * - R19
     - High
     - The servo's hold capacitor went to vss, so hold started at 0 V, far from its balanced level one PMOS Vsg below vdd. The servo then pushed about 40 uA of DC into the load for 90 to 130 us after power-up, and no bench read the DC there.
     - The integrating capacitor sits between hold and the mirror diode, so it starts at 0 V with the correction pair balanced. The drive bench prints the DC load current from the start, its largest period mean (``drive.dc_peak_ua``) and the time after which it stays within 5 uA (``drive.dc_within_us``).
     - ``drive.dc_within_us`` at every corner. Done, within 5 uA from 23 us at the latest (ss_cold) after a largest period mean of -11.4 uA in the CI run of commit 561ed7e, and from 23 us at the latest at the crossings in ``make crossings`` on commit 561ed7e.
   * - R20
     - High
     - An 8 uA correction pair moved the load current by about 34 uA at ss_cold and 4.5 V, against 17 uA of DC at one sigma of mismatch. Two of the 8 test-mode samples at ss_cold ran the pair into its end and kept 5.3 uA.
     - The correction tail is four times the reference, 16 uA, for about 60 uA of range at ss_cold and 4.5 V.
     - ``testmode.dc_ua`` over 8 samples at every corner. Done, -1.33 to 1.07 uA over all 24 samples in the CI run of commit 561ed7e.
   * - R21
     - Medium
     - The two RC sections leave 220 to 330 mV of a 100 kHz carrier at the integrator's input, which clips its pair. The mirror diode carried the log of that current into the correction pair, and the block bench read a second harmonic of -39.6 dBc at 100 kHz, where thd_1m does not look.
     - The integrating capacitor between hold and the diode carries half the pair's difference, so both loads carry half the tail and the diode stays still. The flat bench prints the THD at each of its three frequencies.
     - The servo block bench at the three corners, second harmonic -87.2 to -90.0 dBc and third -64.3 to -67.0 dBc. ``flat.thd_100k_dbc`` reads -41.0 dBc at worst (ss_cold), almost all of it third harmonic from the envelope loops' 2f ripple. Done.
   * - R22
     - Medium
     - smallsig opens the servo's reference at its held points, so noise_1m and zout_1m leave out the servo's active devices.
     - No change to the circuit. The servo block bench reads the servo's share of the noise across 1 kohm at 1 MHz, and its 2 Mohm filter legs stay in smallsig.
     - The servo block bench, 12.6 to 14.4 pA/rtHz over the three corners, which adds about 1 pA/rtHz in RSS to noise_1m. Not in noise_1m, as the datasheet says.
   * - R23
     - Low
     - The servo's slow nodes add about 5% to the drive bench's CPU time.
     - None needed. The README gives each bench's CPU time in the CI run.
     - CPU table of the README. Done.
   * - R24
     - Low
     - The datasheet still said that no circuit holds the DC, the servo's comment gave an old crossover, and the servo's block bench stood under the heading of the whole-driver benches.
     - The documents, the comment and the bench list were brought up to date.
     - This document set. Done.
   * - R25
     - High
     - The driver held its rows only with the references' common mode at its own mid-rail. 50 mV below it at tt THD was -27.7 dBc, 100 mV below it the output common mode never settled, and 100 mV above it the supply current was 8.4 mA. The squarers' quiescent follows y's common mode against x, which the DDAs held at the internal vcm, against a fixed subtraction source.
     - The refcm block takes each reference pair's own common mode through two 1 Mohm legs and gives it to dda_i (sine) and dda_q (cosine) as their vcm, so x sits at the common mode of its own y.
     - The refcm bench steps the references to -100, -50, +50 and +100 mV from mid-rail in one run a corner, with rows of its own for THD, current and supply current. Met in the CI run of commit 4353326: THD at most -61.3 dBc, current 493.7 to 500.4 uA, supply current 4.24 mA at tt and the output common mode within 15.1 mV. Before the fix the same bench read -13.6 dBc at tt.
   * - R26
     - High
     - noise_1m leaves out the envelope loops' noise that the multipliers mix onto the carrier, about 470 pA/rtHz in all at tt against the 300 limit.
     - smallsig gives noise_1m as the root-sum-square of three printed terms: the carrier path at 1 MHz, the amplitude loop's 1 kHz noise at the held peak times pi/4, and the quadrature loop's input-referred 1 kHz noise over its sensed level per ampere, halved. The loops were then made quieter where they load no output. The DDA's input pairs carry eight times the current with an eighth of the degeneration, the control filter's legs are 62.5 kohm, the bias diodes are 256 um2, and dda_q's pair c is off. Sense filter legs of a third met the 300 limit at every corner but moved the test-mode estimate 0.5 deg from the measured delay and cut the closed-loop output impedance to a third, so they were not kept.
     - noise_1m, and the model's noise row model_noise. Open: 339, 289 and 403 pA/rtHz at tt, ss_cold and ff_hot against 486, 414 and 577 before the quieter loops in the CI run of commit 561ed7e, in signoff/pending with its attempts (Design failures). About 300 pA/rtHz of it comes from the four sense filters' 1 Mohm legs, which also set most of the output admittance.
   * - R27
     - High
     - The stability bench never ran at the crossings. There the positive FVF read 40.7 deg (ss_cold_passive_low) and 39.2 deg (ff, -40 C, 5.5 V), and the servo 41.2 and 43.5 deg at -40 C and 5.5 V. The smallest margin at the lock's corners was 45.95 deg.
     - A 3.8 kohm res_high_po in series with each FVF capacitor puts a zero near 80 MHz. The servo's integrator pair is degenerated and its second filter section moved. A 0.5 pF capacitor across each DDA common-mode sense pair's degeneration adds a zero near 600 kHz. ff_cold_5v5 and ss_cold_5v5 join the crossings, and ``make crossings`` runs the stability bench at every corner.
     - The stability row, a row of the project's own at 55 deg at the lock's corners, and the stability table of doc/crossings.md. Met: at least 60.4 deg at the lock's corners in the CI run of commit 4353326, and at least 55.5 deg at every crossing in ``make crossings`` on commit 2b153e0.
   * - R28
     - Medium
     - The drive bench enabled at 80% of the control, so settling and the start-up peak were read at 400 uA. Enabled at the full control at ss_cold the current peaked at 655 uA, 32% above its final 496 uA.
     - The guard block holds dda_i until a timer, charged from the bias current, trips about 13 us after the start. The drive bench enables at the full control, falls to 80% at 60 us and steps back to the full control at 120 us for the overshoot row.
     - drive.startup_peak_pct, a row of the project's own at 10%, and the settle row, both from enable at 500 uA. Met in the CI run of commit 4353326: peaks of 0.4%, 6.6% and 0.4% above the final current and settling in 33 to 49 us, and at most 7.2% at the crossings.
   * - R29
     - Medium
     - After 20 us of open load or of stopped clocks at tt, x_i wound up to 0.95 V and the current peaked at 1.28 mA, 2.6 times its set value.
     - The guard block copies the current amplifiers' input diodes and compares the two sides' difference with a reference from the bias. When it trips, switches pull x_i and x_q toward zero. A fixed clamp on x could not serve, because x for 500 uA runs from 0.21 to 0.48 V over the corners.
     - The recovery bench, open load then stopped clocks at tt and ss_cold, with rows of its own for the peak ratio (at most 1.2) and the recovery to 1% (within 100 us). Open. The recovery bench on commit 16d77e6 reads 1.29 (tt) and 1.27 (ss_cold) against 1.2, and recovery within 27 us. A limit 5 to 11% above 500 uA read 1.12 to 1.13 but tripped on the carrier's peaks in mismatch samples. signoff/pending lists it with three recorded attempts.
   * - R30
     - Medium
     - At 100 kHz the carrier at the servo's integrator clipped its weak-inversion pair, and from enable at ss_cold the DC load current stayed over 5 uA until about 70 us.
     - The integrator pair is degenerated by 0.4 Mohm a side and keeps 0.95 of its gain under the carrier. The flatness bench prints the DC settling of its 100 kHz case.
     - flat.dc_within_100k_us and flat.dc_peak_100k_ua. Partly met. The pair keeps 0.95 of its gain under the carrier in the servo block bench, and the flatness bench prints 50 us at tt and ss_cold in the CI run of commit 4353326. From enable at ss_cold at 100 kHz a deck outside the project still put the DC within 5 uA only from about 75 us.
   * - R31
     - Medium
     - smallsig opens the servo's reference at its held points, so zout_1m and noise_1m are read away from the running bias and leave out the servo's noise.
     - smallsig ties the servo's hold node to its diode at its held points, so the correction pair splits its tail as it does running, and it checks the held pair's current against the running transient within 0.8 uA.
     - zout_1m and noise_1m. Met in the CI run of commit 561ed7e, where the servo's devices give under 1.2% of the noise power.
   * - R32
     - Medium
     - The model holds neither the servo nor the loops' noise, and the sweeps and sigma run were made on circuits before the servo.
     - The model gains the servo (its two sections, integrator and correction, as a loop and as a shunt across the outputs), its sense legs, the envelope loops' noise on the carrier and the control filter's own legs. Its bench runs smallsig on the same netlist. doc/sweep_frequency.md, doc/sweep_load.md and doc/sigma.md are remade and name the commit they were made from.
     - model_phase and two rows of the project's own, model_noise and model_zout, at most 20% from smallsig. Met. In the CI run of commit 561ed7e model_phase read 0.019 to 0.026 deg and the model's noise 1.2 to 1.5% from noise_1m, but its output impedance read 23.5% low at ff_hot, because the carrier deck held x's common mode at mid-rail where dda_i holds it 39 mV higher at the peak. With x's common mode from the integrator, `make parameters` on commit c7c7672 reads the output impedance within 4.2, 1.5 and 5.3% and the noise within 1.2, 1.5 and 1.5% at tt, ss_cold and ff_hot. The sweeps were remade on commit c7c7672 and the sigma run on commit e8a652d, both on the present circuits.
   * - R33
     - Low
     - The driver's closed-loop output impedance, 1.0 to 1.5 Mohm at 1 MHz and 1.1 Mohm at 4 MHz at tt, is not printed beside the static 212 kohm.
     - benches/zout_closed.sp, run by ``make zout-closed`` outside CI, drives 1 kohm and 100 ohm at 1 MHz and at 4 MHz with the loops closed and gives the Norton impedance.
     - The datasheet's closed-loop output impedance. Met: at tt on commit 40a1520, 1129 kohm at 1 MHz and 1097 kohm at 4 MHz with the loops closed, against 2 Mohm at 4 MHz in the reference paper (An Improved Wideband CMOS Current Driver for Bioimpedance Applications, Table I). Its phase shows about 50 to 60 fF across the output, so the magnitude of the impedance at 4 MHz is 647 kohm.
   * - R34
     - High
     - On a fresh clone ``make`` stopped at once, because the drive bench reads build/merged/mult.spice, which only ``make merged`` wrote. ``make bench-NAME`` and ``make parameters`` stopped the same way.
     - Every target that simulates the driver or the block benches depends on the merged core, which is rebuilt when the layout script, the merge script or a drawn block's netlist or configuration changes.
     - ``make`` on a fresh clone with an empty HOME. Met: ``make`` on a fresh clone of commit 2b153e0 with an empty HOME drew, extracted and merged the core and printed the drive figures.
   * - R35
     - Medium
     - With a 50 us supply ramp the current peaked 15% high (drive bench, tt, commit 08aabc3). The bias-charged guard timer released dda_i before the current path was up.
     - None yet. The datasheet states the 5 us ramp.
     - Open.
