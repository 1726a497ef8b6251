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
| unit_op | ran | op_ok 1, mb_margin_mv 41.67 (below 50), reg_low_mv 200.5, reg_high_mv 692.5, reg_fold_mv 93.97, cmfb_out_v 0.188, cmfb_margin_mv 140.3, well_headroom_mv 52.24, well_fwd_mv 85.02, ocm_mv -0.03365, unit_ua 162.6, mb_ua 42.31, ils_ua 13.25, vsd_err_mv 0.1134, rls_kohm 40.06, dcgain_db 64.29, gin_us 0.5622, phase_err_deg 2.164, well_lag_deg 2.284, loop_err_deg -0.1202, cin_ff 253.4, cwell_ff 162, phase_err_500k_deg 1.028, g_us 94.96, gout_us 0.05797, cout_ff 193.1 |
| tunestr_dc | ran | vsd_0_1m_mv 62.48, vsd_16_1m_mv 111.9, vsd_31_1m_mv 193, vsd_0_500k_mv 37.91, vsd_16_500k_mv 67.89, vsd_31_500k_mv 117.1, step_max_pct 3.714, step_min_pct 3.697, vcm_err_mv 3.308e-11, supply_ua 14.96, tree_ron_max_kohm 30.04, tsettle 5.38e-08, tree_settle_ns 33.8, vsd_final_tran_mv 193 |
| bias_op | ran | vddl_v 1.426, vreg_v 1.324, vcm_v 0.81, ibn_v 0.6903, vcn_v 0.9351, ibreg_v 0.8095, ibcm_v 0.8095, vbp_v 0.2527, vcp_v 0.103, vgls_v 0.435, vgln_v 0.7451, istr_ua 9.967, core_ua 44.58, ibn_ua 44.15, vddl_err_mv 6.15, well_err_mv 34.88, lsin_err_mv 0.2843, vsd_err_mv 0.651, ls_ua 13.25, bias_ua 118.5, mb_ov_mv 149.9, ov_margin_mv 48.52, gds_gmb 2.489, vcn_margin_mv 214.5, vcp_margin_mv 56.19, pass_gate_v 0.7785, cascode_gate_v 0.5297, mb_gate_v 0.1822, core_06_ua 22.11, margin_06_mv 49.65, gds_gmb_06 4.606, mb_gate_06_v 0.2226, core_17_ua 90.98, margin_17_mv 42.02, gds_gmb_17 1.291, mb_gate_17_v 0.1214, core_03r_ua 7.16, margin_03r_mv 23.66, gds_gmb_03r 7.9, mb_gate_03r_v 0.2782, core_085r_ua 26.96, margin_085r_mv 23.23, gds_gmb_085r 2.236, mb_gate_085r_v 0.2243, core_051r_ua 13.57, margin_051r_mv 23.56, gds_gmb_051r 4.229, mb_gate_051r_v 0.2576, quarter_ratio 0.3044, quarter_lo 0.3238, quarter_hi 0.2964, settle_us 37.18 |
| trim | ran | fc_err_1m_pct 1.822, fc_untrimmed_1m_pct 14.18, atten_1m_db 32.65, ripple_1m_db 1, code_1m 13, swing_max_1m 1.403, swing_at_1m_hz 1.007e+06, fc_err_500k_pct -2.07, fc_untrimmed_500k_pct 21.18, atten_500k_db 33.37, ripple_500k_db 1, code_500k 11, swing_max_500k 1.296, swing_at_500k_hz 4.762e+05, out_offset_mv 1.045e-08 |

