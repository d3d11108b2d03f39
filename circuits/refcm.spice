* Reference common-mode sense
* The midpoint of two 1 Mohm legs across each reference pair gives that pair's own
* common mode, which the DDA of the same path takes as its vcm. The x inputs then sit
* at the references' common mode, where the squarers' quiescent matches the fixed
* subtraction source. The references come through 200 ohm, so each pair of legs takes
* 0.02% of the swing, the same on both paths.
.subckt refcm sinp sinn cosp cosn sine_cm cosine_cm vss

* sine pair
xsine_p sinp sine_cm vss sky130_fd_pr__res_high_po w=0.35 l=1003.7 $ 1 Mohm, a DC load the 200 ohm source does not see
xsine_n sinn sine_cm vss sky130_fd_pr__res_high_po w=0.35 l=1003.7 $ as the other leg, a match of the legs keeps the carrier off the midpoint
xsine_c sine_cm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 0.5 us with the legs, so x follows the supply ramp and still loses the leg mismatch's carrier

* cosine pair
xcosine_p cosp cosine_cm vss sky130_fd_pr__res_high_po w=0.35 l=1003.7 $ as the sine pair
xcosine_n cosn cosine_cm vss sky130_fd_pr__res_high_po w=0.35 l=1003.7
xcosine_c cosine_cm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire loads
cw_sine_cm sine_cm vss 20f
cw_cosine_cm cosine_cm vss 20f
.ends refcm
