* Test mux bench, decode and tap levels in all four states
vsupply vdd 0 {vdd}

* filter outputs, 80 mV in-phase and 8 mV quadrature half-levels around mid-rail
vip_p ip_p 0 {vdd/2+0.08}
vip_n ip_n 0 {vdd/2-0.08}
vin_p in_p 0 {vdd/2+0.08}
vin_n in_n 0 {vdd/2-0.08}
vqp_p qp_p 0 {vdd/2+0.008}
vqp_n qp_n 0 {vdd/2-0.008}
vqn_p qn_p 0 {vdd/2+0.008}
vqn_n qn_n 0 {vdd/2-0.008}
vc_p c_p 0 {vdd/2+0.16}
vc_n c_n 0 {vdd/2-0.16}
vtm0 tm0 0 0
vtm1 tm1 0 0
xtmux tm0 tm1 hold holdb ip_p ip_n in_p in_n qp_p qp_n qn_p qn_n c_p c_n tsel vdd 0 tmux
* buffer input load
ctsel tsel 0 50f

.csparam supply={vdd}
.csparam half={vdd/2}

.control
* state 00, reference
op
let level = v(tsel)
set v00 = "$&level"
let level = v(hold)
set hold00 = "$&level"

* state 01, quadrature
alter vtm0 dc = $&supply
op
let level = v(tsel)
set v01 = "$&level"
let level = v(hold)
set hold01 = "$&level"

* state 10, in-phase
alter vtm0 dc = 0
alter vtm1 dc = $&supply
op
let level = v(tsel)
set v10 = "$&level"

* state 11, reference
alter vtm0 dc = $&supply
op
let level = v(tsel)
set v11 = "$&level"
let level = v(hold)
set hold11 = "$&level"

let quadrature_mv = ($v01 - $v11) * 1e3
let inphase_mv = ($v10 - $v11) * 1e3
let reference_mv = ($v00 - half) * 1e3
let ratio = quadrature_mv / inphase_mv
let decode = ($hold00 lt 0.5) * ($hold01 gt half) * ($hold11 gt half) * (abs($v00 - $v11) lt 1e-4)
echo "quadrature_mv = $&quadrature_mv"
echo "inphase_mv = $&inphase_mv"
echo "reference_mv = $&reference_mv"
echo "tap_ratio = $&ratio"
echo "decode_ok = $&decode"
.endc
.end
