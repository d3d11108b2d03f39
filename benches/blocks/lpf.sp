* Envelope filter bench, pole and DC gain
vsupply vdd 0 {vdd}
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac -0.5
xlpf inp inn outp outn 0 lpf

.control
ac dec 50 100 10meg
let gain = abs(v(outp) - v(outn))
meas ac dc_gain find gain at=100
let corner = dc_gain / sqrt(2)
meas ac pole when gain=$&corner
let pole_khz = pole / 1e3
echo "pole_khz = $&pole_khz"
.endc
.end