## fast_hot_low

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 67.54, reg_low_mv 491.3, reg_high_mv 225.2, reg_fold_mv 93.73, cmfb_out_v 0.4013, cmfb_margin_mv 327, well_headroom_mv 24.1 (below 30), well_fwd_mv 83.97, ocm_mv 0.1443, unit_ua 173.2, mb_ua 42.31, ils_ua 16.15, vsd_err_mv 0.09679, rls_kohm 32.93, dcgain_db 63.36, gin_us 0.8399, phase_err_deg 2.093, well_lag_deg 1.873, loop_err_deg 0.2197, cin_ff 227.6, cwell_ff 162.4, phase_err_500k_deg 0.9991, g_us 74.7, gout_us 0.05072, cout_ff 183.3 |
| tunestr_dc | ran | vsd_0_1m_mv 50.19, vsd_16_1m_mv 89.72, vsd_31_1m_mv 154.7, vsd_0_500k_mv 30.13, vsd_16_500k_mv 53.86, vsd_31_500k_mv 92.9, step_max_pct 3.703, step_min_pct 3.691, vcm_err_mv 1.399e-11, supply_ua 16.13, tree_ron_max_kohm 14.33, tsettle 4.112e-08, tree_settle_ns 21.12, vsd_final_tran_mv 154.7 |
| bias_op | ran | vddl_v 1.428, vreg_v 1.326, vcm_v 0.81, ibn_v 0.581, vcn_v 0.8666, ibreg_v 0.7242, ibcm_v 0.7242, vbp_v 0.423, vcp_v 0.228, vgls_v 0.6516, vgln_v 0.6872, istr_ua 10.01, core_ua 37.52, ibn_ua 37.08, vddl_err_mv 7.925, well_err_mv 50.76, lsin_err_mv 0.4024, vsd_err_mv -1.344, ls_ua 16.65, bias_ua 119.3, mb_ov_mv 150.6, ov_margin_mv 47.25, gds_gmb 3.02, vcn_margin_mv 241, vcp_margin_mv 90.91, pass_gate_v 1.115, cascode_gate_v 0.9296, mb_gate_v 0.4185, core_06_ua 19.46, margin_06_mv 47.32, gds_gmb_06 5.581, mb_gate_06_v 0.4598, core_17_ua 76.31, margin_17_mv 47, gds_gmb_17 1.628, mb_gate_17_v 0.3514, core_03r_ua 6.666, margin_03r_mv 9.894, gds_gmb_03r 9.45, mb_gate_03r_v 0.5265, core_085r_ua 22.06, margin_085r_mv 9.882, gds_gmb_085r 2.768, mb_gate_085r_v 0.4725, core_051r_ua 11.82, margin_051r_mv 9.895, gds_gmb_051r 5.258, mb_gate_051r_v 0.506, quarter_ratio 0.3149, quarter_lo 0.3425, quarter_hi 0.289, settle_us 19.73 |
| trim | ran | fc_err_1m_pct -1.09, fc_untrimmed_1m_pct -16.37, atten_1m_db 33.17, ripple_1m_db 1.224, code_1m 20, swing_max_1m 1.496, swing_at_1m_hz 9.785e+05, fc_err_500k_pct -1.632, fc_untrimmed_500k_pct -22.02, atten_500k_db 32.74, ripple_500k_db 1, code_500k 21, swing_max_500k 1.374, swing_at_500k_hz 4.901e+05, out_offset_mv 0.0003132 |

