Carrier path for the model
* Both multipliers, the current amplifiers with their CMFB, the servo's correction
* pair, the sense resistors, the four demodulators and their filters as the driver
* wires them, into a floating 1 kohm load. The envelope loops are open: x_i and x_q
* come from the bench, the demodulators stand still in phase 1. The filter outputs
* float and the servo senses vcm, since the model adds the legs of both and the servo
* loop itself. Small-signal runs at the carrier give the multiplier gain and pole, the
* current gain and pole, the capacitance on the load side of the sense resistors and
* the reference pins' lag. With the drive held at its peak they give the output
* impedance of each side and the output noise, with x_i's common mode from the
* amplitude integrator as in the driver. Figures are in SI units, named as the
* model's parameters.

.param xinphase=0.317 reference_resistance=200 load=1k

* supplies and bias
vsupply vdd 0 {vdd}
ibias 0 ibias 10u
xbias ibias vcm ib_dda_i ib_dda_q ib_mult_s ib_mult_c ib_iamp_p ib_iamp_n ib_cmfb ib_tbuf ib_guard vdd 0 bias
rdda_q ib_dda_q 0 100k
rtbuf ib_tbuf 0 100k

* references at mid-rail through 200 ohm, small signal on one pair at a time
vsinp sinp_source 0 dc {vdd/2} ac 0.25
vsinn sinn_source 0 dc {vdd/2} ac 0.25 180
vcosp cosp_source 0 dc {vdd/2} ac 0
vcosn cosn_source 0 dc {vdd/2} ac 0 180
rsinp sinp_source sinp {reference_resistance}
rsinn sinn_source sinn {reference_resistance}
rcosp cosp_source cosp {reference_resistance}
rcosn cosn_source cosn {reference_resistance}

* x from the bench, x_q at zero
vxip xi_p 0 {vdd/2+xinphase/2}
vxin xi_n 0 {vdd/2-xinphase/2}
vxqp xq_p 0 {vdd/2}
vxqn xq_n 0 {vdd/2}

* amplitude integrator, for x's common mode at the held peak
* Its CM sense pairs, unbalanced 3:1, run out of range near 0.3 V of differential
* output, and the common mode then rises above vcm, 39 mV at ff_hot. That lowers the
* multipliers' quiescent and the current amplifiers' bias, and so their output
* conductance. Its inputs and its vcm port sit at mid-rail, the references' common
* mode, and a DC loop through a 1e12 s low-pass sets its differential output to vxt.
vsine_cm sine_cm 0 {vdd/2}
vxt xt 0 0
bdx dx_d 0 v=v(dx_p)-v(dx_n)
rdx dx_d dx_low 1e12
cdx dx_low 0 1
bdc_p dc_p 0 v=v(sine_cm)-0.5*(v(dx_low)-v(xt))
bdc_n dc_n 0 v=v(sine_cm)+0.5*(v(dx_low)-v(xt))
xdda_i sine_cm sine_cm sine_cm sine_cm dc_p dc_n dx_n dx_p sine_cm 0 vdd cms_d cms_d ib_dda_i ib_dda_i cms_d vdd 0 dda
cdx_p dx_p 0 0.1p
cdx_n dx_n 0 0.1p

* demodulators in phase 1
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vgap gap 0 0
vgapb gapb 0 {vdd}

* the carrier path, ammeters between the multipliers and the current amplifiers
xmult_s xi_p xi_n sinp sinn ma_p ma_n ib_mult_s vdd 0 fvs_p fvs_p fvs_n fvs_n mult
xmult_c xq_p xq_n cosp cosn ma_p ma_n ib_mult_c vdd 0 fvc_p fvc_p fvc_n fvc_n mult
vmult_p ma_p ia_p 0
vmult_n ma_n ia_n 0
xiamp_p ia_p outp ctl ib_iamp_p vdd 0 iamp
xiamp_n ia_n outn ctl ib_iamp_n vdd 0 iamp
xcmfb outp outn vcm ctl ib_cmfb vdd 0 cmfb
xrsense outp ioutp ioutn outn 0 rsense
xchop_ip outp ioutp dip_p dip_n ph1 ph1b ph2 ph2b gap gapb vdd 0 chop
xchop_in ioutn outn din_p din_n ph1 ph1b ph2 ph2b gap gapb vdd 0 chop
xchop_qp outp ioutp dqp_p dqp_n ph1 ph1b ph2 ph2b gap gapb vdd 0 chop
xchop_qn ioutn outn dqn_p dqn_n ph1 ph1b ph2 ph2b gap gapb vdd 0 chop
xlpf_ip dip_p dip_n fip_p fip_n 0 lpf
xlpf_in din_p din_n fin_p fin_n 0 lpf
xlpf_qp dqp_p dqp_n fqp_p fqp_n 0 lpf
xlpf_qn dqn_p dqn_n fqn_p fqn_n 0 lpf

