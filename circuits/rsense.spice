* Sense resistor pair
.subckt rsense outp ioutp ioutn outn vss

* 500 ohm each, 5.73 um wide for ratio matching and 0.5 mA
xrp outp ioutp vss sky130_fd_pr__res_high_po w=5.73 l=7.55
xrn ioutn outn vss sky130_fd_pr__res_high_po w=5.73 l=7.55

* wire loads
cw_outp outp vss 10f
cw_ioutp ioutp vss 20f
cw_ioutn ioutn vss 20f
cw_outn outn vss 10f
.ends rsense