## rlow_chigh_cold

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 38.43 (below 50), reg_low_mv 449.9, reg_high_mv 628.9, reg_fold_mv 94.13, cmfb_out_v 0.3634, cmfb_margin_mv 314.7, well_headroom_mv 64.31, well_fwd_mv 85.48, ocm_mv 0.06539, unit_ua 177.3, mb_ua 42.31, ils_ua 19.64, vsd_err_mv 0.00756, rls_kohm 30.48, dcgain_db 64.86, gin_us 0.775, phase_err_deg 1.549, well_lag_deg 1.664, loop_err_deg -0.115, cin_ff 245.7, cwell_ff 155.1, phase_err_500k_deg 0.7227, g_us 97.13, gout_us 0.05553, cout_ff 188 |
| tunestr_dc | ran | vsd_0_1m_mv 47.31, vsd_16_1m_mv 84.96, vsd_31_1m_mv 146.5, vsd_0_500k_mv 28.6, vsd_16_500k_mv 51.36, vsd_31_500k_mv 88.59, step_max_pct 3.747, step_min_pct 3.695, vcm_err_mv -2.076e-11, supply_ua 17.32, tree_ron_max_kohm 14.03, tsettle 4.106e-08, tree_settle_ns 21.06, vsd_final_tran_mv 146.5 |
| bias_op | ran | vddl_v 1.586, vreg_v 1.484, vcm_v 0.9, ibn_v 0.6787, vcn_v 0.9085, ibreg_v 0.79, ibcm_v 0.79, vbp_v 0.4443, vcp_v 0.2866, vgls_v 0.6051, vgln_v 0.7611, istr_ua 9.997, core_ua 47.85, ibn_ua 47.39, vddl_err_mv -14.32, well_err_mv 37.21, lsin_err_mv 0.3913, vsd_err_mv -0.4522, ls_ua 19.77, bias_ua 130.7, mb_ov_mv 154.2, ov_margin_mv 51.75, gds_gmb 2.561, vcn_margin_mv 209.7, vcp_margin_mv 67.56, pass_gate_v 1.049, cascode_gate_v 0.7791, mb_gate_v 0.3505, core_06_ua 23.76, margin_06_mv 51.83, gds_gmb_06 4.621, mb_gate_06_v 0.392, core_17_ua 100.9, margin_17_mv 51.46, gds_gmb_17 1.456, mb_gate_17_v 0.2834, core_03r_ua 7.791, margin_03r_mv 24.93, gds_gmb_03r 7.682, mb_gate_03r_v 0.4485, core_085r_ua 28.77, margin_085r_mv 24.9, gds_gmb_085r 2.257, mb_gate_085r_v 0.3942, core_051r_ua 14.57, margin_051r_mv 24.93, gds_gmb_051r 4.19, mb_gate_051r_v 0.4278, quarter_ratio 0.3045, quarter_lo 0.3279, quarter_hi 0.285, settle_us 29.49 |
| trim | ran | fc_err_1m_pct -1.52, fc_untrimmed_1m_pct -12.37, atten_1m_db 33.25, ripple_1m_db 1, code_1m 19, swing_max_1m 1.405, swing_at_1m_hz 9.785e+05, fc_err_500k_pct -1.54, fc_untrimmed_500k_pct -9.682, atten_500k_db 33.31, ripple_500k_db 1, code_500k 18, swing_max_500k 1.349, swing_at_500k_hz 4.901e+05, out_offset_mv 1.114e-08 |

