Output common-mode loop gain and ripple
.include circuits/iamp.spice
.include circuits/rsense.spice
.param iq=105u

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rvcm mid vcm 100k
cvcm vcm vss 10p
rvcm2 mid vcm2 100k
cvcm2 vcm2 vss 10p

* loop opened at ctl
* The inductor closes the loop at DC only. The capacitor injects the test signal on the iamp side.
* Two replica iamps load the cmfb side so that it sees the sink gates it drives.
ibc vdd ibc 10u
xcmfb outp outn vcm ctl_c ibc vdd vss cmfb
lbreak ctl_c ctl_i 1e9
cinject inject ctl_i 1
vinject inject 0 dc 0 ac 1
ibp vdd ibp 10u
ibn vdd ibn 10u
xp iinp outp ctl_i ibp vdd vss iamp
xn iinn outn ctl_i ibn vdd vss iamp
iinp iinp vss {iq}
iinn iinn vss {iq}
cinp iinp vss 0.2p
cinn iinn vss 0.2p
xsense outp ioutp ioutn outn vss rsense
rload ioutp ioutn 1k
ibrp vdd ibrp 10u
ibrn vdd ibrn 10u
xrp iinrp outrp ctl_c ibrp vdd vss iamp
xrn iinrn outrn ctl_c ibrn vdd vss iamp
iinrp iinrp vss {iq}
iinrn iinrn vss {iq}
vrp outrp 0 {vdd/2}
vrn outrn 0 {vdd/2}

* closed loop copy for the CM ripple
ibc2 vdd ibc2 10u
xcmfb2 outp2 outn2 vcm2 ctl2 ibc2 vdd vss cmfb
ibp2 vdd ibp2 10u
ibn2 vdd ibn2 10u
xp2 iinp2 outp2 ctl2 ibp2 vdd vss iamp
xn2 iinn2 outn2 ctl2 ibn2 vdd vss iamp
iinp2 iinp2 vss {iq}
iinn2 iinn2 vss {iq}
cinp2 iinp2 vss 0.2p
cinn2 iinn2 vss 0.2p
xsense2 outp2 ioutp2 ioutn2 outn2 vss rsense
rload2 ioutp2 ioutn2 1k
icmp vss outp2 dc 0 ac 1
icmn vss outn2 dc 0 ac 1

.control
set num_threads=1

* operating point
op
let cm_dc = 1000*((v(outp) + v(outn))/2 - v(mid))
let ctl_v = v(ctl_i)
set cm_dc = "$&cm_dc"
echo "cmfb: operating point done, ctl at $&ctl_v V, CM offset $&cm_dc mV"

* loop gain
* A failed meas keeps its old value, so each starts from an impossible one.
ac dec 40 1k 2g
let loop = -v(ctl_c)/v(ctl_i)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf = -1
let phase_at_ugf = 1e9
let gain_1m = 1e9
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
meas ac gain_1m find loop_db at=1e6
if ugf le 0
  echo "cmfb: no unity-gain crossing"
  quit 1
end
if phase_at_ugf gt 1e8
  echo "cmfb: no phase at the crossing"
  quit 1
end
if gain_1m gt 1e8
  echo "cmfb: no loop gain at 1 MHz"
  quit 1
end
let ugf_mhz = ugf/1e6
let margin = 180 + phase_at_ugf
set ugf_mhz = "$&ugf_mhz"
set margin = "$&margin"
set gain_1m = "$&gain_1m"
echo "cmfb: loop gain measured"

* CM ripple for 20 uA at 2f
* Each output takes 1 A, so v(cm) in volts is the CM impedance in ohms.
let zcm = mag((v(outp2) + v(outn2))/2)
let zcm_10m = -1
let zcm_max = -1
meas ac zcm_10m find zcm at=10e6
meas ac zcm_max max zcm from=200e3 to=10e6
if zcm_10m lt 0
  echo "cmfb: no CM impedance at 10 MHz"
  quit 1
end
if zcm_max lt 0
  echo "cmfb: no CM impedance peak"
  quit 1
end
let peaks = vector(2)
let peaks[0] = zcm_max
let peaks[1] = zcm_10m
let ripple = 1000*20e-6*vecmax(peaks)
let zcm_10m_kohm = zcm_10m/1000
set ripple = "$&ripple"
set zcm_10m_kohm = "$&zcm_10m_kohm"
echo "cmfb: CM impedance measured"

* report
let cm_dc_mv = $cm_dc
let cmfb_margin_deg = $margin
let cmfb_ugf_mhz = $ugf_mhz
let loop_1m_db = $gain_1m
let zcm_10m_kohm = $zcm_10m_kohm
let cm_2f_mv = $ripple
print cm_dc_mv cmfb_margin_deg cmfb_ugf_mhz loop_1m_db zcm_10m_kohm cm_2f_mv
.endc
.end
