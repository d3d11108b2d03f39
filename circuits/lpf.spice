* Envelope filter
.subckt lpf inp inn outp outn vss leg=334.7

* 333 kohm legs by default. Each leg loads the output with its own conductance and adds
* its thermal noise to the loop it feeds, so the length trades zout_1m against noise_1m.
xrp inp outp vss sky130_fd_pr__res_high_po w=0.35 l={leg}
xrn inn outn vss sky130_fd_pr__res_high_po w=0.35 l={leg}

* differential capacitor
* The DDA input gates put about 3.1 pF on each output. With 333 kohm legs they alone
* would set the pole near 150 kHz and pass 2.5 times the 2f ripple at 100 kHz, so this
* plate brings the sense filters' pole back near 55 kHz. It loads no common mode, and
* so no output.
xcd outp outn sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* wire loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends lpf
