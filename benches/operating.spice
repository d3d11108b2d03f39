* Operating point from the design equations
* The filter and DDA nodes start where the design puts them at 500 uA peak, so
* the loops only trim the last few percent. Nothing here comes from another run.

* mult_gain is the multiplier's design transconductance at 300 K, i(iop) - i(ion) = mult_gain x y.
* It follows the carrier mobility, (T/300 K)^-1.5, which each bench sets from its temperature.
.param mult_gain=625u reference_peak=0.5 current_peak=500u mobility=1
* every filter output has twelve times its leg of tap load, 12 Mohm against 1 Mohm
.param tap_attenuation={12/13}
.param inphase_level={tap_attenuation*vctl_full/2}
.param control_level={tap_attenuation*vctl_full}
.param x_inphase={current_peak/(5*mult_gain*mobility*reference_peak)}
* The current amplifiers' mirror pole, gm of the input diode over the gates of its
* eleven units, sits near 58 MHz at 300 K and moves about in step with the mobility.
* It sets the uncompensated lag, which the cosine path cancels with
* x_quadrature = x_inphase tan(lag).
.param mirror_pole=58e6
.param x_quadrature={x_inphase*freq/(mirror_pole*mobility)}

.ic v(xdut.fip_p)={vdd/2+inphase_level/2} v(xdut.fip_n)={vdd/2-inphase_level/2}
.ic v(xdut.fin_p)={vdd/2+inphase_level/2} v(xdut.fin_n)={vdd/2-inphase_level/2}
.ic v(xdut.fqp_p)={vdd/2} v(xdut.fqp_n)={vdd/2} v(xdut.fqn_p)={vdd/2} v(xdut.fqn_n)={vdd/2}
.ic v(xdut.fc_p)={vdd/2+control_level/2} v(xdut.fc_n)={vdd/2-control_level/2}
.ic v(xdut.xi_p)={vdd/2+x_inphase/2} v(xdut.xi_n)={vdd/2-x_inphase/2}
.ic v(xdut.xq_p)={vdd/2+x_quadrature/2} v(xdut.xq_n)={vdd/2-x_quadrature/2}
