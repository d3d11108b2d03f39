* Envelope filter
.subckt lpf inp inn outp outn vss

* 1 Mohm legs keep the filter out of the output impedance
xrp inp outp vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrn inn outn vss sky130_fd_pr__res_high_po w=0.35 l=1004

* 2 pF across the outputs, differential pole 1/(4 pi R C) near 40 kHz
xc outp outn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* wire loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends lpf
