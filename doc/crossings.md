# Crossings

Written by `make crossings` (`tclsh tcl/crossings.tcl`), which runs each block's shortest bench and the trim of both ranges outside CI, under the sign-off's typical header with its process, temperature, supply and resistor and capacitor corners replaced. The block benches run on the schematic cells and the trim on the cells as the sign-off simulates them. A figure outside the project's bound is marked with the bound it misses, and a run that failed says so.

| Crossing | Process | Temperature (C) | Supply (V) | Resistors | Capacitors |
|---|---|---|---|---|---|
| slow_cold_low | ss | -40 | 1.62 | high | high |
| fast_hot_low | ff | 85 | 1.62 | low | low |
| rlow_chigh_cold | tt | -40 | 1.8 | low | high |
| rlow_chigh_hot | tt | 85 | 1.8 | low | high |
| rhigh_clow_cold | tt | -40 | 1.8 | high | low |
| rhigh_clow_hot | tt | 85 | 1.8 | high | low |
| slowest | ss | 85 | 1.62 | low | high |
| fastest | ff | -40 | 1.98 | high | low |

## slow_cold_low

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 42.36 (below 50), reg_low_mv 213.4, reg_high_mv 716.3, reg_fold_mv 121.4, cmfb_out_v 0.2156, cmfb_margin_mv 166, well_headroom_mv 52.24, well_fwd_mv 85.02, ocm_mv 0.05494, unit_ua 203.9, mb_ua 62.91, ils_ua 13.25, vsd_err_mv 0.02317, rls_kohm 40.06, dcgain_db 64.69, gin_us 0.5608, phase_err_deg 2.2, well_lag_deg 2.212, loop_err_deg -0.0126, cin_ff 250.2, cwell_ff 156.9, phase_err_500k_deg 1.024, g_us 140.6, gout_us 0.08191, cout_ff 243.2 |
| tunestr_dc | ran | vsd_0_1m_mv 62.46, vsd_16_1m_mv 111.8, vsd_31_1m_mv 192.9, vsd_0_500k_mv 33.46, vsd_16_500k_mv 59.91, vsd_31_500k_mv 103.3, step_max_pct 3.714, step_min_pct 3.697, vcm_err_mv 3.308e-11, supply_ua 14.95, tree_ron_max_kohm 30.03, tsettle 5.38e-08, tree_settle_ns 33.8, vsd_final_tran_mv 192.9 |
| bias_op | ran | vddl_v 1.426, vreg_v 1.324, vcm_v 0.81, ibn_v 0.6887, vcn_v 0.9351, ibreg_v 0.7998, ibcm_v 0.8249, vbp_v 0.2968, vcp_v 0.103, vgls_v 0.435, vgln_v 0.7379, istr_ua 9.967, core_ua 70.26, ibn_ua 70.36, vddl_err_mv 6.138, well_err_mv 34.88, lsin_err_mv 0.2535, vsd_err_mv 0.02634, ls_ua 13.25, bias_ua 171.1, mb_ov_mv 157.6, ov_margin_mv 55.65, gds_gmb 2.765, vcn_margin_mv 216.6, vcp_margin_mv 111.4, pass_gate_v 0.7758, cascode_gate_v 0.4866, mb_gate_v 0.2028, core_06_ua 34.77, margin_06_mv 56.02, gds_gmb_06 4.937, mb_gate_06_v 0.2445, core_17_ua 147.3, margin_17_mv 54.49, gds_gmb_17 1.608, mb_gate_17_v 0.1358, core_03r_ua 15.14, margin_03r_mv 56.2, gds_gmb_03r 10.46, mb_gate_03r_v 0.2743, core_085r_ua 54.75, margin_085r_mv 55.81, gds_gmb_085r 3.371, mb_gate_085r_v 0.2197, core_051r_ua 28.39, margin_051r_mv 56.08, gds_gmb_051r 5.896, mb_gate_051r_v 0.2535, quarter_ratio 0.4041, quarter_lo 0.4355, quarter_hi 0.3717, settle_us 19.15 |
| trim | ran | fc_err_1m_pct 0.9916, fc_untrimmed_1m_pct 13.02, atten_1m_db 32.93, ripple_1m_db 1.004, gain_1m_db -0.1338, code_1m 13, swing_max_1m 1.456, swing_at_1m_hz 1.007e+06, fc_err_500k_pct -0.2679, fc_untrimmed_500k_pct 16.75, atten_500k_db 33.14, ripple_500k_db 1, gain_500k_db -0.2386, code_500k 12, swing_max_500k 1.35, swing_at_500k_hz 4.901e+05, out_offset_mv 6.926e-08 |

