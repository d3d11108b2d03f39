Envelope loop noise for the model
* Both integrators, each fed by ideal sources at its running levels, and one envelope
* filter between two sources. Each DDA's output is fed back through a 1e12 s low-pass
* into one of its pairs, so the operating point holds x while .noise sees the open
* integrator. The noise at x referred to a source on pair a is the DDA's own noise at
* the sum of its pairs. The filter's leg is read from the current that a 0.1 V
* difference drives through it. Figures are in SI units, named as the model's parameters.

* supplies and bias
vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
ibias_i vdd ib_i 10u
ibias_q vdd ib_q 10u
vhold hold 0 0
vholdb holdb 0 {vdd}

* replica sense pair at 500 uA
xreplica replica_p 0 replica_n 0 0 rsense
ireplica_p 0 replica_p 500u
ireplica_n 0 replica_n 500u

* dda_i, pairs a and b at the sensed level, pair c at the control that x holds
vai_p ai_p 0 dc {vdd/2} ac 1
vai_n ai_n 0 {vdd/2}
vbi_p bi_p 0 {vdd/2}
vbi_n bi_n 0 {vdd/2}
bxi xi_d 0 v=v(xi_p)-v(xi_n)
rfi xi_d fbi 1e12
cfi fbi 0 1
vcontrol_p control_p 0 {vdd/2}
vcontrol_n control_n 0 {vdd/2}
bci_p ci_p 0 v=v(control_p)-0.5*v(fbi)
bci_n ci_n 0 v=v(control_n)+0.5*v(fbi)
xdda_i ai_p ai_n bi_p bi_n ci_p ci_n xi_n xi_p vcm 0 vdd cms_i cms_i ib_i ib_i cms_i vdd 0 dda

* dda_q, pair a quiet, pair b holding x, pair c off at vcm as in the driver
vaq_p aq_p 0 dc {vdd/2} ac 1
vaq_n aq_n 0 {vdd/2}
bxq xq_d 0 v=v(xq_p)-v(xq_n)
rfq xq_d fbq 1e12
cfq fbq 0 1
bbq_p bq_p 0 v=v(vcm)+0.5*v(fbq)
bbq_n bq_n 0 v=v(vcm)-0.5*v(fbq)
xdda_q aq_p aq_n bq_p bq_n vcm vcm xq_n xq_p vcm hold holdb cms_q cms_q ib_q 0 vdd vdd 0 dda

* multiplier x gates
cxi_p xi_p 0 0.1p
cxi_n xi_n 0 0.1p
cxq_p xq_p 0 0.1p
cxq_n xq_n 0 0.1p

* one filter leg with 0.1 V across it
vleg_in leg_in 0 {vdd/2+0.1}
vleg_out leg_out 0 {vdd/2}
vleg_rest leg_rest 0 {vdd/2}
xlpf_leg leg_in leg_rest leg_out leg_rest 0 lpf

* one control filter leg, the driver's shorter one
vcontrol_leg_in control_leg_in 0 {vdd/2+0.1}
vcontrol_leg_out control_leg_out 0 {vdd/2}
vcontrol_leg_rest control_leg_rest 0 {vdd/2}
xlpf_control_leg control_leg_in control_leg_rest control_leg_out control_leg_rest 0 lpf leg=62.75

.control
set num_threads=1
echo "loopnoise: operating point at the running level"
op
let filter_leg_resistance = 0.1 / abs(i(vleg_out))
set leg_text = "$&filter_leg_resistance"
let control_leg_resistance = 0.1 / abs(i(vcontrol_leg_out))
set control_leg_text = "$&control_leg_resistance"
* each pair sees a (2/pi) Rs I at 500 uA, with the nominal tap a = 12/13
let tap = 12 / 13
let half = tap * 0.5 * 2 / pi * (v(replica_p) + v(replica_n)) / 2
let high = v(vdd) / 2 + half
let low = v(vdd) / 2 - half
alter vai_p dc = $&high
alter vai_n dc = $&low
alter vbi_p dc = $&high
alter vbi_n dc = $&low
let control_high = v(vdd) / 2 + 2 * half
let control_low = v(vdd) / 2 - 2 * half
alter vcontrol_p dc = $&control_high
alter vcontrol_n dc = $&control_low
op
let x_i = v(xi_p) - v(xi_n)
let x_q = v(xq_p) - v(xq_n)
if abs(x_i) > 1 or abs(x_q) > 1
  echo "loopnoise: ERROR an integrator did not hold x, $&x_i V and $&x_q V"
  quit 1
end

echo "loopnoise: dda_i noise at 1 kHz"
noise v(xi_p, xi_n) vai_p lin 2 1k 2k
setplot previous
let dda_i = inoise_spectrum[0]
set dda_i_text = "$&dda_i"
echo "loopnoise: dda_q noise at 1 kHz"
noise v(xq_p, xq_n) vaq_p lin 2 1k 2k
setplot previous
let dda_q = inoise_spectrum[0]
let dda_i = $dda_i_text
if dda_i <= 0 or dda_q <= 0
  echo "loopnoise: ERROR no DDA noise"
  quit 1
end
echo "filter_leg_resistance = $leg_text"
echo "control_leg_resistance = $control_leg_text"
echo "inphase_dda_noise = $&dda_i"
echo "quadrature_dda_noise = $&dda_q"
echo "loopnoise: done"
.endc
.end
