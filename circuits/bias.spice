* Bias distribution
.subckt bias ibias vcm ib_dda_i ib_dda_q ib_mult_s ib_mult_c ib_iamp_p ib_iamp_n ib_cmfb ib_tbuf ib_guard vdd vss

* input diode, 256 um2 against the flicker noise that every tail inherits
xnin ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1:1 copy into the PMOS reference, as large
xnref pref ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS reference diode, L=4 for output resistance against the loads
xpref pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6

* 10 uA outputs, one a block
xp1 ib_dda_i pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp2 ib_dda_q pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp3 ib_mult_s pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp4 ib_mult_c pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp5 ib_iamp_p pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp6 ib_iamp_n pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp7 ib_cmfb pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp8 ib_tbuf pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp9 ib_guard pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6

* vcm divider, 125 kohm a side for 20 uA at 5 V
* The gates of dda_q's pair c, off but still on vcm, put about 20 pF there beside the decoupling, so the
* divider is low enough to bring vcm up in 2 us and let the DDA common modes follow.
xrt vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=125.5
xrb vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=125.5
* 10 pF decoupling
xcd vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire loads
cw_pref pref vss 50f
cw_vcm vcm vss 100f
.ends bias
