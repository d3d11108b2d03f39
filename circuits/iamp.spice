* Cascoded 1:10 current amplifier
.subckt iamp iin out ctl ib vdd vss

* input diode
* W/L=240 keeps iin above 3.2 V at 160 uA, ss, 4.5 V
xmp_in mid_in iin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=34.8 as=46.4 pd=123.5 ps=164.6
* one tenth of the output cascode, same current density
xmp_in_casc iin vbp mid_in vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=11.6 as=23.2 pd=41.16 ps=82.32

* 10x output
* ten input diodes, L=0.5 for the mirror pole
xmp_out mid_out iin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=60 ad=348 as=359.6 pd=1235 ps=1276
* ten input cascodes, holds mid_out at mid_in
xmp_out_casc mid_casc vbp mid_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=116 as=127.6 pd=411.6 ps=452.8
* second cascode for 2 Mohm, narrow for the 1 pF output budget
xmp_out_top out vbp2 mid_casc vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=20 ad=87 as=95.7 pd=311.6 ps=342.8

* quiescent sink
* L=0.8 trades output resistance against the CM loop's ctl pole
xmn_sink sink_mid ctl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.8 nf=4 ad=18.56 as=27.84 pd=66.32 ps=99.48
* L=2 for output resistance, overdrive near 0.3 V
xmn_sink_casc out ib sink_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=58 as=69.6 pd=205.8 ps=247

* NMOS cascode bias
* weak overdrive, holds the sink drain one threshold up
xmn_bias_low bias_low bias_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=11.6 pd=21.16 ps=42.32
* cascode current density, tracks its overdrive over temperature
xmn_bias_top ib ib bias_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=1.16 as=1.16 pd=5.16 ps=5.16

* PMOS cascode biases
* half-size copy of the bias stack, 5 uA
xmn_copy_low copy_mid bias_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=5.8 as=5.8 pd=21.16 ps=21.16
* half-size copy of the bias stack, 5 uA
xmn_copy_top vbp ib copy_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
* overdrive near 0.9 V puts the mirror drains about 0.45 V below vdd
xmp_bias vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 nf=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
* half-size copy of the bias stack, 5 uA
xmn_copy2_low copy2_mid bias_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=5.8 as=5.8 pd=21.16 ps=21.16
* half-size copy of the bias stack, 5 uA
xmn_copy2_top vbp2 ib copy2_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
* overdrive near 1.3 V gives the first cascode 0.5 V
xmp_bias2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

.ends iamp
