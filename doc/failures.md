# Design failures

Each note gives the failure, its cause and the fix.

| block | failure | cause | fix |
|---|---|---|---|
| mysdra | Both loops ran away in the first whole-driver run at tt. | The DDA outputs were wired to the multipliers' x inputs with the sign that adds to the error. | The outputs of dda_i and dda_q are crossed at the top level, and the next run settled both loops. |
| mysdra | Supply current of 9.8 mA at tt, and the load current 4% short at a given control. | The DDA output common mode sits 150 mV below vcm, which raises the squarers' overdrive and so the multipliers' quiescent current. | The DDA common-mode loop now holds its outputs within 10 mV of vcm at every corner (see the dda rows below), and the supply current is 4.2 mA at tt. |
| mysdra | The load current settled 4.6% short of 500 uA at tt (477 uA). | The test taps loaded each in-phase filter with 12 Mohm and the control filter with 8 Mohm, so the loop balanced unequally attenuated levels. | The control filter's taps are 12 Mohm each, so all five filters see 12 Mohm, and the bench `.ic` values use 12/13. The current is 495 uA at tt. |
| mysdra | A reverse supply current near 10 mA in the first microseconds of the drive bench, and the DDA common modes reached vcm 10.4 us after the start at tt. | The bench clocks were at 5 V while vdd ramped from 0 V, and the 250 kohm vcm divider also charges the 20 pF of dda_q's pair c gates. | The bench clocks follow vdd, and the divider is 125 kohm a side. |
| mysdra | Phase, flatness and test-mode windows disagreed by up to 0.4 deg. | The envelope filter pole sat at 21 kHz, not the planned 40 kHz, because the DDA input gates add about 3.6 pF on each filter output, so the loops were underdamped and decayed with a 15 us time constant. The `.ic` values also ignored the multiplier's mobility and the cosine path's lag. | A 0.5 pF filter capacitor puts the pole at 36 kHz at tt. The `.ic` values scale with the mobility at the run temperature and start the cosine path at the mirror pole's lag. |
| dda | DC gain of 43 dB and a CM loop gain of 38 dB at ss_cold, against 62 dB at tt. | The kit's impact-ionisation current in the L=2 PMOS cascodes (1.5 nA at 0.9 V) made the output resistance ten times lower at -40 C. | L=4 cascodes, 63 dB at ss_cold. |
| dda | Output common mode 58 mV below vcm at ss_cold and 50 mV above it at ff_hot, which cut the iamp input current at the signal trough and gave -46 dBc of THD at ff_hot. | The 2:1 PMOS mirror from the CM sense to the tails runs at unequal drain voltages, and the 600k degenerated sense pair had too little gain to null the error. | L=4 mirror and tails and a 200k sense pair, under 10 mV at every corner and -66 dBc at ff_hot. |
| dda | With input pairs of a quarter of the area, the output stage oscillated rail to rail for 70 us after enable at ff_hot. | The smaller PMOS input devices no longer lifted the outputs with the supply ramp, and the DDA outputs overshot vcm by 0.2 V. Above vcm the squarers' quiescent falls below the subtraction current, the iamp inputs cut off, and the output common mode, the filter common mode and the DDA halves then close a positive loop. | The input pairs keep their full area, and the filter capacitor was made smaller instead. The multiplier's quiescent still depends on the x common mode against y, which is noted for the multiplier's next revision. |
| dda | The CM loop kept only 37.5 degrees of margin at ff_hot once its sense pair had three times the gain. | The tail current reaches each output through the PMOS input devices, whose 4 pF gate capacitance and 6 uS source conductance put a pole near 260 kHz, right at the new crossover. | A 3 pF capacitor on each output brings the crossover to 165 kHz (53 degrees at ff_hot), and a 3:1 unbalanced sense pair raises the PMOS tails fourfold at start-up, so the outputs still reach vcm within 4 us of the supply. |
| dda | The CM loop kept 52.9 deg of margin at ff_hot and 53.5 deg at ff_hot_4v5 in the stability bench, against 55 deg at the lock's corners. A copy of the stability deck without the multiplier load read 52.7 deg at ff_hot. | The loop crosses at 165 kHz at ff_hot, and the PMOS input devices' source pole near 260 kHz takes 32 deg there. Further poles in the mirror and the cascodes take another 5 deg, and the phase falls through -180 deg near 460 kHz. | Attempt 1 made each output capacitor 4 pF and the six integrating pieces 0.69 pF, so the differential capacitance and the unity-gain frequency stayed put. It read 61.6 deg at ff_hot, but the DDA bench's outputs came within 0.1 V of vcm 1.8 us later at ss_cold, which would bring the drive bench's 8.2 us there close to its 10 us. Attempt 2, kept, is a 0.5 pF capacitor across each sense pair's degeneration, a zero near 600 kHz in the sense gain. The stability bench reads 60.4 deg at ff_hot, 69.9 at tt and 78.0 at ss_cold, and at least 60.8 deg at every crossing. The gain margin at ff_hot rises from 11.1 to 12.4 dB. The unity-gain frequency, the DC gain, the output common mode and the held output are unchanged at the three corners. The derivative action slows the last part of the approach to vcm, so the DDA bench's cm_settle_us, which ends at 10 mV against a 9.6 mV static error at ss_cold, rises from 6.4 to 9.5 us there. The drive bench at ss_cold reads dda_cm_us of 8.67 us, against 8.19 us before in the first 16 us of the same deck, and 496.2 uA, 3.77% overshoot and a start-up peak of 532.5 uA. |
| bias | Outputs gave 10.75 uA for 10 uA in. | Channel-length modulation of L=2 mirrors between the 1.4 V diode and the 3.75 V loads. | L=4 on both mirrors, now 10.5 uA. |
| iamp | A plain L=0.5 cascode gave only 70 to 370 kohm and moved the 1:10 ratio by 2% with output voltage. | The 5 V PMOS at L=0.5 has an Early voltage near 2 V. | L=1 cascodes and a second output cascode, 4 to 5 Mohm on the PMOS side. |
| iamp | The NMOS sink went into triode at ff_hot. | The cascode bias diodes did not track the sink's overdrive with temperature. | The upper bias diode is sized at the cascode's current density. |
| cmfb | A diode-loaded control node could not hold the common mode against the quiescent spread without a 500 MHz crossover. | Proportional gain alone. | The control node integrates on 3 kohm and 5 pF, with degenerated sense pairs. |
| cmfb | 20 uA of 2f common-mode current at 10 MHz moved the common mode by 134 mV. | The loop crossed at 35 MHz. | Less degeneration, larger tails and shorter sinks, 69 MHz and 63 mV. |
| mult | THD of -50.2 dBc at ss_cold. | Mobility degradation and velocity saturation in L=2 squarers. | L=4 squarers and 25 uA of FVF bias, -54.5 dBc. |
| mult | The positive FVF input device had 0.21 V of saturation margin at ff_hot. | The level-shift follower's Vgs shrinks at fast and hot. | A narrower follower, 0.64 V of margin. |
| mult | Quiescent current drifted to 40 uA a port. | The PMOS sources deliver 6 to 10% more at their higher Vds. | The subtraction source was resized, 26 to 30 uA over the corners. |
| mult | The block bench read a 77 degree FVF margin where the stability bench read 53 degrees at the same point. | Its single voltage break left fvop unloaded by the feedback gate. | The FVF margins come from the stability bench alone, whose probes keep the loading. |
| mult | The positive FVF at x = 0.5 V kept 40.7 deg of margin at ss_cold_passive_low, 41.9 at ff_cold_5v5 and 46.0 at ss_cold, against 45 at a crossing and 55 at a lock corner. | The 10 uA follower puts a pole near the 40 to 55 MHz crossover, because its small gm drives the 40/0.5 feedback gate at fvop. The squarer source node sits far higher, and a single 0.78 pF plate raised the worst margin only to 50 deg. | A res_high_po of 3.8 kohm in series with each 0.5 pF plate puts a zero near 80 MHz. It sits between the bottom plate and vss, so dp keeps its wiring. The worst FVF margin is now 64.6 deg at ss_cold_passive_low and 65.5 deg at ff_hot, with at least 22 dB of gain margin, and the cell grew from 76.1 to 80.2 um wide. A 20 uA follower tail alone gave 44.5 deg. |
| cmfb | The first drawn cmfb kept 33.8 degrees of CM-loop margin at ss_cold in its block bench, against 52.8 on the schematic. | About 38 fF of wiring on each sense source bypassed the degeneration resistor. | The sense tails sit in the middle of the tail row above short, narrow source tracks, which carry about 20 fF. The block bench reads 45.8 degrees and the driver's stability bench 64 degrees at ss_cold. |
| cmfb | The drawn degeneration resistors simulate near 159 kohm where the schematic meant 135 kohm. | The extraction names the kit's res_high_po_0p35 model, which reads 13% above the generic model of the schematic, and each of the twelve segment joints adds about 0.8 kohm. | Open. The driver simulates the drawn value, and its rows are met with it. |
| mysdra | The drive bench took 9.2 minutes on the extracted mult and iamp against 3.5 on the schematic. | The extraction lists every drawn unit and dummy as its own transistor, 576 in the two multipliers and current amplifiers against 76. | `python3 -m mysdra.merge` writes each set of equal parallel units as one `m=N mult=N` instance and drops the dummies. The drive bench then takes 4.1 minutes and its figures move by under 0.03 dB. |
| model | The first model put the delay at 2 MHz 0.095 deg above the driver's at tt (0.411 against 0.316 deg). | Its demodulator edge came from the chop block bench, which reads the area around one edge of a DC level. In the driver the switches' charge and the gap act on a sine whose slope matters over the 100 ns that the charge takes to bleed away through the filter legs. | `benches/model/demodulator.sp` drives the sense resistors with a sine timed on the clocks' source and finds the sensed lag at which the quadrature level is zero. The model is then within 0.027 deg of the driver at every corner. |
| model | The carrier deck read the pin capacitance as -28 nF. | In ngspice's .ac plot a vector named `load` is the node voltage v(load), which shadowed the deck's own `let load = 1000`. | The deck names its value `load_ohms`. |
| model | The model put the load current at 499.6 uA at tt where the driver gives 495.5 uA. | The envelope deck read the DDA offsets with every input at vcm. At the running level pair c carries the whole control, 0.29 V, while pairs a and b carry half each, and the degenerated pairs compress unequally. In the driver's phase run the sensed sum settles 2.4 mV short of the filtered control. | The envelope deck drives the in-phase filters at the demodulated level of 500 uA, from a replica sense pair, and reads the offset there, 2.63 mV at tt. |
| model | The model gives 406 to 426 kohm of output impedance and 76 pA/rtHz of noise at 1 MHz, where the smallsig rows read 226 to 271 kohm and 92 to 109 pA/rtHz. | The carrier deck reads both with the sine at mid-rail, where each current amplifier carries its quiescent current, while smallsig takes the worse of the held peak and 20% points. Its filter outputs also float, so the eight 1 Mohm filter legs carried no current, and it had no servo, whose correction pair moves each amplifier's bias by about 80 uA. | The carrier deck holds the drive at its peak with x set for 500 uA, checks that current, and holds the servo's correction pair at its running level. The model adds the filter legs, from the filter pole and tap, and the servo's legs and loop. The model bench reads 208, 213 and 181 kohm against smallsig's 231, 212 and 251 kohm at tt, ss_cold and ff_hot. The ff_hot gap, 28%, is open. With the servo's correction off as in smallsig the carrier deck's side reads 200 kohm there, so the bias explains a third of it. |
| clkbuf | The quadrature null at 2 MHz fell 0.339 deg (tt) to 0.346 deg (ss_cold) late, against the 0.3 deg budget of the clock path. | The first inverters, 1 and 2.5 um wide, drove output stages twice their size, so most of the 0.32 ns from pin to switch gate sat in the first stage. Output drivers twice as wide alone moved the null by only 0.002 deg. | The first stage is four times as wide and the drivers twice. The demodulator deck puts the null 0.246 deg (tt) and 0.244 deg (ss_cold) late, and the chop block bench reads 0.23 ns from pin to gate and an edge of 0.40 ns at tt. |
| mysdra | The model put both envelope loops at 7.8 kHz at ff_hot, against the plan's 11 kHz for the amplitude loop and 8 kHz for the quadrature loop. | The squarers' gain follows the carrier mobility, so the loop factor spreads 2.3 to 1 from ss_cold to ff_hot, and the degenerated DDA's res_high_po takes back only 1.4 to 1 of that. The 0.5 pF filter capacitor held the ss_cold filter pole at 37.5 kHz, so a faster integrator would have crossed above 0.46 of it there. | The lpf has no capacitor of its own, so the DDA input gates set its pole near 56 kHz at tt, and the DDA integrating capacitors are 0.8 pF a piece instead of 1.3 pF. The model puts the crossover at 11.6 kHz at ff_hot and at 21.7 kHz at ss_cold, 0.42 of its 51.5 kHz pole, with damping 0.74 and a coupled margin of 61.8 deg (`make parameters`). The drive bench reads 3.8% overshoot at ss_cold. |
| tmux | The tmux block bench read its two reference states 0.15 mV apart at ss_cold, against its 0.1 mV check. | The bench read each state from a DC operating point, and ngspice's default solver returned a wrong solution for state 11, with 0.13 uA flowing into tsel and no way out. KLU or a transient put the tap within 1 uV. | The bench steps through the four states in one transient, 30 us a state, reads each level over the state's last 3 us and checks that it has settled. The circuit is unchanged, and the bench passes at the three corners and the three crossings. |
| mysdra | The output impedance at 1 MHz stays at 226 kohm at ss_cold against the 300 kohm stretch goal. | The split deck (`make zout-split`) gives 2.95 uS and 529 fF at the held peak at ss_cold. The envelope filter legs carry 1.78 uS, because the DDA input gates hold the filter outputs at AC ground, so each 1 Mohm leg sees the whole output swing. The current amplifiers carry 1.09 uS and 379 fF at their 1.93 mA peak, where their cascodes run close to saturation. | Attempt 1, demodulator switches at half width, reads 229.3 kohm, because the switches are only 24 fF. Attempt 2, a copy with the iamp's second cascode bias at L 12 and its bias diode at twice the width, not drawn, reads 247.6 kohm. Attempt 3, the same copy with 2 Mohm filter legs, reads 276.0 kohm but halves the filter pole, which brings back underdamped loops. All three are smallsig runs at ss_cold, and none is kept. 300 kohm needs DDA inputs whose common mode follows the filter inputs at 1 MHz. |
| mysdra | The DC load current spread from -20.6 to +5.8 uA over the 8 samples of the test-mode bench at ss_cold, against the 5 uA that the electrodes allow, and over 32 samples of `dc_split` at ss_cold its sigma was 14.6 uA. | With no mismatch the DC is zero. Threshold mismatch times the 1:10 gain sets it: the iamp mirror 10.9 uA, each multiplier's 244 uA subtraction source against its squarers 7 to 8 uA, and the iamp sink 3.6 uA. Nothing held the differential DC, and ten times less mismatch would need about a hundred times the area in four device groups. | The servo block senses outp - outn through two RC sections and steers a current pair on the iamp inputs. |
| servo | The first servo left up to 3.2 uA at 75 to 80 us of the test-mode bench at ss_cold. | The bench's operating point sits at the cosine peak, so the servo nulled the instantaneous quadrature current there and started the run up to 37 uA off, and its 5.5 kHz crossover settled too slowly. | A 5 pF integrator and 0.7 pF filter capacitors cross at about 14 kHz, and the test-mode bench reads -1.48 to +0.32 uA at ss_cold. |
| servo | With an 8 uA correction pair, samples 4 and 5 of the test-mode bench at ss_cold still carried 5.3 uA at 120 us. | The pair moves the load current by about ten times its tail, 34 uA at ss_cold and 4.5 V, while the iamp and multiplier mismatch reach 17 uA at one sigma. Those samples ran the pair into its end. | The correction tail is four times the reference, 16 uA, for about 60 uA of range at ss_cold and 4.5 V. |
| servo | After power-up the servo pushed about 40 uA of DC into the load for the first 100 us. | Its hold capacitor went to vss alone, so hold started at 0 V, far from its balanced level one PMOS Vsg below vdd, and the integrator slewed back at 0.25 uA. A split of the capacitor three to one between vdd and vss matched that level only near tt, because the load's Vsg runs from 0.5 V (ff_hot) to 1.75 V (ss_cold). With a filter capacitor from the diode to vdd as well, the drive bench at the crossings read 88 uA (ss_cold_passive_low) and 75 uA (ff_hot_4v5) of DC after the start, within 5 uA only after 55 and 34 us. | The integrating capacitor sits between hold and the diode, so it starts at 0 V with the correction pair balanced. |
| servo | At 100 kHz the servo put a second harmonic of -40 dBc into the load current, 1.18% THD in its block bench at tt. | The two RC sections leave about 270 mV of carrier at the integrator's input, which clips its weak-inversion pair. The diode side of its mirror then carries the log of a current that swings from zero to the tail, and that node is also the reference of the correction pair. | With the integrating capacitor between hold and the diode, half the pair's difference flows through the capacitor and both loads carry half the tail, so the diode stays still even while the pair clips. The block bench reads the second harmonic at -87.2 to -90.0 dBc and the third at -64.3 to -67.0 dBc over the three corners. The phase advance that the diode's own signal had given is gone, so the crossover is 8.7 to 9.8 kHz for a margin of 53.7 to 60.9 deg. |
| smallsig | With the servo in, the held operating point missed the running x by 40%. | The servo takes the held drive for a DC error and cancels it. | smallsig opens the servo's reference for its held points, so the servo carries no current there and its noise is not in noise_1m. Its 2 Mohm sense legs stay in, and zout at ss_cold falls from 226 to 212 kohm. |
| smallsig | With the servo's reference opened at the held points, its correction pair carried no current, so each current amplifier ran about 80 uA off its running bias, and noise_1m left out the servo's noise. | Opening the reference was the way to keep the servo from cancelling the held drive, which it takes for a DC error. | The bench ties the servo's hold node to its diode at the held points, so the correction pair splits its tail evenly as it does running. The held pair carries 8.28, 6.81 and 10.04 uA a side at tt, ss_cold and ff_hot, within 0.06 uA of the running transient's, and the deck fails beyond 0.8 uA. zout_1m reads 221.6, 205.0 and 235.7 kohm and noise_1m 100.9, 111.0 and 93.5 pA/rtHz, where the servo's devices give 0.4 to 0.7% of the noise power. |
| flat, testmode | The first whole run with the servo gave no flatness at tt, because flat's two 100 kHz windows at 60 and 70 us differed by 0.104% against the 0.1% agreement, and no test-mode error for tt sample 4, whose record held two equal time points. | The operating point sits at the cosine peak, so the servo starts about 20 uA off and decays with a 9 kHz loop, which moved the 100 kHz amplitude by 0.1% until 70 us. wrdata printed six digits, so two time steps 0.04 ns apart near a clock edge at 62.5 us printed as one time. | flat runs its 100 kHz case to 100 us, and every bench that writes a record sets numdgt to 12. The rerun at tt reads a flatness of 0.23% and all eight test-mode samples. |
| mysdra | With the references' common mode stepped from mid-rail in the refcm bench at tt, the THD reached -13.6 dBc and the output common mode sat 2.43 V off at -100 mV, the current spread from 313 uA (-100 mV) to 650 uA (-50 mV), and the supply current reached 8.0 mA at +100 mV. At +50 mV the supply current was 6.0 mA. | The squarers' quiescent current follows the references' common mode against that of x, and the DDAs held x at the internal vcm while the subtraction source is fixed. | The refcm block takes each reference pair's common mode from the midpoint of two 1 Mohm legs, decoupled by 1 pF, and feeds it to the vcm port of the DDA of the same path, so x follows the references. The rerun at tt reads -62.8 dBc at worst, 494.2 to 498.0 uA, 4.13 mA and 13.4 mV of output common mode over the four levels. |
| refcm bench | Its first version read 480.6 uA at ff_hot at -100 mV, 3% below the other levels, and 509.7 uA at ss_cold at +50 mV on a decaying overshoot. | It held the first level from the start at the `.ic` values, where the loops were still settling, and its 2 us edges moved y faster than the DDAs' common-mode loops move x, which dipped the current by up to 20% at ss_cold. | The bench holds mid-rail for 20 us before the first level, then 20 us a level with 4 us edges. It reads 493.8 to 496.8 uA at ff_hot and 494.2 to 500.4 uA at ss_cold. |
| servo | The servo loop kept 41.3 deg at ff_cold_5v5 and 43.6 deg at ss_cold_5v5 (1 kohm), and 53.6 deg at ss_cold, against 45 deg at every crossing and 55 deg at the lock's corners. | Its crossover ran from 6.0 kHz (ff_hot_passive_high) to 15.1 kHz (ff_cold_5v5). The weak-inversion pair's gain follows its tail current over the thermal voltage, the tail follows the supply through the 1 Mohm reference, and the second RC section, loaded by the first, put one of the two filter poles near 21 kHz. | Attempt 1, a 1 uA tail and 0.4 Mohm of degeneration a side, read 60 to 69 deg but only 41 dB of loop gain at 1 Hz, against 46 to 52 dB before. Attempt 2 added 60 kohm to each correction source and cut the gain to 29 dB without narrowing the spread, which comes from the passives. Kept: a 0.5 uA tail with 0.4 Mohm a side, two 20 um PMOS in series for each load (46 to 50 dB at 1 Hz), 6 Mohm and 0.14 pF in the second section, and 4.5 pF of integrator. The stability bench reads 60.6 to 67.8 deg at the lock's corners and 55.5 to 71.6 deg at the crossings. |
| servo | At 100 kHz the servo's gain fell, and from the operating point of the flatness bench at ss_cold the DC load current stayed over 5 uA until 70 us. | The two RC sections leave 265 mV peak to peak of carrier at the integrator's input at tt, and the undegenerated weak-inversion pair clips beyond about 60 mV, so its mean gain for a DC error under that carrier was 0.47 of its small-signal gain at 150 mV peak. | The pair is degenerated by 0.4 Mohm a side on a 0.5 uA tail, and keeps 0.95 to 0.97 of its gain under 150 mV peak at tt, ss_cold, ff_hot and ss_cold_passive_low. flat at ss_cold reads the DC within 5 uA from 50 us (dc_within_100k_us) and its largest period mean at -34.3 uA (dc_peak_100k_ua), where the same 100 kHz run with the former servo reads 70 us and -20.0 uA. The linear integrator takes up more of the first periods' transient, so its excursion is larger and its recovery faster. From enable at 100 kHz at ss_cold, in a start-up deck outside the benches, the DC is -9.9 uA at 45 us against -13.4 uA before, but it then overshoots to +6.1 uA and stays within 5 uA only from 75 us, against 65 us before. Open. A faster servo would settle sooner but would cross near the envelope loops at ss_cold_passive_low. |
| servo | With the degenerated integrator the drive bench at tt read the DC load current within 5 uA only from 20 us, against 10 us before. | The hold node carries about 0.1 pF more to vss than the diode. While the supply ramps, the mirror hands hold only the diode's charging current, so the integrator ends the ramp 33 to 46 mV off over tt, ss_cold, ff_hot and ss_cold_passive_low, which holds about 5 uA in the load for 20 us. The former servo ended its ramp 11 mV off with a 6.3 pF capacitor. | 0.1 pF from the diode to vss brings the integrator within 8 mV after the ramp at those four corners. The drive bench at tt reads the DC within 5 uA from 12 us and its largest period mean at -27.2 uA. |
| mysdra | Enabled at the full control at ss_cold, the load current peaked at 655 uA, 32% above its final 496 uA, 15 us after the start. | dda_i integrated the whole control while the DDA common modes, the current amplifiers and the sense filters were still coming up, so x reached 0.15 V before any current flowed and 0.29 V, a third above its running 0.22 V, before the sensed level caught up. | The guard block holds dda_i's outputs together until a timer, charged from the bias current, releases it about 13 us after the start. The drive bench, now enabled at the full control, reads a peak 6.6% above the final current at ss_cold and 0.4% at tt. |
| mysdra | After 20 us of open load or of stopped clocks at tt, the load current peaked at 2.6 times its set value. | With no sensed level, dda_i wound x up to 0.95 V, and the current was then bounded only by the multipliers' subtraction sources. A fixed clamp on x cannot hold 1.2 times the set current, because x for 500 uA runs from 0.21 V (ss_cold) to 0.48 V (ff_hot). | The guard block copies the current amplifiers' input diodes and compares the two sides' difference with a reference from the bias, so the limit follows the multipliers' own output, whatever their gain. When either side trips, switches pull x_i and x_q toward zero. |
| guard | The first current limit let the load current reach 1.32 times its set value after the open load at tt, with x settled at 0.416 V while both comparators were fully on. | Its switches were 1 by 10 um, too weak against dda_i driven by its whole error. | Switches of 1 by 1 um hold x at the limit. |
| guard | With strong switches the current still reached 1.15 to 1.20 times the set value after either fault, where the guard bench put the DC limit at 1.01 to 1.08. | A comparator node rested near 0.4 V and had to slew about 3 V with a few uA of excess current before a switch conducted, which took most of a carrier peak, so it tripped only 12 to 15% past its limit. Copies of twice the size doubled the current and the node capacitance alike and gained nothing. | A low-threshold inverter on each comparator node trips about 0.8 V above its rest and drives the switches. The recovery bench reads 1.13 at tt and 1.12 at ss_cold, with DC limits of 1.08 and 1.11 in the guard bench. |
| recovery bench | The first open-load stimulus, a time-dependent rload, made every bench that reads its temperature from `@rload[temp]` fail. | ngspice turns a resistor with an expression into a behavioural element that has no temperature parameter. | The open load is a separate element `ropen` in series with the plain 1 kohm `rload`. |
| drive bench | The supply current read 4.54 mA at tt where its time average is 4.13 mA. | It averaged the samples without weighting them by the time step, and the steps crowd at the clock edges. | The drive bench weights the supply current by time, as the refcm bench does. |
| guard | In the first whole sign-off run with the guard, the phase bench at ss_cold sample 3 and the test-mode bench at tt sample 6 gave no value, because their two windows disagreed (0.18% and 0.06 deg). The amplitude of the tt sample rose and fell between 481 and 496 uA every 15 us. | The current limit sat 5 to 11% above 500 uA without mismatch, and the guard block bench over 8 samples put one side's limit as low as 0.99 of 500 uA at tt. Mismatch of the short L=0.5 copies against the current amplifiers' input diodes, together with the DC that the servo corrects, moves the limit by 3 to 4% (sigma). In those samples the limit tripped on the carrier's peaks in normal operation and cut x each time. Larger NMOS mirrors and references did not narrow the spread, and copies at L=1 needed 90 um widths, which would add about 1 pF to each current amplifier's input. | The copies are 19.3 um wide, so the limit sits 18 to 23% above 500 uA without mismatch and at least 9% above it over 8 samples at each corner. The fault peak rises with it (see signoff/pending). |
| testmode | In the whole sign-off run of commit 16d77e6, stopped before its end, test-mode sample 5 at ff_hot gave no value, because its estimate moved by 0.036 deg between the windows at 110 and 120 us against the 0.03 deg agreement. | Its load current carried no limit cycle. Its DC still fell from 0.96 to 0.67 uA between 54 and 90 us, and the degenerated servo integrator settles its last microamp more slowly than the clipping one did. Starting the servo's filters balanced by `.ic` made another sample worse (0.11 deg) and was not kept. | The test-mode bench holds state 01 for 80 us instead of 60 us, and reads the states at 80, 110 and 140 us. |
| smallsig bench | The first run with the quadrature loop's crossing point stopped with "no such device or model name r.xdut." where it read the filter legs' resistance. | The control language read `$device.rbody[resistance]` as the name of one variable, so the device path never reached the `@` reference. | The bench no longer reads the legs' resistance by `@` reference (next row). |
| smallsig bench | The quadrature filter legs' noise read 1.4% below sqrt(4kTR) at ss_cold and 2.3% above it at ff_hot, against 0.08% at tt, when R was the legs' `resistance` parameter. | The kit's res_high_po reports its resistance at the model's tnom of 30 C, while its noise follows the resistance at the run temperature. A one-resistor deck read 883 kohm by the parameter and 923 kohm at its terminals at 105 C. | A replica of lpf on the bench carries 100 nA a leg, and its drop gives the legs' resistance at the run temperature. The legs now read within 0.11% of sqrt(4kTR) at all three corners. |
| mysdra | noise_1m read 486, 414 and 577 pA/rtHz at tt, ss_cold and ff_hot against at most 300, once it held the noise of both envelope loops mixed onto the carrier. | The amplitude loop added 357, 301 and 425 pA/rtHz and the quadrature loop 314, 261 and 378, against the carrier path's 101, 111 and 94. dda_i gave 47% of the amplitude loop's 1 kHz power, mostly its degeneration resistors, its sense filters 32% and the control filter 13%. dda_q gave 55% of the quadrature loop's, 18% from its pair c alone, and its sense filters 41%. | Four attempts, each read at the held peak at 1 kHz in a copy of smallsig and then in smallsig itself. Attempt 1 halved the sense filter legs and the test taps: 454 to 399 pA/rtHz at tt, with zout at the held peak falling from 231 to 166 kohm. Attempt 2 added a DDA degeneration of a quarter with four times the tail current and capacitance: 268 pA/rtHz at tt but 318 at ff_hot, an amplitude term near 250 pA/rtHz there alone. Attempt 3 took the DDA to an eighth, the sense legs to a third, the control filter's legs to 62.5 kohm with taps to match, and the bias diodes to 256 um2: noise_1m 283.9 pA/rtHz at ff_hot, but the DDA's CM loop fell to 51.9 deg there, because eight times the PMOS tail gate area sat on the cms diode. Eight times the CM sense current and sizes restored 82.8 deg. Attempt 4 also turned off dda_q's pair c, and smallsig read noise_1m of 237.3, 209.2 and 276.9 pA/rtHz at tt, ss_cold and ff_hot with zout_1m of 128.9 to 130.3 kohm. But the test-mode estimate then read 0.4 to 0.9 deg below the measured uncompensated delay over 8 samples at each corner, against 0.1 to 0.2 deg before, with one ff_hot sample left without a value, and the closed-loop output impedance fell to a third (R33). On nominal ff_hot test-mode runs each change alone on the earlier circuit read 0.14 to 0.18 deg, the whole set less the sense filters' legs, taps and plate read 0.15 deg, and the whole set with any one other change undone still read 0.58 to 0.64 deg, so the shorter sense legs cause it together with the rest, by a mechanism not found. Kept: everything but the sense filters, which are back at 1 Mohm legs and 12 Mohm taps without a plate. noise_1m stays in signoff/pending. |
| lpf | In attempt 4 of noise_1m, with the sense legs at a third, the phase bench at ff_hot left 2 of 8 mismatch samples without a value, their amplitude still rising by 0.12% between windows, and the flatness bench at ss_cold read THD at 100 kHz of -29.2 dBc against -41.2 dBc before, once the DDA's integrating capacitors had been cut to speed the loop up. | The DDA input gates alone, about 3.1 pF a side, put the filter pole near 150 kHz with 333 kohm legs. The amplitude loop then behaved as a single integrator with a slow last approach from the operating point's x, and the 2f ripple at 200 kHz passed 2.5 times as strongly. | A 2.7 pF differential plate across each filter's outputs brings the pole back to 55.3 kHz at tt. It loads no common mode, so zout_1m holds. The DDA's integrating capacitors keep the first design's unity-gain frequency, so the loop is the first design's. flat at ss_cold read THD at 100 kHz of -41.6 dBc and a flatness of 0.10%, and all 8 phase samples at ff_hot gave a value. The plate went with the short legs. |
| dda | With eight times the tail current, the DDA's outputs sat 5 to 12 mV above vcm, against -10 to +5 mV before, and the DDA bench's check of 10 mV failed at ff_hot_passive_high (11.5 mV). A PMOS tail 0.4% wider moved it further up, so the mirror ratio from the cms diode to the tails was not its cause. | Not found. A systematic share of the outputs' current moved with the larger tails. | The PMOS tails are 2% narrower than the cms diode. The DDA bench reads -6.5 to +5.1 mV at the three corners and the five crossings. |
| dda | With the CM capacitors at eight times their first value, the DDA bench's common mode settled in 7.9 us at ss_cold, and the drive bench's dda_cm_us of 9.76 us at ss_cold left 0.24 us before the 10 us that its start-up check allows. | The CM loop kept the crossover of the first design while the margin had risen to 82 to 93 deg, so it was slower than it needed to be. | Half that capacitance, 11.5 pF a side, with the differential capacitors 9% larger to keep the unity-gain frequency at 19.0 kHz. The CM loop keeps at least 75 deg in the stability bench, the DDA bench settles in 1.4 to 4.8 us, and dda_cm_us is 8.1 us at ss_cold. |
| drive at ff_hot_passive_high | In attempt 4 of noise_1m, in `make crossings` on commit 622fe42, the drive bench at ff_hot_passive_high gave no figures, because the envelope had not settled when the control dips at 60 us. It was 2.4% below its final value at 56 to 60 us. | The slow resistors and capacitors put the filter pole at 42.1 kHz and the DDA's unity-gain frequency at 14.3 kHz, so the amplitude loop is slowest there. The design before the noise changes was 1.6% below its final value at the same time and read a settling time of 52 us only because the bench measures against the mean of the last five periods before the dip. A plate 20% smaller left it 2.5% below. | Open. The short legs and the plate were removed, and `make crossings` on commit 561ed7e still gives no figures there, with the envelope 1.5% below its final value at 56 to 60 us, where the first design was 1.6% below it. The bench's start-up window ends at 60 us, so it cannot read a settling time between 60 and 100 us at any corner. |
| model | The model's noise near a 1 MHz carrier reads 479, 404 and 572 pA/rtHz at tt, ss_cold and ff_hot, 3.7 to 6.2 times smallsig's 100, 111 and 92 pA/rtHz. | The model now holds both envelope loops' noise at 1 kHz from the carrier, 349 and 313 pA/rtHz at tt, from their filter legs and DDAs, while smallsig still reads the carrier path alone with the loops held. | Open until smallsig reports the root-sum-square of the three terms. The model's carrier term alone, 99, 107 and 94 pA/rtHz, is 1.2%, 3.4% and 2.1% from today's smallsig figures. |
| model | The model's output impedance read 179.6 kohm against smallsig's 234.6 kohm at ff_hot, 23.5% low, in the CI run of commit 561ed7e. | The carrier deck held x's common mode at mid-rail, while dda_i holds it higher at the peak's x, because its CM sense pairs, unbalanced 3:1, run out of range near 0.3 V of differential output. The squarers' quiescent follows x's common mode against the references', so at ff_hot each current amplifier carried 1.38 mA in its sink in the deck against 1.08 mA in smallsig, with nearly twice the output conductance. | The carrier deck takes x's common mode from a copy of dda_i held at the peak's x. That copy reads 8.6, -4.1 and 38.7 mV above mid-rail at tt, ss_cold and ff_hot, and the model bench reads the output impedance within 4.2, 1.5 and 5.3% of smallsig. |
| guard | With a 50 us supply ramp at tt the load-current amplitude peaked at 569 uA, 15% above its final 494.9 uA, 52 us after the start, in the drive bench with ramp=50e-6 on commit 08aabc3. | The timer is charged from the bias current, so it releases dda_i a fixed time after the bias arrives, whatever the supply has reached. In that run x_i began to rise at 20 us with the supply at 2.0 V, while the load current flowed only from 28 us at 2.9 V, so dda_i integrated the control with no sensed current and x_i reached 0.378 V against its final 0.323 V. | Not fixed in the circuit. The datasheet and the README give enable as the start of a 5 us supply ramp with the bias, references and clocks present, and the start-up peak holds for that ramp only. |