## fast_hot_low

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 67.61, reg_low_mv 501.6, reg_high_mv 247.1, reg_fold_mv 126.3, cmfb_out_v 0.4592, cmfb_margin_mv 382.6, well_headroom_mv 24.1 (below 30), well_fwd_mv 83.97, ocm_mv 0.1631, unit_ua 213.6, mb_ua 62.92, ils_ua 16.15, vsd_err_mv 0.03797, rls_kohm 32.93, dcgain_db 64.73, gin_us 0.8356, phase_err_deg 2.193, well_lag_deg 1.816, loop_err_deg 0.3766, cin_ff 224.1, cwell_ff 157.5, phase_err_500k_deg 1.034, g_us 114.7, gout_us 0.06649, cout_ff 244.3 |
| tunestr_dc | ran | vsd_0_1m_mv 50.18, vsd_16_1m_mv 89.71, vsd_31_1m_mv 154.7, vsd_0_500k_mv 26.77, vsd_16_500k_mv 47.86, vsd_31_500k_mv 82.54, step_max_pct 3.703, step_min_pct 3.691, vcm_err_mv 1.399e-11, supply_ua 16.13, tree_ron_max_kohm 14.33, tsettle 4.111e-08, tree_settle_ns 21.11, vsd_final_tran_mv 154.7 |
| bias_op | ran | vddl_v 1.423, vreg_v 1.321, vcm_v 0.81, ibn_v 0.5762, vcn_v 0.8666, ibreg_v 0.7202, ibcm_v 0.7478, vbp_v 0.4793, vcp_v 0.228, vgls_v 0.6523, vgln_v 0.674, istr_ua 10.01, core_ua 57.75, ibn_ua 57.76, vddl_err_mv 2.551, well_err_mv 50.53, lsin_err_mv 0.3512, vsd_err_mv -0.02861, ls_ua 16.48, bias_ua 165.6, mb_ov_mv 156.2, ov_margin_mv 54.18, gds_gmb 3.219, vcn_margin_mv 247.3, vcp_margin_mv 161.2, pass_gate_v 1.114, cascode_gate_v 0.8717, mb_gate_v 0.4651, core_06_ua 29.54, margin_06_mv 54.43, gds_gmb_06 5.919, mb_gate_06_v 0.5069, core_17_ua 118.1, margin_17_mv 53.66, gds_gmb_17 1.784, mb_gate_17_v 0.3973, core_03r_ua 13.32, margin_03r_mv 54.58, gds_gmb_03r 12.64, mb_gate_03r_v 0.5368, core_085r_ua 45.52, margin_085r_mv 54.29, gds_gmb_085r 3.977, mb_gate_085r_v 0.482, core_051r_ua 24.34, margin_051r_mv 54.48, gds_gmb_051r 7.099, mb_gate_051r_v 0.5159, quarter_ratio 0.4215, quarter_lo 0.4511, quarter_hi 0.3854, settle_us 13.2 |
| trim | ran | fc_err_1m_pct -1.514, fc_untrimmed_1m_pct -12.79, atten_1m_db 33.03, ripple_1m_db 1.104, gain_1m_db -0.2568, code_1m 19, swing_max_1m 1.476, swing_at_1m_hz 9.785e+05, fc_err_500k_pct -0.003885, fc_untrimmed_500k_pct -15.26, atten_500k_db 33.08, ripple_500k_db 1, gain_500k_db -0.4685, code_500k 20, swing_max_500k 1.319, swing_at_500k_hz 4.901e+05, out_offset_mv 4.359e-08 |

