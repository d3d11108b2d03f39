Current amplifier pair with output CMFB
.param iq=105u
.param ipk=50u
.param freq=1meg

* supplies
vamp vamp 0 {vdd}
vfb vfb 0 {vdd}
vbias vbias 0 {vdd}
vss vss 0 0

* bias and common mode
ibp vbias ibp 10u
ibn vbias ibn 10u
ibc vbias ibc 10u
vmid mid 0 {vdd/2}
rvcm mid vcm 100k
cvcm vcm vss 10p

* multiplier sinks in antiphase
* The capacitors stand in for the multiplier drains.
iinp iinp vss dc {iq} ac 1 sin({iq} {ipk} {freq})
iinn iinn vss dc {iq} ac 1 180 sin({iq} {-ipk} {freq})
cinp iinp vss 0.2p
cinn iinn vss 0.2p

* amplifiers and CMFB
xp iinp outp ctl ibp vamp vss iamp
xn iinn outn ctl ibn vamp vss iamp
xcmfb outp outn vcm ctl ibc vfb vss cmfb

* sense resistors and load
xsense outp ioutp ioutn outn vss rsense
rload ioutp load_mid 1k
lload load_mid ioutn 1p
izout outn outp dc 0 ac 0

* swing fixtures at vdd/2 plus and minus 0.66 V
* Each output is held where a 660 uA peak load current puts it, with the matching input current.
vfix vfix 0 {vdd}
ibhi vbias ibhi 10u
iblo vbias iblo 10u
vctlfix ctlfix 0 1.3
xhi iinhi outhi ctlfix ibhi vfix vss iamp
xlo iinlo outlo ctlfix iblo vfix vss iamp
iinhi iinhi vss {iq + 66u}
iinlo iinlo vss {iq - 66u}
vouthi outhi 0 {vdd/2 + 0.66}
voutlo outlo 0 {vdd/2 - 0.66}

.control
set num_threads=1
option reltol=1e-4

* quiescent point
op
let iamp_q_ma = -1000*i(vamp)
let cmfb_q_ma = -1000*i(vfb)
let iin_v = v(iinp)
let ctl_v = v(ctl)
let half = v(vamp)/2
set iin_v = "$&iin_v"
set ctl_v = "$&ctl_v"
set half = "$&half"
echo "iamp: quiescent pair $&iamp_q_ma mA, cmfb $&cmfb_q_ma mA, iin at $&iin_v V, ctl at $&ctl_v V"

* gain phase against the input difference
ac dec 20 10k 10meg
let iload = (v(ioutp) - v(load_mid))/1k
let lag = -180/pi*cph(iload/2)
meas ac lag_low find lag at=10e3
meas ac lag_1m find lag at=1e6
meas ac lag_2m find lag at=2e6
meas ac lag_5m find lag at=5e6
let phase_1m = lag_1m - lag_low
let phase_2m = lag_2m - lag_low
let phase_5m = lag_5m - lag_low
set phase_1m = "$&phase_1m"
set phase_2m = "$&phase_2m"
set phase_5m = "$&phase_5m"
echo "iamp: gain phase measured"

* 1 MHz drive
tran 0.5n 6u 0 0.5n
let cmv = (v(outp) + v(outn))/2 - v(mid)
meas tran cm_high_1m max cmv from=1u to=6u
meas tran cm_low_1m min cmv from=1u to=6u
meas tran iin_low min v(iinp) from=3u to=6u
meas tran amp_avg avg i(vamp) from=3u to=6u
meas tran fb_avg avg i(vfb) from=3u to=6u
let idd = -1000*(amp_avg + fb_avg)
let cmfb_supply = -1000*fb_avg
let extremes = vector(2)
let extremes[0] = abs(cm_high_1m)
let extremes[1] = abs(cm_low_1m)
let cm_1m = 1000*vecmax(extremes)
set idd = "$&idd"
set cmfb_supply = "$&cmfb_supply"
set cm_1m = "$&cm_1m"
set iin_low = "$&iin_low"

* harmonics over the last three periods
linearize v(ioutp) v(load_mid)
let iload = (v(ioutp) - v(load_mid))/1k
let window = time ge 3e-6
let harmonic = 1
let residue = 0
let fundamental = 0
while harmonic < 10
  let part_cos = 2*mean(iload*cos(2*pi*harmonic*1e6*time)*window)/mean(window)
  let part_sin = 2*mean(iload*sin(2*pi*harmonic*1e6*time)*window)/mean(window)
  let amplitude = sqrt(part_cos^2 + part_sin^2)
  if harmonic eq 1
    let fundamental = amplitude
  else
    let residue = residue + amplitude^2
  end
  let harmonic = harmonic + 1
