* Output admittance split at 1 MHz

* The driver is held as in smallsig, with a zero-volt probe on every block pin that
* touches the outputs. A block's share is the net current that it draws from outp and
* ioutp minus that from ioutn and outn, over twice the port voltage, so the shares
* add up to the admittance that smallsig reads.
.include circuits/mysdra.spice
.param freq=1e6 vctl_full=0.3183 ctl_initial=1 step_time=1 ramp=5u ramped=0
.param held=1 share=1
.param period={1/freq} gap=2n edge=1n
.include benches/operating.spice

* driver with probes
.subckt mysdra_probed vdd vss sinp sinn cosp cosn clki clkib clkq clkqb vctlp vctln ibias tm0 tm1 ioutp ioutn atest
xbias ibias vcm ib_dda_i ib_dda_q ib_mult_s ib_mult_c ib_iamp_p ib_iamp_n ib_cmfb ib_tbuf vdd vss bias

* sense resistors
vp_rs_op outp rs_op 0
vp_rs_ip ioutp rs_ip 0
vp_rs_in ioutn rs_in 0
vp_rs_on outn rs_on 0
xrsense rs_op rs_ip rs_in rs_on vss rsense

xclk_i clki clkib iph1 iph1b iph2 iph2b igap igapb vdd vss clkbuf
xclk_q clkq clkqb qph1 qph1b qph2 qph2b qgap qgapb vdd vss clkbuf

* demodulator inputs
vp_cip_a outp cip_a 0
vp_cip_b ioutp cip_b 0
vp_cin_a ioutn cin_a 0
vp_cin_b outn cin_b 0
vp_cqp_a outp cqp_a 0
vp_cqp_b ioutp cqp_b 0
vp_cqn_a ioutn cqn_a 0
vp_cqn_b outn cqn_b 0
xchop_ip cip_a cip_b dip_p dip_n iph1 iph1b iph2 iph2b igap igapb vdd vss chop
xchop_in cin_a cin_b din_p din_n iph1 iph1b iph2 iph2b igap igapb vdd vss chop
xchop_qp cqp_a cqp_b dqp_p dqp_n qph1 qph1b qph2 qph2b qgap qgapb vdd vss chop
xchop_qn cqn_a cqn_b dqn_p dqn_n qph1 qph1b qph2 qph2b qgap qgapb vdd vss chop

* filter inputs
vp_lip_p dip_p lip_p 0
vp_lip_n dip_n lip_n 0
vp_lin_p din_p lin_p 0
vp_lin_n din_n lin_n 0
vp_lqp_p dqp_p lqp_p 0
vp_lqp_n dqp_n lqp_n 0
vp_lqn_p dqn_p lqn_p 0
vp_lqn_n dqn_n lqn_n 0
xlpf_ip lip_p lip_n fip_p fip_n vss lpf
xlpf_in lin_p lin_n fin_p fin_n vss lpf
xlpf_qp lqp_p lqp_n fqp_p fqp_n vss lpf
xlpf_qn lqn_p lqn_n fqn_p fqn_n vss lpf
xlpf_c vctlp vctln fc_p fc_n vss lpf leg=62.75

* test taps on the sensed filter outputs
vp_tip_p fip_p tip_p 0
vp_tip_n fip_n tip_n 0
vp_tin_p fin_p tin_p 0
vp_tin_n fin_n tin_n 0
vp_tqp_p fqp_p tqp_p 0
vp_tqp_n fqp_n tqp_n 0
vp_tqn_p fqn_p tqn_p 0
vp_tqn_n fqn_n tqn_n 0

* amplifier inputs
vp_aip_p fip_p aip_p 0
vp_aip_n fip_n aip_n 0
vp_ain_p fin_p ain_p 0
vp_ain_n fin_n ain_n 0
vp_aqp_p fqp_p aqp_p 0
vp_aqp_n fqp_n aqp_n 0
vp_aqn_p fqn_p aqn_p 0
vp_aqn_n fqn_n aqn_n 0
xdda_i aip_p aip_n ain_p ain_n fc_p fc_n xi_n xi_p vcm vss vdd cms_i cms_i ib_dda_i ib_dda_i cms_i vdd vss dda
xdda_q aqp_p aqp_n aqn_p aqn_n vcm vcm xq_n xq_p vcm hold holdb cms_q cms_q ib_dda_q vss vdd vdd vss dda
xmult_s xi_p xi_n sinp sinn ia_p ia_n ib_mult_s vdd vss fvs_p fvs_p fvs_n fvs_n mult
xmult_c xq_p xq_n cosp cosn ia_p ia_n ib_mult_c vdd vss fvc_p fvc_p fvc_n fvc_n mult