## rlow_chigh_cold

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 38.61 (below 50), reg_low_mv 462.5, reg_high_mv 651.4, reg_fold_mv 120.4, cmfb_out_v 0.3979, cmfb_margin_mv 347.4, well_headroom_mv 64.31, well_fwd_mv 85.48, ocm_mv 0.1087, unit_ua 218.4, mb_ua 62.92, ils_ua 19.64, vsd_err_mv 0.004862, rls_kohm 30.48, dcgain_db 65.06, gin_us 0.7699, phase_err_deg 1.603, well_lag_deg 1.61, loop_err_deg -0.007067, cin_ff 242.1, cwell_ff 150.1, phase_err_500k_deg 0.7268, g_us 143.5, gout_us 0.08011, cout_ff 235.4 |
| tunestr_dc | ran | vsd_0_1m_mv 47.29, vsd_16_1m_mv 84.94, vsd_31_1m_mv 146.5, vsd_0_500k_mv 25.3, vsd_16_500k_mv 45.43, vsd_31_500k_mv 78.36, step_max_pct 3.747, step_min_pct 3.694, vcm_err_mv -2.076e-11, supply_ua 17.32, tree_ron_max_kohm 14.03, tsettle 4.106e-08, tree_settle_ns 21.06, vsd_final_tran_mv 146.5 |
| bias_op | ran | vddl_v 1.586, vreg_v 1.484, vcm_v 0.9, ibn_v 0.6766, vcn_v 0.9085, ibreg_v 0.7815, ibcm_v 0.8054, vbp_v 0.4874, vcp_v 0.2866, vgls_v 0.6051, vgln_v 0.7521, istr_ua 9.997, core_ua 74.92, ibn_ua 74.97, vddl_err_mv -14.33, well_err_mv 37.21, lsin_err_mv 0.3546, vsd_err_mv -0.0006405, ls_ua 19.77, bias_ua 185, mb_ov_mv 161.6, ov_margin_mv 59.59, gds_gmb 2.914, vcn_margin_mv 212.3, vcp_margin_mv 121.5, pass_gate_v 1.046, cascode_gate_v 0.7353, mb_gate_v 0.3778, core_06_ua 37.19, margin_06_mv 59.85, gds_gmb_06 5.16, mb_gate_06_v 0.4196, core_17_ua 156.8, margin_17_mv 59.04, gds_gmb_17 1.718, mb_gate_17_v 0.3101, core_03r_ua 16.24, margin_03r_mv 60, gds_gmb_03r 10.84, mb_gate_03r_v 0.4494, core_085r_ua 58.45, margin_085r_mv 59.7, gds_gmb_085r 3.542, mb_gate_085r_v 0.3947, core_051r_ua 30.39, margin_051r_mv 59.9, gds_gmb_051r 6.149, mb_gate_051r_v 0.4285, quarter_ratio 0.4057, quarter_lo 0.4367, quarter_hi 0.3727, settle_us 15.63 |
| trim | ran | fc_err_1m_pct 1.136, fc_untrimmed_1m_pct -12.96, atten_1m_db 33.07, ripple_1m_db 1.001, gain_1m_db -0.1768, code_1m 20, swing_max_1m 1.407, swing_at_1m_hz 1.007e+06, fc_err_500k_pct 0.001734, fc_untrimmed_500k_pct -11.16, atten_500k_db 33.11, ripple_500k_db 1, gain_500k_db -0.3204, code_500k 19, swing_max_500k 1.303, swing_at_500k_hz 4.901e+05, out_offset_mv 7.125e-09 |

