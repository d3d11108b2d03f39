Current amplifier pair delay at 1 MHz
* The lag of the differential load current behind the difference of the two input
* sinks, with both amplifiers, the CMFB and the sense resistors, from a small-signal
* run and from a 1 MHz transient at 50 uA peak a port. Mismatch of the two sides
* moves this lag one for one into the uncompensated delay.
.param iq=105u
.param ipk=50u
.param freq=1meg

* supplies
vamp vamp 0 {vdd}
vbias vbias 0 {vdd}
vss vss 0 0

* bias and common mode
ibp vbias ibp 10u
ibn vbias ibn 10u
ibc vbias ibc 10u
vmid mid 0 {vdd/2}
rvcm mid vcm 100k
cvcm vcm vss 10p

* multiplier sinks in antiphase, 0.2 pF for the multiplier drains
iinp iinp vss dc {iq} ac 1 sin({iq} {ipk} {freq})
iinn iinn vss dc {iq} ac 1 180 sin({iq} {-ipk} {freq})
cinp iinp vss 0.2p
cinn iinn vss 0.2p

* amplifiers and CMFB
xp iinp outp ctl ibp vamp vss iamp
xn iinn outn ctl ibn vamp vss iamp
xcmfb outp outn vcm ctl ibc vamp vss cmfb

* sense resistors and floating load
xsense outp ioutp ioutn outn vss rsense
rload ioutp load 1k
vload load ioutn 0

.control
set num_threads=1

* DC load current from the two sides' mismatch
op
let dc_load_ua = 1e6*i(vload)
if length(dc_load_ua) <> 1
  echo "ERROR: load current not found"
  quit 1
end
set dc_text = "$&dc_load_ua"
echo "iamp_delay: operating point done"

* small-signal lag against the input difference
ac lin 1 1meg 1meg
let ac_lag = -180/pi*cph(i(vload)/2)
if length(ac_lag) <> 1
  echo "ERROR: small-signal lag not found"
  quit 1
end
let ac_value = ac_lag
set ac_text = "$&ac_value"
echo "iamp_delay: small-signal done"

* 1 MHz transient, two windows of three periods
tran 0.5n 8u 1.9u 0.5n
linearize i(vload)
let iload = i(vload)
let phase = 2*pi*1e6*time
let first = (time ge 2e-6) & (time lt 5e-6)
let second = (time ge 5e-6) & (time lt 8e-6)
if mean(second) < 0.3
  echo "ERROR: transient too short"
  quit 1
end
let in_first = 2*mean(iload*sin(phase)*first)/mean(first)
let quad_first = 2*mean(iload*cos(phase)*first)/mean(first)
let in_second = 2*mean(iload*sin(phase)*second)/mean(second)
let quad_second = 2*mean(iload*cos(phase)*second)/mean(second)
let lag_first = -180/pi*atan(quad_first/in_first)
let lag_second = -180/pi*atan(quad_second/in_second)
if abs(lag_first-lag_second) > 0.03
  echo "ERROR: lag moved from $&lag_first to $&lag_second deg between windows"
  quit 1
end
let load_ua = 1e6*sqrt(in_second^2+quad_second^2)
echo "iamp_delay: transient done"

echo "delay_deg = $&lag_second"
echo "delay_ac_deg = $ac_text"
echo "load_ua = $&load_ua"
echo "dc_load_ua = $dc_text"
.endc
.end
