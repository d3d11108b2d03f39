Test-mode delay from the driver's own mismatch draws
* Each device draws its mismatch in the order in which the netlist expands, so the
* blocks below are placed exactly in the order of circuits/mysdra.spice. Sample k of
* this deck then carries the same mismatch as sample k of the test-mode bench, as
* long as no block gains or loses a device. Only the amplitude loop is broken, with
* x_i from the bench, and the small-signal responses to the sine and cosine pins at
* 1 MHz give the uncompensated delay of that sample, split into its parts.
* The op has y at mid-rail, so the current amplifiers run below their driven
* quiescent and the common lag reads high. The spread over samples is the figure.

.param xinphase=0.317

* supplies, bias and test state 01
vsupply vdd 0 {vdd}
ibias 0 ibias 10u
vtm0 tm0_source 0 {vdd}
vtm1 tm1_source 0 0
rtm0 tm0_source tm0 1k
rtm1 tm1_source tm1 1k

* references at mid-rail through 200 ohm, small-signal drive on one pair at a time
vsinp sinp_source 0 dc {vdd/2} ac 0.25
vsinn sinn_source 0 dc {vdd/2} ac 0.25 180
vcosp cosp_source 0 dc {vdd/2} ac 0
vcosn cosn_source 0 dc {vdd/2} ac 0 180
rsinp sinp_source sinp 200
rsinn sinn_source sinn 200
rcosp cosp_source cosp 200
rcosn cosn_source cosn 200

* clocks static in the gap, control at 0.317 V through 1 kohm
rclki clki 0 50
rclkib clkib 0 50
rclkq clkq 0 50
rclkqb clkqb 0 50
vctlp ctlp_source 0 {vdd/2+xinphase/2}
vctln ctln_source 0 {vdd/2-xinphase/2}
rctlp ctlp_source vctlp 1k
rctln ctln_source vctln 1k

* x_i from the bench in place of dda_i
vxip xi_p 0 {vdd/2+xinphase/2}
vxin xi_n 0 {vdd/2-xinphase/2}

* the driver, in the order of circuits/mysdra.spice
xbias ibias vcm ib_dda_i ib_dda_q ib_mult_s ib_mult_c ib_iamp_p ib_iamp_n ib_cmfb ib_tbuf ib_guard vdd 0 bias
xrsense outp ioutp ioutn outn 0 rsense
xclk_i clki clkib iph1 iph1b iph2 iph2b igap igapb vdd 0 clkbuf
xclk_q clkq clkqb qph1 qph1b qph2 qph2b qgap qgapb vdd 0 clkbuf
xchop_ip outp ioutp dip_p dip_n iph1 iph1b iph2 iph2b igap igapb vdd 0 chop
xchop_in ioutn outn din_p din_n iph1 iph1b iph2 iph2b igap igapb vdd 0 chop
xchop_qp outp ioutp dqp_p dqp_n qph1 qph1b qph2 qph2b qgap qgapb vdd 0 chop
xchop_qn ioutn outn dqn_p dqn_n qph1 qph1b qph2 qph2b qgap qgapb vdd 0 chop
xlpf_ip dip_p dip_n fip_p fip_n 0 lpf
xlpf_in din_p din_n fin_p fin_n 0 lpf
xlpf_qp dqp_p dqp_n fqp_p fqp_n 0 lpf
xlpf_qn dqn_p dqn_n fqn_p fqn_n 0 lpf
xlpf_c vctlp vctln fc_p fc_n 0 lpf leg=62.75
* dda_i drives spare nodes and rails there
xdda_i fip_p fip_n fin_p fin_n fc_p fc_n spare_n spare_p vcm 0 vdd cms_i cms_i ib_dda_i ib_dda_i cms_i vdd 0 dda
xdda_q fqp_p fqp_n fqn_p fqn_n vcm vcm xq_n xq_p vcm hold holdb cms_q cms_q ib_dda_q 0 vdd vdd 0 dda
xmult_s xi_p xi_n sinp sinn ia_p ia_n ib_mult_s vdd 0 fvs_p fvs_p fvs_n fvs_n mult
xmult_c xq_p xq_n cosp cosn ia_p ia_n ib_mult_c vdd 0 fvc_p fvc_p fvc_n fvc_n mult
xiamp_p ia_p outp ctl ib_iamp_p vdd 0 iamp
xiamp_n ia_n outn ctl ib_iamp_n vdd 0 iamp
xcmfb outp outn vcm ctl ib_cmfb vdd 0 cmfb
xtmux tm0 tm1 hold holdb fip_p fip_n fin_p fin_n fqp_p fqp_n fqn_p fqn_n fc_p fc_n tsel vdd 0 tmux
xtbuf tsel atest atest ib_tbuf vdd 0 tbuf

* floating load and meter
rload ioutp load 1k
vload load ioutn 0
rmeter atest 0 10meg
cmeter atest 0 100p

.control
set num_threads=1
let xinphase = 0.317

* operating point, test state 01
op
let dc_load_ua = 1e6*i(vload)
let held_uv = 1e6*(v(xq_p)-v(xq_n))
* at the cosine multiplier's FVF sources, about 0.78 of the offset it gives in x
* Read at the FVF sources, about 0.78 of the same offset referred to x.
let fvf_source_mv = 1000*(v(xmult_c.sp)-v(xmult_c.sn))
let hold_v = v(hold)
if length(fvf_source_mv) <> 1
  echo "ERROR: cosine multiplier sources not found"
  quit 1
end
if hold_v < 4
  echo "ERROR: hold not asserted"
  quit 1
end
set dc_text = "$&dc_load_ua"
set held_text = "$&held_uv"
set fvf_text = "$&fvf_source_mv"
echo "testmode_draws: operating point done"

* response to the sine pins
ac lin 1 1meg 1meg
let sine_re = real(i(vload))
let sine_im = imag(i(vload))
set sine_re_text = "$&sine_re"
set sine_im_text = "$&sine_im"
echo "testmode_draws: sine response done"

* response to the cosine pins
alter @vsinp[acmag] = 0
alter @vsinn[acmag] = 0
alter @vcosp[acmag] = 0.25
alter @vcosn[acmag] = 0.25
ac lin 1 1meg 1meg
let cosine_re = real(i(vload))
let cosine_im = imag(i(vload))
echo "testmode_draws: cosine response done"

* The cosine is 90 degrees ahead of the sine, so the load phasor is Hs + j Hc.
let sine_re = $sine_re_text
let sine_im = $sine_im_text
let sine_mag = sqrt(sine_re^2+sine_im^2)
if sine_mag < 1e-4
  echo "ERROR: no sine response"
  quit 1
end
let total_re = sine_re-cosine_im
let total_im = sine_im+cosine_re
let delay_deg = -180/pi*atan(total_im/total_re)
let sine_lag_deg = -180/pi*atan(sine_im/sine_re)
let ratio_re = (cosine_re*sine_re+cosine_im*sine_im)/sine_mag^2
let offset_mv = 1000*xinphase*ratio_re
let delay_shift_deg = delay_deg-sine_lag_deg

echo "delay_deg = $&delay_deg"
echo "sine_lag_deg = $&sine_lag_deg"
echo "delay_shift_deg = $&delay_shift_deg"
echo "offset_mv = $&offset_mv"
echo "fvf_source_mv = $fvf_text"
echo "held_uv = $held_text"
echo "dc_load_ua = $dc_text"
.endc
.end
