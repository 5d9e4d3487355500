# Datasheet: Fully differential bottom-plate sampler (3.3 V, thick oxide) (block bottomplate33; lab 8 reference)

Generated 2026-12-17 by `lodge datasheet --block bottomplate33`: the full form of the reference at all 45 conditions, `lodge grade lab8` (pre-layout: the schematic) and `lodge layout lab8` (post-layout: the extracted R+C netlist through the same benches). Pre-layout: **PASS**; layout and post-layout: **FAIL**.

## Conditions

fs = 10 MS/s (clk high 10 -> 60 ns of each 100 ns period; clke falls `advance_ns` earlier; clkh high `nonoverlap_ns` clear of clk), each input 1.0 to 2.0 V about 1.5 V in antiphase (2 Vpp differential), vcmb = vcmt = 1.5 V, coherent fin = 4.921875 MHz (N = 128, M = 63); every process corner at 3.0, 3.3, 3.6 V and -40, 27, 125 C; mismatch from each corner's `_mm` section, 30 seeds. Design: docs/hand-analysis.md section 12.

## Worst case and margin, pre- and post-layout

| figure | limit | brief | pre-layout worst (condition) | margin | post-layout worst (condition) | margin | fails pre / post |
|---|---|---|---|---|---|---|---|
| sfdr_diff_db | >= 66 dB | >= 66 dB, bootstrapped | 72.14 (fs_3.0V_-40C) | 6.14 dB | 68.35 (fs_3.0V_-40C) | 2.35 dB | 0 / 0 of 45 |
| pedestal_diff_mv | <= 1.953 mV | <= 1 LSB | 1.015e-05 (fs_3.0V_125C) | 1.95 mV | 0.003409 (ff_3.6V_-40C) | 1.95 mV | 0 / 0 of 45 |
| pedestal_mc_mean_3sigma_mv | <= 1.953 mV | <= 1 LSB | 0.08788 (fs_3.0V_-40C) | 1.87 mV | 0.1038 (fs_3.0V_-40C) | 1.85 mV | 0 / 0 of 45 |
| pedestal_cmrr_db | >= 26 dB | — | 35.8 (fs_3.0V_-40C) | 9.8 dB | 30.33 (fs_3.0V_-40C) | 4.33 dB | 0 / 0 of 45 |
| settling_error_mv | <= 0.977 mV | within 0.5 LSB of 1.95 mV in a 50 ns track phase | 4.497e-05 (fs_3.0V_27C) | 0.977 mV | 0.0003511 (fs_3.0V_125C) | 0.977 mV | 0 / 0 of 45 |
| gain_error_pct | <= 1 % | — | 0.3873 (fs_3.6V_125C) | 0.613 % | 0.8694 (fs_3.6V_125C) | 0.131 % | 0 / 0 of 45 |
| hold_feedthrough_mv | <= 0.977 mV | — | 0.001195 (fs_3.0V_125C) | 0.976 mV | 0.1356 (fs_3.0V_125C) | 0.841 mV | 0 / 0 of 45 |
| noise_c_equiv_ff | >= 26.06 fF | >= 13 fF (kT/C bound), per sampled node | 114.6 (ff_3.0V_125C) | 88.5 fF | 94.93 (fs_3.0V_125C) | 68.9 fF | 0 / 0 of 45 |
| gate_stress_v | <= 5 V | — | 4.014 (fs_3.6V_125C) | 0.986 V | 4.05 (ss_3.6V_27C) | 0.95 V | 0 / 0 of 45 |
| well_forward_bias_v | <= 0.3 V | — | 0.2325 (ff_3.6V_125C) | 0.0675 V | 0.4441 (sf_3.6V_-40C) | -0.144 V | 0 / 45 of 45 |

Figures of this block not yet met, with their measured values: `spec/unmet.yaml` (area_um2 (whole block); shield_above_pct, shield_below_pct (shield of the bootstrapped gate net); post_well_forward_bias_v (isolated p-well after layout, 3.3 V blocks)).

## Layout

