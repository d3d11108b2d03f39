# Crossings

The lock's three corners pair slow devices with cold, low supply and slow passives, and fast devices with hot, high supply and fast passives. The crossings below break those pairings once, outside CI, so that you can see whether any block depends on a pairing that the corners happen to favour. They are defined in benches/blocks.toml, and `make crossings` runs every block bench and the whole-driver drive bench at each of them.

| corner | process | supply | temperature | resistors | capacitors |
|---|---|---|---|---|---|
| ss_cold_passive_low | ss | 4.5 V | -40 C | low | low |
| ff_hot_4v5 | ff | 4.5 V | 105 C | low | low |
| ff_hot_passive_high | ff | 5.5 V | 105 C | high | high |

The first case is slow and cold at low supply with fast passives. The second is fast and hot at low supply. The third puts slow passives against fast transistors, and the first the reverse.

## Results

The table gives each bench's main figures from one run of `make crossings` on the schematic, with the lock's three corners beside them from the same block benches run by the same commit with `--corner tt`, `ss_cold` and `ff_hot`. Drive figures at the lock's corners are those of the whole sign-off run and are left out here. The run used no mismatch samples. The multiplier bench then also printed an FVF loop margin from a single voltage break, which read about 24 degrees high, so that figure is left out here and the stability bench holds the FVF margins.

| bench | figure | tt | ss_cold | ff_hot | ss_cold_passive_low | ff_hot_4v5 | ff_hot_passive_high |
|---|---|---|---|---|---|---|---|
| chop | edge_ns | 0.5598 | 0.6063 | 0.5352 | 0.5944 | 0.6326 | 0.5495 |
| chop | clock_delay_ns | 0.324 | 0.337 | 0.343 | 0.337 | 0.38 | 0.343 |
| lpf | pole_khz | 148.7 | 123.1 | 183.1 | 210.9 | 183.1 | 106.9 |
| bias | ib_min_ua | 10.49 | 10.36 | 10.7 | 10.36 | 10.41 | 10.7 |
| bias | vcm_error_mv | -6.661e-12 | -2.22e-11 | -5.151e-11 | 1.776e-12 | -4.263e-11 | 2.975e-11 |
| bias | idd_ua | 114 | 109.7 | 119.6 | 115.3 | 112.8 | 113.6 |
| tmux | decode_ok | 1 | 0 | 1 | 1 | 1 | 1 |
| tmux | tap_ratio | 0.09994 | 0.1025 | 0.1001 | 0.09994 | 0.1001 | 0.1003 |
| tbuf | tbuf_margin_deg | 90.22 | 90.48 | 90.26 | 90.48 | 90.29 | 90.26 |
| tbuf | follower_error_mv | 1.412 | 3.292 | 2.756 | 3.292 | 1.554 | 2.756 |
| dda | dc_gain_db | 63.06 | 63.86 | 62.16 | 63.84 | 62.02 | 62.18 |
| dda | unity_khz | 12.72 | 10.73 | 15.28 | 17.46 | 15 | 9.502 |
| dda | cmfb_margin_deg | 67.92 | 72.39 | 62.15 | 66.27 | 62.4 | 69.35 |
| dda | cm_settle_us | 3.358 | 6.36 | 3.875 | 2.076 | 3.186 | 4.889 |
| dda | cm_op_mv | -2.307 | -9.572 | 4.023 | -8.182 | 0.1205 | 4.792 |
| mult | gm_ua_per_v2 | 630.5 | 955.9 | 414.9 | 955.9 | 408.9 | 414.9 |
| mult | iq_ua | 27.37 | 26.17 | 30.17 | 26.17 | 21.1 | 30.17 |
| mult | thd_dbc | -58.55 | -54.45 | -60.82 | -54.98 | -60.15 | -59.83 |
| mult | lin_err_pct | 0.4717 | 0.273 | 0.2772 | 0.273 | 0.3234 | 0.2772 |
| iamp | zout_kohm | 528.4 | 591 | 490.5 | 593.3 | 452.6 | 488.9 |
| iamp | phase_2m_deg | 1.995 | 1.735 | 2.575 | 1.689 | 2.613 | 2.636 |
| iamp | thd_dbc | -64.25 | -64.83 | -62.01 | -65.27 | -60.87 | -61.69 |
| iamp | iin_low_v | 3.897 | 3.236 | 4.575 | 3.236 | 3.575 | 4.575 |
| iamp | cm_error_mv | 11.53 | 8.825 | 25.32 | 7.619 | 26.18 | 29.8 |
| cmfb | cmfb_margin_deg | 59.64 | 52.78 | 61.66 | 54.95 | 62.22 | 65.93 |
| cmfb | cm_dc_mv | 2.441 | 2.417 | 2.553 | 2.256 | 2.851 | 2.76 |
| cmfb | cm_2f_mv | 62.62 | 53.77 | 73.01 | 41.97 | 74.89 | 90.94 |
| drive | iout_ua |  |  |  | 495.4 | 493.8 | 494 |
| drive | thd_dbc |  |  |  | -62.06 | -61.52 | -66.36 |
| drive | settle_us |  |  |  | 34 | 71 | 75 |
| drive | overshoot_pct |  |  |  | 1.592 | 0.247 | 0.4546 |
| drive | idd_ma |  |  |  | 4.703 | 3.393 | 4.04 |
| drive | started |  |  |  | 1 | 1 | 1 |

## Findings

Every block works at every crossing, and the drive bench meets function, thd_1m, settle, overshoot, supply_current and startup at all three.

The amplitude loop settles most slowly at ff_hot_passive_high (75 us against 69 us at ff_hot), where the slow resistors lower the filter pole to 107 kHz and the DDA unity gain to 9.5 kHz. This stays inside the 100 us settle limit.

The iamp common-mode error grows to 30 mV at ff_hot_passive_high, against 25 mV at ff_hot, still well inside the 100 mV budget.

The tmux bench prints decode_ok = 0 at ss_cold, one of the lock's own corners, and at no crossing. The hold levels decode correctly there. The flag falls because the two reference states, 00 and 11, differ by 0.15 mV where the bench expects them equal within 0.1 mV. The tap ratio moves to 0.1025 at the same corner, 2.5% above its design value, and stays at 0.0999 at ss_cold_passive_low with the same transistors, so both follow the resistor corner rather than the switches. The whole-driver testmode bench meets testmode_1m at ss_cold (0.24 deg worst), because the phase reading depends on the ratio of two taps and not on their level. This stays listed here and is not mended.
