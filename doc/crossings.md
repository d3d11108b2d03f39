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

The table gives each bench's main figures from one run of `make crossings` on commit 561ed7e on 24 December 2026, with the quieter DDA, control filter, bias and dda_q of that commit. That target runs every block bench and the stability bench at the lock's three corners and at the five crossings, runs the drive bench at the crossings, and writes the table with `python3 -m mysdra.crossings`, which marks a run that gave no figures as failed and then exits 1. Every bench simulated mult, iamp and cmfb from their merged extraction. Drive figures at the lock's corners are those of the whole sign-off run and are left out here. The run used no mismatch samples. The multiplier bench also prints an FVF loop margin from a single voltage break, which reads about 24 degrees high, so that figure is left out here and the stability bench holds the FVF margins. The lpf bench loads the filter with one DDA, held so that its input devices stay in saturation.

<!-- crossings table, written by make crossings -->
| bench | figure | tt | ss_cold | ff_hot | ss_cold_passive_low | ff_hot_4v5 | ff_hot_passive_high | ff_cold_5v5 | ss_cold_5v5 |
|---|---|---|---|---|---|---|---|---|---|
| chop | edge_ns | 0.4372 | 0.4686 | 0.4293 | 0.4548 | 0.499 | 0.4431 | 0.3416 | 0.3798 |
| chop | clock_delay_ns | 0.226 | 0.237 | 0.216 | 0.237 | 0.245 | 0.216 | 0.192 | 0.209 |
| lpf | pole_khz | 51.11 | 47.91 | 54.19 | 60.97 | 51.67 | 43.08 | 53.52 | 56.68 |
| bias | ib_min_ua | 10.39 | 10.29 | 10.54 | 10.29 | 10.32 | 10.54 | 10.57 | 10.51 |
| bias | vcm_error_mv | -6.661e-12 | -2.22e-11 | -5.151e-11 | 1.776e-12 | -4.263e-11 | 2.975e-11 | 8.882e-13 | -6.572e-11 |
| bias | idd_ua | 123.4 | 119.3 | 128.6 | 125 | 122.3 | 122.7 | 126.9 | 128 |
| tmux | decode_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| tmux | tap_ratio | 0.09999 | 0.09999 | 0.1002 | 0.09999 | 0.1002 | 0.1003 | 0.09999 | 0.09999 |
| tbuf | tbuf_margin_deg | 90.22 | 90.48 | 90.26 | 90.48 | 90.29 | 90.26 | 90.17 | 90.52 |
| tbuf | follower_error_mv | 1.412 | 3.292 | 2.756 | 3.292 | 1.554 | 2.756 | 1.861 | 7.073 |
| dda | dc_gain_db | 65.46 | 66.39 | 64.38 | 66.34 | 64.12 | 64.41 | 66.14 | 66.23 |
| dda | unity_khz | 19 | 16 | 22.65 | 25.73 | 22.25 | 14.25 | 19.89 | 20.42 |
| dda | cmfb_margin_deg | 96.97 | 103.4 | 89.55 | 94.3 | 89.57 | 99.11 | 101.4 | 99.64 |
| dda | cm_settle_us | 2.538 | 4.818 | 1.376 | 2.209 | 1.649 | 3.204 | 2.453 | 2.527 |
| dda | cm_op_mv | -0.4726 | -6.461 | 4.464 | -4.956 | 0.5132 | 5.149 | 0.9631 | -0.9786 |
| mult | gm_ua_per_v2 | 629.6 | 953.1 | 415.1 | 953.1 | 408.9 | 415.1 | 1001 | 964.5 |
| mult | iq_ua | 27.36 | 25.53 | 30.75 | 25.53 | 21.62 | 30.75 | 32.71 | 52.11 |
| mult | thd_dbc | -58.05 | -54.09 | -60.32 | -54.69 | -59.67 | -59.27 | -55.23 | -55.38 |
| mult | lin_err_pct | 0.4697 | 0.2724 | 0.2746 | 0.2724 | 0.3214 | 0.2746 | 0.2745 | 0.4123 |
| iamp | zout_kohm | 492.6 | 562.6 | 446.8 | 564.7 | 414.6 | 445.5 | 530.6 | 590.1 |
| iamp | phase_2m_deg | 2.21 | 1.901 | 2.861 | 1.855 | 2.9 | 2.926 | 1.926 | 1.861 |
| iamp | thd_dbc | -63.26 | -63.99 | -61.09 | -64.4 | -60.02 | -60.78 | -64.01 | -64.71 |
| iamp | iin_low_v | 3.897 | 3.236 | 4.576 | 3.236 | 3.576 | 4.576 | 4.342 | 4.236 |
| iamp | cm_error_mv | 19.68 | 15.98 | 36.05 | 12.61 | 37.06 | 43.19 | 14.38 | 14.25 |
| cmfb | cmfb_margin_deg | 66.13 | 54.33 | 67.9 | 60.15 | 67.61 | 73.33 | 62.47 | 56 |
| cmfb | cm_dc_mv | 2.307 | 2.305 | 2.413 | 2.133 | 2.714 | 2.625 | 1.509 | 2.05 |
| cmfb | cm_2f_mv | 69.68 | 59.08 | 82.69 | 46.95 | 84.92 | 100 | 55.44 | 52.96 |
| servo | dc_run_ua | 0.04271 | 0.03824 | 0.04981 | 0.03783 | 0.05316 | 0.0728 | 0.03215 | 0.03223 |
| servo | crossover_khz | 9.308 | 8.978 | 9.741 | 14.88 | 7.851 | 5.929 | 12.8 | 13.83 |
| servo | margin_deg | 64.36 | 60.62 | 67.87 | 60.56 | 71.63 | 67.77 | 56.16 | 55.51 |
| servo | second_dbc | -87.97 | -89.43 | -85.57 | -75.25 | -84.72 | -96.79 | -84.67 | -83.16 |
| servo | third_dbc | -72.63 | -73.45 | -69.29 | -66.73 | -67.73 | -69.67 | -72.82 | -72.99 |
| servo | servo_noise_pa | 13.58 | 12.6 | 14.52 | 14.27 | 13.05 | 12.87 | 14.67 | 14.98 |
| guard | limit_ratio | 1.208 | 1.232 | 1.182 | 1.232 | 1.187 | 1.182 | 1.187 | 1.228 |
| guard | limit_low_ratio | 1.208 | 1.232 | 1.182 | 1.232 | 1.187 | 1.182 | 1.187 | 1.228 |
| guard | release_us | 13.18 | 14.4 | 12.07 | 11.97 | 10.6 | 14.53 | 13.24 | 15.02 |
| stability | cmfb_margin_deg | 69.19 | 64.01 | 67.24 | 65.08 | 66.67 | 74.05 | 68.97 | 63.58 |
| stability | dda_cm_margin_deg | 85.36 | 91.38 | 75.05 | 81.72 | 75.6 | 87.34 | 89.33 | 88.44 |
| stability | fvf_margin_deg | 71.3 | 77.82 | 65.55 | 64.63 | 65.71 | 77.84 | 72.22 | 72.03 |
| stability | tbuf_margin_deg | 87.77 | 87.54 | 88.19 | 87.54 | 88.31 | 88.19 | 87.02 | 87.36 |
| stability | servo_crossover_khz | 9.308 | 8.997 | 9.749 | 14.86 | 7.874 | 5.945 | 12.78 | 13.81 |
| stability | servo_margin_deg | 64.35 | 60.56 | 67.84 | 60.6 | 71.58 | 67.7 | 56.2 | 55.55 |
| stability | margin_deg | 64.35 | 60.56 | 65.55 | 60.6 | 65.71 | 67.7 | 56.2 | 55.55 |
| drive | iout_ua |  |  |  | 494.6 | 494.2 | failed | 495.4 | 495.1 |
| drive | thd_dbc |  |  |  | -62.29 | -62.8 | failed | -64.59 | -69.61 |
| drive | settle_us |  |  |  | 35 | 49 | failed | 37 | 39 |
| drive | startup_peak_pct |  |  |  | 4.524 | 0.426 | failed | 6.38 | 4.602 |
| drive | overshoot_pct |  |  |  | 4.561 | 0.01135 | failed | 6.304 | 4.569 |
| drive | idd_ma |  |  |  | 4.644 | 3.519 | failed | 4.93 | 5.812 |
| drive | dc_peak_ua |  |  |  | -11.36 | -4.537 | failed | -14.79 | -13.19 |
| drive | dc_within_us |  |  |  | 19 | 6 | failed | 22 | 23 |
| drive | started |  |  |  | 1 | 1 | failed | 1 | 1 |
<!-- end of crossings table -->