## rlow_chigh_hot

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 72.54, reg_low_mv 565.2, reg_high_mv 355.3, reg_fold_mv 129.4, cmfb_out_v 0.5908, cmfb_margin_mv 435.5, well_headroom_mv 41.37, well_fwd_mv 84.35, ocm_mv 0.1449, unit_ua 218.2, mb_ua 62.92, ils_ua 18.51, vsd_err_mv 0.03977, rls_kohm 32.41, dcgain_db 65.48, gin_us 0.8329, phase_err_deg 2.099, well_lag_deg 1.798, loop_err_deg 0.3002, cin_ff 248.9, cwell_ff 158.3, phase_err_500k_deg 0.9932, g_us 112.5, gout_us 0.05981, cout_ff 261.6 |
| tunestr_dc | ran | vsd_0_1m_mv 50.27, vsd_16_1m_mv 89.86, vsd_31_1m_mv 155, vsd_0_500k_mv 26.85, vsd_16_500k_mv 48, vsd_31_500k_mv 82.78, step_max_pct 3.703, step_min_pct 3.691, vcm_err_mv 2.809e-11, supply_ua 16.91, tree_ron_max_kohm 13.1, tsettle 4.14e-08, tree_settle_ns 21.4, vsd_final_tran_mv 155 |
| bias_op | ran | vddl_v 1.586, vreg_v 1.484, vcm_v 0.9, ibn_v 0.5887, vcn_v 0.9, ibreg_v 0.7392, ibcm_v 0.7682, vbp_v 0.6478, vcp_v 0.3788, vgls_v 0.811, vgln_v 0.7052, istr_ua 10.01, core_ua 55.14, ibn_ua 55.13, vddl_err_mv -14.25, well_err_mv 50.72, lsin_err_mv 0.4108, vsd_err_mv -0.03372, ls_ua 19.01, bias_ua 165.2, mb_ov_mv 153.9, ov_margin_mv 51.89, gds_gmb 3.149, vcn_margin_mv 259, vcp_margin_mv 172.2, pass_gate_v 1.22, cascode_gate_v 0.9604, mb_gate_v 0.6085, core_06_ua 28.17, margin_06_mv 52.1, gds_gmb_06 5.814, mb_gate_06_v 0.6503, core_17_ua 113, margin_17_mv 51.47, gds_gmb_17 1.736, mb_gate_17_v 0.5408, core_03r_ua 12.68, margin_03r_mv 52.22, gds_gmb_03r 12.47, mb_gate_03r_v 0.6802, core_085r_ua 43.45, margin_085r_mv 51.98, gds_gmb_085r 3.896, mb_gate_085r_v 0.6254, core_051r_ua 23.21, margin_051r_mv 52.13, gds_gmb_051r 6.981, mb_gate_051r_v 0.6593, quarter_ratio 0.4209, quarter_lo 0.4502, quarter_hi 0.3847, settle_us 15.72 |
| trim | ran | fc_err_1m_pct -1.824, fc_untrimmed_1m_pct -34.14, atten_1m_db 32.96, ripple_1m_db 1.005, gain_1m_db -0.2146, code_1m 26, swing_max_1m 1.4, swing_at_1m_hz 9.785e+05, fc_err_500k_pct 1.368, fc_untrimmed_500k_pct -35.69, atten_500k_db 31.89, ripple_500k_db 1, gain_500k_db -0.3804, code_500k 27, swing_max_500k 1.343, swing_at_500k_hz 5.044e+05, out_offset_mv 2.614e-08 |

