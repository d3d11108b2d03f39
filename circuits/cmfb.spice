* Output common-mode feedback
.subckt cmfb outp outn vcm ctl ib vdd vss

* tail bias
* ib diode, L=4 for matching
xmn_ref ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* 1:1 fold into the PMOS reference
xmn_fold tail_bias ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* 10 uA reference for the 8 uA tails
xmp_tail_ref tail_bias tail_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=11.6 as=23.2 pd=41.16 ps=82.32

* tails
* 8 uA, L=4 because tail mismatch sets the CM offset
xmp_tail_p source_p tail_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=2 ad=9.28 as=18.56 pd=33.16 ps=66.32
* 8 uA, L=4 because tail mismatch sets the CM offset
xmp_tail_pr source_pr tail_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=2 ad=9.28 as=18.56 pd=33.16 ps=66.32
* 8 uA, L=4 because tail mismatch sets the CM offset
xmp_tail_n source_n tail_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=2 ad=9.28 as=18.56 pd=33.16 ps=66.32
* 8 uA, L=4 because tail mismatch sets the CM offset
xmp_tail_nr source_nr tail_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=2 ad=9.28 as=18.56 pd=33.16 ps=66.32

* sense pairs, degenerated
* wide for low Vsg, the tail keeps 0.4 V at 2.91 V out, ss, 4.5 V
xmp_sense_p return outp source_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
* matches the sense device
xmp_ref_p ctl vcm source_pr vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
* 135 um, about 132 kohm in this model at tt, linear beyond 1 V of differential swing.
* The drawn twelve segments extract near 159 kohm, since the layout takes the kit's _0p35 model.
xr_degen_p source_p source_pr vss sky130_fd_pr__res_high_po w=0.35 l=135
* wide for low Vsg, the tail keeps 0.4 V at 2.91 V out, ss, 4.5 V
xmp_sense_n return outn source_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
* matches the sense device
xmp_ref_n ctl vcm source_nr vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
* as the p side, about 132 kohm here and near 159 kohm as drawn
xr_degen_n source_n source_nr vss sky130_fd_pr__res_high_po w=0.35 l=135

* mirror load
* 16 uA diode, Vgs near the ctl level
xmn_return return return vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
* 16 uA copy, L=4 because its mismatch sets the CM offset
xmn_mirror ctl return vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=4.64 as=4.64 pd=17.16 ps=17.16

* integrating compensation
* 3 kohm sets the loop gain above the zero, crossover near 70 MHz
xr_zero ctl zero vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* 5 pF puts the zero near 10 MHz
xc_integrate zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends cmfb
