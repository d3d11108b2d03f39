* Differential DC servo
.subckt servo outp outn correctp correctn vdd vss

* reference from the supply
* 1 Mohm gives 3 to 5 uA over the corners, no start-up loop
xr_ref vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=1004
xmn_ref ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two-pole filter of the output difference
* 2 Mohm legs keep the servo out of the output impedance
xr_first_p outp first_p vss sky130_fd_pr__res_high_po w=0.35 l=2008
xr_first_n outn first_n vss sky130_fd_pr__res_high_po w=0.35 l=2008
xc_first first_p first_n sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* 6 Mohm and 0.14 pF load the first section little, so the two poles lie closer
* together and lag less at the crossover for the same carrier at the pair
xr_second_p first_p second_p vss sky130_fd_pr__res_high_po w=0.35 l=6024
xr_second_n first_n second_n vss sky130_fd_pr__res_high_po w=0.35 l=6024
xc_second second_p second_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* integrator, degenerated pair into a PMOS mirror
* one eighth of the reference, 0.5 uA
xmn_tail tail ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.4 Mohm a side keeps the pair linear with 165 mV of 100 kHz carrier at its input,
* and sets its gain by a resistor, not by the weak-inversion slope
xr_degen_p source_p tail vss sky130_fd_pr__res_high_po w=0.35 l=400
xr_degen_n source_n tail vss sky130_fd_pr__res_high_po w=0.35 l=400
* area for 0.6 mV of offset, which sets the residual DC current
xmn_pair_p diode second_p source_p vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn_pair_n hold second_n source_n vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* long loads, two in series for the output resistance that the DC gain needs
xmp_load_diode diode_mid diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_load_diode_low diode diode diode_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_load hold_mid diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_load_low hold diode hold_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The integrating capacitor sits between hold and the diode. Half the pair's difference
* then flows through it, the two loads carry equal currents and the diode stays still, so
* the correction pair sees only the integral of the pair's current.
* It also starts at 0 V, with the correction pair balanced at power-up.
* 4.5 pF sets the crossover near 9 kHz at a 1 kohm load
xc_hold hold diode sky130_fd_pr__cap_mim_m3_1 w=47 l=47
* The hold node carries about 0.1 pF more to vss than the diode. While the supply ramps,
* that difference charges the integrator and starts the correction 35 mV off, about 5 uA
* in the load for 20 us. 0.1 pF on the diode matches the two.
xc_balance diode vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* correction pair
* The diode level is the balanced integrator level, so the pair splits evenly there.
* four times the reference, 16 uA, so the load current can move by about 60 uA at ss_cold and 4.5 V
xmn_correct_tail correct_tail ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* undegenerated for loop gain at DC, small drains on the current amplifiers' inputs
xmn_correct_n correctn hold correct_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_correct_p correctp diode correct_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_correctp correctp vss 5f
cw_correctn correctn vss 5f
cw_hold hold vss 10f
.ends servo
