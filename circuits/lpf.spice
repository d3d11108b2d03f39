* Envelope filter
.subckt lpf inp inn outp outn vss leg=334.7

* 333 kohm legs by default. Each leg loads the output with its own conductance and adds
* its thermal noise to the loop it feeds, so the length trades zout_1m against noise_1m.
xrp inp outp vss sky130_fd_pr__res_high_po w=0.35 l={leg}
xrn inn outn vss sky130_fd_pr__res_high_po w=0.35 l={leg}

* No capacitor of its own. The DDA input gates, about 3.6 pF on each output, set the
* differential pole near 150 kHz at tt, well above the loops' crossover.

* wire loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends lpf
