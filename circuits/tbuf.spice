* Test pin buffer
.subckt tbuf inp inm out ib vdd vss

* tail bias, 10 uA diode and a 2:1 tail
xnb ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA tail, two diode units for ratio matching
xnt1 tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt2 tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, W*L of 20 keeps the offset near 1 mV and common to every reading
xn1 mir inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xn2 out inm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mirror load, L=2 for gain
xp1 mir mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp2 out mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* wire loads
cw_out out vss 50f
cw_inp inp vss 10f
.ends tbuf
