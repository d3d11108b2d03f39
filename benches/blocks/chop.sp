* Demodulator edge bench, clkbuf and chop into their filters
.param freq=2e6 period={1/freq} gap=2n edge=1n

vsupply vdd 0 {vdd}

* clocks through 50 ohm, 1 ns edges, 2 ns gap
vc1 c1_source 0 pulse(0 {vdd} {gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vc2 c2_source 0 pulse(0 {vdd} {period/2+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
rc1 c1_source c1 50
rc2 c2_source c2 50
xclk c1 c2 ph1 ph1b ph2 ph2b gap gapb vdd 0 clkbuf

* sense resistor at its peak, 0.25 V across 500 ohm at mid-rail
vtop top 0 {vdd/2+0.375}
xrsense top bottom n1 n2 0 rsense
isense bottom 0 500u
vn1 n1 0 {vdd/2}
vn2 n2 0 {vdd/2}

* two demodulators on the same clocks, each into its filter
xchop_a top bottom da_p da_n ph1 ph1b ph2 ph2b gap gapb vdd 0 chop
xchop_b top bottom db_p db_n ph1 ph1b ph2 ph2b gap gapb vdd 0 chop
xlpf_a da_p da_n fa_p fa_n 0 lpf
xlpf_b db_p db_n fb_p fb_n 0 lpf

.csparam half={vdd/2}

.control
save v(top) v(bottom) v(da_p) v(da_n) v(c1) v(c2) v(ph1) v(ph2) v(gap)
tran 50p 2.2u 1.5u
let sense = v(top) - v(bottom)
let demod = v(da_p) - v(da_n)

* clock delay, pin to switch gate at the falling edge of c1
meas tran pin_fall when v(c1)=$&half fall=1
meas tran gate_fall when v(ph1)=$&half fall=1
let delay_ns = (gate_fall - pin_fall) * 1e9
echo "clock_delay_ns = $&delay_ns"

* effective edge, from the area of the demodulated level around the ph1 to ph2 change
meas tran pin_rise when v(c2)=$&half rise=1
let gap_centre = (pin_fall + pin_rise) / 2
let window_start = gap_centre - 20n
let window_stop = gap_centre + 20n
meas tran area integ demod from=$&window_start to=$&window_stop
meas tran level avg sense from=$&window_start to=$&window_stop
let effective = (area / level + window_start + window_stop) / 2
let edge_ns = (effective - gap_centre) * 1e9
echo "edge_ns = $&edge_ns"
.endc
.end