## rlow_chigh_hot

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 72.15, reg_low_mv 555, reg_high_mv 331.9, reg_fold_mv 94.99, cmfb_out_v 0.5408, cmfb_margin_mv 466.7, well_headroom_mv 41.37, well_fwd_mv 84.35, ocm_mv 0.1037, unit_ua 177.8, mb_ua 42.31, ils_ua 18.51, vsd_err_mv 0.1057, rls_kohm 32.41, dcgain_db 64.23, gin_us 0.8392, phase_err_deg 1.938, well_lag_deg 1.855, loop_err_deg 0.08218, cin_ff 252.1, cwell_ff 163.3, phase_err_500k_deg 0.9269, g_us 73.03, gout_us 0.04488, cout_ff 201.1 |
| tunestr_dc | ran | vsd_0_1m_mv 50.28, vsd_16_1m_mv 89.88, vsd_31_1m_mv 155, vsd_0_500k_mv 30.28, vsd_16_500k_mv 54.13, vsd_31_500k_mv 93.35, step_max_pct 3.703, step_min_pct 3.691, vcm_err_mv 2.809e-11, supply_ua 16.91, tree_ron_max_kohm 13.1, tsettle 4.14e-08, tree_settle_ns 21.4, vsd_final_tran_mv 155 |
| bias_op | ran | vddl_v 1.587, vreg_v 1.485, vcm_v 0.9, ibn_v 0.5938, vcn_v 0.9, ibreg_v 0.7444, ibcm_v 0.7444, vbp_v 0.5891, vcp_v 0.3788, vgls_v 0.8109, vgln_v 0.7185, istr_ua 10.01, core_ua 36.05, ibn_ua 35.62, vddl_err_mv -13.44, well_err_mv 50.76, lsin_err_mv 0.4616, vsd_err_mv -1.55, ls_ua 19.03, bias_ua 119.7, mb_ov_mv 148.9, ov_margin_mv 45.39, gds_gmb 2.969, vcn_margin_mv 252.3, vcp_margin_mv 98.81, pass_gate_v 1.223, cascode_gate_v 1.009, mb_gate_v 0.5644, core_06_ua 18.68, margin_06_mv 45.42, gds_gmb_06 5.505, mb_gate_06_v 0.6059, core_17_ua 73.47, margin_17_mv 45.28, gds_gmb_17 1.596, mb_gate_17_v 0.4972, core_03r_ua 6.37, margin_03r_mv 8.431, gds_gmb_03r 9.414, mb_gate_03r_v 0.6723, core_085r_ua 21.2, margin_085r_mv 8.444, gds_gmb_085r 2.728, mb_gate_085r_v 0.6181, core_051r_ua 11.34, margin_051r_mv 8.44, gds_gmb_051r 5.205, mb_gate_051r_v 0.6517, quarter_ratio 0.3146, quarter_lo 0.3411, quarter_hi 0.2885, settle_us 21.35 |
| trim | ran | fc_err_1m_pct -0.07825, fc_untrimmed_1m_pct -36.43, atten_1m_db 33.07, ripple_1m_db 1, code_1m 27, swing_max_1m 1.37, swing_at_1m_hz 9.785e+05, fc_err_500k_pct -1.81, fc_untrimmed_500k_pct -41.09, atten_500k_db 33.17, ripple_500k_db 1, code_500k 27, swing_max_500k 1.352, swing_at_500k_hz 4.901e+05, out_offset_mv 0.0003237 |

## rhigh_clow_cold

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 38.43 (below 50), reg_low_mv 449.9, reg_high_mv 628.9, reg_fold_mv 94.13, cmfb_out_v 0.3634, cmfb_margin_mv 314.7, well_headroom_mv 72, well_fwd_mv 85.46, ocm_mv 0.06539, unit_ua 167.5, mb_ua 42.31, ils_ua 14.71, vsd_err_mv 0.00756, rls_kohm 40.7, dcgain_db 64.86, gin_us 0.5534, phase_err_deg 2.126, well_lag_deg 2.16, loop_err_deg -0.03444, cin_ff 218.7, cwell_ff 150.7, phase_err_500k_deg 1.011, g_us 97.21, gout_us 0.05553, cout_ff 168.4 |
| tunestr_dc | ran | vsd_0_1m_mv 63.08, vsd_16_1m_mv 113, vsd_31_1m_mv 194.8, vsd_0_500k_mv 38.13, vsd_16_500k_mv 68.29, vsd_31_500k_mv 117.8, step_max_pct 3.714, step_min_pct 3.698, vcm_err_mv 1.532e-11, supply_ua 15.5, tree_ron_max_kohm 15.42, tsettle 4.706e-08, tree_settle_ns 27.06, vsd_final_tran_mv 194.8 |
| bias_op | ran | vddl_v 1.586, vreg_v 1.484, vcm_v 0.9, ibn_v 0.6788, vcn_v 0.9085, ibreg_v 0.79, ibcm_v 0.79, vbp_v 0.4443, vcp_v 0.2866, vgls_v 0.6202, vgln_v 0.7372, istr_ua 9.997, core_ua 47.97, ibn_ua 47.5, vddl_err_mv -14.33, well_err_mv 36.05, lsin_err_mv 0.2942, vsd_err_mv -0.4512, ls_ua 14.78, bias_ua 125.2, mb_ov_mv 154.5, ov_margin_mv 52.05, gds_gmb 2.567, vcn_margin_mv 209.5, vcp_margin_mv 67.56, pass_gate_v 1.049, cascode_gate_v 0.7788, mb_gate_v 0.3505, core_06_ua 23.83, margin_06_mv 52.14, gds_gmb_06 4.631, mb_gate_06_v 0.392, core_17_ua 101.1, margin_17_mv 51.76, gds_gmb_17 1.46, mb_gate_17_v 0.2834, core_03r_ua 7.82, margin_03r_mv 25.23, gds_gmb_03r 7.697, mb_gate_03r_v 0.4485, core_085r_ua 28.86, margin_085r_mv 25.21, gds_gmb_085r 2.264, mb_gate_085r_v 0.3942, core_051r_ua 14.62, margin_051r_mv 25.23, gds_gmb_051r 4.2, mb_gate_051r_v 0.4278, quarter_ratio 0.3049, quarter_lo 0.3282, quarter_hi 0.2854, settle_us 28.05 |
| trim | ran | fc_err_1m_pct -0.2074, fc_untrimmed_1m_pct 53.96, atten_1m_db 33.25, ripple_1m_db 1.281, code_1m 5, swing_max_1m 1.45, swing_at_1m_hz 9.785e+05, fc_err_500k_pct 1.83, fc_untrimmed_500k_pct 62.87, atten_500k_db 32.27, ripple_500k_db 1, code_500k 5, swing_max_500k 1.408, swing_at_500k_hz 5.044e+05, out_offset_mv 1.594e-08 |

