* Differential difference integrator
* d(outp-outn)/dt = (ap-an + bp-bn - (cp-cn)) / (Reff C), about 19 kHz unity gain at tt.
* Each input pair is complementary: an NMOS half and a PMOS half, each degenerated
* with res_high_po and each with its own tail. The halves' bias currents meet at the
* outputs and cancel, so no load current source adds offset. CMFB sets the PMOS tails.
.subckt dda ap an bp bn cp cn outp outn vcm hold holdb cms cmc ib bias_c control_c vdd vss

* bias from the 10 uA into ib, 0.5 uA units
xmib ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 units, 0.5 uA each
xmbp vbp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit for the PMOS tail bias
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ PMOS tail diode, W/L 20 for low saturation voltage
xmca tca ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 uA CM sense tail, eight times the first design with the rest of the CM loop
xmcb tcb ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 uA CM sense tail, eight times the first design with the rest of the CM loop

* PMOS cascode gate, vcm level-shifted down about 0.75 V
xmfs vgs ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA follower sink
xmfo vdd vcm vgs vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ follower, carries 0.5 uA
xmfu vgc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 0.5 uA into the shift resistor
xrfu vgc vgs vss sky130_fd_pr__res_high_po w=0.35 l=702.6 $ 700k, 0.35 V shift
xcgc vgc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ quiet cascode gate

* input pairs, identical
* The degeneration sets the loops' noise. Each side's resistance and the tail current
* are an eighth and eight times those of the first design, so the drop and the linear range
* stay, the resistors' noise voltage falls by sqrt(8), and the integrating capacitance grows
* about eightfold in sum to keep the unity-gain frequency.
* a: NMOS half
xna1 outn ap sna1 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.6 ps=200.6 $ 2000 um2 for 0.16 mV Vth sigma
xna2 outp an sna2 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.6 ps=200.6 $ 2000 um2 for 0.16 mV Vth sigma
xrna1a sna1 rna1 vss sky130_fd_pr__res_high_po w=0.69 l=132.55 $ 125 kohm in two pieces, w 0.69 keeps the CM-ripple capacitance low
xrna1b rna1 tna vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xrna2a sna2 rna2 vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xrna2b rna2 tna vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xtna tna ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight 0.5 uA units, 4 uA
* a: PMOS half
xpa1 qn ap spa1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=10 ad=58 as=58 pd=400.6 ps=400.6 $ 2000 um2, W/L 20 keeps Vsg low for headroom
xpa2 qp an spa2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=10 ad=58 as=58 pd=400.6 ps=400.6 $ 2000 um2, W/L 20 keeps Vsg low for headroom
xrpa1a spa1 rpa1 vss sky130_fd_pr__res_high_po w=0.69 l=106.03 $ 100 kohm, less drop than the NMOS half for headroom at 4.5 V
xrpa1b rpa1 tpa vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xrpa2a spa2 rpa2 vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xrpa2b rpa2 tpa vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xtpa tpa cmc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=313.3 l=4 ad=90.86 as=90.86 pd=627.18 ps=627.18 $ 4 uA tail, set by the CMFB, L 4 so the ratio to cms holds at every corner. 2% narrower than the cms diode, which centres the outputs' common mode on vcm over the corners, where equal widths left it 5 to 12 mV above

* b: NMOS half
xnb1 outn bp snb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.6 ps=200.6 $ as pair a
xnb2 outp bn snb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.6 ps=200.6 $ as pair a
xrnb1a snb1 rnb1 vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xrnb1b rnb1 tnb vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xrnb2a snb2 rnb2 vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xrnb2b rnb2 tnb vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xtnb tnb ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pair a
* b: PMOS half
xpb1 qn bp spb1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=10 ad=58 as=58 pd=400.6 ps=400.6 $ as pair a
xpb2 qp bn spb2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=10 ad=58 as=58 pd=400.6 ps=400.6 $ as pair a
xrpb1a spb1 rpb1 vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xrpb1b rpb1 tpb vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xrpb2a spb2 rpb2 vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xrpb2b rpb2 tpb vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xtpb tpb cmc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=313.3 l=4 ad=90.86 as=90.86 pd=627.18 ps=627.18 $ as pair a

