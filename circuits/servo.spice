* Differential DC servo
.subckt servo outp outn correctp correctn vdd vss

* reference from the supply
* 1 Mohm gives 3 to 5 uA over the corners, no start-up loop
xr_ref vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=1004
xmn_ref ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two-pole filter of the output difference
* 2 Mohm legs keep the servo out of the output impedance, poles near 30 kHz
xr_first_p outp first_p vss sky130_fd_pr__res_high_po w=0.35 l=2008
xr_first_n outn first_n vss sky130_fd_pr__res_high_po w=0.35 l=2008
xc_first first_p first_n sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xr_second_p first_p second_p vss sky130_fd_pr__res_high_po w=0.35 l=2008
xr_second_n first_n second_n vss sky130_fd_pr__res_high_po w=0.35 l=2008
xc_second second_p second_n sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* integrator, weak-inversion pair into a PMOS mirror
* one sixteenth of the reference, 0.25 uA
xmn_tail tail ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* area for 0.6 mV of offset, which sets the residual DC current
xmn_pair_p diode second_p tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn_pair_n hold second_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* long load, its gm well under the pair's
xmp_load_diode diode diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_load hold diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The integrating capacitor sits between hold and the diode. Half the pair's difference
* then flows through it, the two loads carry equal currents and the diode stays still, so
* the correction pair sees only the integral, even while the pair clips on 100 kHz ripple.
* It also starts at 0 V, with the correction pair balanced at power-up.
* 6.3 pF sets the crossover near 9 kHz at a 1 kohm load
xc_hold hold diode sky130_fd_pr__cap_mim_m3_1 w=56 l=56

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
