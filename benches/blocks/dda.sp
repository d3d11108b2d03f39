DDA integrator block bench
* Pairs a and b are driven through 1 kohm from sources around vcm. Pair c is fed back
* from the outputs through a 1e12 s low-pass, so the operating point is a servo that
* holds the output at the input-referred offset, while .ac and the short transients
* see the open loop. cms joins cmc through 1 ohm, swapped for 1 kH in the CMFB .ac.

.param vcmi={vdd/2}

* supplies and bias, ramped together from 0 V in 5 us
vvdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vvss vss 0 0
ibias vdd ib dc 10u pwl(0 0 5u 10u)
vvcm vcm 0 dc {vcmi} pwl(0 0 5u {vcmi})

* pair a and pair b, differential sources around vcm
vap apx vcm dc 0 ac 0.5
van anx vcm dc 0 ac 0.5 180
rap apx ap 1k
ran anx an 1k
vbp bpx vcm dc 0
vbn bnx vcm dc 0
rbp bpx bp 1k
rbn bnx bn 1k

* pair c, the servo plus an added step vcx
bvod vod 0 v=v(outp)-v(outn)
rfb vod fb 1e12
cfb fb 0 1
vcx cx 0 dc 0
bcp cpx 0 v=v(vcm)+0.5*(v(fb)+v(cx))
bcn cnx 0 v=v(vcm)-0.5*(v(fb)+v(cx))
rcp cpx cp 1k
rcn cnx cn 1k

* hold, low unless a transient sets it
vhold hold 0 dc 0
vholdb holdb 0 dc {vdd} pwl(0 0 5u {vdd})

* CMFB loop break, closed for the operating point
rjoin cms cmc 1
ljoin cms cmc 1k
vinj inj 0 dc 0 ac 0
cinj inj injc 1
rinj injc cmc 1e15

* mult x inputs
cxp outp 0 0.1p
cxn outn 0 0.1p

xdut ap an bp bn cp cn outp outn vcm hold holdb cms cmc ib ib cmc vdd vss dda

.control
set num_threads=1
let nfail = 0

* offset: the servo sets vod to the input-referred offset
op
let offset_mv = 1000*(v(outp)-v(outn))
let cm_op_mv = 1000*(0.5*(v(outp)+v(outn))-v(vcm))
print offset_mv cm_op_mv
echo "dda: offset done"

* open-loop differential gain to pair a
ac dec 10 1m 10meg
let gain = v(vod)
let gaindb = db(gain)
let dc_gain_db = gaindb[0]
let unity_hz = -1
meas ac unity_hz when gaindb=0
if unity_hz < 0
  echo "dda: unity crossing not found"
  let nfail = nfail + 1
end
let unity_khz = unity_hz/1000
print dc_gain_db unity_khz
echo "dda: gain done"

* CMFB loop gain, broken between cms and cmc
alter vap acmag=0
alter van acmag=0
alter vinj acmag=1
alter rjoin 1e15
alter rinj 1e-3
ac dec 20 100 100meg
let loopg = -v(cms)/v(cmc)
let loopdb = db(loopg)
let loopph = 180/pi*cph(loopg)
let cmfb_ugf_hz = -1
meas ac cmfb_ugf_hz when loopdb=0
if cmfb_ugf_hz < 0
  echo "dda: CMFB crossing not found"
  let nfail = nfail + 1
end
let phx = -1000
meas ac phx find loopph at=cmfb_ugf_hz
let cmfb_margin_deg = 180+phx
let cmfb_ugf_khz = cmfb_ugf_hz/1000
let cmfb_lf_db = loopdb[0]
print cmfb_ugf_khz cmfb_margin_deg cmfb_lf_db
alter rjoin 1
alter rinj 1e15
echo "dda: CMFB loop done"

* enable from 0 V, inputs at vcm
tran 20n 20u uic
let cmerr = abs(0.5*(v(outp)+v(outn))-v(vcm))
let tset = -1
meas tran tset when cmerr=0.01 fall=last
let cmend = cmerr[length(cmerr)-1]
if tset < 0
  echo "dda: CM never settled"
  let nfail = nfail + 1
end
if cmend > 0.01
  echo "dda: CM not at vcm at the end"
  let nfail = nfail + 1
end
let cm_settle_us = (tset-5u)*1e6
let idd = 0
meas tran idd avg i(vvdd) from=18u to=20u
let idd_ua = -idd*1e6
print cm_settle_us idd_ua
echo "dda: enable done"

if nfail > 0
  echo "dda: $&nfail measurements failed"
  quit 1
end

.endc
.end
