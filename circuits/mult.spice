* FVF squarer multiplier
.subckt mult xp xn yp yn iop ion ib vdd vss fvop fvip fvon fvin

* bias from ib
xbias ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA into the PMOS diode
xbiasn pbias ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA units, L=2 for matching to the port sources
xbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* positive FVF
* 25 uA input bias, five units
xsourcep dp pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one fifth of a squarer, sets the squarer quiescent
xinputp dp xp sp vss sky130_fd_pr__nfet_g5v0d10v5 w=5.74 l=4 ad=1.66 as=1.66 pd=12.06 ps=12.06
* level shift, narrow for a large Vgs
xshiftp vdd dp fvop vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA follower tail
xtailp fvop ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feedback, wide for Vdsat under 0.2 V at 660 uA, ss
xfeedp sp fvip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* dominant pole of the FVF loop, 0.5 pF for 45 MHz crossover
xcompp dp bottomp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 3.8 kohm puts a zero near 80 MHz against the follower's pole at fvop
* It sits between the bottom plate and vss, which leaves the wiring of dp as it was.
xzerop bottomp vss vss sky130_fd_pr__res_high_po w=0.69 l=7.2

* negative FVF, a copy of the positive one
xsourcen dn pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputn dn xn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=5.74 l=4 ad=1.66 as=1.66 pd=12.06 ps=12.06
xshiftn vdd dn fvon vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn fvon ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeedn sn fvin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcompn dn bottomn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xzeron bottomn vss vss sky130_fd_pr__res_high_po w=0.69 l=7.2

* squarers
* Squarers 3 and 4 drive iop, so iop minus ion is +G x y.
* Their quiescent is five times the FVF input bias only while y and x share one common mode.
* K near 625 uA/V2 for 100 uA peak, L=4 against velocity saturation
xsquare1 ion yp sp vss sky130_fd_pr__nfet_g5v0d10v5 w=28.7 l=4 ad=8.32 as=8.32 pd=57.98 ps=57.98
xsquare2 ion yn sn vss sky130_fd_pr__nfet_g5v0d10v5 w=28.7 l=4 ad=8.32 as=8.32 pd=57.98 ps=57.98
xsquare3 iop yp sn vss sky130_fd_pr__nfet_g5v0d10v5 w=28.7 l=4 ad=8.32 as=8.32 pd=57.98 ps=57.98
xsquare4 iop yn sp vss sky130_fd_pr__nfet_g5v0d10v5 w=28.7 l=4 ad=8.32 as=8.32 pd=57.98 ps=57.98

* quiescent subtraction
* 235 uA, trimmed to leave about 25 uA of the squarer pair
xsubtractp iop pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=47 mult=47 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsubtractn ion pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=47 mult=47 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mult
