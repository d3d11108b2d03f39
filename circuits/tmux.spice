* Test-mode decode and mux
.subckt tmux tm0 tm1 hold holdb ip_p ip_n in_p in_n qp_p qp_n qn_p qn_n c_p c_n tsel vdd vss

* input inverters
xn0 tm0b tm0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 tm0b tm0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xn1 tm1b tm1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 tm1b tm1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* quadrature select, tm0 and not tm1
xqn1 selq tm1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 selq tm0b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp1 qm tm1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xqp2 selq tm0b qm vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* in-phase select, tm1 and not tm0
xin1 seli tm0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 seli tm1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1 im tm0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xip2 seli tm1b im vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* reference select, neither of the others
xrn1 selr selq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 selr seli vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 rm selq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xrp2 selr seli rm vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* hold in every test state
xhn1 holdb tm0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn2 holdb tm1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp1 hm tm0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xhp2 holdb tm1 hm vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xhn3 hold holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp3 hold holdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* select complements
xsn1 selqb selq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 selqb selq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xsn2 selib seli vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 selib seli vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xsn3 selrb selr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 selrb selr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* Every filter output sees twelve times its leg as tap load against its group's midpoint,
* 12 Mohm for the sense filters, so all five filters are attenuated alike and the control
* and sensed levels keep their ratio.
* The 4 Mohm taps of a group make 12 Mohm because each tap's far end moves two thirds as far.
* quadrature level, like-signed outputs of both quadrature filters
xtq1 qp_p vq vss sky130_fd_pr__res_high_po w=0.35 l=4016
xtq2 qn_p vq vss sky130_fd_pr__res_high_po w=0.35 l=4016
xtq3 qp_n vqn vss sky130_fd_pr__res_high_po w=0.35 l=4016
xtq4 qn_n vqn vss sky130_fd_pr__res_high_po w=0.35 l=4016
* in-phase level and reference, all four in-phase outputs
xti1 ip_p vi vss sky130_fd_pr__res_high_po w=0.35 l=4016
xti2 in_p vi vss sky130_fd_pr__res_high_po w=0.35 l=4016
xti3 ip_n vin vss sky130_fd_pr__res_high_po w=0.35 l=4016
xti4 in_n vin vss sky130_fd_pr__res_high_po w=0.35 l=4016
* reference, midpoint of the two in-phase midpoints
xtr1 vi vr vss sky130_fd_pr__res_high_po w=0.35 l=4016
xtr2 vin vr vss sky130_fd_pr__res_high_po w=0.35 l=4016
* quadrature group midpoint, matching load only
xtr3 vq vrq vss sky130_fd_pr__res_high_po w=0.35 l=4016
xtr4 vqn vrq vss sky130_fd_pr__res_high_po w=0.35 l=4016
* control filter, matching load only, twelve times its 62.5 kohm legs
xtc1 c_p vc vss sky130_fd_pr__res_high_po w=0.35 l=753
xtc2 c_n vc vss sky130_fd_pr__res_high_po w=0.35 l=753

* mux, three transmission gates into the buffer
xmqn vq selq tsel vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqp vq selqb tsel vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin vi seli tsel vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip vi selib tsel vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrn vr selr tsel vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp vr selrb tsel vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cw_tsel tsel vss 30f
cw_vq vq vss 20f
cw_vi vi vss 20f
cw_vr vr vss 20f
.ends tmux
