Multiplier x range bench

* supplies and bias
vddm vddm 0 {vdd}
vsup vsup 0 {vdd}
iib vsup ib 10u

* x from the DDA, differential set by vxd
vxc xc 0 {vdd/2}
vxd xd 0 dc 0.075
exp xp xc xd 0 1
exn xn xc xd 0 -1

* y of 0.5 V peak through 200 ohm
vyc yc 0 {vdd/2}
vysp ysp yc dc 0 sin(0 0.25 1meg)
vysn ysn yc dc 0 sin(0 -0.25 1meg)
ryp ysp yp 200
ryn ysn yn 200

* iamp inputs
vsinkp sinkp 0 {vdd-1.4}
vsinkn sinkn 0 {vdd-1.4}

xdut xp xn yp yn sinkp sinkn ib vddm 0 fvp fvp fvn fvn mult

.control
set num_threads=1
save i(vsinkp) i(vsinkn)
echo "mult_row: 1 MHz transient at x = 0.15 V"
alter vxd dc = 0.075
tran 1n 6u 2u
linearize
let idiff = i(vsinkn)-i(vsinkp)
let npts = length(idiff)
if npts < 1000
  echo "ERROR: transient at x = 0.15 V did not finish"
  quit 1
end
let weight = unitvec(npts)
let weight[0] = 0.5
let weight[npts-1] = 0.5
let span = npts-1
let phase = 2*pi*1e6*time
let re1 = 2*mean(weight*idiff*sin(phase))*npts/span
let im1 = 2*mean(weight*idiff*cos(phase))*npts/span
let ilow = sqrt(re1^2+im1^2)*1e6
set low_text = "$&ilow"
set sign_text = "$&re1"

echo "mult_row: 1 MHz transient at x = 0.5 V"
alter vxd dc = 0.25
tran 1n 6u 2u
linearize
let idiff = i(vsinkn)-i(vsinkp)
let npts = length(idiff)
if npts < 1000
  echo "ERROR: transient at x = 0.5 V did not finish"
  quit 1
end
let weight = unitvec(npts)
let weight[0] = 0.5
let weight[npts-1] = 0.5
let span = npts-1
let phase = 2*pi*1e6*time
let re1 = 2*mean(weight*idiff*sin(phase))*npts/span
let im1 = 2*mean(weight*idiff*cos(phase))*npts/span
let ihigh = sqrt(re1^2+im1^2)*1e6
let signhigh = re1
let harm = 0
foreach k 2 3 4 5
  let rek = 2*mean(weight*idiff*sin($k*phase))*npts/span
  let imk = 2*mean(weight*idiff*cos($k*phase))*npts/span
  let harm = harm+rek^2+imk^2
end
let thd_high = 10*log10(harm/(re1^2+im1^2))
set high_text = "$&ihigh"
set thd_text = "$&thd_high"

* A sign flip of the output is a wiring fault, not a figure.
let ilow = $low_text
let signlow = $sign_text
if signlow <= 0
  echo "ERROR: output at x = 0.15 V is not in phase with y"
  quit 1
end
if signhigh <= 0
  echo "ERROR: output at x = 0.5 V is not in phase with y"
  quit 1
end
if ihigh <= ilow
  echo "ERROR: output does not grow with x"
  quit 1
end

* x for 100 uA peak differential, between the two runs
let x_full = 0.15+(100-ilow)*(0.5-0.15)/(ihigh-ilow)
echo "iout_low_ua = $low_text"
echo "iout_high_ua = $high_text"
echo "thd_high_dbc = $thd_text"
echo "x_full_v = $&x_full"
.endc
.end
