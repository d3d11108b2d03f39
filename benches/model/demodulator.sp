Quadrature demodulator null for the model
* Both clock buffers and the quadrature demodulators as the driver wires them, with
* an ideal sine current through the sense resistors, timed on the same source as the
* clocks. The demodulated quadrature level, averaged over whole periods, is read
* with the current in phase and with it 1 degree late; the angle at which the level
* is zero is where the quadrature loop holds the sensed current. The switches' edges,
* their charge and the gap all take part, which a DC level at one edge does not show.
* Figures are in SI units, named as the model's parameters.

.param freq=2e6 period={1/freq} gap=2n edge=1n lag=0 peak=500u load=1k

* supplies
vsupply vdd 0 {vdd}

* clocks through 50 ohm, 1 ns edges, 2 ns gaps centred on the zero crossings
vclki clki_source 0 pulse(0 {vdd} {gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkib clkib_source 0 pulse(0 {vdd} {period/2+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkq clkq_source 0 pulse(0 {vdd} {3*period/4+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkqb clkqb_source 0 pulse(0 {vdd} {period/4+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
rclki clki_source clki 50
rclkib clkib_source clkib 50
rclkq clkq_source clkq 50
rclkqb clkqb_source clkqb 50
xclk_i clki clkib iph1 iph1b iph2 iph2b igap igapb vdd 0 clkbuf
xclk_q clkq clkqb qph1 qph1b qph2 qph2b qgap qgapb vdd 0 clkbuf

* sine current through both sense resistors into the floating load, with the
* current amplifiers' output capacitance, so that each switch's kick on the sense
* nodes decays as it does in the driver
isense_p 0 outp sin(0 {peak} {freq} 0 0 {-lag})
isense_n outn 0 sin(0 {peak} {freq} 0 0 {-lag})
cside_p outp 0 0.7p
cside_n outn 0 0.7p
rload ioutp ioutn {load}
rmid_p ioutp mid 1meg
rmid_n ioutn mid 1meg
vmid mid 0 {vdd/2}
xrsense outp ioutp ioutn outn 0 rsense

* all four demodulators with their filters, as in circuits/mysdra.spice
xchop_ip outp ioutp dip_p dip_n iph1 iph1b iph2 iph2b igap igapb vdd 0 chop
xchop_in ioutn outn din_p din_n iph1 iph1b iph2 iph2b igap igapb vdd 0 chop
xchop_qp outp ioutp dqp_p dqp_n qph1 qph1b qph2 qph2b qgap qgapb vdd 0 chop
xchop_qn ioutn outn dqn_p dqn_n qph1 qph1b qph2 qph2b qgap qgapb vdd 0 chop
xlpf_ip dip_p dip_n fip_p fip_n 0 lpf
xlpf_in din_p din_n fin_p fin_n 0 lpf
xlpf_qp dqp_p dqp_n fqp_p fqp_n 0 lpf
xlpf_qn dqn_p dqn_n fqn_p fqn_n 0 lpf

.control
set num_threads=1
* the control lines repeat freq, 2 MHz, the frequency of the model's comparison
let period = 1 / 2e6
let stop = 6 * period
let start = 2 * period
save v(dqp_p) v(dqp_n) v(dqn_p) v(dqn_n) v(dip_p) v(dip_n) v(din_p) v(din_n) v(outp) v(ioutp) v(ioutn) v(outn)

echo "demodulator: current in phase"
tran 20p $&stop 0 20p
let quadrature = v(dqp_p) - v(dqp_n) + v(dqn_p) - v(dqn_n)
let inphase = v(dip_p) - v(dip_n) + v(din_p) - v(din_n)
let sensed = (v(outp) - v(ioutp) + v(ioutn) - v(outn)) / 2
let sensed_sine = sensed * sin(2 * pi * 2e6 * time)
let sensed_cosine = sensed * cos(2 * pi * 2e6 * time)
let q_0 = 1e9
let i_0 = -1
let a_0 = -1
let b_0 = 1e9
meas tran q_0 avg quadrature from=$&start to=$&stop
meas tran i_0 avg inphase from=$&start to=$&stop
meas tran a_0 avg sensed_sine from=$&start to=$&stop
meas tran b_0 avg sensed_cosine from=$&start to=$&stop
if q_0 > 1e8 or i_0 <= 0 or a_0 <= 0 or b_0 > 1e8
  echo "demodulator: ERROR no levels with the current in phase"
  quit 1
end
* the sensed voltage is V sin(w t - phi), so phi = atan(-b / a)
let sensed_0 = 180 / pi * atan(-b_0 / a_0)
set q_0_text = "$&q_0"
set sensed_0_text = "$&sensed_0"

echo "demodulator: current 1 degree late"
alterparam lag = 1
reset
tran 20p $&stop 0 20p
let quadrature = v(dqp_p) - v(dqp_n) + v(dqn_p) - v(dqn_n)
let sensed = (v(outp) - v(ioutp) + v(ioutn) - v(outn)) / 2
let sensed_sine = sensed * sin(2 * pi * 2e6 * time)
let sensed_cosine = sensed * cos(2 * pi * 2e6 * time)
let q_1 = 1e9
let a_1 = -1
let b_1 = 1e9
meas tran q_1 avg quadrature from=$&start to=$&stop
meas tran a_1 avg sensed_sine from=$&start to=$&stop
meas tran b_1 avg sensed_cosine from=$&start to=$&stop
if q_1 > 1e8 or a_1 <= 0 or b_1 > 1e8
  echo "demodulator: ERROR no level with the current late"
  quit 1
end
let sensed_1 = 180 / pi * atan(-b_1 / a_1)

let q_0 = $q_0_text
let sensed_0 = $sensed_0_text
let slope = (q_1 - q_0) / (sensed_1 - sensed_0)
if abs(slope) < 1e-4
  echo "demodulator: ERROR the level does not follow the phase"
  quit 1
end
* the sensed voltage's lag at which the quadrature level is zero
let null_deg = sensed_0 - q_0 / slope
echo "sensed_lag_deg = $&sensed_0"
let edge_delay = null_deg / 360 * period
echo "null_deg = $&null_deg"
echo "edge_delay = $&edge_delay"
echo "demodulator: done"
.endc
.end
