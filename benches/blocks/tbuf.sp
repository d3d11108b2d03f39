* Test buffer bench, follower error and loop margin into the meter
vsupply vdd 0 {vdd}
ibias 0 ib 10u

* follower with the meter load
vin in 0 {vdd/2}
xfollow in out out ib vdd 0 tbuf
rmeter out 0 10meg
cmeter out 0 100p

* open loop: inm held at the follower's own output by a large inductor
ibias2 0 ib2 10u
vin2 in2 0 {vdd/2}
xopen in2 inm2 out2 ib2 vdd 0 tbuf
lbreak out2 inm2 1e6
cinject inm2 inject 1
vinject inject 0 dc 0 ac 1
rmeter2 out2 0 10meg
cmeter2 out2 0 100p

.control
op
let error_mv = (v(out) - v(in)) * 1e3
echo "follower_error_mv = $&error_mv"
ac dec 40 10 100meg
let loop = -v(out2) / v(inm2)
let gain_db = db(loop)
meas ac unity_hz when gain_db=0
meas ac phase_at_unity find vp(loop) at=unity_hz
let margin = 180 + phase_at_unity * 180 / pi
echo "tbuf_margin_deg = $&margin"
meas ac dc_gain_db find gain_db at=10
.endc
.end
