Held quadrature DDA output
* In test mode dda_q shorts its outputs through the hold switches. The deck reads the
* x that remains, in the driver's sense (x_q is outn minus outp of dda_q), first with
* every input at vcm and then with 8 mV on pairs a and b, about the quadrature level
* of a 3 degree lag. delay_shift_deg is the delay that x_q adds against x_i of 0.32 V.

* supplies and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vdd ib 10u
vvcm vcm 0 {vdd/2}

* pairs a and b from the quadrature filters, pair c at vcm as in the driver
vap ap vcm dc 0
van an vcm dc 0
vbp bp vcm dc 0
vbn bn vcm dc 0

* hold asserted
vhold hold 0 {vdd}
vholdb holdb 0 0

* multiplier x inputs
cxp outp 0 0.1p
cxn outn 0 0.1p

xdut ap an bp bn vcm vcm outp outn vcm hold holdb cms cms ib ib cms vdd vss dda

.control
set num_threads=1
let xinphase = 0.32

* offset alone
op
let held_uv = 1e6*(v(outn)-v(outp))
let held_cm_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
if length(held_uv) <> 1
  echo "ERROR: held outputs not found"
  quit 1
end
set held_text = "$&held_uv"
set cm_text = "$&held_cm_mv"
echo "dda_hold: inputs at vcm done"

* 8 mV on pairs a and b
alter vap dc = 0.004
alter van dc = -0.004
alter vbp dc = 0.004
alter vbn dc = -0.004
op
let signal_uv = 1e6*(v(outn)-v(outp))
if length(signal_uv) <> 1
  echo "ERROR: held outputs not found"
  quit 1
end
echo "dda_hold: 8 mV inputs done"

let held_uv = $held_text
let delay_shift_deg = -180/pi*atan(signal_uv*1e-6/xinphase)
echo "held_uv = $&held_uv"
echo "held_signal_uv = $&signal_uv"
echo "held_cm_mv = $cm_text"
echo "delay_shift_deg = $&delay_shift_deg"
.endc
.end
