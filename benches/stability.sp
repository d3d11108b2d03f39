Local loop stability
* Each loop is opened at one node by a zero-volt probe and a zero-ampere injector, so the
* operating point is the closed-loop one and both sides of the break keep their loads.
* One .ac run injects voltage and one injects current, and the loop gain is Middlebrook's
* double-injection result T = (Tv Ti - 1)/(Tv + Ti + 2), which keeps the loading and any
* reverse transmission at the break.
* Node la_LOOP is the driving side of the break and lb_LOOP the driven side.
* The servo loop is differential, so it is opened on both output wires at once and the
* injections go in antiphase. Its Tv and Ti are taken from the wire differences.

* output common-mode loop, iamp inputs fed as the two mult outputs feed them
.subckt cmfb_loop ctl_a ctl_b outp outn vdd vss params: signal=0
* bias and vcm as the bias block gives them
ibias_cmfb vdd ib_cmfb 10u
ibias_p vdd ib_p 10u
ibias_n vdd ib_n 10u
vhalf half vss {vdd/2}
rvcm half vcm 62.5k
cvcm vcm vss 10p
* amplifiers and CMFB
xcmfb outp outn vcm ctl_a ib_cmfb vdd vss cmfb
xiamp_p iin_p outp ctl_b ib_p vdd vss iamp
xiamp_n iin_n outn ctl_b ib_n vdd vss iamp
* 105 uA quiescent, 0.2 pF for the two mult outputs on each input
isink_p iin_p vss {105u+signal}
isink_n iin_n vss {105u-signal}
cmult_p iin_p vss 0.2p
cmult_n iin_n vss 0.2p
* sense resistors and load
xrsense outp ioutp ioutn outn vss rsense
rload ioutp ioutn 1k
.ends cmfb_loop

* DDA common-mode loop, loaded by the x inputs of a mult
* A slow servo on pair c holds the differential output at split. The 1e12 s low-pass
* is open at every .ac frequency, so the servo only sets the operating point.
.subckt dda_loop cms cmc outp outn vdd vss params: split=0
* bias and vcm as the bias block gives them
ibias_dda vdd ib_dda 10u
ibias_mult vdd ib_mult 10u
vhalf half vss {vdd/2}
rvcm half vcm 62.5k
cvcm vcm vss 10p
* in-phase filters at 0.16 V each
va_p a_p vss {vdd/2+0.08}
va_n a_n vss {vdd/2-0.08}
vb_p b_p vss {vdd/2+0.08}
vb_n b_n vss {vdd/2-0.08}
xlpf_a a_p a_n fa_p fa_n vss lpf
xlpf_b b_p b_n fb_p fb_n vss lpf
xlpf_c c_p c_n fc_p fc_n vss lpf leg=62.75
* servo through the control filter
bsplit split_sense vss v=v(outp)-v(outn)
rservo split_sense servo 1e12
cservo servo vss 1
bc_p c_p vss v={vdd/2+0.16-split/2}+0.5*v(servo)
bc_n c_n vss v={vdd/2-0.16+split/2}-0.5*v(servo)
* integrator as dda_i is wired
xdda fa_p fa_n fb_p fb_n fc_p fc_n outp outn vcm vss vdd cms cmc ib_dda ib_dda cmc vdd vss dda
* sine mult as the load
ry_p half y_p 200
ry_n half y_n 200
vsink_p iop vss {vdd-1.4}
vsink_n ion vss {vdd-1.4}
xmult outn outp y_p y_n iop ion ib_mult vdd vss fv_p fv_p fv_n fv_n mult
.ends dda_loop

* differential DC servo loop, opened at the servo's inputs
* The servo's gain scales with the load, so the copies run at 1 kohm and at 100 ohm.
.subckt servo_loop drive_p sense_p drive_n sense_n vdd vss params: load=1k
* bias and vcm as the bias block gives them
ibias_cmfb vdd ib_cmfb 10u
ibias_p vdd ib_p 10u
ibias_n vdd ib_n 10u
vhalf half vss {vdd/2}
rvcm half vcm 62.5k
cvcm vcm vss 10p
* amplifiers and CMFB on the driving side
xcmfb drive_p drive_n vcm ctl ib_cmfb vdd vss cmfb
xiamp_p iin_p drive_p ctl ib_p vdd vss iamp
xiamp_n iin_n drive_n ctl ib_n vdd vss iamp
* 105 uA quiescent, 0.2 pF for the two mult outputs on each input
isink_p iin_p vss 105u
isink_n iin_n vss 105u
cmult_p iin_p vss 0.2p
cmult_n iin_n vss 0.2p
* sense resistors and load
xrsense drive_p ioutp ioutn drive_n vss rsense
rload ioutp ioutn {load}
* servo on the driven side, steering the amplifier inputs
xservo sense_p sense_n iin_p iin_n vdd vss servo
.ends servo_loop