* c: subtracted, so its positive input drives outp
* Its tails take their gates from bias_c and control_c, tied to ib and cmc where pair c
* carries a signal. Tied to vss and vdd they turn it off, with its noise, where it would
* only compare vcm with itself.
* c: NMOS half
xnc1 outp cp snc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.6 ps=200.6 $ as pair a
xnc2 outn cn snc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.6 ps=200.6 $ as pair a
xrnc1a snc1 rnc1 vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xrnc1b rnc1 tnc vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xrnc2a snc2 rnc2 vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xrnc2b rnc2 tnc vss sky130_fd_pr__res_high_po w=0.69 l=132.55
xtnc tnc bias_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pair a
* c: PMOS half
xpc1 qp cp spc1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=10 ad=58 as=58 pd=400.6 ps=400.6 $ as pair a
xpc2 qn cn spc2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=10 ad=58 as=58 pd=400.6 ps=400.6 $ as pair a
xrpc1a spc1 rpc1 vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xrpc1b rpc1 tpc vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xrpc2a spc2 rpc2 vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xrpc2b rpc2 tpc vss sky130_fd_pr__res_high_po w=0.69 l=106.03
xtpc tpc control_c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=313.3 l=4 ad=90.86 as=90.86 pd=627.18 ps=627.18 $ as pair a

* PMOS cascodes raise the output resistance of the PMOS halves
xcsp outp vgc qp vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 6 uA, L 4 keeps impact ionization out of the output resistance at ss_cold
xcsn outn vgc qn vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 6 uA, L 4 keeps impact ionization out of the output resistance at ss_cold

* integrating capacitance, 2 Cd + Cg with the device capacitance near 100 pF
xcd1 outp outn sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ six pieces, plates alternated, 7.2 pF each
xcd2 outn outp sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcd3 outp outn sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcd4 outn outp sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcd5 outp outn sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcd6 outn outp sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcgp outp vss sky130_fd_pr__cap_mim_m3_1 w=76 l=76 $ 11.5 pF a side keeps the CM loop crossover near 370 kHz at ff_hot, below the PMOS input devices' source pole near 2 MHz
xcgn outn vss sky130_fd_pr__cap_mim_m3_1 w=76 l=76

* CM sense, a difference pair for each output against vcm
* The pairs are unbalanced 3:1, so the vcm side carries a quarter of its tail at
* balance and can raise the PMOS tails fourfold when the outputs start far below vcm.
xsa1 smx outp ssa1 vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=4 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ outp against vcm, 6 uA
xsa2 cms vcm ssa2 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ a third of the width, 2 uA
xrsa1 ssa1 tca vss sky130_fd_pr__res_high_po w=0.35 l=16.71 $ 16.7k and 50k drop 0.1 V alike, linear past 0.3 V
xrsa2 ssa2 tca vss sky130_fd_pr__res_high_po w=0.35 l=50.15
xsb1 smx outn ssb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=4 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ outn against vcm
xsb2 cms vcm ssb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xrsb1 ssb1 tcb vss sky130_fd_pr__res_high_po w=0.35 l=16.71
xrsb2 ssb2 tcb vss sky130_fd_pr__res_high_po w=0.35 l=50.15
* zero capacitor across each sense pair's degeneration
* 4 pF across the 67k of degeneration puts a zero near 600 kHz in the sense gain, with
* its pole near 2.4 MHz where the devices' own 1/gm take over. It buys 7.5 deg at the
* CM crossover against the PMOS input devices' source pole, and leaves the differential
* path alone because pairs a and b cancel at cms for a differential signal.
xlead_a ssa1 ssa2 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, more slows the start-up approach to vcm
xlead_b ssb1 ssb2 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xsmx smx smx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ output-side sum
xsmy cms cms vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=320 l=4 ad=92.8 as=92.8 pd=640.6 ps=640.6 $ vcm-side sum, 1:1 to each PMOS tail

* hold: short the outputs together, the CMFB keeps them at vcm
xhn outp hold outn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ L 1 for low leakage at 105 C
xhp outp holdb outn vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* wire loads
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_cms cms vss 5f
cw_cmc cmc vss 10f
cw_vgc vgc vss 10f
.ends dda
