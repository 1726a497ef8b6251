# Crossings

Written by `make crossings` (`tclsh tcl/crossings.tcl`), which runs each block's shortest bench and the trim of both ranges outside CI, under the sign-off's typical header with its process, temperature, supply and resistor and capacitor corners replaced. The block benches run on the schematic cells and the trim on the cells as the sign-off simulates them. A figure outside the project's bound is marked with the bound it misses, and a run that failed says so.

This record holds the two crossings that ran on the final design, with the drawn bdota's merged extraction in the trim. The other six were stopped unfinished to free the cores for the sign-off run, and stand as not run. On the first cut (schematic, 3.38 % trim step) all eight ran: the 1 MHz range's cutoff at code 16 spanned 0.61 (slowest) to 1.63 (fastest) of the target and trimmed to within 1.6 % at every crossing with codes 2 to 29, while the 500 kHz range missed its trim at the hot crossing with resistors low and capacitors high (-12.1 %) and at the slowest (-24.7 %), both at code 31. The design notes give what changed in answer.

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
| unit_op | run failed | op_ok 1, mb_margin_mv 41.67 (below 50), reg_low_mv 200.5, reg_high_mv 692.5, reg_fold_mv 93.97, cmfb_out_v 0.188, well_headroom_mv 52.24, well_fwd_mv 85.02, ocm_mv -0.03365, unit_ua 162.6, mb_ua 42.31, ils_ua 13.25, vsd_err_mv 0.1134, rls_kohm 40.06, dcgain_db 64.29, gin_us 0.5622, phase_err_deg 2.164, well_lag_deg 2.284, loop_err_deg -0.1202, cin_ff 253.4, cwell_ff 162, phase_err_500k_deg 1.028, g_us 94.96, gout_us 0.05798, cout_ff 193 |
| tunestr_dc | ran | vsd_0_1m_mv 62.48, vsd_16_1m_mv 111.9, vsd_31_1m_mv 193, vsd_0_500k_mv 37.91, vsd_16_500k_mv 67.89, vsd_31_500k_mv 117.1, step_max_pct 3.715, step_min_pct 3.697, vcm_err_mv 4.163e-11, supply_ua 14.96, tree_ron_max_kohm 30.04, tsettle 5.38e-08, tree_settle_ns 33.8, vsd_final_tran_mv 193 |
| bias_op | ran | vddl_v 1.426, vreg_v 1.324, vcm_v 0.81, ibn_v 0.6903, vcn_v 0.9351, ibreg_v 0.8095, ibcm_v 0.8095, vbp_v 0.2527, vcp_v 0.103, vgls_v 0.435, vgln_v 0.7451, istr_ua 9.967, core_ua 44.58, ibn_ua 44.15, vddl_err_mv 6.15, well_err_mv 34.88, lsin_err_mv 0.2843, vsd_err_mv 0.651, ls_ua 13.25, bias_ua 118.5, mb_ov_mv 149.9, ov_margin_mv 48.52, gds_gmb 2.489, vcn_margin_mv 214.5, vcp_margin_mv 56.19, pass_gate_v 0.7785, cascode_gate_v 0.5297, mb_gate_v 0.1822, core_06_ua 22.11, margin_06_mv 49.65, gds_gmb_06 4.606, mb_gate_06_v 0.2226, core_17_ua 90.98, margin_17_mv 42.02, gds_gmb_17 1.291, mb_gate_17_v 0.1214, core_03r_ua 7.16, margin_03r_mv 23.66, gds_gmb_03r 7.9, mb_gate_03r_v 0.2782, core_085r_ua 26.96, margin_085r_mv 23.23, gds_gmb_085r 2.236, mb_gate_085r_v 0.2243, core_051r_ua 13.57, margin_051r_mv 23.56, gds_gmb_051r 4.229, mb_gate_051r_v 0.2576, quarter_ratio 0.3044, quarter_lo 0.3238, quarter_hi 0.2964, settle_us 37.18 |
| trim | ran | fc_err_1m_pct 1.79, fc_untrimmed_1m_pct 14.14, atten_1m_db 32.13, ripple_1m_db 0.9, code_1m 13, swing_max_1m 1.389, swing_at_1m_hz 1.007e+06, fc_err_500k_pct 2.024, fc_untrimmed_500k_pct 21.09, atten_500k_db 31.18, ripple_500k_db 0.9, code_500k 12, swing_max_500k 1.343, swing_at_500k_hz 5.044e+05, out_offset_mv 1.417e-08 |

