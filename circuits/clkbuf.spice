* Demodulator clock buffer
.subckt clkbuf c1 c2 ph1 ph1b ph2 ph2b gap gapb vdd vss

* first inverters, four units wide so that they drive the output stage at a fanout
* near one; the quadrature null at 2 MHz then falls 0.25 deg late, not 0.34 deg,
* and the gates add only a few ps on the 50 ohm pins
xn1 n1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 n1 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xn2 n2 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 n2 c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* The complements pass an always-on transmission gate in place of the first inverter,
* so true and complement gates switch within a few tens of ps.
xtn1 t1 vdd c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp1 t1 vss c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xtn2 t2 vdd c2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2 t2 vss c2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* gap detect, NOR of both phases
xgn1 g0 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn2 g0 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series PMOS twice as wide to match the NMOS pull-down
xgp1 gm c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xgp2 g0 c2 gm vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xgn3 g1 g0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp3 g1 g0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xgtn gt vdd g0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgtp gt vss g0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* output drivers, twice the unit, each loads two demodulators and about 60 fF of wire
xon1 ph1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xop1 ph1 n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xon1b ph1b t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xop1b ph1b t1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xon2 ph2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xop2 ph2 n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xon2b ph2b t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xop2b ph2b t2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xong gap g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xopg gap g1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xongb gapb gt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xopgb gapb gt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* wire loads
cw_ph1 ph1 vss 60f
cw_ph1b ph1b vss 60f
cw_ph2 ph2 vss 60f
cw_ph2b ph2b vss 60f
cw_gap gap vss 60f
cw_gapb gapb vss 60f
.ends clkbuf
