* Envelope filter
.subckt lpf inp inn outp outn vss

* 1 Mohm legs keep the filter out of the output impedance
xrp inp outp vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrn inn outn vss sky130_fd_pr__res_high_po w=0.35 l=1004

* 0.5 pF across the outputs. The DDA input gates add about 3.6 pF on each output,
* so the differential pole sits near 36 kHz at tt, about three times the loop crossover.
xc outp outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends lpf
