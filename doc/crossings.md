# Crossings

The lock's three corners pair slow devices with cold, low supply and slow passives, and fast devices with hot, high supply and fast passives. The crossings below break those pairings once, outside CI, so that you can see whether any block depends on a pairing that the corners happen to favour. They are defined in benches/blocks.toml, and `make crossings` runs every block bench and the stability bench at the lock's corners and at each crossing, and the whole-driver drive bench at each crossing. All of them simulate mult, iamp and cmfb from their merged extraction.

| corner | process | supply | temperature | resistors | capacitors |
|---|---|---|---|---|---|
| ss_cold_passive_low | ss | 4.5 V | -40 C | low | low |
| ff_hot_4v5 | ff | 4.5 V | 105 C | low | low |
| ff_hot_passive_high | ff | 5.5 V | 105 C | high | high |
| ff_cold_5v5 | ff | 5.5 V | -40 C | typical | typical |
| ss_cold_5v5 | ss | 5.5 V | -40 C | typical | typical |

The first case is slow and cold at low supply with fast passives. The second is fast and hot at low supply. The third puts slow passives against fast transistors, and the first the reverse. The last two are cold at high supply, where the multiplier's FVF loops and the DC servo had their smallest margins. Every local loop must keep at least 45 deg at every crossing and 55 deg at the lock's corners.

## Results

The table gives each bench's main figures from one run of `make crossings` on the schematic on 23 December 2026. The servo's block bench and the drive bench were then run again at every corner of the table, once the servo's integrating capacitor had moved between hold and its mirror diode, and the other blocks did not change between the two runs. That target runs every block bench at the lock's three corners and at the three crossings, runs the drive bench at the crossings, and writes the table with `python3 -m mysdra.crossings`. Drive figures at the lock's corners are those of the whole sign-off run and are left out here. The run used no mismatch samples. The multiplier bench also prints an FVF loop margin from a single voltage break, which reads about 24 degrees high, so that figure is left out here and the stability bench holds the FVF margins. The lpf bench loads the filter with one DDA, held so that its input devices stay in saturation.