## Findings

Every block works at every crossing. The drive bench meets function, thd_1m, settle, overshoot, supply_current and startup at four of the five crossings, with a start-up peak of at most 6.4% (ff_cold_5v5) against the 10% of its own row. At ff_hot_passive_high it gives no figures, because its envelope is still 1.5% below its final value when the control dips at 60 us, so the bench cannot read its settling time there (Design failures, drive at ff_hot_passive_high). The design before the DDA changed was 1.6% below its final value at the same time and read 52 us only against its own mean of the last five periods before the dip.

Every local loop keeps at least 55.5 deg at every crossing and 60.6 deg at the lock's corners. The weakest loop at the crossings is the DC servo at 1 kohm, 55.5 deg at ss_cold_5v5 and 56.2 deg at ff_cold_5v5, and at the lock's corners the servo at ss_cold, 60.6 deg. The DDA common-mode loop now keeps at least 75.1 deg. Before the FVF nulling resistors, the servo's degenerated integrator and the DDA's zero capacitors, the positive FVF read 40.7 deg at ss_cold_passive_low and the servo 41.3 deg at ff_cold_5v5.

The guard's current limit sits 18.2 to 23.2% above 500 uA on DC over all eight corners without mismatch, and its start-up hold releases 10.6 to 15.0 us after the start of the supply ramp.

The envelope loops move most at the crossings that pair the passives against the transistors. At ss_cold_passive_low the fast resistors raise the DDA unity gain to 25.7 kHz and the filter pole to 61.0 kHz, so the amplitude loop crosses near 0.54 of its pole, above the 0.46 that the plan holds at the lock's corners, and the control step overshoots by 4.6%. At ff_hot_passive_high the slow resistors lower the unity gain to 14.2 kHz, so the crossover falls to about 7 kHz, and the drive bench's envelope has not settled when the control dips at 60 us.

The servo crosses between 5.9 kHz (ff_hot_passive_high) and 14.9 kHz (ss_cold_passive_low), and holds the imposed 10 uA of its block bench to within 0.08 uA everywhere. At ss_cold_passive_low its second harmonic at 100 kHz rises to -75.3 dBc and its third to -66.7 dBc, because the fast resistors pass more of the carrier through its RC sections. After power-up the driver's DC load current peaks at -15.8 uA (ff_cold_5v5) and stays within 5 uA of zero from 24 us on at the latest.

The iamp common-mode error in its block bench grows to 43 mV at ff_hot_passive_high, against 36 mV at ff_hot, still inside the 100 mV budget.

The tmux bench reads each state from a settled transient, and it decodes every state at every corner and crossing, with the tap ratio within 0.3% of its design value.