## rhigh_clow_cold

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 38.61 (below 50), reg_low_mv 462.5, reg_high_mv 651.4, reg_fold_mv 120.4, cmfb_out_v 0.3979, cmfb_margin_mv 347.4, well_headroom_mv 72, well_fwd_mv 85.46, ocm_mv 0.1087, unit_ua 208.6, mb_ua 62.92, ils_ua 14.71, vsd_err_mv 0.004862, rls_kohm 40.7, dcgain_db 65.07, gin_us 0.5517, phase_err_deg 2.123, well_lag_deg 2.088, loop_err_deg 0.03421, cin_ff 215.1, cwell_ff 145.7, phase_err_500k_deg 0.9865, g_us 143.7, gout_us 0.08011, cout_ff 215.4 |
| tunestr_dc | ran | vsd_0_1m_mv 63.07, vsd_16_1m_mv 112.9, vsd_31_1m_mv 194.8, vsd_0_500k_mv 33.73, vsd_16_500k_mv 60.41, vsd_31_500k_mv 104.2, step_max_pct 3.714, step_min_pct 3.697, vcm_err_mv 1.532e-11, supply_ua 15.5, tree_ron_max_kohm 15.42, tsettle 4.706e-08, tree_settle_ns 27.06, vsd_final_tran_mv 194.8 |
| bias_op | ran | vddl_v 1.586, vreg_v 1.484, vcm_v 0.9, ibn_v 0.6767, vcn_v 0.9085, ibreg_v 0.7815, ibcm_v 0.8054, vbp_v 0.4874, vcp_v 0.2866, vgls_v 0.6202, vgln_v 0.7296, istr_ua 9.997, core_ua 75.09, ibn_ua 75.15, vddl_err_mv -14.34, well_err_mv 36.05, lsin_err_mv 0.2631, vsd_err_mv -0.0006145, ls_ua 14.78, bias_ua 179.6, mb_ov_mv 161.9, ov_margin_mv 59.91, gds_gmb 2.921, vcn_margin_mv 212.2, vcp_margin_mv 121.5, pass_gate_v 1.046, cascode_gate_v 0.735, mb_gate_v 0.3778, core_06_ua 37.29, margin_06_mv 60.17, gds_gmb_06 5.169, mb_gate_06_v 0.4196, core_17_ua 157.1, margin_17_mv 59.35, gds_gmb_17 1.722, mb_gate_17_v 0.3101, core_03r_ua 16.29, margin_03r_mv 60.31, gds_gmb_03r 10.86, mb_gate_03r_v 0.4494, core_085r_ua 58.6, margin_085r_mv 60.02, gds_gmb_085r 3.55, mb_gate_085r_v 0.3947, core_051r_ua 30.48, margin_051r_mv 60.21, gds_gmb_051r 6.16, mb_gate_051r_v 0.4285, quarter_ratio 0.4059, quarter_lo 0.4369, quarter_hi 0.3729, settle_us 15.47 |
| trim | ran | fc_err_1m_pct -0.4362, fc_untrimmed_1m_pct 51.81, atten_1m_db 33.07, ripple_1m_db 1.254, gain_1m_db -0.1622, code_1m 5, swing_max_1m 1.449, swing_at_1m_hz 9.785e+05, fc_err_500k_pct 0.988, fc_untrimmed_500k_pct 55.79, atten_500k_db 33.23, ripple_500k_db 1, gain_500k_db -0.2886, code_500k 5, swing_max_500k 1.45, swing_at_500k_hz 5.044e+05, out_offset_mv 4.805e-08 |

## rhigh_clow_hot

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 72.54, reg_low_mv 565.2, reg_high_mv 355.3, reg_fold_mv 129.4, cmfb_out_v 0.5907, cmfb_margin_mv 435.6, well_headroom_mv 50.14, well_fwd_mv 84.13, ocm_mv 0.1448, unit_ua 208.9, mb_ua 62.92, ils_ua 13.87, vsd_err_mv 0.03977, rls_kohm 43.27, dcgain_db 65.49, gin_us 0.586, phase_err_deg 2.663, well_lag_deg 2.323, loop_err_deg 0.3404, cin_ff 221, cwell_ff 153, phase_err_500k_deg 1.276, g_us 112.7, gout_us 0.05981, cout_ff 239.9 |
| tunestr_dc | ran | vsd_0_1m_mv 67.04, vsd_16_1m_mv 119.5, vsd_31_1m_mv 206.1, vsd_0_500k_mv 35.81, vsd_16_500k_mv 63.83, vsd_31_500k_mv 110.1, step_max_pct 3.706, step_min_pct 3.658, vcm_err_mv 2.864e-11, supply_ua 15.2, tree_ron_max_kohm 13.98, tsettle 4.788e-08, tree_settle_ns 27.88, vsd_final_tran_mv 206.1 |
| bias_op | ran | vddl_v 1.586, vreg_v 1.484, vcm_v 0.9, ibn_v 0.5889, vcn_v 0.9, ibreg_v 0.7392, ibcm_v 0.7682, vbp_v 0.6478, vcp_v 0.3788, vgls_v 0.8321, vgln_v 0.6759, istr_ua 10.01, core_ua 55.24, ibn_ua 55.24, vddl_err_mv -14.25, well_err_mv 49.8, lsin_err_mv 0.2984, vsd_err_mv -0.03369, ls_ua 14.22, bias_ua 159.9, mb_ov_mv 154.2, ov_margin_mv 52.18, gds_gmb 3.153, vcn_margin_mv 258.8, vcp_margin_mv 172.2, pass_gate_v 1.22, cascode_gate_v 0.9602, mb_gate_v 0.6085, core_06_ua 28.23, margin_06_mv 52.39, gds_gmb_06 5.82, mb_gate_06_v 0.6503, core_17_ua 113.1, margin_17_mv 51.76, gds_gmb_17 1.739, mb_gate_17_v 0.5408, core_03r_ua 12.71, margin_03r_mv 52.51, gds_gmb_03r 12.48, mb_gate_03r_v 0.6802, core_085r_ua 43.53, margin_085r_mv 52.27, gds_gmb_085r 3.901, mb_gate_085r_v 0.6254, core_051r_ua 23.26, margin_051r_mv 52.42, gds_gmb_051r 6.988, mb_gate_051r_v 0.6593, quarter_ratio 0.421, quarter_lo 0.4502, quarter_hi 0.3848, settle_us 15.41 |
| trim | ran | fc_err_1m_pct -0.003488, fc_untrimmed_1m_pct 17.52, atten_1m_db 32.92, ripple_1m_db 1.259, gain_1m_db -0.186, code_1m 12, swing_max_1m 1.436, swing_at_1m_hz 9.785e+05, fc_err_500k_pct -1.792, fc_untrimmed_500k_pct 15.54, atten_500k_db 33.15, ripple_500k_db 1, gain_500k_db -0.3458, code_500k 12, swing_max_500k 1.434, swing_at_500k_hz 4.901e+05, out_offset_mv 4.722e-08 |

