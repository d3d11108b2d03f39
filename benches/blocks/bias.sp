* Bias bench, the nine 10 uA outputs into diode loads and the vcm divider
vsupply vdd 0 {vdd}
ibias 0 ibias 10u
xbias ibias vcm o1 o2 o3 o4 o5 o6 o7 o8 o9 vdd 0 bias

* each output into an NMOS diode like the blocks' own
vo1 o1 d1 0
vo2 o2 d2 0
vo3 o3 d3 0
vo4 o4 d4 0
vo5 o5 d5 0
vo6 o6 d6 0
vo7 o7 d7 0
vo8 o8 d8 0
vo9 o9 d9 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 d2 d2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 d3 d3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 d4 d4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5 d5 d5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6 d6 d6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7 d7 d7 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd8 d8 d8 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd9 d9 d9 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let outputs = vector(9)
let outputs[0] = i(vo1)
let outputs[1] = i(vo2)
let outputs[2] = i(vo3)
let outputs[3] = i(vo4)
let outputs[4] = i(vo5)
let outputs[5] = i(vo6)
let outputs[6] = i(vo7)
let outputs[7] = i(vo8)
let outputs[8] = i(vo9)
let low = vecmin(outputs) * 1e6
let high = vecmax(outputs) * 1e6
let vcm_error = (v(vcm) - v(vdd) / 2) * 1e3
let supply = -i(vsupply) * 1e6
echo "ib_min_ua = $&low"
echo "ib_max_ua = $&high"
echo "vcm_error_mv = $&vcm_error"
echo "idd_ua = $&supply"
.endc
.end