## rhigh_clow_hot

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 72.15, reg_low_mv 555, reg_high_mv 331.9, reg_fold_mv 94.99, cmfb_out_v 0.5407, cmfb_margin_mv 466.7, well_headroom_mv 50.14, well_fwd_mv 84.13, ocm_mv 0.1037, unit_ua 168.5, mb_ua 42.31, ils_ua 13.87, vsd_err_mv 0.1057, rls_kohm 43.27, dcgain_db 64.24, gin_us 0.5879, phase_err_deg 2.588, well_lag_deg 2.399, loop_err_deg 0.1895, cin_ff 224.5, cwell_ff 158, phase_err_500k_deg 1.253, g_us 73.12, gout_us 0.04488, cout_ff 180.9 |
| tunestr_dc | ran | vsd_0_1m_mv 67.05, vsd_16_1m_mv 119.5, vsd_31_1m_mv 206.1, vsd_0_500k_mv 40.38, vsd_16_500k_mv 71.99, vsd_31_500k_mv 124.1, step_max_pct 3.706, step_min_pct 3.658, vcm_err_mv 2.864e-11, supply_ua 15.2, tree_ron_max_kohm 13.98, tsettle 4.788e-08, tree_settle_ns 27.88, vsd_final_tran_mv 206.1 |
| bias_op | ran | vddl_v 1.587, vreg_v 1.485, vcm_v 0.9, ibn_v 0.5939, vcn_v 0.9, ibreg_v 0.7444, ibcm_v 0.7444, vbp_v 0.5891, vcp_v 0.3788, vgls_v 0.832, vgln_v 0.6873, istr_ua 10.01, core_ua 36.11, ibn_ua 35.69, vddl_err_mv -13.45, well_err_mv 49.83, lsin_err_mv 0.342, vsd_err_mv -1.549, ls_ua 14.24, bias_ua 114.4, mb_ov_mv 149.2, ov_margin_mv 45.65, gds_gmb 2.973, vcn_margin_mv 252.1, vcp_margin_mv 98.81, pass_gate_v 1.223, cascode_gate_v 1.009, mb_gate_v 0.5644, core_06_ua 18.71, margin_06_mv 45.68, gds_gmb_06 5.511, mb_gate_06_v 0.6059, core_17_ua 73.58, margin_17_mv 45.54, gds_gmb_17 1.599, mb_gate_17_v 0.4972, core_03r_ua 6.386, margin_03r_mv 8.693, gds_gmb_03r 9.423, mb_gate_03r_v 0.6723, core_085r_ua 21.25, margin_085r_mv 8.706, gds_gmb_085r 2.733, mb_gate_085r_v 0.6181, core_051r_ua 11.37, margin_051r_mv 8.702, gds_gmb_051r 5.211, mb_gate_051r_v 0.6517, quarter_ratio 0.3148, quarter_lo 0.3412, quarter_hi 0.2887, settle_us 20.08 |
| trim | ran | fc_err_1m_pct 1.022, fc_untrimmed_1m_pct 14.28, atten_1m_db 33.03, ripple_1m_db 1.414, code_1m 13, swing_max_1m 1.564, swing_at_1m_hz 1.007e+06, fc_err_500k_pct 1.795, fc_untrimmed_500k_pct 11.21, atten_500k_db 32.11, ripple_500k_db 1, code_500k 14, swing_max_500k 1.416, swing_at_500k_hz 5.044e+05, out_offset_mv 0.0002399 |