* servo at its balanced running correction, its integrator shorted and its sense legs
* off the outputs, since the model adds the legs and the loop itself
xservo vcm vcm correct_p correct_n vdd 0 servo
vservo_hold xservo.hold xservo.diode 0
vcorrect_p correct_p ia_p 0
vcorrect_n correct_n ia_n 0

* floating load, and current meters for .noise
rload ioutp load {load}
vload load ioutn 0
hload_meter load_meter 0 vload 1
hmult_p mult_p 0 vmult_p 1
hmult_meter mult_meter mult_p vmult_n -1
hcorrect_p correct_meter_p 0 vcorrect_p 1
hcorrect_meter correct_meter correct_meter_p vcorrect_n -1

* replica sense pair at 500 uA
xreplica replica_p 0 replica_n 0 0 rsense
ireplica_p 0 replica_p 500u
ireplica_n 0 replica_n 500u

.control
set num_threads=1
let xinphase = 0.317
let reference_resistance = 200
* not named load, which is also a node
let load_ohms = 1000

echo "carrier: operating point"
op
let sense_resistance = (v(replica_p) + v(replica_n)) / 2 / 500e-6
let supply = v(vdd)
set supply_text = "$&supply"
set sense_text = "$&sense_resistance"

echo "carrier: sine response"
ac lin 20 100k 2meg
let mult_gain = (i(vmult_p) - i(vmult_n)) / (v(sinp) - v(sinn))
let sensed = (v(outp) - v(ioutp) + v(ioutn) - v(outn)) / 2
let amplifier = sensed / (i(vmult_p) - i(vmult_n))
let pins = i(vload) * load_ohms / sensed
let reference = (v(sinp) - v(sinn)) / 0.5
* index 0 is 100 kHz, 19 is 2 MHz; each lag is taken against its own 100 kHz sign,
* since the ammeters read the multiplier's sink current with either sign
let multiplier_gain = abs(real(mult_gain[0])) / xinphase
let multiplier_lag = -cph(mult_gain[19] / real(mult_gain[0]))
let multiplier_pole = 2e6 / tan(multiplier_lag)
let current_gain = 2 * abs(i(vload)[0] / (i(vmult_p)[0] - i(vmult_n)[0]))
let amplifier_lag = -cph(amplifier[19] / real(amplifier[0]))
let current_pole = 2e6 / tan(amplifier_lag)
let pin_lag = -cph(pins[19])
let pin_capacitance = tan(pin_lag) / (2 * pi * 2e6 * load_ohms / 2)
let reference_lag = -cph(reference[19])
let reference_capacitance = tan(reference_lag) / (2 * pi * 2e6 * reference_resistance)
let sine_gain = real(mult_gain[0])
set sine_gain_text = "$&sine_gain"
set multiplier_gain_text = "$&multiplier_gain"
set multiplier_pole_text = "$&multiplier_pole"
set current_gain_text = "$&current_gain"
set current_pole_text = "$&current_pole"
set pin_text = "$&pin_capacitance"
set reference_text = "$&reference_capacitance"

echo "carrier: cosine multiplier offset"
alter @vsinp[acmag] = 0
alter @vsinn[acmag] = 0
alter @vcosp[acmag] = 0.25
alter @vcosn[acmag] = 0.25
ac lin 1 100k 100k
let cosine_gain = (i(vmult_p) - i(vmult_n)) / (v(cosp) - v(cosn))
* The cosine is 90 degrees ahead of the sine, so an offset of the sine path's sign advances the phase.
let multiplier_offset = xinphase * real(cosine_gain) / $sine_gain_text
set offset_text = "$&multiplier_offset"

echo "carrier: drive held at its peak"
* The reference is held at its peak and x set for 500 uA there, the point where
* smallsig reads the worse output impedance. A transient operating point finds a
* second state with both current amplifiers off, so the current is checked.
let supply = $supply_text
let current_gain = $current_gain_text
let multiplier_gain = $multiplier_gain_text
let x_peak = 500e-6 / (current_gain / 2 * multiplier_gain * 0.5)
let sine_high = supply / 2 + 0.25
let sine_low = supply / 2 - 0.25
alter vsinp dc = $&sine_high
alter vsinn dc = $&sine_low
set x_peak_text = "$&x_peak"
* x's common mode from the integrator at this x
alter vxt dc = $&x_peak
op
let supply = $supply_text
let x_peak = $x_peak_text
let x_common = (v(dx_p) + v(dx_n)) / 2
let x_error = abs(v(dx_p) - v(dx_n) - x_peak)
if x_error > 0.01 or abs(x_common - supply / 2) > 0.5
  echo "carrier: ERROR the integrator holds no x near $&x_peak V"
  quit 1
