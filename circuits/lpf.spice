* Envelope filter
.subckt lpf inp inn outp outn vss leg=1004

* 1 Mohm legs keep the filter out of the output impedance. The control filter, which
* loads no output, passes a shorter leg for less noise.
xrp inp outp vss sky130_fd_pr__res_high_po w=0.35 l={leg}
xrn inn outn vss sky130_fd_pr__res_high_po w=0.35 l={leg}

* No capacitor of its own. The DDA input gates, about 3.6 pF on each output, set the
* differential pole near 50 kHz at tt, so the loops can cross at 11 kHz at ff_hot.

* wire loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends lpf
