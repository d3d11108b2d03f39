* Driver at its DC point with port ammeters
* The blocks are placed in the order of circuits/mysdra.spice, so sample k carries the
* mismatch of sample k of the test-mode bench. y sits at mid-rail and dda_q is held, as
* in test state 01, with x_i from the bench in place of dda_i.

.param xinphase=0.317

* supplies, bias and test state 01
vsupply vdd 0 {vdd}
ibias 0 ibias 10u
vtm0 tm0_source 0 {vdd}
vtm1 tm1_source 0 0
rtm0 tm0_source tm0 1k
rtm1 tm1_source tm1 1k

* references at mid-rail through 200 ohm, clocks static in the gap
vsinp sinp_source 0 {vdd/2}
vsinn sinn_source 0 {vdd/2}
vcosp cosp_source 0 {vdd/2}
vcosn cosn_source 0 {vdd/2}
rsinp sinp_source sinp 200
rsinn sinn_source sinn 200
rcosp cosp_source cosp 200
rcosn cosn_source cosn 200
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

* port ammeters
vsp ia_p sp_port 0
vsn ia_n sn_port 0
vcp ia_p cp_port 0
vcn ia_n cn_port 0
vinp inp_port ia_p 0
vinn inn_port ia_n 0
vddp vdd ddp_port 0
vddn vdd ddn_port 0
voutp outp_port outp 0
voutn outn_port outn 0

* the driver, in the order of circuits/mysdra.spice
xbias ibias vcm ib_dda_i ib_dda_q ib_mult_s ib_mult_c ib_iamp_p ib_iamp_n ib_cmfb ib_tbuf vdd 0 bias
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
xmult_s xi_p xi_n sinp sinn sp_port sn_port ib_mult_s vdd 0 fvs_p fvs_p fvs_n fvs_n mult
xmult_c xq_p xq_n cosp cosn cp_port cn_port ib_mult_c vdd 0 fvc_p fvc_p fvc_n fvc_n mult
xiamp_p inp_port outp_port ctl ib_iamp_p ddp_port 0 iamp
xiamp_n inn_port outn_port ctl ib_iamp_n ddn_port 0 iamp
xcmfb outp outn vcm ctl ib_cmfb vdd 0 cmfb
xtmux tm0 tm1 hold holdb fip_p fip_n fin_p fin_n fqp_p fqp_n fqn_p fqn_n fc_p fc_n tsel vdd 0 tmux
xtbuf tsel atest atest ib_tbuf vdd 0 tbuf

* floating load and meter
rload ioutp load 1k
vload load ioutn 0
rmeter atest 0 10meg
cmeter atest 0 100p

