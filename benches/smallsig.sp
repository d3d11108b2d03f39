* Small-signal bench, output impedance and noise at 1 MHz with the drive held
*
* noise_pa is an estimate from .noise at held operating points, the root-sum-square
* of three terms in load current at the carrier.
*   noise_carrier_pa, the carrier path's noise at a 1 MHz offset, worst of the peak
*   and 20% points.
*   noise_amplitude_pa, the load current noise at 1 kHz at the held peak, where the
*   amplitude loop is closed at DC. A static demodulator passes the peak where the
*   running one passes its 2/pi average, so the running loop refers its noise to a
*   current pi/2 times larger. Mixing onto the carrier halves it in amplitude. The
*   figure holds the carrier path's own noise at 1 kHz as well, a few percent of it.
*   noise_quadrature_pa, the input-referred noise of lpf_qp, lpf_qn, their test taps
*   and dda_q at 1 kHz, over the running quadrature sense of 2 x Rsense x 2/pi of
*   summed filter level per ampere, halved likewise.
* The quadrature loop's input noise comes from a third point, the load current at its
* zero crossing. The sine is held at zero and the cosine at its peak, so dda_q runs
* out of reset and closes its loop at DC through the static quadrature demodulator,
* holding the sensed current at zero. dda_i is held there by the guard's timer. A test
* current into the sense path gives the gain to x_q, and the quadrature blocks' noise
* at x_q over that gain is their noise as sensed current, which 2 x Rsense turns into
* summed filter level. The filter legs alone must read sqrt(4kTR) a leg.
* Each loop term also prints the shares of its 1 kHz noise power by block, from the
* per-device noise vectors.
.include circuits/mysdra.spice
.param freq=1e6 vctl_full=0.3183 ctl_initial=1 step_time=1 ramp=5u ramped=0
.param held=1 share=1 crossing=0
.param period={1/freq} gap=2n edge=1n
.include benches/operating.spice

vsupply vdd 0 {vdd}
ibias 0 ibias 10u

* References, running for the transient and held at share of their peak for the
* operating point, where the cosine is at its zero crossing. At the crossing point
* the sine is at zero and the cosine at its peak.
bsinp sinp_source 0 v=v(vdd)/2+0.25*((1-{held})*sin(2*pi*{freq}*time)+{held}*{share})
bsinn sinn_source 0 v=v(vdd)/2-0.25*((1-{held})*sin(2*pi*{freq}*time)+{held}*{share})
bcosp cosp_source 0 v=v(vdd)/2+0.25*((1-{held})*cos(2*pi*{freq}*time)+{held}*{crossing})
bcosn cosn_source 0 v=v(vdd)/2-0.25*((1-{held})*cos(2*pi*{freq}*time)+{held}*{crossing})
rsinp sinp_source sinp 200
rsinn sinn_source sinn 200
rcosp cosp_source cosp 200
rcosn cosn_source cosn 200

