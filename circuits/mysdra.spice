* Mysdra current driver
.include rsense.spice
.include chop.spice
.include clkbuf.spice
.include lpf.spice
.include dda.spice
.include mult.spice
.include iamp.spice
.include cmfb.spice
.include tmux.spice
.include tbuf.spice
.include bias.spice
.include servo.spice
.include guard.spice
.include refcm.spice

.subckt mysdra vdd vss sinp sinn cosp cosn clki clkib clkq clkqb vctlp vctln ibias tm0 tm1 ioutp ioutn atest

* bias and mid-rail
xbias ibias vcm ib_dda_i ib_dda_q ib_mult_s ib_mult_c ib_iamp_p ib_iamp_n ib_cmfb ib_tbuf ib_guard vdd vss bias

* sense resistors
xrsense outp ioutp ioutn outn vss rsense

* demodulator clocks
xclk_i clki clkib iph1 iph1b iph2 iph2b igap igapb vdd vss clkbuf
xclk_q clkq clkqb qph1 qph1b qph2 qph2b qgap qgapb vdd vss clkbuf

* demodulators, one a sense resistor and clock
xchop_ip outp ioutp dip_p dip_n iph1 iph1b iph2 iph2b igap igapb vdd vss chop
xchop_in ioutn outn din_p din_n iph1 iph1b iph2 iph2b igap igapb vdd vss chop
xchop_qp outp ioutp dqp_p dqp_n qph1 qph1b qph2 qph2b qgap qgapb vdd vss chop
xchop_qn ioutn outn dqn_p dqn_n qph1 qph1b qph2 qph2b qgap qgapb vdd vss chop

* envelope filters
* The control filter's 62.5 kohm legs load no output, so they are short for low noise.
xlpf_ip dip_p dip_n fip_p fip_n vss lpf
xlpf_in din_p din_n fin_p fin_n vss lpf
xlpf_qp dqp_p dqp_n fqp_p fqp_n vss lpf
xlpf_qn dqn_p dqn_n fqn_p fqn_n vss lpf
xlpf_c vctlp vctln fc_p fc_n vss lpf leg=62.75

* amplitude loop, x at the sine references' common mode, held about 13 us after the bias arrives
xdda_i fip_p fip_n fin_p fin_n fc_p fc_n xi_n xi_p sine_cm hold_i holdb_i cms_i cms_i ib_dda_i ib_dda_i cms_i vdd vss dda

* quadrature loop, held at zero in test mode, x at the cosine references' common mode
* Pair c stays on the internal vcm, beside the filter outputs that pairs a and b see, and is off.
xdda_q fqp_p fqp_n fqn_p fqn_n vcm vcm xq_n xq_p cosine_cm hold holdb cms_q cms_q ib_dda_q vss vdd vdd vss dda

* sine and cosine paths
xmult_s xi_p xi_n sinp sinn ia_p ia_n ib_mult_s vdd vss fvs_p fvs_p fvs_n fvs_n mult
xmult_c xq_p xq_n cosp cosn ia_p ia_n ib_mult_c vdd vss fvc_p fvc_p fvc_n fvc_n mult

* current amplifiers and output common mode
xiamp_p ia_p outp ctl ib_iamp_p vdd vss iamp
xiamp_n ia_n outn ctl ib_iamp_n vdd vss iamp
xcmfb outp outn vcm ctl ib_cmfb vdd vss cmfb

* test mode
xtmux tm0 tm1 hold holdb fip_p fip_n fin_p fin_n fqp_p fqp_n fqn_p fqn_n fc_p fc_n tsel vdd vss tmux
xtbuf tsel atest atest ib_tbuf vdd vss tbuf

* differential DC servo, last so that the other blocks keep their mismatch draws
xservo outp outn ia_p ia_n vdd vss servo

* references' own common modes for the DDA outputs, after the servo for the same reason
xrefcm sinp sinn cosp cosn sine_cm cosine_cm vss refcm

* start-up hold and current limit of the envelope loops, after the servo for the same reason
xguard ia_p ia_n xi_p xi_n xq_p xq_n hold_i holdb_i ib_guard vdd vss guard
.ends mysdra
