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

* Step the test pins through 00, 01, 10 and 11, 30 us a state, and read each level from
* the transient. An operating point per state is not used because at ss_cold the one of
* state 11 leaves tsel 0.15 mV below its tap while both switches of the closed gate still
* carry 0.13 uA into it, a solution that breaks KCL at tsel, and the transient, or the
* same operating point with the KLU solver, puts tsel within 1 uV of the tap.
vtm0 tm0drive 0 pwl(0 0 30u 0 30.01u {vdd} 60u {vdd} 60.01u 0 90u 0 90.01u {vdd})
vtm1 tm1drive 0 pwl(0 0 60u 0 60.01u {vdd})
rtm0 tm0drive tm0 1k
rtm1 tm1drive tm1 1k
xtmux tm0 tm1 hold holdb ip_p ip_n in_p in_n qp_p qp_n qn_p qn_n c_p c_n tsel vdd 0 tmux

* buffer input load
ctsel tsel 0 50f

.csparam half={vdd/2}

.control
set num_threads=1
save tsel hold
tran 10n 120u

* preset levels that fail the decode if a measure does not run
let v00 = 0
let v01 = 0
let v10 = 0
let v11 = 1
let early00 = 1
let early11 = 0
let hold00 = 5
let hold01 = 0
let hold11 = 0

* read each state over its last 3 us
meas tran v00 avg v(tsel) from=27u to=30u
meas tran v01 avg v(tsel) from=57u to=60u
meas tran v10 avg v(tsel) from=87u to=90u
meas tran v11 avg v(tsel) from=117u to=120u
meas tran hold00 find v(hold) at=29u
meas tran hold01 find v(hold) at=59u
meas tran hold11 find v(hold) at=119u

* Check that both reference levels had settled 10 us earlier. The charge that tsel brings
* from the previous state leaves through the tap network with a time constant near 1.2 us
* at ss_cold, so a state needs about 15 us to settle within 1 uV.
meas tran early00 avg v(tsel) from=17u to=20u
meas tran early11 avg v(tsel) from=107u to=110u
let settled = (abs(v00 - early00) lt 1e-5) * (abs(v11 - early11) lt 1e-5)

let quadrature_mv = (v01 - v11) * 1e3
let inphase_mv = (v10 - v11) * 1e3
let reference_mv = (v00 - half) * 1e3
let ratio = quadrature_mv / inphase_mv
let decode = (hold00 lt 0.5) * (hold01 gt half) * (hold11 gt half) * (abs(v00 - v11) lt 1e-4) * settled
echo "quadrature_mv = $&quadrature_mv"
echo "inphase_mv = $&inphase_mv"
echo "reference_mv = $&reference_mv"
echo "tap_ratio = $&ratio"
echo "decode_ok = $&decode"
.endc
.end
