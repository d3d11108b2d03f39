* Test-mode bench, the three readings at 1 MHz against the measured phase
.include circuits/mysdra.spice
.param freq=1e6 vctl_full=0.3183 ctl_initial=1 step_time=1 ramp=5u ramped=0
.include benches/stimulus.spice
.include benches/operating.spice

vsupply vdd 0 {vdd}
ibias 0 ibias 10u

* states 01, 10 and 11, each held until its readings agree
vtm0 tm0_source 0 pwl(0 {vdd} 80u {vdd} 80.01u 0 110u 0 110.01u {vdd})
vtm1 tm1_source 0 pwl(0 0 80u 0 80.01u {vdd})
rtm0 tm0_source tm0 1k
rtm1 tm1_source tm1 1k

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
save i(vload) v(sinp) v(sinn) v(atest)
tran 5n 140u
wrdata testmode.txt i(vload) v(sinp) v(sinn) v(atest)
.endc
.end
