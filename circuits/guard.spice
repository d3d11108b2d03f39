* Envelope loop guard
.subckt guard ia_p ia_n xi_p xi_n xq_p xq_n hold_i holdb_i ib vdd vss

* bias from the 10 uA into ib, L=8 to match the 20 uA references
xmn_ib ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up hold of dda_i
* The timer starts only when the bias current arrives, so with a 5 us supply ramp dda_i
* stays held until the DDA common modes and the current path are up. It does not watch
* the supply, so a supply ramp of 50 us or slower releases dda_i before the current path
* is up. One sixteenth of ib, 0.6 uA.
xmn_timer_ref timer_ref ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long PMOS pair, the copy stays accurate up to 1 V below vdd
xmp_timer_ref timer_ref timer_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_timer timer timer_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.5 pF at 0.6 uA releases the hold 10.6 to 15.0 us after the supply ramp starts (guard bench)
xc_timer timer vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* long inverter, little crowbar current while the timer ramps through its threshold
xmn_hold hold_i timer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_hold hold_i timer vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_holdb holdb_i hold_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_holdb holdb_i hold_i vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current limit
* Copies of the current amplifiers' input diodes read the multipliers' summed output.
* When one side exceeds the other by the reference, its comparator node rises and
* pulls both x pairs toward zero, so the load current stays near 1.25 times 500 uA after
* an open load or stopped clocks, whatever the corner.
* cascode gate as the current amplifiers make it, 5 uA into a long PMOS diode
xmn_cascode_ref cascode_gate ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_cascode_ref cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Copies of 1/6.2 of an input diode against 20 uA put the limit 18 to 23% above 500 uA
* on DC. Mismatch of these short copies against the diodes moves it by 3 to 4% (sigma),
* and a limit within 10% tripped on the carrier's peaks in mismatch samples.
xmp_copy_p1 copy_p1 ia_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=19.3 l=0.5 ad=5.6 as=5.6 pd=39.2 ps=39.2
xmp_casc_p1 over_p cascode_gate copy_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.62 l=1 ad=2.21 as=2.21 pd=15.82 ps=15.82
xmp_copy_p2 copy_p2 ia_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=19.3 l=0.5 ad=5.6 as=5.6 pd=39.2 ps=39.2
xmp_casc_p2 mirror_p cascode_gate copy_p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.62 l=1 ad=2.21 as=2.21 pd=15.82 ps=15.82
xmp_copy_n1 copy_n1 ia_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=19.3 l=0.5 ad=5.6 as=5.6 pd=39.2 ps=39.2
xmp_casc_n1 over_n cascode_gate copy_n1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.62 l=1 ad=2.21 as=2.21 pd=15.82 ps=15.82
xmp_copy_n2 copy_n2 ia_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=19.3 l=0.5 ad=5.6 as=5.6 pd=39.2 ps=39.2
xmp_casc_n2 mirror_n cascode_gate copy_n2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.62 l=1 ad=2.21 as=2.21 pd=15.82 ps=15.82

* comparators, each side against the other plus the reference
* NMOS mirrors at 1:1, L=4 for matching at 30 uA
xmn_mirror_n mirror_n mirror_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_against_p over_p mirror_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_mirror_p mirror_p mirror_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_against_n over_n mirror_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 20 uA references, twice ib
xmn_reference_p over_p ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_reference_n over_n ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* trip detectors
* A low-threshold inverter on each comparator node trips about 0.8 V above its rest,
* where a switch gate would need 3 V, so the node slews far enough within a carrier peak.
xmn_detect_p detect_p over_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_detect_p detect_p over_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_trip_p trip_p detect_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_trip_p trip_p detect_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_detect_n detect_n over_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_detect_n detect_n over_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_trip_n trip_n detect_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_trip_n trip_n detect_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge of x
* Small switches still outrun a DDA output driven by its whole input error.
xmn_limit_ip xi_p trip_p xi_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_limit_in xi_p trip_n xi_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_limit_qp xq_p trip_p xq_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_limit_qn xq_p trip_n xq_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_timer timer vss 10f
cw_over_p over_p vss 10f
cw_over_n over_n vss 10f
cw_ia_p ia_p vss 10f
cw_ia_n ia_n vss 10f
.ends guard
