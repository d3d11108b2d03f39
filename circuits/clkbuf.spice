* Demodulator clock buffer
.subckt clkbuf c1 c2 ph1 ph1b ph2 ph2b gap gapb vdd vss

* first inverters, small for a light load on the 50 ohm pins
xn1 n1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 n1 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xn2 n2 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 n2 c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* The complements pass an always-on transmission gate in place of the first inverter,
* so true and complement gates switch within a few tens of ps.
xtn1 t1 vdd c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp1 t1 vss c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtn2 t2 vdd c2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2 t2 vss c2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* gap detect, NOR of both phases
xgn1 g0 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 g0 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series PMOS twice as wide to match the NMOS pull-down
xgp1 gm c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xgp2 g0 c2 gm vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xgn3 g1 g0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp3 g1 g0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xgtn gt vdd g0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgtp gt vss g0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* output drivers, each loads two demodulators and about 60 fF of wire
xon1 ph1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop1 ph1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xon1b ph1b t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop1b ph1b t1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xon2 ph2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop2 ph2 n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xon2b ph2b t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop2b ph2b t2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xong gap g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopg gap g1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xongb gapb gt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopgb gapb gt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* wire loads
cw_ph1 ph1 vss 60f
cw_ph1b ph1b vss 60f
cw_ph2 ph2 vss 60f
cw_ph2b ph2b vss 60f
cw_gap gap vss 60f
cw_gapb gapb vss 60f
.ends clkbuf