* mult FVF loops at y = +0.5 V peak, outputs into iamp inputs
.subckt fvf_loop fvop fvip fvon fvin vdd vss params: x=0.15
* bias
ibias_mult vdd ib_mult 10u
ibias_p vdd ib_p 10u
ibias_n vdd ib_n 10u
* x from the DDA, y through 200 ohm
vx_p x_p vss {vdd/2+x/2}
vx_n x_n vss {vdd/2-x/2}
vy_p yref_p vss {vdd/2+0.25}
vy_n yref_n vss {vdd/2-0.25}
ry_p yref_p y_p 200
ry_n yref_n y_n 200
xmult x_p x_n y_p y_n iop ion ib_mult vdd vss fvop fvip fvon fvin mult
* cosine mult quiescent and output capacitance
iother_p iop vss 52u
iother_n ion vss 52u
cother_p iop vss 0.1p
cother_n ion vss 0.1p
* iamp inputs, outputs parked at vdd/2 with the sinks off
vout out vss {vdd/2}
vctl ctl vss 0
xiamp_p iop out ctl ib_p vdd vss iamp
xiamp_n ion out ctl ib_n vdd vss iamp
.ends fvf_loop

* supply
vsupply vdd 0 {vdd}

* output common-mode loop, at rest and at the 50 uA signal peak
xcmfb_rest la_cmfb_rest lb_cmfb_rest cmfb_rest_outp cmfb_rest_outn vdd 0 cmfb_loop signal=0
xcmfb_peak la_cmfb_peak lb_cmfb_peak cmfb_peak_outp cmfb_peak_outn vdd 0 cmfb_loop signal=50u

* DDA common-mode loop, output difference 0 and -0.5 V (x = +0.5 V)
xdda_zero la_dda_zero lb_dda_zero dda_zero_outp dda_zero_outn vdd 0 dda_loop split=0
xdda_high la_dda_high lb_dda_high dda_high_outp dda_high_outn vdd 0 dda_loop split=-0.5

* DC servo loop at the 1 kohm bench load and the 100 ohm lowest load
xservo_1k la_servo_1k_p lb_servo_1k_p la_servo_1k_n lb_servo_1k_n vdd 0 servo_loop load=1k
xservo_100 la_servo_100_p lb_servo_100_p la_servo_100_n lb_servo_100_n vdd 0 servo_loop load=100

* FVF loops at x = 0.15 and 0.5 V, the other FVF of each copy closed
xfvfp_low la_fvfp_low lb_fvfp_low fvfp_low_n fvfp_low_n vdd 0 fvf_loop x=0.15
xfvfn_low fvfn_low_p fvfn_low_p la_fvfn_low lb_fvfn_low vdd 0 fvf_loop x=0.15
xfvfp_high la_fvfp_high lb_fvfp_high fvfp_high_n fvfp_high_n vdd 0 fvf_loop x=0.5
xfvfn_high fvfn_high_p fvfn_high_p la_fvfn_high lb_fvfn_high vdd 0 fvf_loop x=0.5

* test buffer into the meter, fed from the tmux tap impedance
ibias_tbuf vdd ib_tbuf 10u
vtsel tsel_source 0 {vdd/2}
rtsel tsel_source tsel 2.5meg
ctsel tsel 0 50f
xtbuf tsel lb_tbuf la_tbuf ib_tbuf vdd 0 tbuf
rmeter la_tbuf 0 10meg
cmeter la_tbuf 0 100p

