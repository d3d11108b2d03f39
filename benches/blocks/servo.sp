DC servo with the current amplifier pair, its CMFB and the load
* The inputs carry 2 uA of imposed difference, which gives about 10 uA of DC load
* current without the servo. The deck reads the DC current that remains, the servo's
* loop gain by current injection at the amplifier inputs, the harmonics of a 100 kHz
* run, and the servo's share of the output noise at 1 MHz.
.param iq=70u
.param imbalance=2u
.param ipk=50u
.param freq=100k

* supplies, bias and common mode
vamp vamp 0 {vdd}
vss vss 0 0
ibp vamp ibp 10u
ibn vamp ibn 10u
ibc vamp ibc 10u
vmid mid 0 {vdd/2}
rvcm mid vcm 100k
cvcm vcm vss 10p

* multiplier sinks in antiphase, with the imposed difference
iinp iap vss dc {iq+imbalance/2} sin({iq+imbalance/2} {ipk} {freq})
iinn ian vss dc {iq-imbalance/2} sin({iq-imbalance/2} {-ipk} {freq})
cinp iap vss 0.2p
cinn ian vss 0.2p

* injection for the loop gain
iinjp vss iap dc 0 ac 1
iinjn vss ian dc 0 ac 1 180

* port ammeters
vampp ampp iap 0
vampn ampn ian 0
vcorp iap corp 0
vcorn ian corn 0

* amplifiers, CMFB, servo
xp ampp outp ctl ibp vamp vss iamp
xn ampn outn ctl ibn vamp vss iamp
xcmfb outp outn vcm ctl ibc vamp vss cmfb
xservo outp outn corp corn vamp vss servo

* sense resistors and load
xsense outp ioutp ioutn outn vss rsense
rload ioutp load 1k
vload load ioutn 0

.control
set num_threads=1
option reltol=1e-4

* DC point with the imposed difference
op
let dc_ua = 1e6*i(vload)
let hold_mv = 1000*(v(xservo.hold)-v(xservo.diode))
let correct_ua = 1e6*(i(vcorp)-i(vcorn))
if length(dc_ua) <> 1
  echo "ERROR: no load current"
  quit 1
end
set dc_text = "$&dc_ua"
set hold_text = "$&hold_mv"
set correct_text = "$&correct_ua"
echo "servo: operating point done, $&dc_ua uA DC, hold $&hold_mv mV from the diode"

* loop gain by current injection, T = -i_servo/i_amplifier
ac dec 20 10 10meg
let loop = -(i(vcorp)-i(vcorn))/(i(vampp)-i(vampn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg when loop_db=0 fall=1
meas ac low_db find loop_db at=10
if length(crossover_hz) <> 1
  echo "ERROR: no loop crossover"
  quit 1
end
let margin_deg = 180+crossover_deg
let crossover_khz = crossover_hz/1000
set crossover_text = "$&crossover_khz"
set margin_text = "$&margin_deg"
set low_text = "$&low_db"
echo "servo: loop gain measured"

* 100 kHz drive from the DC point
tran 20n 150u 0 20n
let input_difference = v(xservo.second_p)-v(xservo.second_n)
meas tran dc_run avg i(vload) from=140u to=150u
meas tran hold_high max v(xservo.hold) from=140u to=150u
meas tran hold_low min v(xservo.hold) from=140u to=150u
meas tran input_high max input_difference from=140u to=150u
meas tran input_low min input_difference from=140u to=150u
meas tran dc_early avg i(vload) from=90u to=100u
if length(dc_run) <> 1
  echo "ERROR: no transient average"
  quit 1
end
let dc_run_ua = 1e6*dc_run
let hold_ripple_mv = 1000*(hold_high-hold_low)
let input_ripple_mv = 1000*(input_high-input_low)
let dc_early_ua = 1e6*dc_early

* harmonics of the load current over the last period
* The carrier is the deck's freq, 100 kHz. A servo whose mirror diode ripples with the
* clipped integrator current makes a second harmonic here.
let omega = 2*pi*100e3
let cos1 = i(vload)*cos(omega*time)
let sin1 = i(vload)*sin(omega*time)
let cos2 = i(vload)*cos(2*omega*time)
let sin2 = i(vload)*sin(2*omega*time)
let cos3 = i(vload)*cos(3*omega*time)
let sin3 = i(vload)*sin(3*omega*time)
meas tran c1 integ cos1 from=140u to=150u
meas tran s1 integ sin1 from=140u to=150u
meas tran c2 integ cos2 from=140u to=150u
meas tran s2 integ sin2 from=140u to=150u
meas tran c3 integ cos3 from=140u to=150u
meas tran s3 integ sin3 from=140u to=150u
if length(c1) <> 1 | length(s1) <> 1 | length(c2) <> 1 | length(s2) <> 1 | length(c3) <> 1 | length(s3) <> 1
  echo "ERROR: no harmonics"
  quit 1
end
let carrier_ua = 2e6*sqrt(c1^2+s1^2)/10u
let second_dbc = 20*log10(sqrt(c2^2+s2^2)/sqrt(c1^2+s1^2))
let third_dbc = 20*log10(sqrt(c3^2+s3^2)/sqrt(c1^2+s1^2))
echo "servo: 100 kHz run done"

echo "dc_ua = $dc_text"
echo "correct_ua = $correct_text"
echo "hold_mv = $hold_text"
echo "low_gain_db = $low_text"
echo "crossover_khz = $crossover_text"
echo "margin_deg = $margin_text"
echo "dc_run_ua = $&dc_run_ua"
echo "hold_ripple_mv = $&hold_ripple_mv"
echo "input_ripple_mv = $&input_ripple_mv"
echo "dc_early_ua = $&dc_early_ua"
echo "carrier_ua = $&carrier_ua"
echo "second_dbc = $&second_dbc"
echo "third_dbc = $&third_dbc"

* servo noise at 1 MHz, with and without its reference
* The share is the RSS difference across the 1 kohm load. Without its reference the
* servo leaves the imposed 10 uA in the load, which barely moves the iamp noise.
noise v(ioutp,ioutn) iinjp dec 10 100k 1meg
setplot noise1
let noise_with = onoise_spectrum[length(onoise_spectrum)-1]
alter @r.xservo.xr_ref.rbody[resistance] = 1e15
noise v(ioutp,ioutn) iinjp dec 10 100k 1meg
setplot noise3
let noise_without = onoise_spectrum[length(onoise_spectrum)-1]
if noise1.noise_with <= noise_without
  echo "ERROR: the servo reference did not open"
  quit 1
end
let servo_noise_pa = 1e12*sqrt(noise1.noise_with^2-noise_without^2)/1000
let total_noise_pa = 1e12*noise1.noise_with/1000
echo "servo: noise done"
echo "total_noise_pa = $&total_noise_pa"
echo "servo_noise_pa = $&servo_noise_pa"
.endc
.end