end
let thd = 10*log10(residue/fundamental^2)
let gain = fundamental/(2*50e-6)
let iload_ua = 1e6*fundamental
set thd = "$&thd"
set gain = "$&gain"
echo "iamp: 1 MHz run done, load current $&iload_ua uA peak"

* 100 kHz drive
alterparam freq=100k
reset
tran 10n 25u 0 10n
let cmv = (v(outp) + v(outn))/2 - v(mid)
meas tran cm_high_100k max cmv from=5u to=25u
meas tran cm_low_100k min cmv from=5u to=25u
let extremes = vector(2)
let extremes[0] = abs(cm_high_100k)
let extremes[1] = abs(cm_low_100k)
let cm_100k = 1000*vecmax(extremes)
set cm_100k = "$&cm_100k"
echo "iamp: 100 kHz run done"

* 5 MHz drive
alterparam freq=5meg
reset
tran 0.2n 2u 0 0.2n
let cmv = (v(outp) + v(outn))/2 - v(mid)
meas tran cm_high_5m max cmv from=0.4u to=2u
meas tran cm_low_5m min cmv from=0.4u to=2u
let extremes = vector(2)
let extremes[0] = abs(cm_high_5m)
let extremes[1] = abs(cm_low_5m)
let cm_5m = 1000*vecmax(extremes)
set cm_5m = "$&cm_5m"
echo "iamp: 5 MHz run done"

* output resistance at the swing ends
alter vctlfix dc = $ctl_v
let hi_start = $half + 0.64
let hi_mid = $half + 0.66
let hi_stop = $half + 0.68
let lo_start = $half - 0.68
let lo_stop = $half - 0.64
set hi_start = "$&hi_start"
set hi_mid = "$&hi_mid"
set hi_stop = "$&hi_stop"
set lo_start = "$&lo_start"
set lo_stop = "$&lo_stop"
dc vouthi $hi_start $hi_stop 0.02
let rout_hi = 0.04/abs(i(vouthi)[2] - i(vouthi)[0])
set rout_hi = "$&rout_hi"
alter vouthi dc = $hi_mid
dc voutlo $lo_start $lo_stop 0.02
let rout_lo = 0.04/abs(i(voutlo)[2] - i(voutlo)[0])
let rout_hi = $rout_hi
let ends = vector(2)
let ends[0] = rout_hi
let ends[1] = rout_lo
let rout_swing = 1e-6*vecmin(ends)
set rout_swing = "$&rout_swing"
echo "iamp: swing ends checked, $&rout_hi ohm high, $&rout_lo ohm low"

* differential output impedance, load opened above DC
* The load keeps carrying the DC difference of the two sides, so mismatch does not rail the outputs.
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @izout[acmag] = 1
alter lload = 1e9
ac dec 20 1k 10meg
let zdiff = v(outp) - v(outn)
let zmag = mag(zdiff)
let yimag = imag(1/zdiff)
meas ac z_1k find zmag at=1e3
meas ac z_1m find zmag at=1e6
meas ac y_1m find yimag at=1e6
let zout = z_1m/1000
let zside = z_1k/2e6
let cout = 2e15*y_1m/(2*pi*1e6)
set zout = "$&zout"
set zside = "$&zside"
set cout = "$&cout"
echo "iamp: output impedance measured"

* report
let gain = $gain
let phase_1m_deg = $phase_1m
let phase_2m_deg = $phase_2m
let phase_5m_deg = $phase_5m
let thd_dbc = $thd
let zout_kohm = $zout
let zside_lf_mohm = $zside
let cout_side_ff = $cout
let runs = vector(3)
let runs[0] = $cm_1m
let runs[1] = $cm_100k
let runs[2] = $cm_5m
let cm_error_mv = vecmax(runs)
let idd_ma = $idd
let cmfb_ma = $cmfb_supply
let iin_v = $iin_v
let iin_low_v = $iin_low
let rout_swing_mohm = $rout_swing
print gain phase_1m_deg phase_2m_deg phase_5m_deg thd_dbc zout_kohm zside_lf_mohm cout_side_ff
print cm_error_mv idd_ma cmfb_ma iin_v iin_low_v rout_swing_mohm
.endc
.end