* current amplifiers and common mode
vp_iamp_p outp am_p 0
vp_iamp_n outn am_n 0
vp_cmfb_p outp cm_p 0
vp_cmfb_n outn cm_n 0
xiamp_p ia_p am_p ctl ib_iamp_p vdd vss iamp
xiamp_n ia_n am_n ctl ib_iamp_n vdd vss iamp
xcmfb cm_p cm_n vcm ctl ib_cmfb vdd vss cmfb

* AC grounds that cut one path at a time
* Each is 1 aF in the measured run and 1 uF when its path is cut, which leaves the
* operating point alone.
cground_xi_p xi_p vss 1e-18
cground_xi_n xi_n vss 1e-18
cground_xq_p xq_p vss 1e-18
cground_xq_n xq_n vss 1e-18
cground_ctl ctl vss 1e-18
cground_ib_p ib_iamp_p vss 1e-18
cground_ib_n ib_iamp_n vss 1e-18

xtmux tm0 tm1 hold holdb tip_p tip_n tin_p tin_n tqp_p tqp_n tqn_p tqn_n fc_p fc_n tsel vdd vss tmux
xtbuf tsel atest atest ib_tbuf vdd vss tbuf
.ends mysdra_probed

vsupply vdd 0 {vdd}
ibias 0 ibias 10u

* references and clocks held as in smallsig
bsinp sinp_source 0 v=v(vdd)/2+0.25*{share}
bsinn sinn_source 0 v=v(vdd)/2-0.25*{share}
vcosp cosp_source 0 {vdd/2}
vcosn cosn_source 0 {vdd/2}
rsinp sinp_source sinp 200
rsinn sinn_source sinn 200
rcosp cosp_source cosp 200
rcosn cosn_source cosn 200
vclki clki_source 0 {vdd}
vclkib clkib_source 0 0
vclkq clkq_source 0 {vdd}
vclkqb clkqb_source 0 0
rclki clki_source clki 50
rclkib clkib_source clkib 50
rclkq clkq_source clkq 50
rclkqb clkqb_source clkqb 50
bctlp ctlp_source 0 v=v(vdd)/2+0.5*{vctl_full}*pi/2*{share}
bctln ctln_source 0 v=v(vdd)/2-0.5*{vctl_full}*pi/2*{share}
rctlp ctlp_source vctlp 1k
rctln ctln_source vctln 1k
vtm0 tm0_source 0 {vdd}
rtm0 tm0_source tm0 1k
rtm1 tm1 0 1k

xdut vdd 0 sinp sinn cosp cosn clki clkib clkq clkqb vctlp vctln ibias tm0 tm1 ioutp ioutn atest mysdra_probed

rload ioutp load 1k noisy=0
vload load ioutn dc 0 ac 1
rmeter atest 0 10meg
cmeter atest 0 100p

* replica sense pair
xreplica replica_p 0 replica_n 0 0 rsense
ireplica_p 0 replica_p 500u
ireplica_n 0 replica_n 500u

.control
set num_threads=1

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
optran 1 1 1 1u 1m 0