end
let xp_high = x_common + x_peak / 2
let xp_low = x_common - x_peak / 2
alter vxip dc = $&xp_high
alter vxin dc = $&xp_low
op
* Mismatch moves the current by a few percent, so x is scaled once to 500 uA.
let held_current = abs(i(vload)) * 1e6
if held_current < 250 or held_current > 1000
  echo "carrier: ERROR the held peak carries $&held_current uA, far from 500 uA"
  quit 1
end
let supply = $supply_text
let x_peak = $x_peak_text * 500 / held_current
set x_peak_text = "$&x_peak"
alter vxt dc = $&x_peak
op
let supply = $supply_text
let x_peak = $x_peak_text
let x_common = (v(dx_p) + v(dx_n)) / 2
let x_error = abs(v(dx_p) - v(dx_n) - x_peak)
if x_error > 0.01 or abs(x_common - supply / 2) > 0.5
  echo "carrier: ERROR the integrator holds no x near $&x_peak V"
  quit 1
end
let xp_high = x_common + x_peak / 2
let xp_low = x_common - x_peak / 2
let x_rise = (x_common - supply / 2) * 1e3
echo "x_common_mode_rise_mv = $&x_rise"
alter vxip dc = $&xp_high
alter vxin dc = $&xp_low
op
let held_current = abs(i(vload)) * 1e6
if held_current < 495 or held_current > 505
  echo "carrier: ERROR the held peak carries $&held_current uA, not 500 uA"
  quit 1
end

echo "carrier: output impedance"
alter @vcosp[acmag] = 0
alter @vcosn[acmag] = 0
alter @vload[acmag] = 1
ac lin 1 1meg 1meg
* the source drives current out of its positive node, against i(vload)
let output = -1 / i(vload) - load_ohms
let side = 2 / output
let side_resistance = 1 / real(side)
let side_capacitance = imag(side) / (2 * pi * 1e6)
set side_resistance_text = "$&side_resistance"
set side_capacitance_text = "$&side_capacitance"
alter @vload[acmag] = 0

echo "carrier: output noise"
* the spectrum is the plot before the integrated one
noise v(load_meter) vsinp lin 2 100k 1meg
setplot previous
let total_low = onoise_spectrum[0]
let total_high = onoise_spectrum[1]
set total_low_text = "$&total_low"
set total_high_text = "$&total_high"
noise v(mult_meter) vsinp lin 2 100k 1meg
setplot previous
let mult_high = onoise_spectrum[1]
set mult_high_text = "$&mult_high"
noise v(correct_meter) vsinp lin 2 100k 1meg
setplot previous
let servo_high = onoise_spectrum[1]
set servo_high_text = "$&servo_high"
let mult_high = $mult_high_text

let total_low = $total_low_text
let total_high = $total_high_text
let current_gain = $current_gain_text
let servo_high = $servo_high_text
let iamp_share = total_high^2 - (current_gain / 2)^2 * (mult_high^2 + servo_high^2)
if iamp_share <= 0 or total_low <= total_high
  echo "carrier: ERROR noise shares do not add up"
  quit 1
end
* total^2 = white^2 (1 + corner / f), from the two frequencies
let ratio = (total_low / total_high)^2
let noise_corner = (ratio - 1) / (1 / 100e3 - ratio / 1e6)
let flicker = sqrt(1 + noise_corner / 1e6)
let multiplier_noise = mult_high / sqrt(2) / flicker
let current_noise = sqrt(iamp_share) / flicker
let servo_noise = servo_high / flicker

echo "sense_resistance = $sense_text"
echo "multiplier_gain = $multiplier_gain_text"
echo "multiplier_pole = $multiplier_pole_text"
echo "multiplier_offset = $offset_text"
echo "current_gain = $current_gain_text"
echo "current_pole = $current_pole_text"
echo "pin_capacitance = $pin_text"
echo "reference_resistance = $&reference_resistance"
echo "reference_capacitance = $reference_text"
echo "side_resistance = $side_resistance_text"
echo "side_capacitance = $side_capacitance_text"
echo "multiplier_noise = $&multiplier_noise"
echo "current_noise = $&current_noise"
echo "noise_corner = $&noise_corner"
echo "servo_noise = $&servo_noise"
echo "carrier: done"
.endc
.end