## slowest

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 77.83, reg_low_mv 315, reg_high_mv 418.8, reg_fold_mv 130.6, cmfb_out_v 0.4057, cmfb_margin_mv 330.2, well_headroom_mv 22.56 (below 30), well_fwd_mv 84.07, ocm_mv 0.1189, unit_ua 212.9, mb_ua 62.91, ils_ua 16.67, vsd_err_mv 0.006311, rls_kohm 31.9, dcgain_db 64.84, gin_us 0.8669, phase_err_deg 2.19, well_lag_deg 1.903, loop_err_deg 0.2873, cin_ff 260.4, cwell_ff 170.3, phase_err_500k_deg 1.036, g_us 109.9, gout_us 0.0629, cout_ff 270.6 |
| tunestr_dc | ran | vsd_0_1m_mv 49.88, vsd_16_1m_mv 89.16, vsd_31_1m_mv 153.8, vsd_0_500k_mv 26.67, vsd_16_500k_mv 47.68, vsd_31_500k_mv 82.24, step_max_pct 3.703, step_min_pct 3.691, vcm_err_mv -1.21e-11, supply_ua 16.26, tree_ron_max_kohm 18.79, tsettle 4.43e-08, tree_settle_ns 24.3, vsd_final_tran_mv 153.8 |
| bias_op | ran | vddl_v 1.427, vreg_v 1.325, vcm_v 0.81, ibn_v 0.6005, vcn_v 0.9302, ibreg_v 0.758, ibcm_v 0.7885, vbp_v 0.4567, vcp_v 0.1886, vgls_v 0.6278, vgln_v 0.7106, istr_ua 9.981, core_ua 51.96, ibn_ua 51.98, vddl_err_mv 6.973, well_err_mv 49.78, lsin_err_mv 0.3994, vsd_err_mv -0.001923, ls_ua 17.13, bias_ua 158.1, mb_ov_mv 150, ov_margin_mv 47.99, gds_gmb 3.042, vcn_margin_mv 266.5, vcp_margin_mv 166, pass_gate_v 0.948, cascode_gate_v 0.7136, mb_gate_v 0.4326, core_06_ua 26.5, margin_06_mv 48.2, gds_gmb_06 5.658, mb_gate_06_v 0.4744, core_17_ua 106.7, margin_17_mv 47.54, gds_gmb_17 1.662, mb_gate_17_v 0.365, core_03r_ua 11.91, margin_03r_mv 48.32, gds_gmb_03r 12.21, mb_gate_03r_v 0.5043, core_085r_ua 40.91, margin_085r_mv 48.08, gds_gmb_085r 3.775, mb_gate_085r_v 0.4496, core_051r_ua 21.82, margin_051r_mv 48.23, gds_gmb_051r 6.806, mb_gate_051r_v 0.4834, quarter_ratio 0.42, quarter_lo 0.4494, quarter_hi 0.3833, settle_us 17.41 |
| trim | ran | fc_err_1m_pct 1.161, fc_untrimmed_1m_pct -37.61, atten_1m_db 32.92, ripple_1m_db 1, gain_1m_db -0.2199, code_1m 28, swing_max_1m 1.406, swing_at_1m_hz 1.007e+06, fc_err_500k_pct -0.02972, fc_untrimmed_500k_pct -39.51, atten_500k_db 33.01, ripple_500k_db 1, gain_500k_db -0.403, code_500k 28, swing_max_500k 1.288, swing_at_500k_hz 4.901e+05, out_offset_mv 5.889e-08 |

