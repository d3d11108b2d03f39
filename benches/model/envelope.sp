Envelope forward path for the model
* The filters and both integrators as the driver wires them, with the test taps on
* the filter outputs. Ideal sources stand in for the demodulator outputs. Each DDA's
* output is fed back through a 1e12 s low-pass into its own filter inputs, so the
* operating point holds x at the input-referred offset while .ac sees the open loop.
* Figures are in SI units, named as the model's parameters.

* supplies and bias
vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
ibias_i vdd ib_i 10u
ibias_q vdd ib_q 10u

* normal mode
vtm0 tm0 0 0
vtm1 tm1 0 0

* demodulator outputs around vcm, the same ac drive on both in-phase filters as in
* the driver, where the taps between them then carry no current. The DC level is set
* in .control to the demodulated level at 500 uA, since the pairs compress at it.
vdip_p dip_p 0 dc {vdd/2} ac 0.5
vdip_n dip_n 0 dc {vdd/2} ac 0.5 180
vdin_p din_p 0 dc {vdd/2} ac 0.5
vdin_n din_n 0 dc {vdd/2} ac 0.5 180

* replica sense pair at 500 uA, for that level
xreplica replica_p 0 replica_n 0 0 rsense
ireplica_p 0 replica_p 500u
ireplica_n 0 replica_n 500u
vdqn_p dqn_p 0 {vdd/2}
vdqn_n dqn_n 0 {vdd/2}

* servo of the in-phase integrator through the control filter
bxi xi_d 0 v=v(xi_p)-v(xi_n)
rfi xi_d fbi 1e12
cfi fbi 0 1
bctlp vctlp 0 v=v(vcm)-0.5*v(fbi)
bctln vctln 0 v=v(vcm)+0.5*v(fbi)

* servo of the quadrature integrator through its positive filter
bxq xq_d 0 v=v(xq_p)-v(xq_n)
rfq xq_d fbq 1e12
cfq fbq 0 1
bdqp_p dqp_p 0 v=v(vcm)+0.5*v(fbq)
bdqp_n dqp_n 0 v=v(vcm)-0.5*v(fbq)

* filters, integrators and taps as in circuits/mysdra.spice
xlpf_ip dip_p dip_n fip_p fip_n 0 lpf
xlpf_in din_p din_n fin_p fin_n 0 lpf
xlpf_qp dqp_p dqp_n fqp_p fqp_n 0 lpf
xlpf_qn dqn_p dqn_n fqn_p fqn_n 0 lpf
xlpf_c vctlp vctln fc_p fc_n 0 lpf leg=62.75
xdda_i fip_p fip_n fin_p fin_n fc_p fc_n xi_n xi_p vcm 0 vdd cms_i cms_i ib_i ib_i cms_i vdd 0 dda
xdda_q fqp_p fqp_n fqn_p fqn_n vcm vcm xq_n xq_p vcm hold holdb cms_q cms_q ib_q 0 vdd vdd 0 dda
xtmux tm0 tm1 hold holdb fip_p fip_n fin_p fin_n fqp_p fqp_n fqn_p fqn_n fc_p fc_n tsel vdd 0 tmux

* multiplier x gates
cxi_p xi_p 0 0.1p
cxi_n xi_n 0 0.1p
cxq_p xq_p 0 0.1p
cxq_n xq_n 0 0.1p

.control
set num_threads=1
echo "envelope: operating point at the running level"
op
* each demodulator gives (2/pi) Rs I at 500 uA
let half = 0.5 * 2 / pi * (v(replica_p) + v(replica_n)) / 2
let rail = v(vdd) / 2
let high = rail + half
let low = rail - half
alter vdip_p dc = $&high
alter vdip_n dc = $&low
alter vdin_p dc = $&high
alter vdin_n dc = $&low
op
let hold_v = v(hold)
if hold_v > 1
  echo "envelope: ERROR hold is set in normal mode"
  quit 1
end
* The driver takes x from the DDA's outputs crossed, so x = -A (a + b - c + offset).
* The servo closes x back with the loop's own sign, which leaves, for dda_q with no
* input, offset = -x (1 + A tap) / A, an offset that adds to the sum of the levels.
let x_i_dc = v(xi_p) - v(xi_n)
let x_q_dc = v(xq_p) - v(xq_n)
let sum_i = v(fip_p) - v(fip_n) + v(fin_p) - v(fin_n) - v(fc_p) + v(fc_n)
set x_i_text = "$&x_i_dc"
set x_q_text = "$&x_q_dc"
set sum_i_text = "$&sum_i"

echo "envelope: open loop .ac"
ac dec 20 1 10meg
let filter = (v(fip_p) - v(fip_n)) / (v(dip_p) - v(dip_n))
let filter_mag = abs(filter)
* the integrator's gain from the sum of both levels, as the model takes it
let integrator = (v(xi_p) - v(xi_n)) / (v(fip_p) - v(fip_n) + v(fin_p) - v(fin_n))
let integrator_mag = abs(integrator)
let tap_attenuation = -1
meas ac tap_attenuation find filter_mag at=1
let corner_mag = tap_attenuation / sqrt(2)
let filter_pole = -1
meas ac filter_pole when filter_mag=$&corner_mag
let integrator_gain = -1
meas ac integrator_gain find integrator_mag at=1
let integrator_unity = -1
meas ac integrator_unity when integrator_mag=1
if tap_attenuation <= 0 or filter_pole <= 0 or integrator_gain <= 0 or integrator_unity <= 0
  echo "envelope: ERROR a measurement failed"
  quit 1
end
let x_i_dc = $x_i_text
let x_q_dc = $x_q_text
* At the running level x_i holds the sensed sum against the control, so the offset is
* what the sum lacks, less the small input that x itself needs.
let sum_i = $sum_i_text
let inphase_offset = -x_i_dc / integrator_gain - sum_i
let quadrature_offset = -x_q_dc * (1 + integrator_gain * tap_attenuation) / integrator_gain
echo "tap_attenuation = $&tap_attenuation"
echo "filter_pole = $&filter_pole"
echo "integrator_gain = $&integrator_gain"
echo "integrator_unity = $&integrator_unity"
echo "inphase_offset = $&inphase_offset"
echo "quadrature_offset = $&quadrature_offset"
echo "envelope: done"
.endc
.end
