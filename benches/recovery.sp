* Fault recovery bench, open load then stopped clocks at 1 MHz into 1 kohm
.include circuits/mysdra.spice
.param freq=1e6 vctl_full=0.3183 ctl_initial=1 step_time=1 ramp=5u ramped=0
.include benches/stimulus.spice
.include benches/operating.spice

* fault windows, 20 us each
.param load_open=20u load_close=40u clock_stop=80u clock_restart=100u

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
reset
save i(vload) v(xdut.xi_p) v(xdut.xi_n) v(xdut.xq_p) v(xdut.xq_n)
tran 5n 140u
wrdata recovery.txt i(vload) v(xdut.xi_p) v(xdut.xi_n) v(xdut.xq_p) v(xdut.xq_n)
.endc
.end
