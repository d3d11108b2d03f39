* Drive bench, enable at the full control and a control step at 1 MHz into 1 kohm
.include circuits/mysdra.spice
.param freq=1e6 vctl_full=0.3183 ctl_initial=0.8 step_time=120u ramp=5u ramped=1
.include benches/stimulus.spice

* supply and bias ramp together from 0 V
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
bbias 0 ibias i=10u*min(time/{ramp},1)

* normal mode
rtm0 tm0 0 1k
rtm1 tm1 0 1k

* KLU took 11% less CPU than the default solver in the phase bench at tt.
.options klu

.control
* twelve digits, so that wrdata keeps time points picoseconds apart in order
set numdgt=12
op
let sense = (v(replica_p) + v(replica_n)) / 2 / 500e-6
let control = 4 * sense * 500e-6 / pi
echo "rsense_ohm = $&sense"
echo "vctl_v = $&control"
alterparam vctl_full = $&control
reset
save i(vload) i(vsupply) v(xdut.xi_p) v(xdut.xi_n) v(xdut.xq_p) v(xdut.xq_n) v(xdut.outp) v(xdut.outn) v(xdut.vcm) v(vdd) v(sinp) v(sinn)
tran 5n 200u
wrdata drive.txt i(vload) i(vsupply) v(xdut.xi_p) v(xdut.xi_n) v(xdut.xq_p) v(xdut.xq_n) v(xdut.outp) v(xdut.outn) v(xdut.vcm) v(vdd) v(sinp) v(sinn)
.endc
.end
