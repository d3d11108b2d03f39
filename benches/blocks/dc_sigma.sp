DC load current sigma expected from each device group
* Run on the schematics with no mismatch (--schematic --samples 0). The kit draws only a
* threshold shift for the g5v0d10v5 devices, 8.2 mV um (nfet) and 12 mV um (pfet) over
* sqrt(l w mult), so each group's current sigma is gm times that shift. The deck refers
* each to the load current, half of a side's difference, through the 1:10 gain where
* the group feeds an iamp input.

.include benches/blocks/dc_driver.spice

.control
set num_threads=1

* x_i and the control at the design level for this temperature
let mobility = ((@rload[temp]+273.15)/300.15)^(-1.5)
let x_inphase = 500e-6/(5*625e-6*mobility*0.5)
let x_high = @vsupply[dc]/2+x_inphase/2
let x_low = @vsupply[dc]/2-x_inphase/2
alter vxip dc = $&x_high
alter vxin dc = $&x_low
alter vctlp dc = $&x_high
alter vctln dc = $&x_low

op
echo "dc_sigma: operating point done"

* threshold sigma of each group, V
let nfet_sigma = 8.2e-3
let pfet_sigma = 12e-3
let sink_vt = nfet_sigma/sqrt(64*0.8)
let sink_casc_vt = nfet_sigma/sqrt(200*2)
let mirror_in_vt = pfet_sigma/sqrt(120*0.5)
let mirror_out_vt = pfet_sigma/sqrt(1200*0.5)
let subtract_vt = pfet_sigma/sqrt(4*2*47)
let square_vt = nfet_sigma/sqrt(28.7*4)

* gm and drain current of each group at the operating point
let sink_gm = @m.xiamp_p.xmn_sink.msky130_fd_pr__nfet_g5v0d10v5[gm]
let sink_id = @m.xiamp_p.xmn_sink.msky130_fd_pr__nfet_g5v0d10v5[id]
let sink_casc_gm = @m.xiamp_p.xmn_sink_casc.msky130_fd_pr__nfet_g5v0d10v5[gm]
let sink_casc_gds = @m.xiamp_p.xmn_sink_casc.msky130_fd_pr__nfet_g5v0d10v5[gds]
let sink_gds = @m.xiamp_p.xmn_sink.msky130_fd_pr__nfet_g5v0d10v5[gds]
let mirror_gm = @m.xiamp_p.xmp_out.msky130_fd_pr__pfet_g5v0d10v5[gm]
let mirror_id = @m.xiamp_p.xmp_out.msky130_fd_pr__pfet_g5v0d10v5[id]
let subtract_s_gm = @m.xmult_s.xsubtractp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let subtract_s_id = @m.xmult_s.xsubtractp.msky130_fd_pr__pfet_g5v0d10v5[id]
let square_s_gm = @m.xmult_s.xsquare3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let square_s_id = @m.xmult_s.xsquare3.msky130_fd_pr__nfet_g5v0d10v5[id]
let subtract_c_gm = @m.xmult_c.xsubtractp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let square_c_gm = @m.xmult_c.xsquare3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let square_c_id = @m.xmult_c.xsquare3.msky130_fd_pr__nfet_g5v0d10v5[id]
let input_id = i(vinp)
echo "dc_sigma: device parameters read"

* The subtraction array is one instance m=47 mult=47, so its gm is already the array's.
* Two sides each, so a difference carries sqrt(2) of one side, half reaches the load.
let side = sqrt(2)/2
let sink_ua = 1e6*side*sink_gm*sink_vt
let sink_casc_ua = 1e6*side*sink_casc_gm*sink_casc_vt*sink_gds/(sink_casc_gm+sink_gds)
let mirror_ua = 1e6*side*mirror_gm*sqrt(mirror_in_vt^2+mirror_out_vt^2)
let subtract_s_ua = 1e6*side*10*subtract_s_gm*subtract_vt
let subtract_c_ua = 1e6*side*10*subtract_c_gm*subtract_vt
let square_s_ua = 1e6*side*10*sqrt(2)*square_s_gm*square_vt
let square_c_ua = 1e6*side*10*sqrt(2)*square_c_gm*square_vt
let total_ua = sqrt(sink_ua^2+sink_casc_ua^2+mirror_ua^2+subtract_s_ua^2+subtract_c_ua^2+square_s_ua^2+square_c_ua^2)

let sink_gm_over_id = sink_gm/sink_id
let mirror_gm_over_id = mirror_gm/abs(mirror_id)
let subtract_gm_over_id = subtract_s_gm/abs(subtract_s_id)
let square_gm_over_id = square_s_gm/square_s_id
let sink_id_ua = 1e6*sink_id
let mirror_id_ua = 1e6*abs(mirror_id)
let subtract_id_ua = 1e6*abs(subtract_s_id)
let square_s_id_ua = 1e6*square_s_id
let square_c_id_ua = 1e6*square_c_id
let input_ua = 1e6*input_id

echo "sink_sigma_ua = $&sink_ua"
echo "sink_cascode_sigma_ua = $&sink_casc_ua"
echo "mirror_sigma_ua = $&mirror_ua"
echo "subtract_s_sigma_ua = $&subtract_s_ua"
echo "subtract_c_sigma_ua = $&subtract_c_ua"
echo "square_s_sigma_ua = $&square_s_ua"
echo "square_c_sigma_ua = $&square_c_ua"
echo "total_sigma_ua = $&total_ua"
echo "sink_id_ua = $&sink_id_ua"
echo "sink_gm_over_id = $&sink_gm_over_id"
echo "mirror_id_ua = $&mirror_id_ua"
echo "mirror_gm_over_id = $&mirror_gm_over_id"
echo "subtract_id_ua = $&subtract_id_ua"
echo "subtract_gm_over_id = $&subtract_gm_over_id"
echo "square_s_id_ua = $&square_s_id_ua"
echo "square_c_id_ua = $&square_c_id_ua"
echo "square_gm_over_id = $&square_gm_over_id"
echo "input_ua = $&input_ua"
.endc
.end