foreach share 1 0.2
  alterparam share = $share
  reset
  echo "== held at $share of the peak"

  * operating point
  op
  let current = abs(i(vload)) * 1e6
  let iamp_p_ua = abs(i(v.xdut.vp_iamp_p)) * 1e6
  let iamp_n_ua = abs(i(v.xdut.vp_iamp_n)) * 1e6
  if current < 1e10
  else
    echo "error: no held operating point at $share of the peak"
    quit 1
  end
  echo "load_ua = $&current"
  echo "iamp_p_dc_ua = $&iamp_p_ua"
  echo "iamp_n_dc_ua = $&iamp_n_ua"

  * the driver's own admittance
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  let zport = -1 / i(vload) - 1000
  let zout = abs(zport) / 1000
  let vd = v(ioutp) - v(ioutn)
  let yout = 1 / zport
  let yout_g = real(yout) * 1e6
  let yout_c = imag(yout) / omega * 1e15
  echo "zout_kohm = $&zout"
  echo "total   G $&yout_g uS   C $&yout_c fF"

  * shares, differential, in uS and fF
  let sense_p = i(v.xdut.vp_rs_op) + i(v.xdut.vp_rs_ip)
  let sense_n = i(v.xdut.vp_rs_in) + i(v.xdut.vp_rs_on)
  let demod_p = i(v.xdut.vp_cip_a) + i(v.xdut.vp_cip_b) + i(v.xdut.vp_cqp_a) + i(v.xdut.vp_cqp_b)
  let demod_n = i(v.xdut.vp_cin_a) + i(v.xdut.vp_cin_b) + i(v.xdut.vp_cqn_a) + i(v.xdut.vp_cqn_b)
  let filter_p = i(v.xdut.vp_lip_p) + i(v.xdut.vp_lip_n) + i(v.xdut.vp_lqp_p) + i(v.xdut.vp_lqp_n)
  let filter_n = i(v.xdut.vp_lin_p) + i(v.xdut.vp_lin_n) + i(v.xdut.vp_lqn_p) + i(v.xdut.vp_lqn_n)
  let dda_p = i(v.xdut.vp_aip_p) + i(v.xdut.vp_aip_n) + i(v.xdut.vp_aqp_p) + i(v.xdut.vp_aqp_n)
  let dda_n = i(v.xdut.vp_ain_p) + i(v.xdut.vp_ain_n) + i(v.xdut.vp_aqn_p) + i(v.xdut.vp_aqn_n)
  let taps_p = i(v.xdut.vp_tip_p) + i(v.xdut.vp_tip_n) + i(v.xdut.vp_tqp_p) + i(v.xdut.vp_tqp_n)
  let taps_n = i(v.xdut.vp_tin_p) + i(v.xdut.vp_tin_n) + i(v.xdut.vp_tqn_p) + i(v.xdut.vp_tqn_n)

  let share_iamp = (i(v.xdut.vp_iamp_p) - i(v.xdut.vp_iamp_n)) / (2 * vd)
  let share_cmfb = (i(v.xdut.vp_cmfb_p) - i(v.xdut.vp_cmfb_n)) / (2 * vd)
  let share_switches = (demod_p - filter_p - demod_n + filter_n) / (2 * vd)
  let share_filters = (filter_p - dda_p - taps_p - filter_n + dda_n + taps_n) / (2 * vd)
  let share_dda = (dda_p - dda_n) / (2 * vd)
  let share_taps = (taps_p - taps_n) / (2 * vd)
  let share_sense = (sense_p - sense_n) / (2 * vd)
  let share_sum = share_iamp + share_cmfb + share_switches + share_filters + share_dda + share_taps + share_sense

  * one line a share
  foreach part iamp cmfb switches filters dda taps sense sum
    let g = real(share_$part) * 1e6
    let c = imag(share_$part) / omega * 1e15
    echo "share_$part   G $&g uS   C $&c fF"
  end
  let closure = abs(share_sum / yout - 1) * 100
  echo "closure_pct = $&closure"
  if closure > 0.1
    echo "error: the shares miss the measured admittance by $&closure %"
    quit 1
  end

  * filter outputs against the outputs, near zero when the amplifier inputs hold them
  let follow = abs(v(xdut.fip_p) / v(xdut.outp))
  echo "filter_follow = $&follow"

  * one path cut at a time, 1 the envelope loops at the DDA outputs, 2 the
  * common-mode control, 3 the current amplifiers' bias inputs
  foreach cut 1 2 3
    if $cut = 1
      alter c.xdut.cground_xi_p c=1e-6
      alter c.xdut.cground_xi_n c=1e-6
      alter c.xdut.cground_xq_p c=1e-6
      alter c.xdut.cground_xq_n c=1e-6
    end
    if $cut = 2
      alter c.xdut.cground_ctl c=1e-6
    end
    if $cut = 3
      alter c.xdut.cground_ib_p c=1e-6
      alter c.xdut.cground_ib_n c=1e-6
    end
    ac lin 1 1meg 1meg
    let omega = 2 * pi * 1e6
    let zport = -1 / i(vload) - 1000
    let zout = abs(zport) / 1000
    let vd = v(ioutp) - v(ioutn)
    let y_iamp = (i(v.xdut.vp_iamp_p) - i(v.xdut.vp_iamp_n)) / (2 * vd)
    let g = real(y_iamp) * 1e6
    let c = imag(y_iamp) / omega * 1e15
    echo "cut $cut, zout_kohm $&zout, iamp share G $&g uS C $&c fF"
    foreach capacitor xi_p xi_n xq_p xq_n ctl ib_p ib_n
      alter c.xdut.cground_$capacitor c=1e-18
    end
  end
end
.endc
.end
