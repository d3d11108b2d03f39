Multiplier feedthrough of y at x = 0
* In test mode dda_q holds the cosine multiplier's x at zero, so any output in phase
* with its y is a quadrature current at the load. The deck refers that output to an
* equivalent x offset and to the delay it adds against the sine path's x of 0.32 V.
* A positive offset advances the phase, so delay_shift_deg is minus its angle.

.param freq=1meg

* supplies and bias
vddm vddm 0 {vdd}
vsup vsup 0 {vdd}
iib vsup ib 10u

* x held at mid-rail, as the held DDA outputs are, plus vxd
vxc xc 0 {vdd/2}
vxd xd 0 dc 0
exp xp xc xd 0 0.5
exn xn xc xd 0 -0.5

* y, 0.5 V peak differential through 200 ohm
vyc yc 0 {vdd/2}
vysp ysp yc dc 0 sin(0 0.25 {freq})
vysn ysn yc dc 0 sin(0 -0.25 {freq})
ryp ysp yp 200
ryn ysn yn 200

* current amplifier inputs
vsinkp sinkp 0 {vdd-1.4}
vsinkn sinkn 0 {vdd-1.4}

xdut xp xn yp yn sinkp sinkn ib vddm 0 fvp fvp fvn fvn mult

.control
set num_threads=1
option method=gear
let xinphase = 0.32

* FVF source offset at x = y = 0
op
let source_zero = v(xdut.sp)-v(xdut.sn)
if length(source_zero) <> 1
  echo "ERROR: FVF sources not found"
  quit 1
end
set source_text = "$&source_zero"

* The input devices' body effect makes the followers' gain near 0.8, so the source
* offset is referred to x through the gain measured here.
alter vxd dc = 0.32
op
let source_zero = $source_text
let follower_gain = (v(xdut.sp)-v(xdut.sn)-source_zero)/0.32
if follower_gain < 0.5
  echo "ERROR: FVF follower gain too low"
  quit 1
end
let fvf_offset_mv = 1000*source_zero/follower_gain
set fvf_text = "$&fvf_offset_mv"
set follower_text = "$&follower_gain"
echo "mult_offset: FVF offset $&fvf_offset_mv mV referred to x, follower gain $&follower_gain"
alter vxd dc = 0

* fundamental at x = 0, three whole periods after 2 us
tran 1n 5u 2u
linearize
let idiff = i(vsinkn)-i(vsinkp)
let npts = length(idiff)
if npts < 2000
  echo "ERROR: x = 0 transient too short"
  quit 1
end
let weight = unitvec(npts)
let weight[0] = 0.5
let weight[npts-1] = 0.5
let span = npts-1
let phase = 2*pi*1e6*time
let zero_in = 2*mean(weight*idiff*sin(phase))*npts/span
let zero_quad = 2*mean(weight*idiff*cos(phase))*npts/span
set zero_in_text = "$&zero_in"
set zero_quad_text = "$&zero_quad"
echo "mult_offset: x = 0 done"

* same at x = 0.32 V for the gain
alter vxd dc = 0.32
tran 1n 5u 2u
linearize
let idiff = i(vsinkn)-i(vsinkp)
let npts = length(idiff)
if npts < 2000
  echo "ERROR: x = 0.32 V transient too short"
  quit 1
end
let weight = unitvec(npts)
let weight[0] = 0.5
let weight[npts-1] = 0.5
let span = npts-1
let phase = 2*pi*1e6*time
let full_in = 2*mean(weight*idiff*sin(phase))*npts/span
let full_quad = 2*mean(weight*idiff*cos(phase))*npts/span
echo "mult_offset: x = 0.32 V done"

* refer the x = 0 output to x
let zero_in = $zero_in_text
let zero_quad = $zero_quad_text
let gain = (full_in-zero_in)/(0.32*0.5)
if gain < 100e-6
  echo "ERROR: multiplier gain too low to refer the offset"
  quit 1
end
let gain_ua_per_v2 = gain*1e6
let offset_mv = 1000*zero_in/(gain*0.5)
let quadrature_mv = 1000*zero_quad/(gain*0.5)
let squarer_mv = offset_mv-$fvf_text
let delay_shift_deg = -180/pi*atan(offset_mv/1000/xinphase)
let quadrature_deg = 180/pi*atan(quadrature_mv/1000/xinphase)
let phase_032_deg = 180/pi*atan(full_quad/full_in)

echo "gain_ua_per_v2 = $&gain_ua_per_v2"
echo "offset_mv = $&offset_mv"
echo "quadrature_mv = $&quadrature_mv"
echo "fvf_offset_mv = $fvf_text"
echo "follower_gain = $follower_text"
echo "squarer_mv = $&squarer_mv"
echo "delay_shift_deg = $&delay_shift_deg"
echo "quadrature_deg = $&quadrature_deg"
echo "phase_032_deg = $&phase_032_deg"
.endc
.end
