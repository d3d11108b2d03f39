* Small-signal bench, output impedance and noise at 1 MHz with the drive held
.include circuits/mysdra.spice
.param freq=1e6 vctl_full=0.3183 ctl_initial=1 step_time=1 ramp=5u ramped=0
.param held=0 share=1
.param period={1/freq} gap=2n edge=1n
.include benches/operating.spice

vsupply vdd 0 {vdd}
ibias 0 ibias 10u

* References, running for the transient and held at share of their peak for the
* operating point, where the cosine is at its zero crossing.
bsinp sinp_source 0 v=v(vdd)/2+0.25*((1-{held})*sin(2*pi*{freq}*time)+{held}*{share})
bsinn sinn_source 0 v=v(vdd)/2-0.25*((1-{held})*sin(2*pi*{freq}*time)+{held}*{share})
bcosp cosp_source 0 v=v(vdd)/2+0.25*(1-{held})*cos(2*pi*{freq}*time)
bcosn cosn_source 0 v=v(vdd)/2-0.25*(1-{held})*cos(2*pi*{freq}*time)
rsinp sinp_source sinp 200
rsinn sinn_source sinn 200
rcosp cosp_source cosp 200
rcosn cosn_source cosn 200

* clocks, the in-phase pair static in its first phase when held
vclki clki_source 0 pulse({vdd*held} {vdd} {gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkib clkib_source 0 pulse(0 {vdd*(1-held)} {period/2+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkq clkq_source 0 pulse(0 {vdd*(1-held)} {3*period/4+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkqb clkqb_source 0 pulse(0 {vdd*(1-held)} {period/4+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
rclki clki_source clki 50
rclkib clkib_source clkib 50
rclkq clkq_source clkq 50
rclkqb clkqb_source clkqb 50

* A static demodulator passes the peak, not its 2/pi average, so the held control is
* pi/2 times the running one and scales with the held share of the reference.
bctlp ctlp_source 0 v=v(vdd)/2+0.5*{vctl_full}*(1-{held}+{held}*pi/2*{share})
bctln ctln_source 0 v=v(vdd)/2-0.5*{vctl_full}*(1-{held}+{held}*pi/2*{share})
rctlp ctlp_source vctlp 1k
rctln ctln_source vctln 1k

* dda_q held in test-mode reset for the operating point
vtm0 tm0_source 0 {vdd*held}
rtm0 tm0_source tm0 1k
rtm1 tm1 0 1k

xdut vdd 0 sinp sinn cosp cosn clki clkib clkq clkqb vctlp vctln ibias tm0 tm1 ioutp ioutn atest mysdra

* floating load with a series AC source for the output impedance
rload ioutp load 1k
vload load ioutn dc 0 ac 1
rmeter atest 0 10meg
cmeter atest 0 100p

* replica sense pair
xreplica replica_p 0 replica_n 0 0 rsense
ireplica_p 0 replica_p 500u
ireplica_n 0 replica_n 500u

.control
op
let sense = (v(replica_p) + v(replica_n)) / 2 / 500e-6
let control = 4 * sense * 500e-6 / pi
alterparam vctl_full = $&control
reset

* running x from a short transient
save v(xdut.xi_p) v(xdut.xi_n)
tran 5n 40u
meas tran x_running avg v(xdut.xi_p,xdut.xi_n) from=30u to=40u
echo "x_running_v = $&x_running"

* held at the peak, then at 20% of it
foreach share 1 0.2
  alterparam held = 1
  alterparam share = $share
  reset
  op
  let x_held = v(xdut.xi_p) - v(xdut.xi_n)
  let x_error = abs(x_held / x_running - 1) * 100
  let current = abs(i(vload)) * 1e6
  echo "x_error_pct = $&x_error"
  echo "held_current_ua = $&current"
  if x_error > 2
    echo "error: the held operating point misses the running x by $&x_error %"
    quit 1
  end
  ac lin 1 1meg 1meg
  let zout = abs(1 / i(vload)) - 1000
  let zout_kohm = zout / 1000
  echo "zout_kohm = $&zout_kohm"
  noise v(ioutp, ioutn) vctlp lin 1 1meg 1meg
  setplot previous
  let noise_pa = onoise_spectrum[0] / 1000 * 1e12
  echo "noise_pa = $&noise_pa"
end
.endc
.end
