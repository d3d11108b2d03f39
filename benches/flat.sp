* Flatness bench, 100 kHz, 1 MHz and 5 MHz into 1 kohm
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
save i(vload) v(sinp) v(sinn)

* 100 kHz
* 100 us, because the servo starts about 20 uA off, holding the cosine peak of the
* operating point, and its decay moves the 100 kHz amplitude by 0.1% until 70 us.
alterparam freq = 1e5
reset
tran 50n 100u
wrdata flat_100k.txt i(vload) v(sinp) v(sinn)

* 1 MHz
alterparam freq = 1e6
reset
tran 10n 70u
wrdata flat_1m.txt i(vload) v(sinp) v(sinn)

* 5 MHz
alterparam freq = 5e6
reset
tran 2n 70u
wrdata flat_5m.txt i(vload) v(sinp) v(sinn)
.endc
.end