## fast_hot_low

| Bench | Result | Figures |
|---|---|---|
| unit_op | run failed | op_ok 1, mb_margin_mv 67.54, reg_low_mv 491.3, reg_high_mv 225.2, reg_fold_mv 93.73, cmfb_out_v 0.4013, well_headroom_mv 24.1 (below 30), well_fwd_mv 83.97, ocm_mv 0.1443, unit_ua 173.2, mb_ua 42.31, ils_ua 16.15, vsd_err_mv 0.09679, rls_kohm 32.93, dcgain_db 63.36, gin_us 0.8399, phase_err_deg 2.093, well_lag_deg 1.873, loop_err_deg 0.2197, cin_ff 227.6, cwell_ff 162.4, phase_err_500k_deg 0.9991, g_us 74.7, gout_us 0.05072, cout_ff 183.3 |
| tunestr_dc | ran | vsd_0_1m_mv 50.19, vsd_16_1m_mv 89.72, vsd_31_1m_mv 154.7, vsd_0_500k_mv 30.13, vsd_16_500k_mv 53.86, vsd_31_500k_mv 92.9, step_max_pct 3.703, step_min_pct 3.691, vcm_err_mv -1.998e-12, supply_ua 16.13, tree_ron_max_kohm 14.33, tsettle 4.112e-08, tree_settle_ns 21.12, vsd_final_tran_mv 154.7 |
| bias_op | ran | vddl_v 1.428, vreg_v 1.326, vcm_v 0.81, ibn_v 0.581, vcn_v 0.8666, ibreg_v 0.7242, ibcm_v 0.7242, vbp_v 0.423, vcp_v 0.228, vgls_v 0.6516, vgln_v 0.6872, istr_ua 10.01, core_ua 37.52, ibn_ua 37.08, vddl_err_mv 7.925, well_err_mv 50.76, lsin_err_mv 0.4024, vsd_err_mv -1.344, ls_ua 16.65, bias_ua 119.3, mb_ov_mv 150.6, ov_margin_mv 47.25, gds_gmb 3.02, vcn_margin_mv 241, vcp_margin_mv 90.91, pass_gate_v 1.115, cascode_gate_v 0.9296, mb_gate_v 0.4185, core_06_ua 19.46, margin_06_mv 47.32, gds_gmb_06 5.581, mb_gate_06_v 0.4598, core_17_ua 76.31, margin_17_mv 47, gds_gmb_17 1.628, mb_gate_17_v 0.3514, core_03r_ua 6.666, margin_03r_mv 9.894, gds_gmb_03r 9.45, mb_gate_03r_v 0.5265, core_085r_ua 22.06, margin_085r_mv 9.882, gds_gmb_085r 2.768, mb_gate_085r_v 0.4725, core_051r_ua 11.82, margin_051r_mv 9.895, gds_gmb_051r 5.258, mb_gate_051r_v 0.506, quarter_ratio 0.3149, quarter_lo 0.3425, quarter_hi 0.289, settle_us 19.73 |
| trim | ran | fc_err_1m_pct -0.9198, fc_untrimmed_1m_pct -16.26, atten_1m_db 32.69, ripple_1m_db 1.125, code_1m 20, swing_max_1m 1.479, swing_at_1m_hz 9.785e+05, fc_err_500k_pct -1.736, fc_untrimmed_500k_pct -22.24, atten_500k_db 32.2, ripple_500k_db 0.9, code_500k 21, swing_max_500k 1.364, swing_at_500k_hz 4.901e+05, out_offset_mv 0.0003132 |

## rlow_chigh_cold

Not run.

## rlow_chigh_hot

Not run.

## rhigh_clow_cold

Not run.

## rhigh_clow_hot

Not run.

## slowest

Not run.

## fastest

Not run.