* Clocks, both pairs static in their first phase when held. In the gap state only
* leakage sets the quadrature filters' common mode, which has been seen 0.7 V low at
* ff_hot, and that moves dda_q's output common mode and the cosine path's quiescent
* current. In the first phase the filters sit at the sense nodes, dda_q stays shorted
* by its reset and the cosine reference is zero, so the quadrature path adds no signal.
vclki clki_source 0 pulse({vdd*held} {vdd} {gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkib clkib_source 0 pulse(0 {vdd*(1-held)} {period/2+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkq clkq_source 0 pulse({vdd*held} {vdd} {3*period/4+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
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

* dda_q held in test-mode reset for the operating point, running at the crossing point
vtm0 tm0_source 0 {vdd*held*(1-crossing)}
rtm0 tm0_source tm0 1k
rtm1 tm1 0 1k

xdut vdd 0 sinp sinn cosp cosn clki clkib clkq clkqb vctlp vctln ibias tm0 tm1 ioutp ioutn atest mysdra

* The load is noiseless, so the noise across it is the driver's alone.
rload ioutp load 1k noisy=0
vload load ioutn dc 0 ac {1-crossing}
rmeter atest 0 10meg
cmeter atest 0 100p

* Servo held balanced. The held drive looks like a DC error to the servo, which would
* cancel it, so at the held points its hold node is tied to its diode. The correction
* pair then splits its 16 uA evenly as it does running, and every current amplifier
* device keeps its running bias. The tie is the bench's own, so it makes no noise.
rservo_tie xdut.xservo.hold xdut.xservo.diode r={1+1e15*(1-held)} noisy=0

* dda_i held at the crossing point
* Its loop is open there, since the sine is zero. The tie holds the guard's start-up
* timer low, so the guard keeps dda_i in reset.
rguard_tie xdut.xguard.timer 0 r={1k+1e15*(1-crossing)} noisy=0

* test current into the sense path at the crossing point
* It enters at outp and leaves at outn, as the current amplifiers' own current does.
itest xdut.outn xdut.outp dc 0 ac {crossing}

* replica sense pair
xreplica replica_p 0 replica_n 0 0 rsense
ireplica_p 0 replica_p 500u
ireplica_n 0 replica_n 500u

* replica filter legs, for the known answer of the quadrature loop's noise
xleg_replica leg_p leg_n 0 0 0 lpf
ileg_replica_p 0 leg_p 100n
ileg_replica_n 0 leg_n 100n

.control
set num_threads=1
set sqrnoise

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
set sense_ohm = "$&sense"
let leg_ohm = (v(leg_p) + v(leg_n)) / 2 / 100e-9
if leg_ohm > 1e5 and leg_ohm < 1e7
else
  echo "error: no replica filter leg resistance"
  quit 1
end
set leg_ohm = "$&leg_ohm"
let kelvin = @rload[temp] + 273.15
set kelvin = "$&kelvin"

* Newton fails on the held driver at ff_hot. The fallback is a transient with the
* sources held, so it is made 1 ms long for the slow loops to settle.
optran 1 1 1 1u 1m 0

* Switches fully on when held. The kit gives a fully-on nfet negative thermal noise,
* so their summed share of the output noise is printed for each point, and every
* device's contribution goes to a file.
set inphase_nfets = ( xchop_ip.xn1p xchop_ip.xn1n xchop_in.xn1p xchop_in.xn1n xdda_i.xhn )
set inphase_pfets = ( xchop_ip.xp1p xchop_ip.xp1n xchop_in.xp1p xchop_in.xp1n xdda_i.xhp )
set quadrature_nfets = ( xchop_qp.xn1p xchop_qp.xn1n xchop_qn.xn1p xchop_qn.xn1n xdda_q.xhn )
set quadrature_pfets = ( xchop_qp.xp1p xchop_qp.xp1n xchop_qn.xp1p xchop_qn.xp1n xdda_q.xhp )
set nfet = .msky130_fd_pr__nfet_g5v0d10v5
set pfet = .msky130_fd_pr__pfet_g5v0d10v5

* servo devices, for their share of the output noise
set servo_nfets = ( xmn_ref xmn_tail xmn_pair_p xmn_pair_n xmn_correct_tail xmn_correct_p xmn_correct_n )
set servo_pfets = ( xmp_load_diode xmp_load_diode_low xmp_load xmp_load_low )
set servo_resistors = ( xr_ref xr_first_p xr_first_n xr_second_p xr_second_n xr_degen_p xr_degen_n )
set body = .rbody
set head = .rhead
set correct_p = @m.xdut.xservo.xmn_correct_p.msky130_fd_pr__nfet_g5v0d10v5[id]
set correct_n = @m.xdut.xservo.xmn_correct_n.msky130_fd_pr__nfet_g5v0d10v5[id]

* envelope loop devices, for the loop terms and their shares
set dda_mosfets = ( xmib$nfet xmbp$nfet xmca$nfet xmcb$nfet xmfs$nfet xmfo$nfet xna1$nfet xna2$nfet xtna$nfet xnb1$nfet xnb2$nfet xtnb$nfet xnc1$nfet xnc2$nfet xtnc$nfet xsa1$nfet xsa2$nfet xsb1$nfet xsb2$nfet xhn$nfet xmpd$pfet xmfu$pfet xpa1$pfet xpa2$pfet xtpa$pfet xpb1$pfet xpb2$pfet xtpb$pfet xpc1$pfet xpc2$pfet xtpc$pfet xcsp$pfet xcsn$pfet xsmx$pfet xsmy$pfet xhp$pfet )
set dda_resistors = ( xrfu xrna1a xrna1b xrna2a xrna2b xrpa1a xrpa1b xrpa2a xrpa2b xrnb1a xrnb1b xrnb2a xrnb2b xrpb1a xrpb1b xrpb2a xrpb2b xrnc1a xrnc1b xrnc2a xrnc2b xrpc1a xrpc1b xrpc2a xrpc2b xrsa1 xrsa2 xrsb1 xrsb2 )
set pair_c_mosfets = ( xnc1$nfet xnc2$nfet xtnc$nfet xpc1$pfet xpc2$pfet xtpc$pfet )
set pair_c_resistors = ( xrnc1a xrnc1b xrnc2a xrnc2b xrpc1a xrpc1b xrpc2a xrpc2b )
set inphase_legs = ( xlpf_ip.xrp xlpf_ip.xrn xlpf_in.xrp xlpf_in.xrn )
set control_legs = ( xlpf_c.xrp xlpf_c.xrn )
set quadrature_legs = ( xlpf_qp.xrp xlpf_qp.xrn xlpf_qn.xrp xlpf_qn.xrn )
set taps = ( xtq1 xtq2 xtq3 xtq4 xti1 xti2 xti3 xti4 xtr1 xtr2 xtr3 xtr4 xtc1 xtc2 )
set quadrature_taps = ( xtq1 xtq2 xtq3 xtq4 xtr3 xtr4 )

* held at the peak, then at 20% of it
set zout_worst = 1e30
set noise_worst = 0
set noise_amplitude = 0
set noise_quadrature = 0
foreach share 1 0.2
  if $share = 1
    set point = peak
    set zout_name = zout_peak_kohm
    set noise_name = noise_peak_pa
    set share_name = switch_share_peak_pct
    set servo_name = servo_share_peak_pct
    set noise_file = smallsig_noise_peak.txt
  else
    set point = low
    set zout_name = zout_low_kohm
    set noise_name = noise_low_pa
    set share_name = switch_share_low_pct
    set servo_name = servo_share_low_pct
    set noise_file = smallsig_noise_low.txt
  end
  alterparam share = $share
  reset

  * operating point
  op
  let x_held = v(xdut.xi_p) - v(xdut.xi_n)
  let current = abs(i(vload)) * 1e6
  if abs(x_held) < 10 and current < 1e10
  else
    echo "error: no held operating point at $share of the peak"
    quit 1
  end
  echo "held_$point at $share of the peak, $&current uA, x $&x_held V"

  * servo correction, on and balanced
  let correct_held_p = $correct_p * 1e6
  let correct_held_n = $correct_n * 1e6
  if correct_held_p > 1 and correct_held_n > 1 and correct_held_p < 1e4 and correct_held_n < 1e4
  else
    echo "error: the servo's correction pair is off at $share of the peak"
    quit 1
  end
  echo "servo_held_$point at $share of the peak, $&correct_held_p uA and $&correct_held_n uA"
  if $share = 1
    set correct_held_peak_p = "$&correct_held_p"
    set correct_held_peak_n = "$&correct_held_n"
  end
  if $share = 1
    set x_held_peak = "$&x_held"
  else
    set x_held_low = "$&x_held"
  end

  * output impedance, the load and its series source removed
  ac lin 1 1meg 1meg
  let zout = abs(-1 / i(vload) - 1000) / 1000
  if zout < 1e10
  else
    echo "error: no output impedance at $share of the peak"
    quit 1
  end
  echo "$zout_name = $&zout"
  if zout < $zout_worst
    set zout_worst = "$&zout"
  end

  * load current noise, an estimate with the choppers static
  noise v(ioutp, load) vload lin 1 1meg 1meg 1
  print all > $noise_file
  let noise = sqrt(onoise_spectrum) / 1000 * 1e12
  if onoise_spectrum > 0 and noise < 1e10
  else
    echo "error: no output noise at $share of the peak"
    quit 1
  end
  echo "$noise_name = $&noise"
  if noise > $noise_worst
    set noise_worst = "$&noise"
  end

  * share of the switches that carry signal
  let switch_power = 0
  foreach device $inphase_nfets $quadrature_nfets
    let switch_power = switch_power + "onoise.m.xdut.$device$nfet"
  end
  foreach device $inphase_pfets $quadrature_pfets
    let switch_power = switch_power + "onoise.m.xdut.$device$pfet"
  end
  let switch_share = switch_power / onoise_spectrum * 100
  if abs(switch_share) < 1e10
  else
    echo "error: no switch noise at $share of the peak"
    quit 1
  end
  echo "$share_name = $&switch_share"

  * share of the servo
  let servo_power = 0
  foreach device $servo_nfets
    let servo_power = servo_power + "onoise.m.xdut.xservo.$device$nfet"
  end
  foreach device $servo_pfets
    let servo_power = servo_power + "onoise.m.xdut.xservo.$device$pfet"
  end
  foreach device $servo_resistors
    let servo_power = servo_power + "onoise_r.xdut.xservo.$device$body" + "onoise_r.xdut.xservo.$device$head"
  end
  let servo_share = servo_power / onoise_spectrum * 100
  if servo_share > 0 and servo_share < 1e10
  else
    echo "error: no servo noise at $share of the peak"
    quit 1
  end
  echo "$servo_name = $&servo_share"

  * amplitude loop, the load current at 1 kHz at the held peak
  if $share = 1
    noise v(ioutp, load) vload lin 1 1k 1k 1
    print all > smallsig_noise_peak_1k.txt
    let noise_held = sqrt(onoise_spectrum) / 1000 * 1e12
    if onoise_spectrum > 0 and noise_held < 1e10
    else
      echo "error: no output noise at 1 kHz at the peak"
      quit 1
    end
    echo "noise_peak_1k_pa = $&noise_held"
    let noise_amplitude = noise_held * pi / 4
    echo "noise_amplitude_pa = $&noise_amplitude"
    set noise_amplitude = "$&noise_amplitude"
    * share of the switches that carry signal
    let switch_power = 0
    foreach device $inphase_nfets $quadrature_nfets
      let switch_power = switch_power + "onoise.m.xdut.$device$nfet"
    end
    foreach device $inphase_pfets $quadrature_pfets
      let switch_power = switch_power + "onoise.m.xdut.$device$pfet"
    end
    let switch_share = switch_power / onoise_spectrum * 100
    if abs(switch_share) < 1e10
    else
      echo "error: no switch noise at 1 kHz at the peak"
      quit 1
    end
    echo "switch_share_peak_1k_pct = $&switch_share"

    * shares of the 1 kHz noise power
    let power_dda = 0
    foreach device $dda_mosfets
      let term = -1e30
      let term = "onoise.m.xdut.xdda_i.$device"
      if term > -1e29
        let power_dda = power_dda + term
      else
        echo "error: no noise vector for xdda_i.$device"
        quit 1
      end
    end
    foreach device $dda_resistors
      let term = -1e30
      let term = "onoise_r.xdut.xdda_i.$device$body" + "onoise_r.xdut.xdda_i.$device$head"
      if term > -1e29
        let power_dda = power_dda + term
      else
        echo "error: no noise vector for xdda_i.$device"
        quit 1
      end
    end
    let power_lpf = 0
    foreach device $inphase_legs
      let term = -1e30
      let term = "onoise_r.xdut.$device$body" + "onoise_r.xdut.$device$head"
      if term > -1e29
        let power_lpf = power_lpf + term
      else
        echo "error: no noise vector for $device"
        quit 1
      end
    end
    let power_lpf_c = 0
    foreach device $control_legs
      let term = -1e30
      let term = "onoise_r.xdut.$device$body" + "onoise_r.xdut.$device$head"
      if term > -1e29
        let power_lpf_c = power_lpf_c + term
      else
        echo "error: no noise vector for $device"
        quit 1
      end
    end
    let power_taps = 0
    foreach device $taps
      let term = -1e30
      let term = "onoise_r.xdut.xtmux.$device$body" + "onoise_r.xdut.xtmux.$device$head"
      if term > -1e29
        let power_taps = power_taps + term
      else
        echo "error: no noise vector for xtmux.$device"
        quit 1
      end
    end
    if power_dda > 0 and power_lpf > 0 and power_lpf_c > 0 and power_taps > 0
    else
      echo "error: a block of the amplitude loop has no noise"
      quit 1
    end
    let share_dda = power_dda / onoise_spectrum * 100
    let share_lpf = power_lpf / onoise_spectrum * 100
    let share_lpf_c = power_lpf_c / onoise_spectrum * 100
    let share_taps = power_taps / onoise_spectrum * 100
    let share_other = 100 - share_dda - share_lpf - share_lpf_c - share_taps
    if abs(share_other) < 1e10
    else
      echo "error: no shares of the amplitude loop's noise"
      quit 1
    end
    echo "noise_share_amplitude_dda_i_pct = $&share_dda"
    echo "noise_share_amplitude_lpf_pct = $&share_lpf"
    echo "noise_share_amplitude_lpf_c_pct = $&share_lpf_c"
    echo "noise_share_amplitude_taps_pct = $&share_taps"
    echo "noise_share_amplitude_other_pct = $&share_other"
  end
end

* Crossing point, the quadrature loop running
* The load current sits at its zero crossing, so the quadrature sense is zero and every
* quadrature device runs at its running bias. The 1 kHz gain from the test current to
* x_q and the quadrature blocks' noise at x_q give their noise as sensed current.
alterparam share = 0
alterparam crossing = 1
reset
op
let x_crossing_q = v(xdut.xq_p) - v(xdut.xq_n)
let x_crossing_i = v(xdut.xi_p) - v(xdut.xi_n)
let current = abs(i(vload)) * 1e6
if abs(x_crossing_q) < 10 and abs(x_crossing_i) < 10 and current < 1e10
else
  echo "error: no operating point at the crossing"
  quit 1
end
echo "held_crossing, $&current uA, x_q $&x_crossing_q V, x_i $&x_crossing_i V"
if current > 5 or abs(x_crossing_q) > 0.1 or abs(x_crossing_i) > 0.01
  echo "error: the quadrature loop did not hold the load current at zero, or dda_i was not held"
  quit 1
end

* gain from the test current to x_q
ac lin 1 1k 1k
let gain_q = abs(v(xdut.xq_p) - v(xdut.xq_n))
if gain_q > 0 and gain_q < 1e30
else
  echo "error: no gain to x_q at the crossing"
  quit 1
end
echo "gain_crossing_v_per_a = $&gain_q"
set gain_q = "$&gain_q"

* noise at x_q
noise v(xdut.xq_p, xdut.xq_n) itest lin 1 1k 1k 1
print all > smallsig_noise_crossing_1k.txt
let gain_noise = sqrt(onoise_spectrum / inoise_spectrum)
let gain_agreement = abs(gain_noise / $gain_q - 1) * 100
if onoise_spectrum > 0 and inoise_spectrum > 0 and gain_agreement < 1
else
  echo "error: no noise at x_q, or its gain misses the ac gain by $&gain_agreement %"
  quit 1
end

* share of the switches that carry signal
let switch_power = 0
foreach device $inphase_nfets $quadrature_nfets
  let switch_power = switch_power + "onoise.m.xdut.$device$nfet"
end
foreach device $inphase_pfets $quadrature_pfets
  let switch_power = switch_power + "onoise.m.xdut.$device$pfet"
end
let switch_share = switch_power / onoise_spectrum * 100
if abs(switch_share) < 1e10
else
  echo "error: no switch noise at the crossing"
  quit 1
end
echo "switch_share_crossing_pct = $&switch_share"

* quadrature blocks at x_q
let power_dda = 0
foreach device $dda_mosfets
  let term = -1e30
  let term = "onoise.m.xdut.xdda_q.$device"
  if term > -1e29
    let power_dda = power_dda + term
  else
    echo "error: no noise vector for xdda_q.$device"
    quit 1
  end
end
foreach device $dda_resistors
  let term = -1e30
  let term = "onoise_r.xdut.xdda_q.$device$body" + "onoise_r.xdut.xdda_q.$device$head"
  if term > -1e29
    let power_dda = power_dda + term
  else
    echo "error: no noise vector for xdda_q.$device"
    quit 1
  end
end
let power_pair_c = 0
foreach device $pair_c_mosfets
  let term = -1e30
  let term = "onoise.m.xdut.xdda_q.$device"
  if term > -1e29
    let power_pair_c = power_pair_c + term
  else
    echo "error: no noise vector for xdda_q.$device"
    quit 1
  end
end
foreach device $pair_c_resistors
  let term = -1e30
  let term = "onoise_r.xdut.xdda_q.$device$body" + "onoise_r.xdut.xdda_q.$device$head"
  if term > -1e29
    let power_pair_c = power_pair_c + term
  else
    echo "error: no noise vector for xdda_q.$device"
    quit 1
  end
end
let power_lpf = 0
foreach device $quadrature_legs
  let term = -1e30
  let term = "onoise_r.xdut.$device$body" + "onoise_r.xdut.$device$head"
  if term > -1e29
    let power_lpf = power_lpf + term
  else
    echo "error: no noise vector for $device"
    quit 1
  end
end
let power_taps = 0
foreach device $quadrature_taps
  let term = -1e30
  let term = "onoise_r.xdut.xtmux.$device$body" + "onoise_r.xdut.xtmux.$device$head"
  if term > -1e29
    let power_taps = power_taps + term
  else
    echo "error: no noise vector for xtmux.$device"
    quit 1
  end
end
if power_dda > 0 and power_pair_c > 0 and power_lpf > 0 and power_taps > 0
else
  echo "error: a block of the quadrature loop has no noise"
  quit 1
end
let power_quadrature = power_dda + power_lpf + power_taps

* referred to the summed filter level
* Held, the static demodulators pass each sense resistor's voltage, so a sensed ampere
* gives 2 x Rsense of summed level. Running, they pass its 2/pi average.
let sense_held = 2 * $sense_ohm
let sense_running = 2 * $sense_ohm * 2 / pi
let input_noise = sqrt(power_quadrature) / $gain_q * sense_held * 1e9
let leg_noise = sqrt(power_lpf) / $gain_q * sense_held / 2 * 1e9
let leg_expected = sqrt(4 * 1.380649e-23 * $kelvin * $leg_ohm) * 1e9
let leg_error = abs(leg_noise / leg_expected - 1) * 100
if sense_running > 0 and input_noise > 0 and input_noise < 1e10 and leg_noise > 0 and leg_expected > 0 and leg_error < 1e10
else
  echo "error: no input noise of the quadrature loop"
  quit 1
end
echo "quadrature_sense_v_per_a = $&sense_running"
echo "noise_quadrature_input_nv = $&input_noise"
echo "noise_quadrature_leg_nv = $&leg_noise"
echo "noise_quadrature_leg_expected_nv = $&leg_expected"
echo "noise_quadrature_leg_error_pct = $&leg_error"
* known answer, each 1 Mohm leg gives sqrt(4kTR)
if leg_error > 2
  echo "error: the filter legs read $&leg_error % away from sqrt(4kTR)"
  quit 1
end
let noise_quadrature = input_noise * 1e-9 / sense_running / 2 * 1e12
echo "noise_quadrature_pa = $&noise_quadrature"
set noise_quadrature = "$&noise_quadrature"

* shares of the quadrature loop's noise power, pair c as a part of dda_q
let share_dda = power_dda / power_quadrature * 100
let share_pair_c = power_pair_c / power_quadrature * 100
let share_lpf = power_lpf / power_quadrature * 100
let share_taps = power_taps / power_quadrature * 100
echo "noise_share_quadrature_dda_q_pct = $&share_dda"
echo "noise_share_quadrature_dda_q_pair_c_pct = $&share_pair_c"
echo "noise_share_quadrature_lpf_pct = $&share_lpf"
echo "noise_share_quadrature_taps_pct = $&share_taps"
alterparam crossing = 0
alterparam share = 1

* Running x from a transient that starts at the held peak's x, because the .ic value
* of x suits the tt multiplier and lies 30 to 50% away at ss_cold and ff_hot. The loops
* ring near 14 kHz, and in the last window x is within 0.25% of its final value at
* every corner, so the start does not bias the check. A 10 ns step keeps x within
* 0.1% of a 5 ns run.
optran 1 1 1 100n 10u 0
alterparam held = 0
alterparam x_inphase = $x_held_peak
reset
save v(xdut.xi_p) v(xdut.xi_n) $correct_p $correct_n
tran 10n 60u
let x = v(xdut.xi_p) - v(xdut.xi_n)
let x_early = -1e30
let x_late = -1e30
meas tran x_early avg x from=40u to=50u
meas tran x_late avg x from=50u to=60u
let x_drift = abs(x_late / x_early - 1) * 100
echo "x_running_v = $&x_late"
echo "x_drift_pct = $&x_drift"
if abs(x_early) < 10 and abs(x_late) < 10 and x_drift < 1e10
else
  echo "error: the running x was not measured"
  quit 1
end
if x_drift > 0.2
  echo "error: the running x has not settled, it moved $&x_drift % between windows"
  quit 1
end

* running servo correction against the held one
let correct_running_p = $correct_p * 1e6
let correct_running_n = $correct_n * 1e6
let servo_running_p_ua = -1e30
let servo_running_n_ua = -1e30
meas tran servo_running_p_ua avg correct_running_p from=50u to=60u
meas tran servo_running_n_ua avg correct_running_n from=50u to=60u
if servo_running_p_ua > 0 and servo_running_n_ua > 0 and servo_running_p_ua < 1e4 and servo_running_n_ua < 1e4
else
  echo "error: the running servo correction was not measured"
  quit 1
end
let servo_error_p = abs($correct_held_peak_p - servo_running_p_ua)
let servo_error_n = abs($correct_held_peak_n - servo_running_n_ua)
let servo_error = servo_error_p
if servo_error_n > servo_error_p
  let servo_error = servo_error_n
end
echo "servo_error_ua = $&servo_error"

* held x against the running x
let x_error_peak = abs($x_held_peak / x_late - 1) * 100
let x_error_low = abs($x_held_low / x_late - 1) * 100
let x_error = x_error_peak
if x_error_low > x_error_peak
  let x_error = x_error_low
end
echo "x_error_peak_pct = $&x_error_peak"
echo "x_error_low_pct = $&x_error_low"
echo "x_error_pct = $&x_error"

* worst of the two points
echo "zout_kohm = $zout_worst"

* total, root-sum-square of the three terms
let noise_carrier = $noise_worst
let noise_total = sqrt(noise_carrier^2 + $noise_amplitude^2 + $noise_quadrature^2)
if noise_carrier > 0 and $noise_amplitude > 0 and $noise_quadrature > 0 and noise_total < 1e10
else
  echo "error: a term of the output noise is missing"
  quit 1
end
echo "noise_carrier_pa = $&noise_carrier"
echo "noise_pa = $&noise_total"
if x_error > 2
  echo "error: a held operating point misses the running x by $&x_error %, more than 2 %"
  quit 1
end
* The correction pair carries about 8 uA a side, so 0.8 uA is 10% of its running bias.
if servo_error > 0.8
  echo "error: the held servo correction misses the running one by $&servo_error uA, more than 0.8 uA"
  quit 1
end
.endc
.end