* loop breaks
vprobe_cmfb_rest la_cmfb_rest lj_cmfb_rest dc 0 ac 1
iinject_cmfb_rest 0 lj_cmfb_rest dc 0 ac 0
vsense_cmfb_rest lj_cmfb_rest lb_cmfb_rest dc 0
vprobe_cmfb_peak la_cmfb_peak lj_cmfb_peak dc 0 ac 1
iinject_cmfb_peak 0 lj_cmfb_peak dc 0 ac 0
vsense_cmfb_peak lj_cmfb_peak lb_cmfb_peak dc 0
vprobe_dda_zero la_dda_zero lj_dda_zero dc 0 ac 1
iinject_dda_zero 0 lj_dda_zero dc 0 ac 0
vsense_dda_zero lj_dda_zero lb_dda_zero dc 0
vprobe_dda_high la_dda_high lj_dda_high dc 0 ac 1
iinject_dda_high 0 lj_dda_high dc 0 ac 0
vsense_dda_high lj_dda_high lb_dda_high dc 0
vprobe_fvfp_low la_fvfp_low lj_fvfp_low dc 0 ac 1
iinject_fvfp_low 0 lj_fvfp_low dc 0 ac 0
vsense_fvfp_low lj_fvfp_low lb_fvfp_low dc 0
vprobe_fvfn_low la_fvfn_low lj_fvfn_low dc 0 ac 1
iinject_fvfn_low 0 lj_fvfn_low dc 0 ac 0
vsense_fvfn_low lj_fvfn_low lb_fvfn_low dc 0
vprobe_fvfp_high la_fvfp_high lj_fvfp_high dc 0 ac 1
iinject_fvfp_high 0 lj_fvfp_high dc 0 ac 0
vsense_fvfp_high lj_fvfp_high lb_fvfp_high dc 0
vprobe_fvfn_high la_fvfn_high lj_fvfn_high dc 0 ac 1
iinject_fvfn_high 0 lj_fvfn_high dc 0 ac 0
vsense_fvfn_high lj_fvfn_high lb_fvfn_high dc 0
vprobe_tbuf la_tbuf lj_tbuf dc 0 ac 1
iinject_tbuf 0 lj_tbuf dc 0 ac 0
vsense_tbuf lj_tbuf lb_tbuf dc 0
vprobe_servo_1k_p la_servo_1k_p lj_servo_1k_p dc 0 ac 0.5
iinject_servo_1k_p 0 lj_servo_1k_p dc 0 ac 0
vsense_servo_1k_p lj_servo_1k_p lb_servo_1k_p dc 0
vprobe_servo_1k_n la_servo_1k_n lj_servo_1k_n dc 0 ac 0.5 180
iinject_servo_1k_n 0 lj_servo_1k_n dc 0 ac 0 180
vsense_servo_1k_n lj_servo_1k_n lb_servo_1k_n dc 0
vprobe_servo_100_p la_servo_100_p lj_servo_100_p dc 0 ac 0.5
iinject_servo_100_p 0 lj_servo_100_p dc 0 ac 0
vsense_servo_100_p lj_servo_100_p lb_servo_100_p dc 0
vprobe_servo_100_n la_servo_100_n lj_servo_100_n dc 0 ac 0.5 180
iinject_servo_100_n 0 lj_servo_100_n dc 0 ac 0 180
vsense_servo_100_n lj_servo_100_n lb_servo_100_n dc 0

.save v(la_cmfb_rest) v(lb_cmfb_rest) i(vprobe_cmfb_rest) i(vsense_cmfb_rest)
.save v(la_cmfb_peak) v(lb_cmfb_peak) i(vprobe_cmfb_peak) i(vsense_cmfb_peak)
.save v(la_dda_zero) v(lb_dda_zero) i(vprobe_dda_zero) i(vsense_dda_zero)
.save v(la_dda_high) v(lb_dda_high) i(vprobe_dda_high) i(vsense_dda_high)
.save v(la_fvfp_low) v(lb_fvfp_low) i(vprobe_fvfp_low) i(vsense_fvfp_low)
.save v(la_fvfn_low) v(lb_fvfn_low) i(vprobe_fvfn_low) i(vsense_fvfn_low)
.save v(la_fvfp_high) v(lb_fvfp_high) i(vprobe_fvfp_high) i(vsense_fvfp_high)
.save v(la_fvfn_high) v(lb_fvfn_high) i(vprobe_fvfn_high) i(vsense_fvfn_high)
.save v(la_tbuf) v(lb_tbuf) i(vprobe_tbuf) i(vsense_tbuf)
.save v(la_servo_1k_p) v(lb_servo_1k_p) i(vprobe_servo_1k_p) i(vsense_servo_1k_p)
.save v(la_servo_1k_n) v(lb_servo_1k_n) i(vprobe_servo_1k_n) i(vsense_servo_1k_n)
.save v(la_servo_100_p) v(lb_servo_100_p) i(vprobe_servo_100_p) i(vsense_servo_100_p)
.save v(la_servo_100_n) v(lb_servo_100_n) i(vprobe_servo_100_n) i(vsense_servo_100_n)
.save v(xservo_1k.xservo.hold) v(xservo_1k.xservo.diode)
.save v(xservo_100.xservo.hold) v(xservo_100.xservo.diode)
.save v(vdd) v(tsel) v(cmfb_rest_outp) v(cmfb_rest_outn) v(cmfb_peak_outp) v(cmfb_peak_outn)
.save v(dda_zero_outp) v(dda_zero_outn) v(dda_high_outp) v(dda_high_outn)

