* Operating point from the design equations
* The filter and DDA nodes start where the design puts them at 500 uA peak, so
* the loops only trim the last few percent. Nothing here comes from another run.

* mult_gain is the multiplier's design transconductance, i(iop) - i(ion) = mult_gain x y
.param mult_gain=625u reference_peak=0.5 current_peak=500u
* every filter output has 12 Mohm of tap load against its 1 Mohm leg
.param tap_attenuation={12/13}
.param inphase_level={tap_attenuation*vctl_full/2}
.param control_level={tap_attenuation*vctl_full}
.param x_inphase={current_peak/(5*mult_gain*reference_peak)}

.ic v(xdut.fip_p)={vdd/2+inphase_level/2} v(xdut.fip_n)={vdd/2-inphase_level/2}
.ic v(xdut.fin_p)={vdd/2+inphase_level/2} v(xdut.fin_n)={vdd/2-inphase_level/2}
.ic v(xdut.fqp_p)={vdd/2} v(xdut.fqp_n)={vdd/2} v(xdut.fqn_p)={vdd/2} v(xdut.fqn_n)={vdd/2}
.ic v(xdut.fc_p)={vdd/2+control_level/2} v(xdut.fc_n)={vdd/2-control_level/2}
.ic v(xdut.xi_p)={vdd/2+x_inphase/2} v(xdut.xi_n)={vdd/2-x_inphase/2}
.ic v(xdut.xq_p)={vdd/2} v(xdut.xq_n)={vdd/2}