Drawn cell 150.84 x 28.59 um = 4312.5 um2 (GDS bounding box). Each side (mirror images): capacitors (cap_mim_m3_1) CB 26.2 x 9.34 um, CT 11.03 x 11.03 um, CH 15.66 x 15.66 um; isolated p-well 42.8 um2 / 28.5 um, deep n-well 76.4 um2 / 36.7 um.

DRC: Magic drc(full) 0 error(s); KLayout sky130A_mr.drc (feol, beol, offgrid) 0.
LVS (netgen, kit setup, against lab8's bottomplate33 subcircuit): circuits match uniquely.
Guard rings: 6 target(s) inside a closed p-tap ring tied in metal to the vss port (hold capacitor p, hold capacitor m, bottom-plate switch p, bottom-plate switch m, bt n-well p, bt n-well m). Labels on more than one net: none.
Gate-net wiring 31.32 um2; shielded above 0 %, below 95.64 %. By layer (um2 wiring / above / below): poly 3.85 / 0.00 / 3.85, li 1.48 / 0.00 / 1.48, m1 17.30 / 0.00 / 16.90, m2 8.70 / 0.00 / 7.73.

| row | value | limit | result | note |
|---|---|---|---|---|
| drc_magic_errors | 0 errors | <= 0 | PASS |  |
| drc_klayout_errors | 0 errors | <= 0 | PASS |  |
| lvs_match | 1 match | >= 1 | PASS |  |
| area_um2 | 4313 um2 | <= 2500 | FAIL |  |
| guard_ring_count | 6 rings | >= 6 | PASS |  |
| lvs_label_conflicts | 0 labels | <= 0 | PASS |  |

![layout of the reference](datasheet-layout.png)

## Every condition (pre-layout / post-layout)

| condition | sfdr_diff_db | pedestal_diff_mv | pedestal_mc_mean_3sigma_mv | pedestal_cmrr_db | settling_error_mv | gain_error_pct | hold_feedthrough_mv | noise_c_equiv_ff | gate_stress_v | well_forward_bias_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 91.28 / 90.3 | 2.606e-07 / 0.001181 | 0.08547 / 0.09945 | 39 / 34.85 | 3.666e-05 / 6.006e-05 | 0.3464 / 0.853 | 0.001182 / 0.05145 | 159.3 / 132.6 | 3.662 / 3.726 | 0.1984 / 0.4074 x |
| ss | 89.33 / 88.02 | 1.664e-07 / 0.0008918 | 0.08642 / 0.1006 | 38.31 / 34.02 | 3.906e-05 / 6.244e-05 | 0.3648 / 0.8565 | 0.001182 / 0.05864 | 161 / 131.9 | 3.662 / 3.737 | 0.1814 / 0.4019 x |
| ff | 93.27 / 92.97 | 3.656e-07 / 0.00149 | 0.08459 / 0.09846 | 39.76 / 35.67 | 3.43e-05 / 5.778e-05 | 0.326 / 0.8491 | 0.001182 / 0.04561 | 157.5 / 133.1 | 3.661 / 3.721 | 0.2187 / 0.4113 x |
| sf | 93.73 / 92.77 | 4.449e-07 / 0.001621 | 0.08433 / 0.0985 | 39.79 / 35.66 | 3.24e-05 / 5.57e-05 | 0.3067 / 0.8372 | 0.001182 / 0.04485 | 160.2 / 134 | 3.654 / 3.73 | 0.2196 / 0.4124 x |
| fs | 88.46 / 87.5 | 1.384e-07 / 0.0007753 | 0.0865 / 0.1007 | 38.31 / 34.03 | 4.125e-05 / 6.469e-05 | 0.3834 / 0.8678 | 0.001182 / 0.06105 | 157.9 / 130.9 | 3.705 / 3.718 | 0.1794 / 0.4008 x |
| tt_3.0V_-40C | 83.21 / 81.91 | 3.422e-08 / 0.000382 | 0.08755 / 0.102 | 36.66 / 31.55 | 2.622e-05 / 3.914e-05 | 0.3433 / 0.8517 | 0.001184 / 0.07093 | 194 / 162.3 | 3.328 / 3.426 | 0.1803 / 0.4089 x |
| tt_3.0V_27C | 82.83 / 81.76 | 4.373e-08 / 0.0004004 | 0.08708 / 0.102 | 36.98 / 31.94 | 4.061e-05 / 6.206e-05 | 0.3463 / 0.853 | 0.001186 / 0.08368 | 153.2 / 127.3 | 3.335 / 3.416 | 0.184 / 0.3931 x |
| tt_3.0V_125C | 81.88 / 81 | 2.286e-08 / 0.0004202 | 0.08635 / 0.1018 | 37.44 / 32.52 | 1.576e-05 / 9.103e-05 | 0.3495 / 0.8543 | 0.001193 / 0.1021 | 116 / 96.38 | 3.376 / 3.429 | 0.1907 / 0.378 x |
| tt_3.3V_-40C | 93.04 / 92.32 | 2.633e-07 / 0.001342 | 0.08576 / 0.09815 | 38.79 / 34.62 | 2.466e-05 / 3.928e-05 | 0.3433 / 0.8518 | 0.00118 / 0.04094 | 204.2 / 171.8 | 3.651 / 3.72 | 0.1941 / 0.4249 x |
| tt_3.3V_125C | 88.67 / 87.89 | 2.227e-07 / 0.0009969 | 0.08523 / 0.1005 | 39.37 / 35.22 | 3.266e-05 / 9.214e-05 | 0.3495 / 0.8543 | 0.00119 / 0.06785 | 119.1 / 99.06 | 3.669 / 3.723 | 0.2045 / 0.3804 x |
| tt_3.6V_-40C | 99.29 / 98.77 | 1.151e-06 / 0.002663 | 0.08191 / 0.09627 | 40.82 / 37 | 2.357e-05 / 3.807e-05 | 0.3434 / 0.8518 | 0.001179 / 0.03139 | 208.6 / 166.1 | 3.976 / 4.025 | 0.204 / 0.4383 x |
| tt_3.6V_27C | 96.53 / 95.26 | 7.133e-07 / 0.002208 | 0.08271 / 0.09704 | 40.88 / 37.16 | 3.471e-05 / 5.744e-05 | 0.3464 / 0.853 | 0.00118 / 0.03954 | 162.3 / 135.2 | 3.99 / 4.035 | 0.2083 / 0.4193 x |
| tt_3.6V_125C | 93.14 / 92.39 | 6.061e-07 / 0.001761 | 0.08324 / 0.098 | 41.07 / 37.43 | 3.798e-05 / 9.023e-05 | 0.3496 / 0.8543 | 0.001188 / 0.05297 | 121 / 100.9 | 3.997 / 4.036 | 0.2146 / 0.3907 x |
| ss_3.0V_-40C | 77.79 / 75.33 | 1.453e-08 / 0.0002153 | 0.08784 / 0.1032 | 35.85 / 30.41 | 2.628e-05 / 3.868e-05 | 0.3613 / 0.855 | 0.001186 / 0.09322 | 193.7 / 159.4 | 3.356 / 3.418 | 0.1623 / 0.4042 x |
| ss_3.0V_27C | 78.6 / 76.57 | 1.142e-08 / 0.0002521 | 0.08726 / 0.1029 | 36.19 / 30.89 | 4.252e-05 / 6.438e-05 | 0.3648 / 0.8564 | 0.001187 / 0.105 | 154.1 / 126 | 3.416 / 3.42 | 0.1661 / 0.3937 x |
| ss_3.0V_125C | 78.73 / 77.15 | 2.211e-06 / 0.0002884 | 0.08644 / 0.1023 | 36.69 / 31.56 | 1.232e-05 / 0.0001504 | 0.3684 / 0.8579 | 0.001195 / 0.123 | 117.3 / 95.93 | 3.47 / 3.416 | 0.174 / 0.3825 x |
| ss_3.3V_-40C | 90.9 / 89.66 | 1.7e-07 / 0.0009904 | 0.08683 / 0.0997 | 38.08 / 33.76 | 2.596e-05 / 4.025e-05 | 0.3613 / 0.855 | 0.001181 / 0.04672 | 206.3 / 170.4 | 3.652 / 3.732 | 0.1764 / 0.4204 x |
| ss_3.3V_125C | 86.97 / 85.84 | 1.729e-07 / 0.0007949 | 0.0858 / 0.1012 | 38.7 / 34.46 | 3.095e-05 / 9.3e-05 | 0.3684 / 0.8579 | 0.001191 / 0.07679 | 120.7 / 98.83 | 3.686 / 3.734 | 0.189 / 0.387 x |
| ss_3.6V_-40C | 97.46 / 96.25 | 7.43e-07 / 0.002221 | 0.08328 / 0.09703 | 40.11 / 36.24 | 2.48e-05 / 3.915e-05 | 0.3613 / 0.8551 | 0.001179 / 0.03434 | 210.9 / 169.3 | 3.976 / 4.041 | 0.188 / 0.4338 x |
| ss_3.6V_27C | 94.74 / 93.83 | 5.978e-07 / 0.001848 | 0.08392 / 0.09851 | 40.18 / 36.38 | 3.691e-05 / 5.973e-05 | 0.3648 / 0.8565 | 0.00118 / 0.04344 | 164.4 / 135.5 | 3.989 / 4.05 | 0.1932 / 0.4144 x |
| ss_3.6V_125C | 91.72 / 90.56 | 4.322e-07 / 0.001458 | 0.0842 / 0.09933 | 40.44 / 36.73 | 3.79e-05 / 9.148e-05 | 0.3684 / 0.858 | 0.001189 / 0.05834 | 122.7 / 100.7 | 3.997 / 4.05 | 0.201 / 0.3864 x |
| ff_3.0V_-40C | 86.8 / 86.3 | 5.768e-08 / 0.0006037 | 0.08714 / 0.1004 | 37.46 / 32.65 | 3.003e-05 / 3.882e-05 | 0.3234 / 0.8481 | 0.001183 / 0.05682 | 193.6 / 164.6 | 3.356 / 3.457 | 0.2029 / 0.4129 x |
| ff_3.0V_27C | 85.96 / 85.4 | 7.087e-08 / 0.0005896 | 0.08674 / 0.1009 | 37.76 / 32.96 | 3.612e-05 / 6.006e-05 | 0.326 / 0.8491 | 0.001185 / 0.06883 | 152 / 128.3 | 3.34 / 3.442 | 0.2062 / 0.3968 x |
| ff_3.0V_125C | 84.34 / 84.01 | 7.693e-08 / 0.0005721 | 0.08602 / 0.1011 | 38.18 / 33.45 | 2.285e-05 / 9.338e-05 | 0.3286 / 0.8502 | 0.001191 / 0.08634 | 114.6 / 96.68 | 3.34 / 3.435 | 0.2106 / 0.3718 x |
| ff_3.3V_-40C | 95.35 / 94.7 | 4.6e-07 / 0.001744 | 0.08465 / 0.09632 | 39.52 / 35.53 | 2.334e-05 / 3.827e-05 | 0.3235 / 0.8481 | 0.00118 / 0.03636 | 202 / 168.6 | 3.649 / 3.716 | 0.2157 / 0.4288 x |
| ff_3.3V_125C | 90.29 / 89.71 | 2.594e-07 / 0.001266 | 0.08441 / 0.09914 | 40.05 / 36.02 | 3.539e-05 / 9.393e-05 | 0.3286 / 0.8502 | 0.001188 / 0.06038 | 117.4 / 99.2 | 3.668 / 3.718 | 0.2228 / 0.3839 x |
| ff_3.6V_-40C | 100.5 / 101.3 | 1.145e-06 / 0.003409 | 0.08007 / 0.09418 | 41.55 / 37.7 | 2.234e-05 / 3.703e-05 | 0.3235 / 0.8481 | 0.001179 / 0.02889 | 206.3 / 162.9 | 3.975 / 4.022 | 0.2242 / 0.4424 x |
| ff_3.6V_27C | 97.91 / 97.68 | 1.006e-06 / 0.002707 | 0.08133 / 0.0957 | 41.6 / 37.87 | 3.257e-05 / 5.533e-05 | 0.326 / 0.8492 | 0.00118 / 0.03619 | 160.1 / 132.7 | 3.989 / 4.033 | 0.2277 / 0.4233 x |
| ff_3.6V_125C | 94.43 / 94.35 | 7.558e-07 / 0.002158 | 0.08215 / 0.09676 | 41.72 / 38.12 | 3.96e-05 / 9.194e-05 | 0.3287 / 0.8502 | 0.001187 / 0.04828 | 119.4 / 101 | 3.996 / 4.034 | 0.2325 / 0.3941 x |
| sf_3.0V_-40C | 88.55 / 87.65 | 8.908e-08 / 0.0007353 | 0.08708 / 0.09992 | 37.5 / 32.61 | 2.514e-05 / 3.744e-05 | 0.3043 / 0.8362 | 0.001183 / 0.053 | 198.6 / 166.8 | 3.402 / 3.481 | 0.2066 / 0.4148 x |
| sf_3.0V_27C | 87.1 / 86.39 | 9.91e-08 / 0.0006804 | 0.08656 / 0.1006 | 37.8 / 32.93 | 3.406e-05 / 5.785e-05 | 0.3067 / 0.8371 | 0.001184 / 0.06492 | 155.5 / 129.6 | 3.386 / 3.466 | 0.2092 / 0.3981 x |
| sf_3.0V_125C | 85.24 / 84.63 | 1.053e-07 / 0.000633 | 0.08589 / 0.1009 | 38.21 / 33.44 | 2.81e-05 / 9.899e-05 | 0.3091 / 0.8381 | 0.001191 / 0.08239 | 117 / 97.49 | 3.369 / 3.443 | 0.2109 / 0.3717 x |
| sf_3.3V_-40C | 95.45 / 95 | 5.689e-07 / 0.001901 | 0.08456 / 0.09701 | 39.51 / 35.41 | 2.207e-05 / 3.68e-05 | 0.3044 / 0.8362 | 0.00118 / 0.03573 | 205.5 / 168.9 | 3.676 / 3.73 | 0.2173 / 0.4308 x |
| sf_3.3V_125C | 90.75 / 90.22 | 2.962e-07 / 0.001326 | 0.0841 / 0.09909 | 40.06 / 35.97 | 3.931e-05 / 9.967e-05 | 0.3091 / 0.8381 | 0.001188 / 0.05944 | 119.5 / 99.78 | 3.65 / 3.728 | 0.2217 / 0.3838 x |
| sf_3.6V_-40C | 101 / 102.1 | 1.792e-06 / 0.003354 | 0.07935 / 0.0937 | 41.63 / 37.69 | 2.115e-05 / 3.566e-05 | 0.3044 / 0.8362 | 0.001179 / 0.02884 | 209.2 / 163.3 | 3.96 / 4.026 | 0.2248 / 0.4441 x |
| sf_3.6V_27C | 98.28 / 97.47 | 1.242e-06 / 0.002773 | 0.08125 / 0.09507 | 41.59 / 37.84 | 3.082e-05 / 5.342e-05 | 0.3067 / 0.8372 | 0.00118 / 0.03612 | 162.5 / 133.1 | 3.971 / 4.037 | 0.2278 / 0.4245 x |
| sf_3.6V_125C | 94.69 / 94.24 | 7.207e-07 / 0.002182 | 0.08199 / 0.09631 | 41.71 / 38.02 | 4.354e-05 / 9.825e-05 | 0.3092 / 0.8382 | 0.001187 / 0.04817 | 121.3 / 101.5 | 3.977 / 4.04 | 0.2307 / 0.394 x |
| fs_3.0V_-40C | 72.14 / 68.35 | 4.94e-08 / 0.0001352 | 0.08788 / 0.1038 | 35.8 / 30.33 | 2.777e-05 / 5.36e-05 | 0.3797 / 0.8663 | 0.001187 / 0.1141 | 186.4 / 155.4 | 3.442 / 3.399 | 0.1617 / 0.4039 x |
| fs_3.0V_27C | 74.94 / 72.21 | 4.77e-07 / 0.0001827 | 0.08725 / 0.1031 | 36.15 / 30.84 | 4.497e-05 / 9.716e-05 | 0.3834 / 0.8678 | 0.001188 / 0.1212 | 149.6 / 123.9 | 3.497 / 3.401 | 0.1644 / 0.3968 x |
| fs_3.0V_125C | 76.43 / 74.62 | 1.015e-05 / 0.0002348 | 0.0864 / 0.1023 | 36.65 / 31.52 | 3.185e-05 / 0.0003511 | 0.3872 / 0.8694 | 0.001195 / 0.1356 | 114.7 / 94.93 | 3.545 / 3.402 | 0.1719 / 0.384 x |
| fs_3.3V_-40C | 90.42 / 88.93 | 1.367e-07 / 0.000879 | 0.08672 / 0.09987 | 38.04 / 33.79 | 2.733e-05 / 4.168e-05 | 0.3797 / 0.8663 | 0.00118 / 0.0489 | 202.2 / 168.8 | 3.667 / 3.712 | 0.1737 / 0.4183 x |
| fs_3.3V_125C | 86.33 / 85.44 | 1.279e-07 / 0.0007124 | 0.08597 / 0.1013 | 38.67 / 34.46 | 3.312e-05 / 9.626e-05 | 0.3872 / 0.8694 | 0.001191 / 0.07942 | 118.6 / 98.23 | 3.758 / 3.714 | 0.1887 / 0.3914 x |
| fs_3.6V_-40C | 96.73 / 96.07 | 5.531e-07 / 0.002055 | 0.08378 / 0.09677 | 39.98 / 36.37 | 2.608e-05 / 4.055e-05 | 0.3798 / 0.8663 | 0.001178 / 0.03476 | 207.7 / 169.1 | 3.991 / 4.021 | 0.1878 / 0.4319 x |
| fs_3.6V_27C | 94.33 / 93.29 | 6e-07 / 0.001709 | 0.08439 / 0.09845 | 40.2 / 36.44 | 3.89e-05 / 6.179e-05 | 0.3835 / 0.8679 | 0.00118 / 0.04396 | 161.9 / 134.8 | 4.006 / 4.03 | 0.1931 / 0.413 x |
| fs_3.6V_125C | 91.37 / 90.58 | 4.191e-07 / 0.001398 | 0.08437 / 0.09955 | 40.43 / 36.74 | 4.083e-05 / 9.463e-05 | 0.3873 / 0.8694 | 0.001189 / 0.05899 | 120.8 / 100.3 | 4.014 / 4.03 | 0.2022 / 0.3913 x |

x: outside the limit.

## What the rows carry beside their value (tt)

| figure | pre-layout (tt) | post-layout (tt) |
|---|---|---|
| sfdr_diff_db | sfdr_p_db 79.33, sfdr_m_db 79.34 | sfdr_p_db 76.66, sfdr_m_db 76.67 |
| pedestal_mc_mean_3sigma_mv | seeds 30, mean_mv -0.0008, sigma_mv 0.0282 | seeds 30, mean_mv 0.0026, sigma_mv 0.0323 |
| pedestal_cmrr_db | nominal_db 152.56, mc_db 39.0, ped_cm_mv -9.357 | nominal_db 73.21, mc_db 34.85, ped_cm_mv -9.589 |
| settling_error_mv | side_p_mv 3.666334147389705e-05, side_m_mv 3.66632582071702e-05 | side_p_mv 6.0058388373640526e-05, side_m_mv 6.00410476891966e-05 |
| gain_error_pct | input_cmrr_db 191.7 | input_cmrr_db 154.6 |
| noise_c_equiv_ff | v_total_uv 228.0, v_sampled_uv 135.2, v_hold_uv 183.6, band_top_ghz hold 10, tie_p 10, tie_m 10 | v_total_uv 250.0, v_sampled_uv 142.1, v_hold_uv 205.6, band_top_ghz hold 10, tie_p 10, tie_m 10 |
| gate_stress_v | device XMXN_m vgs | device XMCP_p (X45) vgd |
| well_forward_bias_v | device XMIN_p | device XMBI_p (X17) |

## Devices

| instance | device | terminals (d g s b) | W (um) | L (um) |
|---|---|---|---|---|
| XMSW_p | nfet_g5v0d10v5 | top_p gate_p inp pb_p | 6 | 0.5 |
| XMBI_p | nfet_g5v0d10v5 | pb_p gate_p inp pb_p | 1 | 2 |
| XMBH_p | nfet_g5v0d10v5 | pb_p clkb vss vss | 16 | 0.5 |
| XMIN_p | nfet_g5v0d10v5 | bb_p gate_p inp pb_p | 2.5 | 0.5 |
| XMBG_p | nfet_g5v0d10v5 | bb_p clkb vss vss | 4 | 0.5 |
| XMCP_p | pfet_g5v0d10v5 | bt_p gate_p vdd bt_p | 4 | 0.5 |
| XMTG_p | pfet_g5v0d10v5 | gate_p x_p bt_p bt_p | 2 | 0.5 |
| XMXP_p | pfet_g5v0d10v5 | x_p gate_p bt_p bt_p | 1 | 0.5 |
| XMXN_p | nfet_g5v0d10v5 | x_p clk bb_p vss | 2 | 0.5 |
| XMPR_p | nfet_g5v0d10v5 | gate_p vdd n1_p vss | 8 | 0.5 |
| XMOF_p | nfet_g5v0d10v5 | n1_p clkb vss vss | 8 | 0.5 |
| XMBP_p | nfet_g5v0d10v5 | outp clke vcmb vss | 3 | 0.5 |
| XMHT_p | nfet_g5v0d10v5 | top_p clkh vcmt vss | 4 | 0.5 |

## Schematic (SPICE subcircuit; LVS compares the layout with this text)

```spice
.subckt bpsampler inp inm outp outm clk clkb clke clkh vcmb vcmt vdd vss
XMSW_p top_p gate_p inp pb_p sky130_fd_pr__nfet_g5v0d10v5 W=6.0 L=0.5 ad=1.7399999999999998 as=1.7399999999999998 pd=12.58 ps=12.58
XMBI_p pb_p gate_p inp pb_p sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBH_p pb_p clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIN_p bb_p gate_p inp pb_p sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBG_p bb_p clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP_p bt_p gate_p vdd bt_p sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTG_p gate_p x_p bt_p bt_p sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP_p x_p gate_p bt_p bt_p sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN_p x_p clk bb_p vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR_p gate_p vdd n1_p vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOF_p n1_p clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB_p bt_p bb_p sky130_fd_pr__cap_mim_m3_1 W=15.661 L=15.661
XCH_p outp top_p sky130_fd_pr__cap_mim_m3_1 W=15.661 L=15.661
XCT_p vss top_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XMBP_p outp clke vcmb vss sky130_fd_pr__nfet_g5v0d10v5 W=3.0 L=0.5 ad=0.8699999999999999 as=0.8699999999999999 pd=6.58 ps=6.58
XMHT_p top_p clkh vcmt vss sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSW_m top_m gate_m inm pb_m sky130_fd_pr__nfet_g5v0d10v5 W=6.0 L=0.5 ad=1.7399999999999998 as=1.7399999999999998 pd=12.58 ps=12.58
XMBI_m pb_m gate_m inm pb_m sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBH_m pb_m clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIN_m bb_m gate_m inm pb_m sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBG_m bb_m clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP_m bt_m gate_m vdd bt_m sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTG_m gate_m x_m bt_m bt_m sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP_m x_m gate_m bt_m bt_m sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN_m x_m clk bb_m vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR_m gate_m vdd n1_m vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOF_m n1_m clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB_m bt_m bb_m sky130_fd_pr__cap_mim_m3_1 W=15.661 L=15.661
XCH_m outm top_m sky130_fd_pr__cap_mim_m3_1 W=15.661 L=15.661
XCT_m vss top_m sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XMBP_m outm clke vcmb vss sky130_fd_pr__nfet_g5v0d10v5 W=3.0 L=0.5 ad=0.8699999999999999 as=0.8699999999999999 pd=6.58 ps=6.58
XMHT_m top_m clkh vcmt vss sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bpsampler
```

Reports of the two runs: `build/datasheet/bottomplate33/grade/report.md`, `build/datasheet/bottomplate33/layout/report.md`.

Devices: side p; side m (_m) mirrors it.