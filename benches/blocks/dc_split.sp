DC load current split by block, from the driver's own mismatch draws
* Zero-volt sources at the multiplier and current-amplifier ports split the operating
* point's DC load current into the parts that each block's mismatch sets.

.include benches/blocks/dc_driver.spice

.control
set num_threads=1

* x_i and the control at the design level for this temperature, as operating.spice sets it
let mobility = ((@rload[temp]+273.15)/300.15)^(-1.5)
let x_inphase = 500e-6/(5*625e-6*mobility*0.5)
let x_high = @vsupply[dc]/2+x_inphase/2
let x_low = @vsupply[dc]/2-x_inphase/2
alter vxip dc = $&x_high
alter vxin dc = $&x_low
alter vctlp dc = $&x_high
alter vctln dc = $&x_low
echo "dc_split: x_i at $&x_inphase V"

* operating point, test state 01
op
let check = i(vload)+i(vsp)+i(vsn)+i(vcp)+i(vcn)+i(vinp)+i(vinn)+i(vddp)+i(vddn)+i(voutp)+i(voutn)
if length(check) <> 1
  echo "ERROR: an ammeter is missing"
  quit 1
end
if v(hold) < 4
  echo "ERROR: hold not asserted"
  quit 1
end
echo "dc_split: operating point done"

* port currents, uA
* The mirror's PMOS cascode biases take 10 uA of the supply pin, as drawn.
let mult_s_ua = 1e6*(i(vsp)-i(vsn))
let mult_c_ua = 1e6*(i(vcp)-i(vcn))
let input_p = i(vinp)
let input_n = i(vinn)
let mirror_p = i(vddp)-input_p-10e-6
let mirror_n = i(vddn)-input_n-10e-6
let out_p = i(voutp)
let out_n = i(voutn)
let sink_p = mirror_p-out_p
let sink_n = mirror_n-out_n
let ratio_p = mirror_p/input_p
let ratio_n = mirror_n/input_n

* Half of each side's difference reaches the load, the common part goes to the CM loop.
let ratio_mean = (ratio_p+ratio_n)/2
let input_mean = (input_p+input_n)/2
let input_part_ua = 0.5e6*ratio_mean*(input_p-input_n)
let mult_s_part_ua = 0.5*ratio_mean*mult_s_ua
let mult_c_part_ua = 0.5*ratio_mean*mult_c_ua
let mirror_part_ua = 0.5e6*input_mean*(ratio_p-ratio_n)
let sink_part_ua = -0.5e6*(sink_p-sink_n)
let sum_ua = input_part_ua+mirror_part_ua+sink_part_ua
let dc_load_ua = 1e6*i(vload)
let input_ua = 1e6*input_mean
let sink_ua = 1e6*(sink_p+sink_n)/2
let ctl_v = v(ctl)

echo "dc_load_ua = $&dc_load_ua"
echo "sum_ua = $&sum_ua"
echo "mult_s_part_ua = $&mult_s_part_ua"
echo "mult_c_part_ua = $&mult_c_part_ua"
echo "mirror_part_ua = $&mirror_part_ua"
echo "sink_part_ua = $&sink_part_ua"
echo "input_ua = $&input_ua"
echo "ratio = $&ratio_mean"
echo "sink_ua = $&sink_ua"
echo "ctl_v = $&ctl_v"
.endc
.end