.control
set num_threads=1
set wires = ( cmfb_rest cmfb_peak dda_zero dda_high fvfp_low fvfn_low fvfp_high fvfn_high tbuf )
set pairs = ( servo_1k servo_100 )
set loops = ( $wires $pairs )
let failed = 0

* check the operating points
op
let half = v(vdd)/2
let cm_rest = (v(cmfb_rest_outp)+v(cmfb_rest_outn))/2-half
let cm_peak = (v(cmfb_peak_outp)+v(cmfb_peak_outn))/2-half
let swing_peak = v(cmfb_peak_outp)-v(cmfb_peak_outn)
let split_zero = v(dda_zero_outp)-v(dda_zero_outn)
let split_high = v(dda_high_outp)-v(dda_high_outn)
let cm_dda_zero = (v(dda_zero_outp)+v(dda_zero_outn))/2-half
let cm_dda_high = (v(dda_high_outp)+v(dda_high_outn))/2-half
let tbuf_error = v(la_tbuf)-v(tsel)
echo "stability: output CM $&cm_rest V at rest, $&cm_peak V at the peak, swing $&swing_peak V"
echo "stability: DDA splits $&split_zero and $&split_high V, CM $&cm_dda_zero and $&cm_dda_high V"
echo "stability: tbuf error $&tbuf_error V"
foreach loop $pairs
  let split_servo = v(la_{$loop}_p)-v(la_{$loop}_n)
  let cm_servo = (v(la_{$loop}_p)+v(la_{$loop}_n))/2-half
  let hold_servo = v(x{$loop}.xservo.hold)-v(x{$loop}.xservo.diode)
  echo "stability: $loop output difference $&split_servo V, CM $&cm_servo V, hold $&hold_servo V from the diode"
  * 20 mV of hold keeps the correction pair near its balanced gain
  if abs(split_servo) > 0.01 | abs(cm_servo) > 0.2 | abs(hold_servo) > 0.02
    echo "ERROR: $loop servo is off its balanced point"
    let failed = failed+1
  end
end
* Limits wide enough for corner spread, tight enough to catch a loop off its linear range
if abs(cm_rest) > 0.2 | abs(cm_peak) > 0.2
  echo "ERROR: output common mode is not at vdd/2"
  let failed = failed+1
end
if abs(swing_peak-1) > 0.2
  echo "ERROR: output swing at the signal peak is not 1 V"
  let failed = failed+1
end
if abs(split_zero) > 0.02 | abs(split_high+0.5) > 0.02
  echo "ERROR: DDA servo missed its output difference"
  let failed = failed+1
end
if abs(cm_dda_zero) > 0.2 | abs(cm_dda_high) > 0.2
  echo "ERROR: DDA output common mode is not at vcm"
  let failed = failed+1
end
if abs(tbuf_error) > 0.05
  echo "ERROR: tbuf does not follow its input"
  let failed = failed+1
end

* voltage injection
ac dec 20 1 3g
set voltage_plot = $curplot
foreach loop $wires
  let tv_$loop = -v(la_$loop)/v(lb_$loop)
end
foreach loop $pairs
  let tv_$loop = -(v(la_{$loop}_p)-v(la_{$loop}_n))/(v(lb_{$loop}_p)-v(lb_{$loop}_n))
end
echo "stability: voltage injection done"

