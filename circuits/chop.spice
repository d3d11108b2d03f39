* Switch demodulator
.subckt chop inp inn outp outn ph1 ph1b ph2 ph2b gap gapb vdd vss

* straight in ph1, small gates for under 20 fC of charge
xn1p inp ph1 outp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1p inp ph1b outp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1n inn ph1 outn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1n inn ph1b outn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* crossed in ph2
xn2p inp ph2 outn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2p inp ph2b outn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2n inn ph2 outp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2n inn ph2b outp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Short the outputs in the clock gap so the effective edge sits at the gap centre.
xng outp gap outn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg outp gapb outn vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends chop
