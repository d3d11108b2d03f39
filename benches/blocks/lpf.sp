* Envelope filter bench, pole with its DDA load
vsupply vdd 0 {vdd}
ibias vdd ib dc 10u
vvcm vcm 0 dc {vdd/2}
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5
xlpf inp inn outp outn 0 lpf

* next stage, one DDA pair with the others at vcm
* Hold keeps the DDA outputs at vcm, so its input devices stay in saturation.
xdda outp outn vcm vcm vcm vcm doutp doutn vcm vdd 0 cms cms ib ib cms vdd 0 dda

.control
ac dec 50 100 10meg
let gain = abs(v(outp) - v(outn))
meas ac dc_gain find gain at=100
let corner = dc_gain / sqrt(2)
let pole = -1
meas ac pole when gain=$&corner
if pole < 0
  echo "lpf: pole not found"
  quit 1
end
let pole_khz = pole / 1e3
echo "pole_khz = $&pole_khz"
.endc
.end
