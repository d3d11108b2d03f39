# Design failures

Each note gives the failure, its cause and the fix.

| block | failure | cause | fix |
|---|---|---|---|
| mysdra | Both loops ran away in the first whole-driver run at tt. | The DDA outputs were wired to the multipliers' x inputs with the sign that adds to the error. | The outputs of dda_i and dda_q are crossed at the top level, and the next run settled both loops. |
| mysdra | Supply current of 9.8 mA at tt, and the load current 4% short at a given control. | The DDA output common mode sits 150 mV below vcm, which raises the squarers' overdrive and so the multipliers' quiescent current. | Open. The DDA common-mode loop must hold its outputs at vcm. |
| bias | Outputs gave 10.75 uA for 10 uA in. | Channel-length modulation of L=2 mirrors between the 1.4 V diode and the 3.75 V loads. | L=4 on both mirrors, now 10.5 uA. |
| iamp | A plain L=0.5 cascode gave only 70 to 370 kohm and moved the 1:10 ratio by 2% with output voltage. | The 5 V PMOS at L=0.5 has an Early voltage near 2 V. | L=1 cascodes and a second output cascode, 4 to 5 Mohm on the PMOS side. |
| iamp | The NMOS sink went into triode at ff_hot. | The cascode bias diodes did not track the sink's overdrive with temperature. | The upper bias diode is sized at the cascode's current density. |
| cmfb | A diode-loaded control node could not hold the common mode against the quiescent spread without a 500 MHz crossover. | Proportional gain alone. | The control node integrates on 3 kohm and 5 pF, with degenerated sense pairs. |
| cmfb | 20 uA of 2f common-mode current at 10 MHz moved the common mode by 134 mV. | The loop crossed at 35 MHz. | Less degeneration, larger tails and shorter sinks, 69 MHz and 63 mV. |
| mult | THD of -50.2 dBc at ss_cold. | Mobility degradation and velocity saturation in L=2 squarers. | L=4 squarers and 25 uA of FVF bias, -54.5 dBc. |
| mult | The positive FVF input device had 0.21 V of saturation margin at ff_hot. | The level-shift follower's Vgs shrinks at fast and hot. | A narrower follower, 0.64 V of margin. |
| mult | Quiescent current drifted to 40 uA a port. | The PMOS sources deliver 6 to 10% more at their higher Vds. | The subtraction source was resized, 26 to 30 uA over the corners. |