## slowest

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 77.09, reg_low_mv 304.7, reg_high_mv 393.7, reg_fold_mv 95.1, cmfb_out_v 0.3632, cmfb_margin_mv 290.4, well_headroom_mv 22.56 (below 30), well_fwd_mv 84.07, ocm_mv 0.03539, unit_ua 172.4, mb_ua 42.31, ils_ua 16.67, vsd_err_mv 0.01672, rls_kohm 31.9, dcgain_db 63.42, gin_us 0.8715, phase_err_deg 2.032, well_lag_deg 1.959, loop_err_deg 0.07279, cin_ff 263.7, cwell_ff 175.4, phase_err_500k_deg 0.9713, g_us 71.15, gout_us 0.04802, cout_ff 207 |
| tunestr_dc | ran | vsd_0_1m_mv 49.89, vsd_16_1m_mv 89.18, vsd_31_1m_mv 153.8, vsd_0_500k_mv 30.15, vsd_16_500k_mv 53.89, vsd_31_500k_mv 92.94, step_max_pct 3.703, step_min_pct 3.691, vcm_err_mv -1.21e-11, supply_ua 16.26, tree_ron_max_kohm 18.79, tsettle 4.43e-08, tree_settle_ns 24.3, vsd_final_tran_mv 153.8 |
| bias_op | ran | vddl_v 1.427, vreg_v 1.325, vcm_v 0.81, ibn_v 0.6053, vcn_v 0.9302, ibreg_v 0.7644, ibcm_v 0.7644, vbp_v 0.396, vcp_v 0.1886, vgls_v 0.6278, vgln_v 0.7231, istr_ua 9.981, core_ua 33.93, ibn_ua 33.52, vddl_err_mv 7.094, well_err_mv 49.79, lsin_err_mv 0.4492, vsd_err_mv -0.5894, ls_ua 17.13, bias_ua 113.9, mb_ov_mv 145.4, ov_margin_mv 42.82, gds_gmb 2.941, vcn_margin_mv 260.1, vcp_margin_mv 90.1, pass_gate_v 0.9508, cascode_gate_v 0.7604, mb_gate_v 0.3945, core_06_ua 17.45, margin_06_mv 42.9, gds_gmb_06 5.52, mb_gate_06_v 0.436, core_17_ua 69.49, margin_17_mv 42.47, gds_gmb_17 1.561, mb_gate_17_v 0.3276, core_03r_ua 5.863, margin_03r_mv 6.456, gds_gmb_03r 9.667, mb_gate_03r_v 0.5019, core_085r_ua 19.92, margin_085r_mv 6.432, gds_gmb_085r 2.723, mb_gate_085r_v 0.4477, core_051r_ua 10.57, margin_051r_mv 6.453, gds_gmb_051r 5.263, mb_gate_051r_v 0.4812, quarter_ratio 0.3115, quarter_lo 0.336, quarter_hi 0.2866, settle_us 25.6 |
| trim | ran | fc_err_1m_pct -1.054, fc_untrimmed_1m_pct -40.03, atten_1m_db 33.06, ripple_1m_db 1, code_1m 28, swing_max_1m 1.415, swing_at_1m_hz 9.785e+05, fc_err_500k_pct 0.5952, fc_untrimmed_500k_pct -46.11, atten_500k_db 31.19, ripple_500k_db 1, code_500k 29, swing_max_500k 1.268, swing_at_500k_hz 4.901e+05, out_offset_mv 0.0003441 |

