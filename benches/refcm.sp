* Reference common-mode bench, 1 MHz into 1 kohm
* From the design operating point the references' common mode stays at mid-rail for
* 20 us while the loops settle, then steps through -100, -50, +50 and +100 mV from
* mid-rail, 20 us a level with 4 us edges.
.include circuits/mysdra.spice
.param freq=1e6 vctl_full=0.3183 ctl_initial=1 step_time=1 ramp=5u ramped=0
.include benches/stimulus.spice
.include benches/operating.spice

vsupply vdd 0 {vdd}
ibias 0 ibias 10u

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
echo "vctl_v = $&control"
alterparam vctl_full = $&control
let mobility = ((@rload[temp] + 273.15) / 300.15)^(-1.5)
alterparam mobility = $&mobility

* common-mode staircase
alterparam reference_cm_1 = -0.1
alterparam reference_cm_2 = -0.05
alterparam reference_cm_3 = 0.05
alterparam reference_cm_4 = 0.1
alterparam reference_cm_start = 20u
alterparam reference_cm_dwell = 20u
alterparam reference_cm_edge = 4u
reset
save i(vload) i(vsupply) v(xdut.outp) v(xdut.outn) v(vdd) v(sinp) v(sinn) v(cosp) v(cosn) v(xdut.xi_p) v(xdut.xi_n) v(xdut.xq_p) v(xdut.xq_n)
tran 5n 100u
wrdata refcm.txt i(vload) i(vsupply) v(xdut.outp) v(xdut.outn) v(vdd) v(sinp) v(sinn) v(cosp) v(cosn) v(xdut.xi_p) v(xdut.xi_n) v(xdut.xq_p) v(xdut.xq_n)
.endc
.end