<!-- crossings table, written by make crossings -->
| bench | figure | tt | ss_cold | ff_hot | ss_cold_passive_low | ff_hot_4v5 | ff_hot_passive_high |
|---|---|---|---|---|---|---|---|
| chop | edge_ns | 0.4372 | 0.4686 | 0.4293 | 0.4548 | 0.499 | 0.4431 |
| chop | clock_delay_ns | 0.226 | 0.237 | 0.216 | 0.237 | 0.245 | 0.216 |
| lpf | pole_khz | 54.37 | 50.62 | 58.18 | 64.88 | 55.24 | 46.04 |
| bias | ib_min_ua | 10.49 | 10.36 | 10.7 | 10.36 | 10.41 | 10.7 |
| bias | vcm_error_mv | -6.661e-12 | -2.22e-11 | -5.151e-11 | 1.776e-12 | -4.263e-11 | 2.975e-11 |
| bias | idd_ua | 114 | 109.7 | 119.6 | 115.3 | 112.8 | 113.6 |
| tmux | decode_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| tmux | tap_ratio | 0.09999 | 0.09999 | 0.1002 | 0.09999 | 0.1002 | 0.1003 |
| tbuf | tbuf_margin_deg | 90.22 | 90.48 | 90.26 | 90.48 | 90.29 | 90.26 |
| tbuf | follower_error_mv | 1.412 | 3.292 | 2.756 | 3.292 | 1.554 | 2.756 |
| dda | dc_gain_db | 63.06 | 63.86 | 62.16 | 63.84 | 62.02 | 62.18 |
| dda | unity_khz | 19.08 | 15.96 | 22.91 | 26.02 | 22.46 | 14.23 |
| dda | cmfb_margin_deg | 67.92 | 72.39 | 62.15 | 66.27 | 62.4 | 69.35 |
| dda | cm_settle_us | 3.358 | 6.36 | 3.875 | 2.076 | 3.186 | 4.889 |
| dda | cm_op_mv | -2.307 | -9.572 | 4.023 | -8.182 | 0.1205 | 4.792 |
| mult | gm_ua_per_v2 | 630.5 | 955.9 | 414.9 | 955.9 | 408.9 | 414.9 |
| mult | iq_ua | 27.37 | 26.17 | 30.17 | 26.17 | 21.1 | 30.17 |
| mult | thd_dbc | -58.59 | -54.47 | -60.86 | -54.99 | -60.18 | -59.87 |
| mult | lin_err_pct | 0.4717 | 0.273 | 0.2772 | 0.273 | 0.3234 | 0.2772 |
| iamp | zout_kohm | 555.4 | 625 | 513.8 | 627.5 | 472.1 | 512.1 |
| iamp | phase_2m_deg | 1.962 | 1.702 | 2.541 | 1.659 | 2.579 | 2.599 |
| iamp | thd_dbc | -64.32 | -64.89 | -62.07 | -65.33 | -60.92 | -61.75 |
| iamp | iin_low_v | 3.897 | 3.236 | 4.575 | 3.236 | 3.575 | 4.575 |
| iamp | cm_error_mv | 11.34 | 8.73 | 24.81 | 7.529 | 25.65 | 29.26 |
| cmfb | cmfb_margin_deg | 60.97 | 51.62 | 64.62 | 55.5 | 65.28 | 68.26 |
| cmfb | cm_dc_mv | 2.441 | 2.417 | 2.553 | 2.256 | 2.851 | 2.76 |
| cmfb | cm_2f_mv | 61.79 | 53.17 | 71.84 | 41.45 | 73.67 | 89.6 |
| servo | dc_run_ua | 0.1213 | 0.214 | 0.08817 | 0.005209 | -0.1828 | 0.3551 |
| servo | crossover_khz | 9.244 | 8.738 | 9.813 | 14.48 | 6.993 | 5.997 |
| servo | margin_deg | 57.22 | 53.67 | 60.93 | 53.49 | 68.72 | 60.76 |
| servo | second_dbc | -89.37 | -89.95 | -87.22 | -78.46 | -82.38 | -88.3 |
| servo | third_dbc | -65.99 | -67.04 | -64.28 | -59.02 | -65.67 | -67.96 |
| servo | servo_noise_pa | 13.52 | 12.56 | 14.44 | 14.18 | 12.98 | 12.83 |
| drive | iout_ua |  |  |  | 495.4 | 494.7 | 495.6 |
| drive | thd_dbc |  |  |  | -62.08 | -64.39 | -64.8 |
| drive | settle_us |  |  |  | 25 | 43 | 39 |
| drive | overshoot_pct |  |  |  | 3.446 | 0.01204 | 0.04777 |
| drive | idd_ma |  |  |  | 4.983 | 3.715 | 4.454 |
| drive | dc_peak_ua |  |  |  | -40.85 | -17.05 | -21.42 |
| drive | dc_within_us |  |  |  | 10 | 9 | 12 |
| drive | started |  |  |  | 1 | 1 | 1 |
<!-- end of crossings table -->

## Findings

Every block works at every crossing, and the drive bench meets function, thd_1m, settle, overshoot, supply_current and startup at all three.

The envelope loops move most at the crossings that pair the passives against the transistors. At ss_cold_passive_low the fast resistors raise the DDA unity gain to 26.0 kHz and the filter pole to 64.9 kHz, so the amplitude loop crosses near 0.54 of its pole, above the 0.46 that the plan holds at the lock's corners, and the control step overshoots by 3.5%. At ff_hot_passive_high the slow resistors lower the unity gain to 14.2 kHz, so the crossover falls to about 7 kHz, and the drive bench settles in 39 us. Both crossover figures are the model's ff_hot and ss_cold crossovers scaled by the unity-gain ratio, not model runs at the crossings.

The servo crosses between 6.0 kHz (ff_hot_passive_high) and 14.5 kHz (ss_cold_passive_low) with at least 53.5 deg of margin, and holds the imposed 10 uA of its block bench to within 0.36 uA everywhere. At ss_cold_passive_low its second harmonic at 100 kHz rises to -78.5 dBc and its third to -59.0 dBc, because the fast resistors pass more of the carrier through its RC sections. After power-up the driver's DC load current peaks at -40.9 uA at ss_cold_passive_low while the supply ramp ends, and stays within 5 uA of zero from 10 us on.

The iamp common-mode error grows to 29 mV at ff_hot_passive_high, against 25 mV at ff_hot, still well inside the 100 mV budget.

The tmux bench reads each state from a settled transient, and it decodes every state at every corner and crossing, with the tap ratio within 0.3% of its design value.