## fastest

| Bench | Result | Figures |
|---|---|---|
| unit_op | ran | op_ok 1, mb_margin_mv 35.27 (below 50), reg_low_mv 698.1, reg_high_mv 566.4, reg_fold_mv 94.23, cmfb_out_v 0.5388, cmfb_margin_mv 489.1, well_headroom_mv 91.92, well_fwd_mv 85.83, ocm_mv 0.1324, unit_ua 172.1, mb_ua 42.32, ils_ua 16.12, vsd_err_mv 0.08076, rls_kohm 41.36, dcgain_db 65.26, gin_us 0.5477, phase_err_deg 2.027, well_lag_deg 2.056, loop_err_deg -0.02883, cin_ff 209.2, cwell_ff 141.1, phase_err_500k_deg 0.9627, g_us 99.44, gout_us 0.05429, cout_ff 163.8 |
| tunestr_dc | ran | vsd_0_1m_mv 63.68, vsd_16_1m_mv 114, vsd_31_1m_mv 196.7, vsd_0_500k_mv 38.35, vsd_16_500k_mv 68.67, vsd_31_500k_mv 118.4, step_max_pct 3.714, step_min_pct 3.698, vcm_err_mv 1.976e-11, supply_ua 16.02, tree_ron_max_kohm 10.66, tsettle 4.477e-08, tree_settle_ns 24.77, vsd_final_tran_mv 196.7 |
| bias_op | ran | vddl_v 1.745, vreg_v 1.643, vcm_v 0.99, ibn_v 0.6665, vcn_v 0.8833, ibreg_v 0.7707, ibcm_v 0.7707, vbp_v 0.6371, vcp_v 0.4755, vgls_v 0.806, vgln_v 0.7286, istr_ua 10.03, core_ua 50.79, ibn_ua 50.3, vddl_err_mv -34.89, well_err_mv 37.24, lsin_err_mv 0.3044, vsd_err_mv -1.441, ls_ua 16.25, bias_ua 131.2, mb_ov_mv 157.4, ov_margin_mv 53.92, gds_gmb 2.601, vcn_margin_mv 206.7, vcp_margin_mv 76.48, pass_gate_v 1.317, cascode_gate_v 1.028, mb_gate_v 0.5206, core_06_ua 25.45, margin_06_mv 53.97, gds_gmb_06 4.638, mb_gate_06_v 0.5621, core_17_ua 106.4, margin_17_mv 53.75, gds_gmb_17 1.493, mb_gate_17_v 0.4533, core_03r_ua 8.476, margin_03r_mv 26.56, gds_gmb_03r 7.52, mb_gate_03r_v 0.6191, core_085r_ua 30.61, margin_085r_mv 26.56, gds_gmb_085r 2.278, mb_gate_085r_v 0.5648, core_051r_ua 15.65, margin_051r_mv 26.57, gds_gmb_051r 4.17, mb_gate_051r_v 0.5984, quarter_ratio 0.3082, quarter_lo 0.3331, quarter_hi 0.2878, settle_us 23.97 |
| trim | ran | fc_err_1m_pct 0.06305, fc_untrimmed_1m_pct 59.88, atten_1m_db 33.25, ripple_1m_db 1.25, code_1m 4, swing_max_1m 1.432, swing_at_1m_hz 9.785e+05, fc_err_500k_pct -0.9893, fc_untrimmed_500k_pct 70.78, atten_500k_db 33.49, ripple_500k_db 1, code_500k 3, swing_max_500k 1.397, swing_at_500k_hz 4.901e+05, out_offset_mv 2.001e-08 |
