Multiplier block bench

* supplies and bias
vddm vddm 0 {vdd}
vsup vsup 0 {vdd}
iib vsup ib 10u

* x from the DDA, differential set by vxd
vxc xc 0 {vdd/2}
vxd xd 0 dc 0.16
exp xp xc xd 0 1
exn xn xc xd 0 -1

* y through 200 ohm, DC offsets in series with the sines
vyc yc 0 {vdd/2}
vyop yop yc dc 0
vyon yon yc dc 0
vysp ysp yop dc 0 sin(0 0.25 1meg) ac 0.5
vysn ysn yon dc 0 sin(0 -0.25 1meg) ac 0.5 180
ryp ysp yp 200
ryn ysn yn 200

* iamp inputs
vsinkp sinkp 0 {vdd-1.4}
vsinkn sinkn 0 {vdd-1.4}

xdut xp xn yp yn sinkp sinkn ib vddm 0 fvp fvp fvn fvn mult

* The FVF loop margins come from benches/stability.sp, whose probes load fvop
* through the feedback gate as the circuit does. A single voltage break here
* left fvop unloaded and read the margin about 24 degrees high.

.control
set num_threads=1
let failed = 0

echo "mult: quiescent at x = y = 0"
alter vxd dc = 0
op
let iqp = -i(vsinkp)*1e6
let iqn = -i(vsinkn)*1e6
let iq_ua = (iqp+iqn)/2
echo "mult: port sinks $&iqp and $&iqn uA"
set iq_text = "$&iq_ua"

echo "mult: DC sweep of x at y = +0.5 and -0.5 V"
alter vyop dc = 0.25
alter vyon dc = -0.25
dc vxd -0.25 0.25 0.005
let ipos = i(vsinkn)-i(vsinkp)
alter vyop dc = -0.25
alter vyon dc = 0.25
dc vxd -0.25 0.25 0.005
let ineg = i(vsinkn)-i(vsinkp)
if length(ineg) <> 101
  echo "ERROR: DC sweep of x did not finish"
  quit 1
end

* G at x of -0.5, -0.32, -0.15, 0.15, 0.32 and 0.5 V
let ispan = dc1.ipos-ineg
let xsweep = 2*v(xd)
let gref = ispan[82]/(2*0.5*xsweep[82])*1e6
let gmin = gref
let gmax = gref
foreach k 0 18 35 65 82 100
  let gk = ispan[$k]/(2*0.5*xsweep[$k])*1e6
  if gk < gmin
    let gmin = gk
  end
  if gk > gmax
    let gmax = gk
  end
end
let lin_err_pct = 100*(gmax-gmin)/gref
echo "mult: G from $&gmin to $&gmax uA/V2 over x of 0.15 to 0.5 V, both signs"
set lin_text = "$&lin_err_pct"
alter vyop dc = 0
alter vyon dc = 0
alter vxd dc = 0.16

echo "mult: 1 MHz transient at x = 0.32 V, y = 0.5 V peak"
tran 1n 6u 2u
linearize
let idiff = i(vsinkn)-i(vsinkp)
let npts = length(idiff)
let weight = unitvec(npts)
let weight[0] = 0.5
let weight[npts-1] = 0.5
let span = npts-1
let omega = 2*pi*1e6
let phase = omega*time
let re1 = 2*mean(weight*idiff*sin(phase))*npts/span
let im1 = 2*mean(weight*idiff*cos(phase))*npts/span
let fund = sqrt(re1^2+im1^2)
let harm = 0
foreach k 2 3 4 5 6 7 8 9
  let rek = 2*mean(weight*idiff*sin($k*phase))*npts/span
  let imk = 2*mean(weight*idiff*cos($k*phase))*npts/span
  let harm = harm+rek^2+imk^2
end
let iout_ua = fund*1e6
let thd_dbc = 10*log10(harm/fund^2)
let gm_ua_per_v2 = iout_ua/(0.32*0.5)
let idd_ua = -mean(weight*i(vddm))*npts/span*1e6
set gm_text = "$&gm_ua_per_v2"
set iout_text = "$&iout_ua"
set thd_text = "$&thd_dbc"
set idd_text = "$&idd_ua"

echo "mult: phase of the output against y"
ac lin 5 1meg 5meg
let iac = i(vsinkn)-i(vsinkp)
let phdeg = 180/pi*cph(iac)
let phase_1m_deg = phdeg[0]
let phase_2m_deg = phdeg[1]
let phase_5m_deg = phdeg[4]
set phase1_text = "$&phase_1m_deg"
set phase2_text = "$&phase_2m_deg"
set phase5_text = "$&phase_5m_deg"

if failed > 0
  echo "ERROR: a measurement failed"
  quit 1
end
echo "gm_ua_per_v2 = $gm_text"
echo "iout_ua = $iout_text"
echo "thd_dbc = $thd_text"
echo "phase_1m_deg = $phase1_text"
echo "phase_2m_deg = $phase2_text"
echo "phase_5m_deg = $phase5_text"
echo "iq_ua = $iq_text"
echo "idd_ua = $idd_text"
echo "lin_err_pct = $lin_text"
.endc
.end
