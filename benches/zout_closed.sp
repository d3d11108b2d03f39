* Closed-loop output impedance bench, 500 uA into 1 kohm and 100 ohm at 1 MHz and 4 MHz
* Four runs from the design operating point, both envelope loops and the servo closed.
* mysdra.zclosed reads the load current of each pair and gives the Norton impedance.
.include circuits/mysdra.spice
.param freq=1e6 vctl_full=0.3183 ctl_initial=1 step_time=1 ramp=5u ramped=0
.include benches/stimulus.spice
.include benches/operating.spice

vsupply vdd 0 {vdd}
ibias 0 ibias 10u

* normal mode
rtm0 tm0 0 1k
rtm1 tm1 0 1k

.control
* twelve digits, so that wrdata keeps time points picoseconds apart in order
set numdgt=12

* control for 500 uA from the replica
op
let sense = (v(replica_p) + v(replica_n)) / 2 / 500e-6
let control = 4 * sense * 500e-6 / pi
echo "vctl_v = $&control"
if abs(control) < 1
else
  echo "error: no replica sense resistance"
  quit 1
end
alterparam vctl_full = $&control
let mobility = ((@rload[temp] + 273.15) / 300.15)^(-1.5)
alterparam mobility = $&mobility
save i(vload) v(sinp) v(sinn)

* The two loads' currents differ by about 0.08%, so each run lasts 100 us. Into
* 100 ohm the servo's DC tail decays with about 20 us and still moves the amplitude
* by a few nA between the last two 10 us windows. The step is 1/200 of a period. At
* tt the difference moved by 0.1% from a 5 ns to a 2.5 ns step at 1 MHz, and stayed
* within 1% over steps of 2, 1.25 and 1 ns at 4 MHz. The clock edges set most time
* points, so a finer step costs little.
foreach label 1 4
  foreach load 1000 100
    destroy all
    let frequency = $label * 1e6
    let step = 1 / (200 * frequency)
    alterparam freq = $&frequency
    reset
    alter rload = $load
    echo "== $label MHz into $load ohm"
    tran $&step 100u

    * a failed run leaves no time vector and no current
    let reached = 0
    let reached = time[length(time) - 1]
    let peak = 0
    let peak = vecmax(abs(i(vload)))
    if reached < 99.999e-6 or peak < 100e-6 or peak > 1e-3
      echo "error: the run at $label MHz into $load ohm ended at $&reached s with a peak of $&peak A"
      quit 1
    end
    wrdata zout_{$label}m_{$load}.txt i(vload) v(sinp) v(sinn)
  end
end
.endc
.end
