* Guard bench, current-limit threshold and start-up hold release
.include circuits/iamp.spice
.include circuits/guard.spice
* The DC sweep reads the limit with the current amplifiers' inputs carrying their
* 105 uA quiescent and a signal split between them, as the multipliers deliver it.
* The transient ramps the supply and the bias together in 5 us, as the drive bench does.
vsupply vdd 0 dc {vdd} pwl(0 0 5u {vdd})
ibias 0 ib dc 10u pwl(0 0 5u 10u)

* current amplifier inputs with their outputs parked at mid-rail and the sinks off
ibias_p vdd ib_p 10u
ibias_n vdd ib_n 10u
vout out 0 {vdd/2}
vctl ctl 0 0
xiamp_p iin_p out ctl ib_p vdd 0 iamp
xiamp_n iin_n out ctl ib_n vdd 0 iamp
isink_p iin_p 0 105u
isink_n iin_n 0 105u
isignal iin_p iin_n dc 0
cmult_p iin_p 0 0.2p
cmult_n iin_n 0 0.2p

* x pairs near their running levels through 1 Mohm, as a DDA output drives them
vx_p xsource_p 0 {vdd/2+0.16}
vx_n xsource_n 0 {vdd/2-0.16}
rx_ip xsource_p xi_p 1meg
rx_in xsource_n xi_n 1meg
rx_qp xsource_p xq_p 1meg
rx_qn xsource_n xq_n 1meg

xguard iin_p iin_n xi_p xi_n xq_p xq_n hold_i holdb_i ib vdd 0 guard

.control
set num_threads=1
let failed = 0

* limit on each side, as signal current per amplifier input at the comparator's trip
dc isignal -80u 80u 0.25u
let trip = v(vdd)/2
let limit_p = -1
let limit_n = 1
meas dc limit_p when v(xguard.trip_p)=trip cross=1
meas dc limit_n when v(xguard.trip_n)=trip cross=1
if limit_p < 0 | limit_n > 0
  echo "ERROR: a comparator never trips within 80 uA"
  quit 1
end
let limit_p_ua = limit_p * 1e6
let limit_n_ua = -limit_n * 1e6
* 50 uA a side carries 500 uA peak into the load
let limit_ratio = limit_p_ua / 50
if limit_n_ua / 50 > limit_ratio
  let limit_ratio = limit_n_ua / 50
end
let limit_low = limit_p_ua / 50
if limit_n_ua / 50 < limit_low
  let limit_low = limit_n_ua / 50
end
echo "limit_p_ua = $&limit_p_ua"
echo "limit_n_ua = $&limit_n_ua"
echo "limit_ratio = $&limit_ratio"
echo "limit_low_ratio = $&limit_low"

* hold release from the supply ramp
tran 20n 40u
let release = -1
meas tran release when v(hold_i)=2 fall=1
if release < 0
  echo "ERROR: the start-up hold never releases"
  quit 1
end
let release_us = release * 1e6
echo "release_us = $&release_us"
.endc
.end
