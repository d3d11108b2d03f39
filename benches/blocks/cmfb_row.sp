Output common-mode loop margin of the drawn cmfb
* The loop of benches/blocks/cmfb.sp, opened at ctl, without the ripple copy.
.include circuits/iamp.spice
.include circuits/rsense.spice
.param iq=105u

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rvcm mid vcm 100k
cvcm vcm vss 10p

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

.control
set num_threads=1

* operating point
op
let cm_dc = 1000*abs((v(outp) + v(outn))/2 - v(mid))
let ctl_v = v(ctl_i)
set cm_dc = "$&cm_dc"
echo "cmfb_row: operating point done, ctl at $&ctl_v V, CM offset $&cm_dc mV"

* loop gain
* A failed meas keeps its old value, so each starts from an impossible one.
ac dec 40 1k 2g
let loop = -v(ctl_c)/v(ctl_i)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf = -1
let phase_at_ugf = 1e9
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
if ugf le 0
  echo "cmfb_row: no unity-gain crossing"
  quit 1
end
if phase_at_ugf gt 1e8
  echo "cmfb_row: no phase at the crossing"
  quit 1
end
let ugf_mhz = ugf/1e6
let margin = 180 + phase_at_ugf
set ugf_mhz = "$&ugf_mhz"
set margin = "$&margin"
echo "cmfb_row: loop gain measured"

* report
let cm_dc_mv = $cm_dc
let cmfb_margin_deg = $margin
let cmfb_ugf_mhz = $ugf_mhz
print cm_dc_mv cmfb_margin_deg cmfb_ugf_mhz
.endc
.end
