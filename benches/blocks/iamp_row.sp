Current amplifier output impedance, one side
.param iq=105u

* supplies and bias
vamp vamp 0 {vdd}
vss vss 0 0
ibias vamp ib 10u

* quiescent input from the multiplier sinks
* The capacitor stands in for the multiplier drains.
iin iin vss dc {iq}
cin iin vss 0.2p

xdut iin out ctl ib vamp vss iamp

* output held at vdd/2, AC probe
vout out 0 dc {vdd/2} ac 1

* bench loop for ctl, zero DC current in vout
* The 1 F filter keeps the loop out of every AC point, as the common-mode loop is for a differential drive.
vbase vbase 0 1.3
hctl ctl_raw vbase vout 1e5
rctl ctl_raw ctl 1meg
cctl ctl 0 1

.control
set num_threads=1
option reltol=1e-4

* operating point
op
let iout_dc = i(vout)
let ctl_dc = v(ctl)
let iin_dc = v(iin)
let supply = v(vamp)
echo "iamp_row: ctl at $&ctl_dc V, iin at $&iin_dc V, residual $&iout_dc A"
if abs(iout_dc) > 1e-6
  echo "iamp_row: ctl loop did not balance the output"
  quit 1
end
if ctl_dc < 0.1
  echo "iamp_row: ctl below range"
  quit 1
end
if ctl_dc > supply
  echo "iamp_row: ctl above range"
  quit 1
end

* output admittance at 1 kHz and 1 MHz
ac lin 1 1k 1k
let y_low = -i(vout)
let rout = 1/real(y_low)
set rout = "$&rout"
ac lin 1 1meg 1meg
let y_1m = -i(vout)
let z_1m = 1/mag(y_1m)
let c_1m = imag(y_1m)/(2*pi*1e6)

* report
let zout_kohm = z_1m/1000
let rout_mohm = $rout/1e6
let cout_ff = c_1m*1e15
print zout_kohm rout_mohm cout_ff
.endc
.end