## fastest

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 35.03 (below 50), reg_low_mv 710.6, reg_high_mv 587.5, reg_fold_mv 119.4, cmfb_out_v 0.5805, cmfb_margin_mv 529.2, well_headroom_mv 91.92, well_fwd_mv 85.83, ocm_mv 0.1458, unit_ua 213.1, mb_ua 62.93, ils_ua 16.12, vsd_err_mv 0.03022, rls_kohm 41.36, dcgain_db 65.35, gin_us 0.5456, phase_err_deg 2.025, well_lag_deg 1.984, loop_err_deg 0.04101, cin_ff 205.6, cwell_ff 136.2, phase_err_500k_deg 0.9384, g_us 146.5, gout_us 0.0791, cout_ff 208.4 |
| tunestr_dc | ran | vsd_0_1m_mv 63.67, vsd_16_1m_mv 114, vsd_31_1m_mv 196.7, vsd_0_500k_mv 34.01, vsd_16_500k_mv 60.9, vsd_31_500k_mv 105, step_max_pct 3.714, step_min_pct 3.697, vcm_err_mv 1.976e-11, supply_ua 16.02, tree_ron_max_kohm 10.66, tsettle 4.477e-08, tree_settle_ns 24.77, vsd_final_tran_mv 196.7 |
| bias_op | ran | vddl_v 1.745, vreg_v 1.643, vcm_v 0.99, ibn_v 0.6648, vcn_v 0.8833, ibreg_v 0.7633, ibcm_v 0.786, vbp_v 0.6782, vcp_v 0.4755, vgls_v 0.806, vgln_v 0.7205, istr_ua 10.03, core_ua 80.18, ibn_ua 80.2, vddl_err_mv -34.91, well_err_mv 37.24, lsin_err_mv 0.2728, vsd_err_mv -0.02312, ls_ua 16.25, bias_ua 188.1, mb_ov_mv 166.3, ov_margin_mv 64.26, gds_gmb 3.088, vcn_margin_mv 208.9, vcp_margin_mv 127.9, pass_gate_v 1.314, cascode_gate_v 0.9809, mb_gate_v 0.5531, core_06_ua 40, margin_06_mv 64.53, gds_gmb_06 5.425, mb_gate_06_v 0.5949, core_17_ua 166.8, margin_17_mv 63.71, gds_gmb_17 1.833, mb_gate_17_v 0.4853, core_03r_ua 17.54, margin_03r_mv 64.68, gds_gmb_03r 11.31, mb_gate_03r_v 0.6248, core_085r_ua 62.68, margin_085r_mv 64.38, gds_gmb_085r 3.743, mb_gate_085r_v 0.57, core_051r_ua 32.72, margin_051r_mv 64.58, gds_gmb_051r 6.452, mb_gate_051r_v 0.6039, quarter_ratio 0.4081, quarter_lo 0.4384, quarter_hi 0.3757, settle_us 15.12 |
| trim | ran | fc_err_1m_pct 0.3366, fc_untrimmed_1m_pct 58.18, atten_1m_db 33.08, ripple_1m_db 1.209, gain_1m_db -0.1607, code_1m 4, swing_max_1m 1.408, swing_at_1m_hz 9.785e+05, fc_err_500k_pct -1.875, fc_untrimmed_500k_pct 63.02, atten_500k_db 33.22, ripple_500k_db 1, gain_500k_db -0.2953, code_500k 3, swing_max_500k 1.44, swing_at_500k_hz 4.901e+05, out_offset_mv 4.395e-08 |
