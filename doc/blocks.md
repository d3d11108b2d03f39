# Mysdra blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, built from `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5`, `sky130_fd_pr__res_high_po` and `sky130_fd_pr__cap_mim_m3_1`. Sizes are in microns. Every MOSFET carries ad, as, pd and ps. Each block carries its estimated wire loads as small capacitors named `cw_*` on its main nets. The top level `circuits/mysdra.spice` only wires the blocks.

## Conventions

| item | convention |
|---|---|
| supply | vdd from 4.5 to 5.5 V, vss at 0 V, NMOS bodies on vss, PMOS bodies on vdd |
| common mode | vcm is vdd/2 from the bias divider |
| bias | each block that needs bias has one port `ib`, into which the bias block sources 10 uA from a PMOS mirror (the pin must stay at least 0.6 V below vdd) |
| logic | 5 V CMOS levels, complements are brought in where a transmission gate needs them |
| loop breaks | a local loop that a stability bench must open is brought out as a pair of ports, joined at the top level |

## Ports and targets

| block | ports | target |
|---|---|---|
| rsense | outp ioutp ioutn outn vss | 500 ohm each side, 0.25 V peak at 500 uA |
| chop | inp inn outp outn ph1 ph1b ph2 ph2b gap gapb vdd vss | straight in ph1, crossed in ph2, outputs shorted in the gap |
| clkbuf | c1 c2 ph1 ph1b ph2 ph2b gap gapb vdd vss | pin to switch gate within 0.4 ns at ss_cold |
| lpf | inp inn outp outn vss | 1 Mohm legs and no capacitor of its own, pole at 55.7 kHz at tt with the DDA input gates and the test taps as its load, in the model's envelope deck |
| dda | ap an bp bn cp cn outp outn vcm hold holdb cms cmc ib vdd vss | integrator, unity-gain frequency near 18.9 kHz at tt, DC gain at least 54 dB, output common mode at vcm, CM loop with a 0.5 pF lead across each sense pair and at least 60 deg of margin in the stability bench |
| mult | xp xn yp yn iop ion ib vdd vss and the FVF loop-break pairs | differential sink current 100 uA peak (50 uA a port) at x = 0.32 V and y = 0.5 V peak |
| iamp | iin out ctl ib vdd vss | output current 10 times the input current, at most 1 pF on the output |
| cmfb | outp outn vcm ctl ib vdd vss | output common mode within 0.1 V of vdd/2 |
| tmux | tm0 tm1 hold holdb, filter outputs, tsel, ib, vdd vss | mode decode, tap averages and the test mux |
| tbuf | inp inm out ib vdd vss | unity-gain buffer into 10 Mohm and 100 pF |
| bias | ibias, the ib outputs, vcm, vdd vss | 10 uA copies and the vcm divider, at most 0.2 mA |
| servo | outp outn correctp correctn vdd vss | differential DC servo, two RC sections of outp - outn into a weak-inversion integrator whose 6.3 pF sits between its output and its mirror diode, steering a 16 uA pair on the iamp inputs, crossover 8.7 to 9.8 kHz with 1 kohm in its block bench, biased from its own 1 Mohm reference |

## Signal levels at 500 uA peak

| node | level |
|---|---|
| y of each mult | sine or cosine reference, 0.5 V peak differential around vdd/2, through 200 ohm |
| x of the sine mult | DC from dda_i, about 0.32 V differential at tt |
| x of the cosine mult | DC from dda_q, near zero |
| iamp input | the summed sink currents of both mults, about 105 uA quiescent with 50 uA peak signal |
| outp, outn | vdd/2 plus or minus 0.5 V at 1 kohm |
| filter levels | 0.16 V differential from each in-phase filter, 0.32 V control |

The loop factor from the sine mult's x to the sum of the two in-phase levels is (4/pi) Rs times the tap attenuation times the transconductance from x to the peak load current. The model bench measures it near 0.90 at tt, 1.49 at ss_cold and 0.52 at ff_hot, because the squarers' gain follows the carrier mobility. The amplitude loop's crossover is about the DDA's unity-gain frequency times that factor. The unity-gain frequency of 18.9 kHz at tt, 15.8 kHz at ss_cold and 22.5 kHz at ff_hot follows the res_high_po degeneration and takes back part of the mobility's spread, so the crossover is 16.2, 21.7 and 11.6 kHz in the model runs of 23 December 2026 on commit e7abbaf (`make parameters`). The filter pole of 51.5 kHz at ss_cold keeps that corner at 0.42 of its pole.
