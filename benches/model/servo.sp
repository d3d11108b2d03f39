DC servo loop for the model
* The servo with both multipliers, the current amplifiers, their CMFB, the sense
* resistors and a floating 1 kohm load, wired as in the driver, so the servo loop holds
* its own operating point. A differential current injected at the current amplifiers'
* inputs drives the loop. Its node voltages and currents give the servo's RC ladder
* (each leg and each node's capacitance in differential mode), the integrator's
* transconductance from the pair to the correction pair and its pole, and the loop
* gain that the model must reproduce. Figures are in SI units.

.param xinphase=0.317

* supplies and bias
vsupply vdd 0 {vdd}
ibias 0 ibias 10u
xbias ibias vcm ib_dda_i ib_dda_q ib_mult_s ib_mult_c ib_iamp_p ib_iamp_n ib_cmfb ib_tbuf ib_guard vdd 0 bias
rdda_i ib_dda_i 0 100k
rdda_q ib_dda_q 0 100k
rtbuf ib_tbuf 0 100k
rguard ib_guard 0 100k

* references at mid-rail, x_i from the bench, x_q at zero
vsinp sinp 0 {vdd/2}
vsinn sinn 0 {vdd/2}
vcosp cosp 0 {vdd/2}
vcosn cosn 0 {vdd/2}
vxip xi_p 0 {vdd/2+xinphase/2}
vxin xi_n 0 {vdd/2-xinphase/2}
vxqp xq_p 0 {vdd/2}
vxqn xq_n 0 {vdd/2}

* carrier path, ammeters on the amplifier inputs, the servo's correction and its sense legs
xmult_s xi_p xi_n sinp sinn ia_p ia_n ib_mult_s vdd 0 fvs_p fvs_p fvs_n fvs_n mult
xmult_c xq_p xq_n cosp cosn ia_p ia_n ib_mult_c vdd 0 fvc_p fvc_p fvc_n fvc_n mult
vamp_p ia_p amp_p 0
vamp_n ia_n amp_n 0
xiamp_p amp_p outp ctl ib_iamp_p vdd 0 iamp
xiamp_n amp_n outn ctl ib_iamp_n vdd 0 iamp
xcmfb outp outn vcm ctl ib_cmfb vdd 0 cmfb
vsense_p outp sense_p 0
vsense_n outn sense_n 0
vcorrect_p ia_p correct_p 0
vcorrect_n ia_n correct_n 0
xservo sense_p sense_n correct_p correct_n vdd 0 servo
xrsense outp ioutp ioutn outn 0 rsense
rload ioutp load 1k
vload load ioutn 0

* differential injection at the amplifier inputs
iinject_p 0 ia_p dc 0 ac 1
iinject_n 0 ia_n dc 0 ac 1 180

.control
set num_threads=1

echo "servo: operating point"
op
let dc_current = i(vload)
let balance = v(xservo.hold) - v(xservo.diode)
if abs(dc_current) > 5e-6 or abs(balance) > 0.5
  echo "servo: ERROR the loop did not hold its point, $&dc_current A in the load"
  quit 1
end

* RC ladder at 30 kHz, as half circuits: h = v / 2 on each node, i1 into each leg.
* R1 = (h_out - h_1) / i1, R2 C2 = Im((h_1 - h_2) / h_2) / w, and
* i1 / (j w) = C1 h_1 + C2 h_2 gives C1 and C2 from its real and imaginary parts.
echo "servo: RC ladder"
ac lin 1 30k 30k
let omega = 2 * pi * 30e3
let h_out = (v(sense_p) - v(sense_n)) / 2
let h_first = (v(xservo.first_p) - v(xservo.first_n)) / 2
let h_second = (v(xservo.second_p) - v(xservo.second_n)) / 2
let leg = (i(vsense_p) - i(vsense_n)) / 2
let first_resistance = real((h_out - h_first) / leg)
let second_time = imag((h_first - h_second) / h_second) / omega
let charge = leg / (j(1) * omega)
let det = real(h_first) * imag(h_second) - real(h_second) * imag(h_first)
let first_capacitance = (real(charge) * imag(h_second) - real(h_second) * imag(charge)) / det
let second_capacitance = (real(h_first) * imag(charge) - imag(h_first) * real(charge)) / det
let second_resistance = second_time / second_capacitance
if first_resistance <= 0 or first_capacitance <= 0 or second_resistance <= 0 or second_capacitance <= 0
  echo "servo: ERROR the ladder has a part that is not positive"
  quit 1
end
set first_resistance_text = "$&first_resistance"
set first_capacitance_text = "$&first_capacitance"
set second_resistance_text = "$&second_resistance"
set second_capacitance_text = "$&second_capacitance"

* transconductance g(s) = g0 / (1 + s / w_p), the correction current difference per
* volt at the pair, with g0 from a point far below the pole
echo "servo: integrator"
ac lin 1 1e-6 1e-6
let transconductance = (i(vcorrect_p) - i(vcorrect_n)) / (v(xservo.second_p) - v(xservo.second_n))
if abs(imag(transconductance)) > 0.05 * abs(real(transconductance))
  echo "servo: ERROR 1 uHz is not below the integrator's pole"
  quit 1
end
let low = abs(transconductance)
set low_text = "$&low"
ac lin 1 1k 1k
let transconductance = (i(vcorrect_p) - i(vcorrect_n)) / (v(xservo.second_p) - v(xservo.second_n))
let low = $low_text
let ratio = low / abs(transconductance)
if ratio <= 1
  echo "servo: ERROR no integrator pole below 1 kHz"
  quit 1
end
let pole = 1e3 / sqrt(ratio^2 - 1)
set pole_text = "$&pole"

* loop gain by the injection, T = i_correction / i_amplifier with both ammeters taking
* current out of the input node, for the model to meet
echo "servo: loop gain"
ac dec 20 100 1meg
let loop = (i(vcorrect_p) - i(vcorrect_n)) / (i(vamp_p) - i(vamp_n))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let crossover = -1
let crossover_deg = -1000
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg when loop_db=0 fall=1
if crossover <= 0 or crossover_deg < -999
  echo "servo: ERROR no loop crossover"
  quit 1
end
let margin = 180 + crossover_deg

echo "servo_first_resistance = $first_resistance_text"
echo "servo_first_capacitance = $first_capacitance_text"
echo "servo_second_resistance = $second_resistance_text"
echo "servo_second_capacitance = $second_capacitance_text"
echo "servo_transconductance = $low_text"
echo "servo_pole = $pole_text"
echo "servo_crossover = $&crossover"
echo "servo_margin = $&margin"
echo "servo: done"
.endc
.end