* current injection
foreach loop $wires
  alter vprobe_$loop acmag = 0
  alter iinject_$loop acmag = 1
end
foreach loop $pairs
  alter vprobe_{$loop}_p acmag = 0
  alter vprobe_{$loop}_n acmag = 0
  alter iinject_{$loop}_p acmag = 0.5
  alter iinject_{$loop}_n acmag = 0.5
end
ac dec 20 1 3g
foreach loop $wires
  let ti_$loop = -i(vprobe_$loop)/i(vsense_$loop)
end
foreach loop $pairs
  let ti_$loop = -(i(vprobe_{$loop}_p)-i(vprobe_{$loop}_n))/(i(vsense_{$loop}_p)-i(vsense_{$loop}_n))
end
echo "stability: current injection done"

* margin of each loop at its crossings
* The measure printouts go to /dev/null, so that only the named figures below are printed.
foreach loop $loops
  * A failed let keeps the previous loop's vector, so clear them first.
  unlet tv ti gain gain_db phase_deg
  let tv = {$voltage_plot}.tv_$loop
  let ti = ti_$loop
  let gain = (tv*ti-1)/(tv+ti+2)
  let gain_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  let low_db = gain_db[0]
  let low_deg = phase_deg[0]
  echo "stability: $loop gain $&low_db dB at $&low_deg deg at 1 Hz"
  if low_db < 0 | low_deg < -135 | low_deg > 45
    echo "ERROR: $loop low-frequency gain $&low_db dB at $&low_deg deg, not a negative feedback loop"
    let failed = failed+1
  end
  let cross_first = -1
  let cross_last = -1
  meas ac cross_first when gain_db=0 fall=1 > /dev/null
  meas ac cross_last when gain_db=0 fall=last > /dev/null
  if cross_first < 0 | cross_last < 0
    echo "ERROR: $loop loop gain never falls through 0 dB"
    let failed = failed+1
    let margin_$loop = -1000
  else
    let phase_first = -1000
    let phase_last = -1000
    meas ac phase_first find phase_deg at=cross_first > /dev/null
    meas ac phase_last find phase_deg at=cross_last > /dev/null
    if phase_first < -900 | phase_last < -900
      echo "ERROR: $loop phase at the crossover not found"
      let failed = failed+1
    end
    let margin_now = 180+phase_first
    if phase_last < phase_first
      let margin_now = 180+phase_last
    end
    let margin_$loop = margin_now
    let crossover_$loop = cross_first
    let crossover_mhz = cross_first/1e6
    echo "{$loop}_crossover_mhz = $&crossover_mhz"
    echo "{$loop}_margin_deg = $&margin_now"
  end
end
if failed > 0
  echo "ERROR: $&failed checks failed"
  quit 1
end

* worst operating point of each loop
let cmfb_margin_deg = 1000
foreach loop cmfb_rest cmfb_peak
  if margin_$loop < cmfb_margin_deg
    let cmfb_margin_deg = margin_$loop
  end
end
let dda_cm_margin_deg = 1000
foreach loop dda_zero dda_high
  if margin_$loop < dda_cm_margin_deg
    let dda_cm_margin_deg = margin_$loop
  end
end
let fvf_margin_deg = 1000
foreach loop fvfp_low fvfn_low fvfp_high fvfn_high
  if margin_$loop < fvf_margin_deg
    let fvf_margin_deg = margin_$loop
  end
end
let tbuf_margin_deg = margin_tbuf
* the 1 kohm bench load gives the servo's highest crossover
let servo_crossover_khz = crossover_servo_1k/1e3
let servo_margin_deg = 1000
foreach loop $pairs
  if margin_$loop < servo_margin_deg
    let servo_margin_deg = margin_$loop
  end
end
let margin_deg = 1000
foreach loop $loops
  if margin_$loop < margin_deg
    let margin_deg = margin_$loop
  end
end
echo "cmfb_margin_deg = $&cmfb_margin_deg"
echo "dda_cm_margin_deg = $&dda_cm_margin_deg"
echo "fvf_margin_deg = $&fvf_margin_deg"
echo "tbuf_margin_deg = $&tbuf_margin_deg"
echo "servo_crossover_khz = $&servo_crossover_khz"
echo "servo_margin_deg = $&servo_margin_deg"
echo "margin_deg = $&margin_deg"
.endc
.end
