# Crossings and vertices of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and at each vertex of the specification's range (tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. These corners are outside the sign-off corners, so they run outside CI.

Row benches are judged against the specification's rows that apply at every corner. Rows held to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and the duty bench's trim codes are judged on the figures the architecture or the design review gives a number for, and a deck fails on any measurement it reports as failed. A run that crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.

The run started 2026-12-25 06:45 UTC on commit `b01d389` and ran at most 4 ngspice processes at once. CPU time is user plus system time of each run and its ngspice children.

The record is rewritten after every run. When this copy was written these runs had not finished: `loop` at `tt_1v89_hot`, `duty_det` at `ss_1v89_cold`, `duty_det` at `ss_1v89_hot`, `duty_det` at `tt_1v71_cold`, `duty_det` at `tt_1v71_hot`, `duty_det` at `tt_1v89_cold`, `duty_det` at `tt_1v89_hot`.

| Corner | Kind | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|---|
| `slow_cold` | crossing | ss | 1.71 | -40 | high | high |
| `fast_hot` | crossing | ff | 1.71 | 125 | low | low |
| `slow_rc_low` | crossing | ss | 1.71 | 125 | low | low |
| `fast_rc_high` | crossing | ff | 1.89 | -40 | high | high |
| `tt_1v71_cold` | vertex | tt | 1.71 | -40 | typ | typ |
| `tt_1v71_hot` | vertex | tt | 1.71 | 125 | typ | typ |
| `tt_1v89_cold` | vertex | tt | 1.89 | -40 | typ | typ |
| `tt_1v89_hot` | vertex | tt | 1.89 | 125 | typ | typ |
| `ss_1v71_cold` | vertex | ss | 1.71 | -40 | high | high |
| `ss_1v71_hot` | vertex | ss | 1.71 | 125 | high | high |
| `ss_1v89_cold` | vertex | ss | 1.89 | -40 | high | high |
| `ss_1v89_hot` | vertex | ss | 1.89 | 125 | high | high |
| `ff_1v71_cold` | vertex | ff | 1.71 | -40 | low | low |
| `ff_1v71_hot` | vertex | ff | 1.71 | 125 | low | low |
| `ff_1v89_cold` | vertex | ff | 1.89 | -40 | low | low |
| `ff_1v89_hot` | vertex | ff | 1.89 | 125 | low | low |

## Summary

| Corner | Met | Missed | Failed | CPU (min) |
|---|---|---|---|---|
| `slow_cold` | 20 | 1 | 0 | 30.3 |
| `fast_hot` | 20 | 1 | 0 | 29.9 |
| `slow_rc_low` | 19 | 2 | 0 | 30.9 |
| `fast_rc_high` | 20 | 1 | 0 | 37.3 |
| `tt_1v71_cold` | 19 | 1 | 0 | 26.4 |
| `tt_1v71_hot` | 19 | 1 | 0 | 24.5 |
| `tt_1v89_cold` | 19 | 1 | 0 | 27.4 |
| `tt_1v89_hot` | 18 | 1 | 0 | 20.0 |
| `ss_1v71_cold` | 20 | 1 | 0 | 30.2 |
| `ss_1v71_hot` | 20 | 1 | 0 | 29.3 |
| `ss_1v89_cold` | 19 | 1 | 0 | 26.7 |
| `ss_1v89_hot` | 19 | 1 | 0 | 25.2 |
| `ff_1v71_cold` | 20 | 1 | 0 | 34.5 |
| `ff_1v71_hot` | 20 | 1 | 0 | 29.3 |
| `ff_1v89_cold` | 20 | 1 | 0 | 37.9 |
| `ff_1v89_hot` | 20 | 1 | 0 | 31.1 |

## Runs not met

Every run that missed a row (with the row, its figure and limit) or failed (with its error line).

| Corner | Bench | Status | Detail | CPU (s) |
|---|---|---|---|---|
| `slow_cold` | `cp` | missed | mismatch_worst_pct 9.64 (max 5) | 1 |
| `fast_hot` | `cp` | missed | mismatch_worst_pct 28.71 (max 5) | 1 |
| `slow_rc_low` | `cp` | missed | mismatch_worst_pct 33.98 (max 5) | 1 |
| `slow_rc_low` | `vco` | missed | supply_pushing 10.29 (max 10) | 245 |
| `fast_rc_high` | `cp` | missed | mismatch_worst_pct 10.87 (max 5) | 1 |
| `tt_1v71_cold` | `cp` | missed | mismatch_worst_pct 9.145 (max 5) | 1 |
| `tt_1v71_hot` | `cp` | missed | mismatch_worst_pct 31.13 (max 5) | 1 |
| `tt_1v89_cold` | `cp` | missed | mismatch_worst_pct 11.13 (max 5) | 1 |
| `tt_1v89_hot` | `cp` | missed | mismatch_worst_pct 31.11 (max 5) | 1 |
| `ss_1v71_cold` | `cp` | missed | mismatch_worst_pct 9.64 (max 5) | 1 |
| `ss_1v71_hot` | `cp` | missed | mismatch_worst_pct 33.98 (max 5) | 1 |
| `ss_1v89_cold` | `cp` | missed | mismatch_worst_pct 11.54 (max 5) | 1 |
| `ss_1v89_hot` | `cp` | missed | mismatch_worst_pct 33.59 (max 5) | 1 |
| `ff_1v71_cold` | `cp` | missed | mismatch_worst_pct 8.817 (max 5) | 1 |
| `ff_1v71_hot` | `cp` | missed | mismatch_worst_pct 28.71 (max 5) | 1 |
| `ff_1v89_cold` | `cp` | missed | mismatch_worst_pct 10.87 (max 5) | 1 |
| `ff_1v89_hot` | `cp` | missed | mismatch_worst_pct 28.99 (max 5) | 1 |

## Worst case of each judged row

The figure with the least margin to its limit over the corners that printed it.

| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |
|---|---|---|---|---|---|---|---|
| `cml_div2` |  | `out_ghz` | min 1.99 max 2.01 | 2 | `ss_1v71_hot` | 16 | pass |
| `cp` |  | `mismatch_worst_pct` | max 5 | 33.98 | `slow_rc_low` | 16 | fail |
| `cycles` | cycles_correction | `sign_errors` | max 0 | 0 | `fast_hot` | 16 | pass |
| `cycles` | cycles_count | `count_error` | max 0 | 0 | `fast_hot` | 16 | pass |
| `duty` |  | `code_chop_high` | min 4 max 27 | 8 | `fast_hot` | 16 | pass |
| `duty` |  | `code_chop_low` | min 4 max 27 | 8 | `fast_hot` | 16 | pass |
| `duty` |  | `code` | min 4 max 27 | 8 | `fast_hot` | 16 | pass |
| `duty` | duty_trimmed | `trimmed_pct` | min 48 max 52 | 49.43 | `fast_hot` | 16 | pass |
| `gm` | gm_margin | `ratio_min` | min 3 | 3.215 | `ss_1v89_hot` | 16 | pass |
| `loop` | lock_corners | `hold_error_ps` | max 25 | 23.19 | `slow_cold` | 15 | pass |
| `loop` | model_agreement | `model_error_pct` | max 20 | 13.47 | `fast_rc_high` | 15 | pass |
| `pump_off` |  | `vi_move_mv` | max 5 | 0.009921 | `slow_rc_low` | 16 | pass |
| `pump_off` |  | `vp_move_mv` | max 5 | 0.3236 | `slow_rc_low` | 16 | pass |
| `tspc_div8` |  | `ratio` | min 7.99 max 8.01 | 8 | `fast_hot` | 16 | pass |
| `tspc_half` |  | `ratio` | min 1.99 max 2.01 | 2 | `fast_hot` | 16 | pass |
| `varactor` |  | `bank_step_min_ff` | min 0 | 9.526 | `slow_rc_low` | 16 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | min 0 | 54.2 | `slow_rc_low` | 16 | pass |
| `vco` | supply_pushing | `pushing_mhz_per_v` | max 10 | 10.29 | `slow_rc_low` | 16 | fail |
| `vco` | tuning_high | `fmax_ghz` | min 4.1 | 4.161 | `slow_rc_low` | 16 | pass |
| `vco` | tuning_low | `fmin_ghz` | max 3.9 | 3.824 | `slow_rc_low` | 16 | pass |
| `vi_mon` |  | `trip_high_mv` | max 1000 | 954.8 | `ss_1v89_hot` | 16 | pass |
| `vi_mon` |  | `trip_low_mv` | min 200 | 247.4 | `ss_1v89_cold` | 16 | pass |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each corner (a blank is a run that gave no figure).

| Corner | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `duty.trimmed_pct` | `duty.code` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 3.771 | 4.268 | 61.19 | 4.852 | 50.52 | 17 | 23.19 | 0 | 0 | -1.645 |
| `fast_hot` | 3.819 | 4.17 | 58.14 | 4.201 | 49.43 | 8 | 1.339 | 0 | 0 | -3.483 |
| `slow_rc_low` | 3.824 | 4.161 | 54.2 | 4.32 | 49.94 | 9 | 1.44 | 0 | 0 | -5.75 |
| `fast_rc_high` | 3.76 | 4.279 | 66.07 | 4.795 | 50.07 | 21 | 8.362 | 0 | 0 | -0.4098 |
| `tt_1v71_cold` | 3.809 | 4.228 | 59.47 | 5.434 | 49.91 | 16 | 13.9 | 0 | 0 | -1.066 |
| `tt_1v71_hot` | 3.809 | 4.228 | 59.47 | 3.671 | 49.59 | 10 | 2.963 | 0 | 0 | -2.75 |
| `tt_1v89_cold` | 3.809 | 4.23 | 59.37 | 5.437 | 50 | 18 | 14.06 | 0 | 0 | -0.5616 |
| `tt_1v89_hot` | 3.809 | 4.23 | 59.37 | 3.664 | 49.62 | 11 |  | 0 | 0 | -2.582 |
| `ss_1v71_cold` | 3.771 | 4.268 | 61.19 | 4.852 | 50.52 | 17 | 23.19 | 0 | 0 | -1.645 |
| `ss_1v71_hot` | 3.771 | 4.268 | 61.19 | 3.221 | 50.14 | 11 | 7.087 | 0 | 0 | -1.851 |
| `ss_1v89_cold` | 3.771 | 4.269 | 61.11 | 4.854 | 50.12 | 17 | 21.53 | 0 | 0 | -1.251 |
| `ss_1v89_hot` | 3.771 | 4.269 | 61.11 | 3.215 | 49.88 | 12 | 7.285 | 0 | 0 | -1.612 |
| `ff_1v71_cold` | 3.819 | 4.17 | 58.14 | 6.16 | 50.11 | 18 | 3.188 | 0 | 0 | -0.2702 |
| `ff_1v71_hot` | 3.819 | 4.17 | 58.14 | 4.201 | 49.43 | 8 | 1.339 | 0 | 0 | -3.483 |
| `ff_1v89_cold` | 3.819 | 4.172 | 58.05 | 6.163 | 50.32 | 20 | 1.68 | 0 | 0 | -0.1226 |
| `ff_1v89_hot` | 3.819 | 4.172 | 58.05 | 4.19 | 49.64 | 9 | 1.579 | 0 | 0 | -3.011 |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 17.37 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 109.9 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.645 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.52 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.52 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 49.79 | reported | stretch |
| `duty` |  | `code_chop_low` | 17 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 17 | min 4 max 27 | pass |
| `duty` |  | `code` | 17 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -13.8 |  | recorded |
| `duty` |  | `input_step1_mv` | 112 |  | recorded |
| `duty` |  | `input_step2_mv` | 42.66 |  | recorded |
| `duty` |  | `input_step3_mv` | 13.32 |  | recorded |
| `duty` |  | `input_step4_mv` | -1.317 |  | recorded |
| `duty` |  | `input_step5_mv` | 13.8 |  | recorded |
| `duty` |  | `input_step6_mv` | -112 |  | recorded |
| `duty` |  | `input_step7_mv` | -42.42 |  | recorded |
| `duty` |  | `input_step8_mv` | -13.32 |  | recorded |
| `duty` |  | `input_step9_mv` | 1.317 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.852 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 23.19 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 23.19 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 9.231 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.925 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 8 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 252.6 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 48.79 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.771 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.268 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 61.19 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.595 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 0.1986 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.771 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.283 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 61.19 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.771 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.283 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 61.19 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.699 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.268 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 83.1 |  | recorded |
| `vco` |  | `startup_ns` | 2.124 |  | recorded |
| `vco` |  | `tail_ma` | 3.248 |  | recorded |
| `vco` |  | `amplitude_v` | 1.109 |  | recorded |
| `vco` |  | `pushing_code` | 8 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -220.4 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 0.1986 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 0.6188 |  | recorded |
| `bias` |  | `ib_tail_ua` | 96.42 |  | recorded |
| `bias` |  | `ib_div1_ua` | 63.17 |  | recorded |
| `bias` |  | `ib_div2_ua` | 47.64 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 32.03 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 32.03 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 36.41 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.43 |  | recorded |
| `bias` |  | `ib_det_ua` | 12.82 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.419 |  | recorded |
| `bias` |  | `disabled_na` | 0.03603 |  | recorded |
| `bias` |  | `startup_ns` | 805.2 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 12.82 |  | recorded |
| `bias` |  | `vref_v` | 1.173 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.2025 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.17 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 52.78 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 45.61 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 58.3 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 75.1 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 1.198 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.66 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.668 |  | recorded |
| `clk_drv` |  | `rise_ps` | 41.26 |  | recorded |
| `clk_drv` |  | `fall_ps` | 35.53 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.435 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 50.22 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 222.3 |  | recorded |
| `cml2cmos` |  | `current_ua` | 854.6 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.88 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 721.1 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1384 |  | recorded |
| `cml_div2` |  | `current_ua` | 1640 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 250 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 250 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 9.64 | max 5 | fail |
| `cp` |  | `up_low_ua` | 328.3 |  | recorded |
| `cp` |  | `dn_low_ua` | 298.1 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 9.64 |  | recorded |
| `cp` |  | `up_mid_ua` | 327.4 |  | recorded |
| `cp` |  | `dn_mid_ua` | 334.1 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -2.026 |  | recorded |
| `cp` |  | `up_high_ua` | 325.9 |  | recorded |
| `cp` |  | `dn_high_ua` | 340 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.232 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.000885 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.18 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.14 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.0125 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0375 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 33 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.545 |  | recorded |
| `duty_det` |  | `supply_ua` | 38.64 |  | recorded |
| `ldo` |  | `vref_v` | 1.173 |  | recorded |
| `ldo` |  | `vosc_v` | 1.419 |  | recorded |
| `ldo` |  | `dropout_mv` | 291.2 |  | recorded |
| `ldo` |  | `quiescent_ua` | 359.2 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 53.62 |  | recorded |
| `ldo` |  | `psrr_min_db` | 32.76 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 15.57 |  | recorded |
| `ldo` |  | `margin_on_deg` | 50.75 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.446 |  | recorded |
| `ldo` |  | `margin_off_deg` | 60.75 |  | recorded |
| `ldo` |  | `enable_us` | 21.33 |  | recorded |
| `ldo` |  | `reference_us` | 21.15 |  | recorded |
| `ldo` |  | `step_us` | 1.606 |  | recorded |
| `ldo` |  | `undershoot_mv` | 90.15 |  | recorded |
| `ldo` |  | `load_shift_mv` | 1.029 |  | recorded |
| `lf` |  | `vp_rest_mv` | 470.1 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.03357 |  | recorded |
| `lf` |  | `r_kohm` | 19.56 |  | recorded |
| `lf` |  | `cp_pf` | 0.4787 |  | recorded |
| `lf` |  | `rc_ns` | 9.366 |  | recorded |
| `lf` |  | `cint_pf` | 33.68 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2447 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.3647 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9204 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 212.1 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 184.8 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 319.9 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 178.4 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 223.8 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 316.5 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 124.4 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 114.7 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 3.509 |  | recorded |
| `pfd` |  | `static_offset_ps` | -9.319 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2164 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.003537 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 45.88 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | 0.2329 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 1.834 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | -9.028 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -4.222 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -16.16 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | -8.042 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 42.25 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 392.3 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 5.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.459 |  | recorded |
| `tspc_half` |  | `delay_ps` | 218.4 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 5.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.6 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 105.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 708.9 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 59.28 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 481.1 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.65 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 335.2 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 476.1 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 699.2 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 15.83 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3119 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.288 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1079 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.5 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.1 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 945.8 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 7.334 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.49 |  | recorded |

## fast_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 26.59 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 92.73 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -3.483 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 49.43 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.43 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.9 | reported | stretch |
| `duty` |  | `code_chop_low` | 8 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 8 | min 4 max 27 | pass |
| `duty` |  | `code` | 8 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 83.55 |  | recorded |
| `duty` |  | `input_step1_mv` | -7.15 |  | recorded |
| `duty` |  | `input_step2_mv` | 37.57 |  | recorded |
| `duty` |  | `input_step3_mv` | 15.59 |  | recorded |
| `duty` |  | `input_step4_mv` | 4.789 |  | recorded |
| `duty` |  | `input_step5_mv` | -83.55 |  | recorded |
| `duty` |  | `input_step6_mv` | 7.147 |  | recorded |
| `duty` |  | `input_step7_mv` | -37.56 |  | recorded |
| `duty` |  | `input_step8_mv` | -15.59 |  | recorded |
| `duty` |  | `input_step9_mv` | -4.788 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.201 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.339 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.339 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 8.629 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.03 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 6 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 265.3 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 40.47 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.819 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.17 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 58.14 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.589 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 7.409 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.784 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.17 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 79.19 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.819 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.179 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 58.14 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.784 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.17 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 79.19 |  | recorded |
| `vco` |  | `startup_ns` | 2.403 |  | recorded |
| `vco` |  | `tail_ma` | 3.744 |  | recorded |
| `vco` |  | `amplitude_v` | 1.108 |  | recorded |
| `vco` |  | `pushing_code` | 6 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -174.8 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 7.409 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 7.935 |  | recorded |
| `bias` |  | `ib_tail_ua` | 112 |  | recorded |
| `bias` |  | `ib_div1_ua` | 147.4 |  | recorded |
| `bias` |  | `ib_div2_ua` | 126 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 87.46 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 87.46 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 49.33 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.522 |  | recorded |
| `bias` |  | `ib_det_ua` | 35.12 |  | recorded |
| `bias` |  | `ib_mon_ua` | 17.67 |  | recorded |
| `bias` |  | `disabled_na` | 3.827 |  | recorded |
| `bias` |  | `startup_ns` | 249.4 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 35.12 |  | recorded |
| `bias` |  | `vref_v` | 1.183 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.3982 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.174 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.183 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.78 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 43.31 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 54.8 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 67.98 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.702 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.28 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.606 |  | recorded |
| `clk_drv` |  | `rise_ps` | 32.06 |  | recorded |
| `clk_drv` |  | `fall_ps` | 34.14 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.537 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 49.37 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 190.6 |  | recorded |
| `cml2cmos` |  | `current_ua` | 952.1 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 21.73 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 538 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1466 |  | recorded |
| `cml_div2` |  | `current_ua` | 1679 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 150 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 100 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 28.71 | max 5 | fail |
| `cp` |  | `up_low_ua` | 344.2 |  | recorded |
| `cp` |  | `dn_low_ua` | 257.8 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 28.71 |  | recorded |
| `cp` |  | `up_mid_ua` | 343.1 |  | recorded |
| `cp` |  | `dn_mid_ua` | 335.5 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 2.233 |  | recorded |
| `cp` |  | `up_high_ua` | 340.2 |  | recorded |
| `cp` |  | `dn_high_ua` | 346.5 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -1.824 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.02574 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.02 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.02 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.007503 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0275 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.009997 |  | recorded |
| `duty_det` |  | `tau_ns` | 21 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.158 |  | recorded |
| `duty_det` |  | `supply_ua` | 42.95 |  | recorded |
| `ldo` |  | `vref_v` | 1.183 |  | recorded |
| `ldo` |  | `vosc_v` | 1.433 |  | recorded |
| `ldo` |  | `dropout_mv` | 277.5 |  | recorded |
| `ldo` |  | `quiescent_ua` | 755.6 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 51.08 |  | recorded |
| `ldo` |  | `psrr_min_db` | 31.48 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 13.22 |  | recorded |
| `ldo` |  | `margin_on_deg` | 57.13 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.369 |  | recorded |
| `ldo` |  | `margin_off_deg` | 56.25 |  | recorded |
| `ldo` |  | `enable_us` | 18.17 |  | recorded |
| `ldo` |  | `reference_us` | 18.06 |  | recorded |
| `ldo` |  | `step_us` | 1.349 |  | recorded |
| `ldo` |  | `undershoot_mv` | 97 |  | recorded |
| `ldo` |  | `load_shift_mv` | 2.323 |  | recorded |
| `lf` |  | `vp_rest_mv` | 469.9 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | -0.08211 |  | recorded |
| `lf` |  | `r_kohm` | 14.45 |  | recorded |
| `lf` |  | `cp_pf` | 0.4053 |  | recorded |
| `lf` |  | `rc_ns` | 5.858 |  | recorded |
| `lf` |  | `cint_pf` | 28.63 |  | recorded |
| `lf` |  | `preset_settle_ns` | 1663 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.3287 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.79 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 170.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 156.2 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 268.5 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 135.2 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 171.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 277.7 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 147.7 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 147.2 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 8.523 |  | recorded |
| `pfd` |  | `static_offset_ps` | -21.66 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2907 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.007668 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.42 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1649 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 10.81 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 3.479 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -18.02 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 0.3862 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 4.825 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 46.44 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 312.1 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.714 |  | recorded |
| `tspc_half` |  | `delay_ps` | 152.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 9.932 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 116.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 715.2 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 101.8 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 516.3 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 47.15 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 284.1 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 499.3 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 654.7 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.71 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3644 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.22 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1130 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.7 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.7 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 934.4 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 258.7 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 19.29 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 10.99 |  | recorded |

## slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 26.85 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 101 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -5.75 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 49.94 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.94 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 56.01 | reported | stretch |
| `duty` |  | `code_chop_low` | 9 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 9 | min 4 max 27 | pass |
| `duty` |  | `code` | 9 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 98.59 |  | recorded |
| `duty` |  | `input_step1_mv` | -15.99 |  | recorded |
| `duty` |  | `input_step2_mv` | 37.75 |  | recorded |
| `duty` |  | `input_step3_mv` | 11.48 |  | recorded |
| `duty` |  | `input_step4_mv` | -2.903 |  | recorded |
| `duty` |  | `input_step5_mv` | -98.59 |  | recorded |
| `duty` |  | `input_step6_mv` | 15.99 |  | recorded |
| `duty` |  | `input_step7_mv` | -37.73 |  | recorded |
| `duty` |  | `input_step8_mv` | -11.48 |  | recorded |
| `duty` |  | `input_step9_mv` | 2.899 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.32 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.44 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.44 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 7.256 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.247 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 6 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 257 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 40.21 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.824 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.161 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 54.2 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.63 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 10.29 | max 10 | fail |
| `vco` |  | `fmin_corner_ghz` | 3.789 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.161 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 71 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.824 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.162 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 54.2 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.789 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.161 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 71 |  | recorded |
| `vco` |  | `startup_ns` | 2.266 |  | recorded |
| `vco` |  | `tail_ma` | 4.04 |  | recorded |
| `vco` |  | `amplitude_v` | 1.188 |  | recorded |
| `vco` |  | `pushing_code` | 6 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -162.8 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 10.29 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 10.76 |  | recorded |
| `bias` |  | `ib_tail_ua` | 121 |  | recorded |
| `bias` |  | `ib_div1_ua` | 142.6 |  | recorded |
| `bias` |  | `ib_div2_ua` | 128.9 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 94.56 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 94.56 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 49.33 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.486 |  | recorded |
| `bias` |  | `ib_det_ua` | 37.95 |  | recorded |
| `bias` |  | `ib_mon_ua` | 19.09 |  | recorded |
| `bias` |  | `disabled_na` | 3.724 |  | recorded |
| `bias` |  | `startup_ns` | 270.6 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 37.95 |  | recorded |
| `bias` |  | `vref_v` | 1.193 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.2029 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.178 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.193 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.01 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 40.22 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 54.32 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 70.62 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 1.168 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.52 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.772 |  | recorded |
| `clk_drv` |  | `rise_ps` | 36.01 |  | recorded |
| `clk_drv` |  | `fall_ps` | 36.3 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.364 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 50.58 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 234.4 |  | recorded |
| `cml2cmos` |  | `current_ua` | 928.6 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 21.46 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 552.3 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1468 |  | recorded |
| `cml_div2` |  | `current_ua` | 1666 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 150 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 150 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 33.98 | max 5 | fail |
| `cp` |  | `up_low_ua` | 340.4 |  | recorded |
| `cp` |  | `dn_low_ua` | 241.6 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 33.98 |  | recorded |
| `cp` |  | `up_mid_ua` | 339.6 |  | recorded |
| `cp` |  | `dn_mid_ua` | 331.1 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 2.548 |  | recorded |
| `cp` |  | `up_high_ua` | 337.1 |  | recorded |
| `cp` |  | `dn_high_ua` | 341.5 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -1.277 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.01749 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.02 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.02 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.0125 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0325 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.009997 |  | recorded |
| `duty_det` |  | `tau_ns` | 21 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.952 |  | recorded |
| `duty_det` |  | `supply_ua` | 41.29 |  | recorded |
| `ldo` |  | `vref_v` | 1.193 |  | recorded |
| `ldo` |  | `vosc_v` | 1.446 |  | recorded |
| `ldo` |  | `dropout_mv` | 264.5 |  | recorded |
| `ldo` |  | `quiescent_ua` | 803.4 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 65.42 |  | recorded |
| `ldo` |  | `psrr_min_db` | 31.68 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 12.45 |  | recorded |
| `ldo` |  | `margin_on_deg` | 59.33 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.355 |  | recorded |
| `ldo` |  | `margin_off_deg` | 56.27 |  | recorded |
| `ldo` |  | `enable_us` | 17.72 |  | recorded |
| `ldo` |  | `reference_us` | 17.56 |  | recorded |
| `ldo` |  | `step_us` | 1.338 |  | recorded |
| `ldo` |  | `undershoot_mv` | 99.32 |  | recorded |
| `ldo` |  | `load_shift_mv` | 2.468 |  | recorded |
| `lf` |  | `vp_rest_mv` | 469.9 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | -0.08211 |  | recorded |
| `lf` |  | `r_kohm` | 14.45 |  | recorded |
| `lf` |  | `cp_pf` | 0.4036 |  | recorded |
| `lf` |  | `rc_ns` | 5.832 |  | recorded |
| `lf` |  | `cint_pf` | 28.29 |  | recorded |
| `lf` |  | `preset_settle_ns` | 1742 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.3279 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.76 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 240.2 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 223.6 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 337 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 206.2 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 242.2 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 343.2 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 127.8 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 129.8 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 8.346 |  | recorded |
| `pfd` |  | `static_offset_ps` | -23.22 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.3236 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.009921 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.18 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1625 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 11.41 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 4.063 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -22.45 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 0.05461 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 5.977 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 45.82 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 420.3 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 6.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.877 |  | recorded |
| `tspc_half` |  | `delay_ps` | 240.9 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 9.526 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 114.6 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 712.8 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 98.55 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 519.6 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 44.9 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 280.6 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 505.7 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 654.8 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.35 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3931 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.205 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1182 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.5 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.7 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 935.5 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 258.7 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 18.21 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.2 |  | recorded |

## fast_rc_high

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 19.58 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 95.98 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -0.4098 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.07 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.07 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 47.68 | reported | stretch |
| `duty` |  | `code_chop_low` | 21 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 21 | min 4 max 27 | pass |
| `duty` |  | `code` | 21 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -52.11 |  | recorded |
| `duty` |  | `input_step1_mv` | 24.2 |  | recorded |
| `duty` |  | `input_step2_mv` | -16.95 |  | recorded |
| `duty` |  | `input_step3_mv` | 1.972 |  | recorded |
| `duty` |  | `input_step4_mv` | -7.81 |  | recorded |
| `duty` |  | `input_step5_mv` | 52.1 |  | recorded |
| `duty` |  | `input_step6_mv` | -24.19 |  | recorded |
| `duty` |  | `input_step7_mv` | 16.95 |  | recorded |
| `duty` |  | `input_step8_mv` | -1.97 |  | recorded |
| `duty` |  | `input_step9_mv` | 7.809 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.795 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 8.362 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 8.362 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 13.47 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.762 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 8 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 269.9 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 52 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.76 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.279 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 66.07 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.557 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 0.8386 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.76 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.303 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 66.07 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.76 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.303 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 66.07 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.689 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.279 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 92.88 |  | recorded |
| `vco` |  | `startup_ns` | 2.079 |  | recorded |
| `vco` |  | `tail_ma` | 3.03 |  | recorded |
| `vco` |  | `amplitude_v` | 1.045 |  | recorded |
| `vco` |  | `pushing_code` | 8 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -205 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 0.8386 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 1.273 |  | recorded |
| `bias` |  | `ib_tail_ua` | 90.02 |  | recorded |
| `bias` |  | `ib_div1_ua` | 61.62 |  | recorded |
| `bias` |  | `ib_div2_ua` | 46.41 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 31.17 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 31.17 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 40.3 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.816 |  | recorded |
| `bias` |  | `ib_det_ua` | 12.5 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.279 |  | recorded |
| `bias` |  | `disabled_na` | 0.053 |  | recorded |
| `bias` |  | `startup_ns` | 717.8 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 12.5 |  | recorded |
| `bias` |  | `vref_v` | 1.169 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.1981 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.169 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.161 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 45.34 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.67 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 61.6 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.53 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.8 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.43 |  | recorded |
| `clk_drv` |  | `rise_ps` | 27.06 |  | recorded |
| `clk_drv` |  | `fall_ps` | 26.17 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.355 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 47.94 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 165.7 |  | recorded |
| `cml2cmos` |  | `current_ua` | 946.2 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.33 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 747.3 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1548 |  | recorded |
| `cml_div2` |  | `current_ua` | 1723 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 250 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 250 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 10.87 | max 5 | fail |
| `cp` |  | `up_low_ua` | 342.1 |  | recorded |
| `cp` |  | `dn_low_ua` | 306.9 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 10.87 |  | recorded |
| `cp` |  | `up_mid_ua` | 341.3 |  | recorded |
| `cp` |  | `dn_mid_ua` | 339.3 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 0.5917 |  | recorded |
| `cp` |  | `up_high_ua` | 340.2 |  | recorded |
| `cp` |  | `dn_high_ua` | 349.3 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -2.639 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.000877 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 50.98 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | 0.002497 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0225 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 33 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.03 |  | recorded |
| `duty_det` |  | `supply_ua` | 42.98 |  | recorded |
| `ldo` |  | `vref_v` | 1.169 |  | recorded |
| `ldo` |  | `vosc_v` | 1.415 |  | recorded |
| `ldo` |  | `dropout_mv` | 475.2 |  | recorded |
| `ldo` |  | `quiescent_ua` | 349.1 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 56.44 |  | recorded |
| `ldo` |  | `psrr_min_db` | 34.27 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 16.46 |  | recorded |
| `ldo` |  | `margin_on_deg` | 46.53 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.442 |  | recorded |
| `ldo` |  | `margin_off_deg` | 59.76 |  | recorded |
| `ldo` |  | `enable_us` | 21.45 |  | recorded |
| `ldo` |  | `reference_us` | 21.46 |  | recorded |
| `ldo` |  | `step_us` | 1.619 |  | recorded |
| `ldo` |  | `undershoot_mv` | 90.21 |  | recorded |
| `ldo` |  | `load_shift_mv` | 0.939 |  | recorded |
| `lf` |  | `vp_rest_mv` | 470.1 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.03357 |  | recorded |
| `lf` |  | `r_kohm` | 19.56 |  | recorded |
| `lf` |  | `cp_pf` | 0.4816 |  | recorded |
| `lf` |  | `rc_ns` | 9.422 |  | recorded |
| `lf` |  | `cint_pf` | 34.06 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2297 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.3972 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9203 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 124.3 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 104.9 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 229.6 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 94.13 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 130 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 231.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 158.9 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 167.9 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 4.152 |  | recorded |
| `pfd` |  | `static_offset_ps` | -10.5 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1913 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.00289 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 47.01 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2806 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 3.506 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 7.96 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -6.6 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 6.542 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 8.715 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.37 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 250.9 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.041 |  | recorded |
| `tspc_half` |  | `delay_ps` | 110 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 15.1 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 109.3 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 720.7 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 65.8 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 488.4 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.41 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 319.2 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 469.3 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 699.6 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 16.23 |  | recorded |
| `vco_tank` |  | `tail_ua` | 2910 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.303 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1038 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.7 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.8 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 942.5 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 11.31 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.3 |  | recorded |

## tt_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 19.14 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 98.26 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.066 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 49.91 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.91 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 49.91 | reported | stretch |
| `duty` |  | `code_chop_low` | 16 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 16 | min 4 max 27 | pass |
| `duty` |  | `code` | 16 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -9.99 |  | recorded |
| `duty` |  | `input_step1_mv` | 92.83 |  | recorded |
| `duty` |  | `input_step2_mv` | 36.91 |  | recorded |
| `duty` |  | `input_step3_mv` | 12.88 |  | recorded |
| `duty` |  | `input_step4_mv` | 1.012 |  | recorded |
| `duty` |  | `input_step5_mv` | 9.99 |  | recorded |
| `duty` |  | `input_step6_mv` | -92.83 |  | recorded |
| `duty` |  | `input_step7_mv` | -36.91 |  | recorded |
| `duty` |  | `input_step8_mv` | -12.88 |  | recorded |
| `duty` |  | `input_step9_mv` | -1.005 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 5.434 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 13.9 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 13.9 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 10.06 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 2.056 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 8 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 235.9 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.93 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.809 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.228 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 59.47 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.621 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 0.4749 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.809 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.24 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 59.47 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.809 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.24 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 59.47 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.757 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.228 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 80.5 |  | recorded |
| `vco` |  | `startup_ns` | 1.568 |  | recorded |
| `vco` |  | `tail_ma` | 3.574 |  | recorded |
| `vco` |  | `amplitude_v` | 1.17 |  | recorded |
| `vco` |  | `pushing_code` | 8 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -195.8 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | -0.4749 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | -0.1794 |  | recorded |
| `bias` |  | `ib_tail_ua` | 106.2 |  | recorded |
| `bias` |  | `ib_div1_ua` | 75.52 |  | recorded |
| `bias` |  | `ib_div2_ua` | 56.99 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 38.35 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 38.35 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 41.86 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.803 |  | recorded |
| `bias` |  | `ib_det_ua` | 15.37 |  | recorded |
| `bias` |  | `ib_mon_ua` | 7.71 |  | recorded |
| `bias` |  | `disabled_na` | 0.03667 |  | recorded |
| `bias` |  | `startup_ns` | 588.8 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 15.37 |  | recorded |
| `bias` |  | `vref_v` | 1.173 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.1903 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.175 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 52.2 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 45.1 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 55.61 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 69.2 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.834 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.26 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.6 |  | recorded |
| `clk_drv` |  | `rise_ps` | 32.78 |  | recorded |
| `clk_drv` |  | `fall_ps` | 29.35 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.328 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 48.96 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 204.2 |  | recorded |
| `cml2cmos` |  | `current_ua` | 864.5 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.5 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 654.7 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1422 |  | recorded |
| `cml_div2` |  | `current_ua` | 1663 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 250 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 200 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 9.145 | max 5 | fail |
| `cp` |  | `up_low_ua` | 330.1 |  | recorded |
| `cp` |  | `dn_low_ua` | 301.2 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 9.145 |  | recorded |
| `cp` |  | `up_mid_ua` | 329.1 |  | recorded |
| `cp` |  | `dn_mid_ua` | 335.4 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -1.894 |  | recorded |
| `cp` |  | `up_high_ua` | 327.7 |  | recorded |
| `cp` |  | `dn_high_ua` | 342.3 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.372 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.0008196 |  | recorded |
| `ldo` |  | `vref_v` | 1.173 |  | recorded |
| `ldo` |  | `vosc_v` | 1.419 |  | recorded |
| `ldo` |  | `dropout_mv` | 290.7 |  | recorded |
| `ldo` |  | `quiescent_ua` | 418 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 54.3 |  | recorded |
| `ldo` |  | `psrr_min_db` | 32.79 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 16.03 |  | recorded |
| `ldo` |  | `margin_on_deg` | 51.73 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.628 |  | recorded |
| `ldo` |  | `margin_off_deg` | 60.6 |  | recorded |
| `ldo` |  | `enable_us` | 19.15 |  | recorded |
| `ldo` |  | `reference_us` | 19 |  | recorded |
| `ldo` |  | `step_us` | 1.413 |  | recorded |
| `ldo` |  | `undershoot_mv` | 84.89 |  | recorded |
| `ldo` |  | `load_shift_mv` | 0.976 |  | recorded |
| `lf` |  | `vp_rest_mv` | 470.1 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.05789 |  | recorded |
| `lf` |  | `r_kohm` | 17.01 |  | recorded |
| `lf` |  | `cp_pf` | 0.4287 |  | recorded |
| `lf` |  | `rc_ns` | 7.294 |  | recorded |
| `lf` |  | `cint_pf` | 31.16 |  | recorded |
| `lf` |  | `preset_settle_ns` | 1926 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.4441 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9203 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 176.4 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 151.8 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 283 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 143.2 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 185.6 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 281.8 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 141.4 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 135.5 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 3.232 |  | recorded |
| `pfd` |  | `static_offset_ps` | -8.358 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2433 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.00379 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.01 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | 0.01556 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 2.846 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | -0.5354 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -5.421 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -5.387 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | -0.6469 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 41.98 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 328 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 6.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.362 |  | recorded |
| `tspc_half` |  | `delay_ps` | 159.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 12.31 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 107.3 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 712.8 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 62.46 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 482.6 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.52 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 326.1 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 471.3 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 659.7 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 13.44 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3432 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.293 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1152 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.5 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 952.8 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 945 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 7.859 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.49 |  | recorded |

## tt_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 23.05 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 96.14 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.75 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 49.59 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.59 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.13 | reported | stretch |
| `duty` |  | `code_chop_low` | 10 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 10 | min 4 max 27 | pass |
| `duty` |  | `code` | 10 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 66.47 |  | recorded |
| `duty` |  | `input_step1_mv` | -33.87 |  | recorded |
| `duty` |  | `input_step2_mv` | 14.5 |  | recorded |
| `duty` |  | `input_step3_mv` | -9.103 |  | recorded |
| `duty` |  | `input_step4_mv` | 3.341 |  | recorded |
| `duty` |  | `input_step5_mv` | -66.47 |  | recorded |
| `duty` |  | `input_step6_mv` | 33.86 |  | recorded |
| `duty` |  | `input_step7_mv` | -14.5 |  | recorded |
| `duty` |  | `input_step8_mv` | 9.101 |  | recorded |
| `duty` |  | `input_step9_mv` | -3.339 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.671 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 2.963 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 2.963 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 6.682 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.882 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 7 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 298 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 44.92 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.809 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.228 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 59.47 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.549 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 5.485 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.757 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.228 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 80.5 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.809 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.24 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 59.47 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.757 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.228 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 80.5 |  | recorded |
| `vco` |  | `startup_ns` | 2.839 |  | recorded |
| `vco` |  | `tail_ma` | 3.283 |  | recorded |
| `vco` |  | `amplitude_v` | 1.034 |  | recorded |
| `vco` |  | `pushing_code` | 7 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -207.4 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 5.485 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 6.028 |  | recorded |
| `bias` |  | `ib_tail_ua` | 98.03 |  | recorded |
| `bias` |  | `ib_div1_ua` | 122.6 |  | recorded |
| `bias` |  | `ib_div2_ua` | 98.97 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 67.71 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 67.71 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 41.95 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.991 |  | recorded |
| `bias` |  | `ib_det_ua` | 27.16 |  | recorded |
| `bias` |  | `ib_mon_ua` | 13.65 |  | recorded |
| `bias` |  | `disabled_na` | 3.767 |  | recorded |
| `bias` |  | `startup_ns` | 300.1 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 27.16 |  | recorded |
| `bias` |  | `vref_v` | 1.175 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.3034 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.175 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.9 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 41.54 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 54.07 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 68.4 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.886 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.38 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.666 |  | recorded |
| `clk_drv` |  | `rise_ps` | 35.53 |  | recorded |
| `clk_drv` |  | `fall_ps` | 36 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.592 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 50.06 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 205.5 |  | recorded |
| `cml2cmos` |  | `current_ua` | 931.5 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.14 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 637.1 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1423 |  | recorded |
| `cml_div2` |  | `current_ua` | 1679 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 200 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 200 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 31.13 | max 5 | fail |
| `cp` |  | `up_low_ua` | 342.3 |  | recorded |
| `cp` |  | `dn_low_ua` | 250.1 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 31.13 |  | recorded |
| `cp` |  | `up_mid_ua` | 341.4 |  | recorded |
| `cp` |  | `dn_mid_ua` | 333.5 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 2.336 |  | recorded |
| `cp` |  | `up_high_ua` | 338.7 |  | recorded |
| `cp` |  | `dn_high_ua` | 344.1 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -1.584 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.01849 |  | recorded |
| `ldo` |  | `vref_v` | 1.175 |  | recorded |
| `ldo` |  | `vosc_v` | 1.423 |  | recorded |
| `ldo` |  | `dropout_mv` | 287.3 |  | recorded |
| `ldo` |  | `quiescent_ua` | 603.3 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 50.83 |  | recorded |
| `ldo` |  | `psrr_min_db` | 31.53 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 12.98 |  | recorded |
| `ldo` |  | `margin_on_deg` | 55.08 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.201 |  | recorded |
| `ldo` |  | `margin_off_deg` | 56.25 |  | recorded |
| `ldo` |  | `enable_us` | 20.83 |  | recorded |
| `ldo` |  | `reference_us` | 20.71 |  | recorded |
| `ldo` |  | `step_us` | 1.573 |  | recorded |
| `ldo` |  | `undershoot_mv` | 102.3 |  | recorded |
| `ldo` |  | `load_shift_mv` | 1.991 |  | recorded |
| `lf` |  | `vp_rest_mv` | 469.9 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | -0.1101 |  | recorded |
| `lf` |  | `r_kohm` | 17 |  | recorded |
| `lf` |  | `cp_pf` | 0.4527 |  | recorded |
| `lf` |  | `rc_ns` | 7.696 |  | recorded |
| `lf` |  | `cint_pf` | 30.8 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2154 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.2871 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.77 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 201.4 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 186.1 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 298.8 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 167.2 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 202.7 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 306.6 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 136.2 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 137.6 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 7.669 |  | recorded |
| `pfd` |  | `static_offset_ps` | -20.57 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2392 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.008032 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.24 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2111 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 7.003 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 5.835 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -14.55 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 0.4655 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 8.588 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 46 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 358.1 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 7.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.138 |  | recorded |
| `tspc_half` |  | `delay_ps` | 196.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 7.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 11.93 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 115.4 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 716.4 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 100.2 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 519 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 45.98 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 282.5 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 504.8 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 690.6 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 13.93 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3195 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.227 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1040 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.6 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.8 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 934.5 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 258.7 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 19.24 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.13 |  | recorded |

## tt_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 22.35 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 92.76 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -0.5616 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 48.86 | reported | stretch |
| `duty` |  | `code_chop_low` | 18 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 18 | min 4 max 27 | pass |
| `duty` |  | `code` | 18 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -30 |  | recorded |
| `duty` |  | `input_step1_mv` | 64.06 |  | recorded |
| `duty` |  | `input_step2_mv` | 13.27 |  | recorded |
| `duty` |  | `input_step3_mv` | -8.749 |  | recorded |
| `duty` |  | `input_step4_mv` | 1.948 |  | recorded |
| `duty` |  | `input_step5_mv` | 30.01 |  | recorded |
| `duty` |  | `input_step6_mv` | -64.05 |  | recorded |
| `duty` |  | `input_step7_mv` | -13.26 |  | recorded |
| `duty` |  | `input_step8_mv` | 8.747 |  | recorded |
| `duty` |  | `input_step9_mv` | -1.94 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 5.437 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 14.06 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 14.06 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 9.009 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 2.361 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 8 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 235.6 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.87 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.809 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.23 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 59.37 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.623 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 0.4749 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.809 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.24 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 59.37 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.809 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.24 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 59.37 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.758 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.23 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 80.68 |  | recorded |
| `vco` |  | `startup_ns` | 1.488 |  | recorded |
| `vco` |  | `tail_ma` | 3.578 |  | recorded |
| `vco` |  | `amplitude_v` | 1.171 |  | recorded |
| `vco` |  | `pushing_code` | 8 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -162.8 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | -0.4749 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | -0.1794 |  | recorded |
| `bias` |  | `ib_tail_ua` | 106.3 |  | recorded |
| `bias` |  | `ib_div1_ua` | 78.18 |  | recorded |
| `bias` |  | `ib_div2_ua` | 58.91 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 39.59 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 39.59 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 46.34 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.208 |  | recorded |
| `bias` |  | `ib_det_ua` | 15.86 |  | recorded |
| `bias` |  | `ib_mon_ua` | 7.954 |  | recorded |
| `bias` |  | `disabled_na` | 0.05201 |  | recorded |
| `bias` |  | `startup_ns` | 544.3 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 15.86 |  | recorded |
| `bias` |  | `vref_v` | 1.173 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.1903 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.175 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.59 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 44.84 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 54.05 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 65.18 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.686 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.02 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.522 |  | recorded |
| `clk_drv` |  | `rise_ps` | 27.9 |  | recorded |
| `clk_drv` |  | `fall_ps` | 26.06 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.164 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 48.01 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 185.4 |  | recorded |
| `cml2cmos` |  | `current_ua` | 946.6 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.31 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 690.5 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1590 |  | recorded |
| `cml_div2` |  | `current_ua` | 1734 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 250 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 200 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 11.13 | max 5 | fail |
| `cp` |  | `up_low_ua` | 340.6 |  | recorded |
| `cp` |  | `dn_low_ua` | 304.7 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 11.13 |  | recorded |
| `cp` |  | `up_mid_ua` | 339.9 |  | recorded |
| `cp` |  | `dn_mid_ua` | 338.3 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 0.4812 |  | recorded |
| `cp` |  | `up_high_ua` | 339 |  | recorded |
| `cp` |  | `dn_high_ua` | 347.7 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -2.542 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.0009499 |  | recorded |
| `ldo` |  | `vref_v` | 1.173 |  | recorded |
| `ldo` |  | `vosc_v` | 1.42 |  | recorded |
| `ldo` |  | `dropout_mv` | 470.4 |  | recorded |
| `ldo` |  | `quiescent_ua` | 426.3 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 56.71 |  | recorded |
| `ldo` |  | `psrr_min_db` | 35.02 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 16.91 |  | recorded |
| `ldo` |  | `margin_on_deg` | 49.54 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.67 |  | recorded |
| `ldo` |  | `margin_off_deg` | 59.5 |  | recorded |
| `ldo` |  | `enable_us` | 18.85 |  | recorded |
| `ldo` |  | `reference_us` | 18.75 |  | recorded |
| `ldo` |  | `step_us` | 1.391 |  | recorded |
| `ldo` |  | `undershoot_mv` | 83.15 |  | recorded |
| `ldo` |  | `load_shift_mv` | 0.939 |  | recorded |
| `lf` |  | `vp_rest_mv` | 470.1 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.05789 |  | recorded |
| `lf` |  | `r_kohm` | 17.01 |  | recorded |
| `lf` |  | `cp_pf` | 0.4287 |  | recorded |
| `lf` |  | `rc_ns` | 7.294 |  | recorded |
| `lf` |  | `cint_pf` | 31.57 |  | recorded |
| `lf` |  | `preset_settle_ns` | 1831 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.4468 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9203 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 146.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 125.4 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 252.7 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 117.1 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 154.4 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 252.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 142.5 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 150.9 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 2.207 |  | recorded |
| `pfd` |  | `static_offset_ps` | -5.887 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2839 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.004394 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.76 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.0764 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 2.603 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 1.962 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -4.807 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -3.705 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 3.047 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.21 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 280.4 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 8 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.133 |  | recorded |
| `tspc_half` |  | `delay_ps` | 134.2 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 8 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 12.31 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 107.3 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 712.8 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 62.46 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 482.6 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.52 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 326.1 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 471.3 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 659.7 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 13.44 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3435 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.291 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1153 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.6 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 954 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 945.2 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 8.776 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.41 |  | recorded |

## tt_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 27.28 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 92.53 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.582 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 49.62 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.62 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 53 | reported | stretch |
| `duty` |  | `code_chop_low` | 11 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 11 | min 4 max 27 | pass |
| `duty` |  | `code` | 11 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 51.74 |  | recorded |
| `duty` |  | `input_step1_mv` | -47.22 |  | recorded |
| `duty` |  | `input_step2_mv` | 0.8049 |  | recorded |
| `duty` |  | `input_step3_mv` | -22.5 |  | recorded |
| `duty` |  | `input_step4_mv` | -10.16 |  | recorded |
| `duty` |  | `input_step5_mv` | -51.74 |  | recorded |
| `duty` |  | `input_step6_mv` | 47.21 |  | recorded |
| `duty` |  | `input_step7_mv` | -0.8036 |  | recorded |
| `duty` |  | `input_step8_mv` | 22.5 |  | recorded |
| `duty` |  | `input_step9_mv` | 10.16 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 10 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.664 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.809 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.23 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 59.37 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.548 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 5.485 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.758 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.23 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 80.68 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.809 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.24 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 59.37 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.758 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.23 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 80.68 |  | recorded |
| `vco` |  | `startup_ns` | 2.665 |  | recorded |
| `vco` |  | `tail_ma` | 3.275 |  | recorded |
| `vco` |  | `amplitude_v` | 1.033 |  | recorded |
| `vco` |  | `pushing_code` | 7 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -201.3 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 5.485 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 6.028 |  | recorded |
| `bias` |  | `ib_tail_ua` | 97.77 |  | recorded |
| `bias` |  | `ib_div1_ua` | 133.8 |  | recorded |
| `bias` |  | `ib_div2_ua` | 102.5 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 69.56 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 69.56 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 46.43 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.38 |  | recorded |
| `bias` |  | `ib_det_ua` | 27.89 |  | recorded |
| `bias` |  | `ib_mon_ua` | 14 |  | recorded |
| `bias` |  | `disabled_na` | 3.814 |  | recorded |
| `bias` |  | `startup_ns` | 283.6 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 27.89 |  | recorded |
| `bias` |  | `vref_v` | 1.175 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.3034 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.175 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.67 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 42.04 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 53.32 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 65.86 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.772 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.18 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.592 |  | recorded |
| `clk_drv` |  | `rise_ps` | 32.2 |  | recorded |
| `clk_drv` |  | `fall_ps` | 32.79 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.504 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 49.22 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 193 |  | recorded |
| `cml2cmos` |  | `current_ua` | 1025 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.08 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 667.1 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1589 |  | recorded |
| `cml_div2` |  | `current_ua` | 1758 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 250 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 200 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 31.11 | max 5 | fail |
| `cp` |  | `up_low_ua` | 351.1 |  | recorded |
| `cp` |  | `dn_low_ua` | 256.5 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 31.11 |  | recorded |
| `cp` |  | `up_mid_ua` | 350.3 |  | recorded |
| `cp` |  | `dn_mid_ua` | 337.1 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 3.852 |  | recorded |
| `cp` |  | `up_high_ua` | 348.4 |  | recorded |
| `cp` |  | `dn_high_ua` | 348.7 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -0.0882 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.01737 |  | recorded |
| `ldo` |  | `vref_v` | 1.175 |  | recorded |
| `ldo` |  | `vosc_v` | 1.423 |  | recorded |
| `ldo` |  | `dropout_mv` | 466.9 |  | recorded |
| `ldo` |  | `quiescent_ua` | 615.6 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 53.6 |  | recorded |
| `ldo` |  | `psrr_min_db` | 33.91 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 13.71 |  | recorded |
| `ldo` |  | `margin_on_deg` | 52.68 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.227 |  | recorded |
| `ldo` |  | `margin_off_deg` | 55.44 |  | recorded |
| `ldo` |  | `enable_us` | 20.64 |  | recorded |
| `ldo` |  | `reference_us` | 20.61 |  | recorded |
| `ldo` |  | `step_us` | 1.547 |  | recorded |
| `ldo` |  | `undershoot_mv` | 101.8 |  | recorded |
| `ldo` |  | `load_shift_mv` | 1.886 |  | recorded |
| `lf` |  | `vp_rest_mv` | 469.9 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | -0.1101 |  | recorded |
| `lf` |  | `r_kohm` | 17 |  | recorded |
| `lf` |  | `cp_pf` | 0.4527 |  | recorded |
| `lf` |  | `rc_ns` | 7.696 |  | recorded |
| `lf` |  | `cint_pf` | 31.17 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2025 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.2969 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.77 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 175.3 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 161.5 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 274.2 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 144.6 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 176.8 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 281.6 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 142.7 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 142.4 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 6.73 |  | recorded |
| `pfd` |  | `static_offset_ps` | -18 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.3223 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.008417 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.55 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2044 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 7.642 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 4.94 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -14.45 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -0.05374 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 8.055 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 51.44 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 312 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.759 |  | recorded |
| `tspc_half` |  | `delay_ps` | 159.1 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 11.93 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 115.4 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 716.4 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 100.2 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 519 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 45.98 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 282.5 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 504.8 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 690.6 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 13.93 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3186 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.229 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1039 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.7 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 954.6 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 934.4 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 258.7 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 20.19 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.06 |  | recorded |

## ss_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 17.37 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 109.9 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.645 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.52 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.52 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 49.79 | reported | stretch |
| `duty` |  | `code_chop_low` | 17 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 17 | min 4 max 27 | pass |
| `duty` |  | `code` | 17 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -13.8 |  | recorded |
| `duty` |  | `input_step1_mv` | 112 |  | recorded |
| `duty` |  | `input_step2_mv` | 42.66 |  | recorded |
| `duty` |  | `input_step3_mv` | 13.32 |  | recorded |
| `duty` |  | `input_step4_mv` | -1.317 |  | recorded |
| `duty` |  | `input_step5_mv` | 13.8 |  | recorded |
| `duty` |  | `input_step6_mv` | -112 |  | recorded |
| `duty` |  | `input_step7_mv` | -42.42 |  | recorded |
| `duty` |  | `input_step8_mv` | -13.32 |  | recorded |
| `duty` |  | `input_step9_mv` | 1.317 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.852 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 23.19 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 23.19 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 9.231 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.925 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 8 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 252.6 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 48.79 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.771 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.268 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 61.19 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.595 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 0.1986 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.771 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.283 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 61.19 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.771 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.283 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 61.19 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.699 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.268 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 83.1 |  | recorded |
| `vco` |  | `startup_ns` | 2.124 |  | recorded |
| `vco` |  | `tail_ma` | 3.248 |  | recorded |
| `vco` |  | `amplitude_v` | 1.109 |  | recorded |
| `vco` |  | `pushing_code` | 8 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -220.4 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 0.1986 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 0.6188 |  | recorded |
| `bias` |  | `ib_tail_ua` | 96.42 |  | recorded |
| `bias` |  | `ib_div1_ua` | 63.17 |  | recorded |
| `bias` |  | `ib_div2_ua` | 47.64 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 32.03 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 32.03 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 36.41 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.43 |  | recorded |
| `bias` |  | `ib_det_ua` | 12.82 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.419 |  | recorded |
| `bias` |  | `disabled_na` | 0.03603 |  | recorded |
| `bias` |  | `startup_ns` | 805.2 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 12.82 |  | recorded |
| `bias` |  | `vref_v` | 1.173 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.2025 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.17 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 52.78 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 45.61 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 58.3 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 75.1 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 1.198 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.66 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.668 |  | recorded |
| `clk_drv` |  | `rise_ps` | 41.26 |  | recorded |
| `clk_drv` |  | `fall_ps` | 35.53 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.435 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 50.22 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 222.3 |  | recorded |
| `cml2cmos` |  | `current_ua` | 854.6 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.88 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 721.1 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1384 |  | recorded |
| `cml_div2` |  | `current_ua` | 1640 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 250 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 250 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 9.64 | max 5 | fail |
| `cp` |  | `up_low_ua` | 328.3 |  | recorded |
| `cp` |  | `dn_low_ua` | 298.1 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 9.64 |  | recorded |
| `cp` |  | `up_mid_ua` | 327.4 |  | recorded |
| `cp` |  | `dn_mid_ua` | 334.1 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -2.026 |  | recorded |
| `cp` |  | `up_high_ua` | 325.9 |  | recorded |
| `cp` |  | `dn_high_ua` | 340 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.232 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.000885 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.18 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.14 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.0125 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0375 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 33 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.545 |  | recorded |
| `duty_det` |  | `supply_ua` | 38.64 |  | recorded |
| `ldo` |  | `vref_v` | 1.173 |  | recorded |
| `ldo` |  | `vosc_v` | 1.419 |  | recorded |
| `ldo` |  | `dropout_mv` | 291.2 |  | recorded |
| `ldo` |  | `quiescent_ua` | 359.2 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 53.62 |  | recorded |
| `ldo` |  | `psrr_min_db` | 32.76 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 15.57 |  | recorded |
| `ldo` |  | `margin_on_deg` | 50.75 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.446 |  | recorded |
| `ldo` |  | `margin_off_deg` | 60.75 |  | recorded |
| `ldo` |  | `enable_us` | 21.33 |  | recorded |
| `ldo` |  | `reference_us` | 21.15 |  | recorded |
| `ldo` |  | `step_us` | 1.606 |  | recorded |
| `ldo` |  | `undershoot_mv` | 90.15 |  | recorded |
| `ldo` |  | `load_shift_mv` | 1.029 |  | recorded |
| `lf` |  | `vp_rest_mv` | 470.1 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.03357 |  | recorded |
| `lf` |  | `r_kohm` | 19.56 |  | recorded |
| `lf` |  | `cp_pf` | 0.4787 |  | recorded |
| `lf` |  | `rc_ns` | 9.366 |  | recorded |
| `lf` |  | `cint_pf` | 33.68 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2447 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.3647 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9204 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 212.1 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 184.8 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 319.9 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 178.4 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 223.8 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 316.5 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 124.4 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 114.7 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 3.509 |  | recorded |
| `pfd` |  | `static_offset_ps` | -9.319 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2164 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.003537 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 45.88 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | 0.2329 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 1.834 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | -9.028 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -4.222 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -16.16 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | -8.042 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 42.25 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 392.3 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 5.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.459 |  | recorded |
| `tspc_half` |  | `delay_ps` | 218.4 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 5.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.6 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 105.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 708.9 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 59.28 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 481.1 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.65 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 335.2 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 476.1 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 699.2 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 15.83 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3119 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.288 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1079 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.5 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.1 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 945.8 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 7.334 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.49 |  | recorded |

## ss_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 20.51 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 101.6 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.851 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.14 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.14 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.64 | reported | stretch |
| `duty` |  | `code_chop_low` | 11 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 11 | min 4 max 27 | pass |
| `duty` |  | `code` | 11 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 73.3 |  | recorded |
| `duty` |  | `input_step1_mv` | -43.24 |  | recorded |
| `duty` |  | `input_step2_mv` | 11.62 |  | recorded |
| `duty` |  | `input_step3_mv` | -15.22 |  | recorded |
| `duty` |  | `input_step4_mv` | -1.899 |  | recorded |
| `duty` |  | `input_step5_mv` | -73.3 |  | recorded |
| `duty` |  | `input_step6_mv` | 43.24 |  | recorded |
| `duty` |  | `input_step7_mv` | -11.62 |  | recorded |
| `duty` |  | `input_step8_mv` | 15.22 |  | recorded |
| `duty` |  | `input_step9_mv` | 1.897 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.221 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 7.087 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 7.087 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 6.47 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 2.542 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 7 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 326.8 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 48.92 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.771 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.268 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 61.19 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.525 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 4.73 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.699 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.268 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 83.1 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.771 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.283 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 61.19 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.699 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.268 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 83.1 |  | recorded |
| `vco` |  | `startup_ns` | 3.448 |  | recorded |
| `vco` |  | `tail_ma` | 2.969 |  | recorded |
| `vco` |  | `amplitude_v` | 0.9685 |  | recorded |
| `vco` |  | `pushing_code` | 7 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -235.4 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 4.73 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 5.312 |  | recorded |
| `bias` |  | `ib_tail_ua` | 88.57 |  | recorded |
| `bias` |  | `ib_div1_ua` | 103.6 |  | recorded |
| `bias` |  | `ib_div2_ua` | 81.06 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 55.18 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 55.18 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 36.49 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.597 |  | recorded |
| `bias` |  | `ib_det_ua` | 22.11 |  | recorded |
| `bias` |  | `ib_mon_ua` | 11.1 |  | recorded |
| `bias` |  | `disabled_na` | 3.724 |  | recorded |
| `bias` |  | `startup_ns` | 412 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 22.11 |  | recorded |
| `bias` |  | `vref_v` | 1.17 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.2937 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.17 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.01 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 40.12 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 54.49 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 71.08 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 1.196 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.56 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.784 |  | recorded |
| `clk_drv` |  | `rise_ps` | 41.56 |  | recorded |
| `clk_drv` |  | `fall_ps` | 41.91 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.679 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 51.03 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 225.3 |  | recorded |
| `cml2cmos` |  | `current_ua` | 914.3 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.44 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 693.6 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1388 |  | recorded |
| `cml_div2` |  | `current_ua` | 1642 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 250 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 250 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 33.98 | max 5 | fail |
| `cp` |  | `up_low_ua` | 340.4 |  | recorded |
| `cp` |  | `dn_low_ua` | 241.6 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 33.98 |  | recorded |
| `cp` |  | `up_mid_ua` | 339.6 |  | recorded |
| `cp` |  | `dn_mid_ua` | 331.1 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 2.548 |  | recorded |
| `cp` |  | `up_high_ua` | 337.1 |  | recorded |
| `cp` |  | `dn_high_ua` | 341.5 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -1.277 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.01749 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.02 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.02 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.0125 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0325 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.009997 |  | recorded |
| `duty_det` |  | `tau_ns` | 35 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.909 |  | recorded |
| `duty_det` |  | `supply_ua` | 40.24 |  | recorded |
| `ldo` |  | `vref_v` | 1.17 |  | recorded |
| `ldo` |  | `vosc_v` | 1.417 |  | recorded |
| `ldo` |  | `dropout_mv` | 293.3 |  | recorded |
| `ldo` |  | `quiescent_ua` | 504.5 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 50.31 |  | recorded |
| `ldo` |  | `psrr_min_db` | 31.52 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 12.59 |  | recorded |
| `ldo` |  | `margin_on_deg` | 53.91 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.065 |  | recorded |
| `ldo` |  | `margin_off_deg` | 56.33 |  | recorded |
| `ldo` |  | `enable_us` | 23.2 |  | recorded |
| `ldo` |  | `reference_us` | 23.06 |  | recorded |
| `ldo` |  | `step_us` | 1.787 |  | recorded |
| `ldo` |  | `undershoot_mv` | 108.9 |  | recorded |
| `ldo` |  | `load_shift_mv` | 1.858 |  | recorded |
| `lf` |  | `vp_rest_mv` | 469.9 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | -0.1308 |  | recorded |
| `lf` |  | `r_kohm` | 19.55 |  | recorded |
| `lf` |  | `cp_pf` | 0.5035 |  | recorded |
| `lf` |  | `rc_ns` | 9.841 |  | recorded |
| `lf` |  | `cint_pf` | 33.5 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2697 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.1291 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.76 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 240.2 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 223.6 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 337 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 206.2 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 242.2 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 343.2 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 127.9 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 129.8 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 8.402 |  | recorded |
| `pfd` |  | `static_offset_ps` | -23.67 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2569 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.007851 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.18 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1532 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 5.213 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 5.205 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -13.18 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -1.236 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 9.219 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 45.82 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 420.2 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 6.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.909 |  | recorded |
| `tspc_half` |  | `delay_ps` | 242.1 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.18 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 114.6 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 717.1 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 98.55 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 521.9 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 44.9 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 281.2 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 509.8 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 729.8 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 16.34 |  | recorded |
| `vco_tank` |  | `tail_ua` | 2890 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.208 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 961.7 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.7 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.7 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 934.7 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 258.7 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 19 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.04 |  | recorded |

## ss_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 20.32 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 97.29 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.251 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.12 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.12 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 49.51 | reported | stretch |
| `duty` |  | `code_chop_low` | 17 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 17 | min 4 max 27 | pass |
| `duty` |  | `code` | 17 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -19.34 |  | recorded |
| `duty` |  | `input_step1_mv` | 92.97 |  | recorded |
| `duty` |  | `input_step2_mv` | 31.43 |  | recorded |
| `duty` |  | `input_step3_mv` | 5.26 |  | recorded |
| `duty` |  | `input_step4_mv` | -8.055 |  | recorded |
| `duty` |  | `input_step5_mv` | 19.36 |  | recorded |
| `duty` |  | `input_step6_mv` | -92.96 |  | recorded |
| `duty` |  | `input_step7_mv` | -31.36 |  | recorded |
| `duty` |  | `input_step8_mv` | -5.252 |  | recorded |
| `duty` |  | `input_step9_mv` | 8.05 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 10 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.854 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 21.53 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 21.53 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 8.299 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.914 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 8 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 252.3 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 48.7 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.771 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.269 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 61.11 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.597 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 0.1986 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.771 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.283 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 61.11 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.771 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.283 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 61.11 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.699 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.269 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 83.28 |  | recorded |
| `vco` |  | `startup_ns` | 2.041 |  | recorded |
| `vco` |  | `tail_ma` | 3.251 |  | recorded |
| `vco` |  | `amplitude_v` | 1.11 |  | recorded |
| `vco` |  | `pushing_code` | 8 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -182 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 0.1986 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 0.6188 |  | recorded |
| `bias` |  | `ib_tail_ua` | 96.5 |  | recorded |
| `bias` |  | `ib_div1_ua` | 65.35 |  | recorded |
| `bias` |  | `ib_div2_ua` | 49.22 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 33.05 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 33.05 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 40.31 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.782 |  | recorded |
| `bias` |  | `ib_det_ua` | 13.22 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.619 |  | recorded |
| `bias` |  | `disabled_na` | 0.05098 |  | recorded |
| `bias` |  | `startup_ns` | 751 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 13.22 |  | recorded |
| `bias` |  | `vref_v` | 1.173 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.2025 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.171 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.96 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 44.91 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 55.7 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 69.08 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.95 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.24 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.57 |  | recorded |
| `clk_drv` |  | `rise_ps` | 34.06 |  | recorded |
| `clk_drv` |  | `fall_ps` | 31.07 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.336 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 48.72 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 202.2 |  | recorded |
| `cml2cmos` |  | `current_ua` | 938.5 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.45 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 761.9 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1547 |  | recorded |
| `cml_div2` |  | `current_ua` | 1730 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 250 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 250 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 11.54 | max 5 | fail |
| `cp` |  | `up_low_ua` | 339.2 |  | recorded |
| `cp` |  | `dn_low_ua` | 302.2 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 11.54 |  | recorded |
| `cp` |  | `up_mid_ua` | 338.6 |  | recorded |
| `cp` |  | `dn_mid_ua` | 337.2 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 0.4027 |  | recorded |
| `cp` |  | `up_high_ua` | 337.7 |  | recorded |
| `cp` |  | `dn_high_ua` | 346 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -2.409 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.001016 |  | recorded |
| `ldo` |  | `vref_v` | 1.173 |  | recorded |
| `ldo` |  | `vosc_v` | 1.419 |  | recorded |
| `ldo` |  | `dropout_mv` | 470.9 |  | recorded |
| `ldo` |  | `quiescent_ua` | 366.1 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 56.46 |  | recorded |
| `ldo` |  | `psrr_min_db` | 35.01 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 16.44 |  | recorded |
| `ldo` |  | `margin_on_deg` | 48.52 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.485 |  | recorded |
| `ldo` |  | `margin_off_deg` | 59.7 |  | recorded |
| `ldo` |  | `enable_us` | 21.03 |  | recorded |
| `ldo` |  | `reference_us` | 20.85 |  | recorded |
| `ldo` |  | `step_us` | 1.58 |  | recorded |
| `ldo` |  | `undershoot_mv` | 87.69 |  | recorded |
| `ldo` |  | `load_shift_mv` | 0.991 |  | recorded |
| `lf` |  | `vp_rest_mv` | 470.1 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.03357 |  | recorded |
| `lf` |  | `r_kohm` | 19.56 |  | recorded |
| `lf` |  | `cp_pf` | 0.4787 |  | recorded |
| `lf` |  | `rc_ns` | 9.366 |  | recorded |
| `lf` |  | `cint_pf` | 33.97 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2331 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.3917 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9204 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 173.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 150.4 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 280.4 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 144 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 183.5 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 278.7 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 132.7 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 123.7 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 2.07 |  | recorded |
| `pfd` |  | `static_offset_ps` | -5.651 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2878 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.004523 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.34 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | 0.1999 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 1.538 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | -7.646 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -3.405 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -16.7 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | -2.887 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.44 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 325.9 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 7 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.886 |  | recorded |
| `tspc_half` |  | `delay_ps` | 168.6 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.6 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 105.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 708.9 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 59.28 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 481.1 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.65 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 335.2 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 476.1 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 699.2 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 15.83 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3122 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.288 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1080 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.4 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 954 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 945.8 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 8.198 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.63 |  | recorded |

## ss_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.18 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 95.9 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.612 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 49.88 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.88 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 53.09 | reported | stretch |
| `duty` |  | `code_chop_low` | 12 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 12 | min 4 max 27 | pass |
| `duty` |  | `code` | 12 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 51.69 |  | recorded |
| `duty` |  | `input_step1_mv` | -60.78 |  | recorded |
| `duty` |  | `input_step2_mv` | -7.462 |  | recorded |
| `duty` |  | `input_step3_mv` | 19.55 |  | recorded |
| `duty` |  | `input_step4_mv` | 5.48 |  | recorded |
| `duty` |  | `input_step5_mv` | -51.69 |  | recorded |
| `duty` |  | `input_step6_mv` | 60.77 |  | recorded |
| `duty` |  | `input_step7_mv` | 7.46 |  | recorded |
| `duty` |  | `input_step8_mv` | -19.54 |  | recorded |
| `duty` |  | `input_step9_mv` | -5.479 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 10 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.215 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 7.285 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 7.285 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 7.033 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.936 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 7 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 327.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 48.98 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.771 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.269 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 61.11 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.525 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 4.73 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.699 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.269 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 83.29 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.771 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.283 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 61.11 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.699 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.269 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 83.29 |  | recorded |
| `vco` |  | `startup_ns` | 3.072 |  | recorded |
| `vco` |  | `tail_ma` | 2.962 |  | recorded |
| `vco` |  | `amplitude_v` | 0.9676 |  | recorded |
| `vco` |  | `pushing_code` | 7 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -231.5 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 4.73 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 5.312 |  | recorded |
| `bias` |  | `ib_tail_ua` | 88.38 |  | recorded |
| `bias` |  | `ib_div1_ua` | 109.9 |  | recorded |
| `bias` |  | `ib_div2_ua` | 83.61 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 56.6 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 56.6 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 40.39 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.935 |  | recorded |
| `bias` |  | `ib_det_ua` | 22.67 |  | recorded |
| `bias` |  | `ib_mon_ua` | 11.37 |  | recorded |
| `bias` |  | `disabled_na` | 3.767 |  | recorded |
| `bias` |  | `startup_ns` | 380.7 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 22.67 |  | recorded |
| `bias` |  | `vref_v` | 1.171 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.2937 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.173 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.171 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.74 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 40.86 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 53.51 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 67.7 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 1.022 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.34 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.696 |  | recorded |
| `clk_drv` |  | `rise_ps` | 37.37 |  | recorded |
| `clk_drv` |  | `fall_ps` | 37.93 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.614 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 49.99 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 210.7 |  | recorded |
| `cml2cmos` |  | `current_ua` | 1006 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 22.3 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 745.8 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1547 |  | recorded |
| `cml_div2` |  | `current_ua` | 1748 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 300 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 250 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 33.59 | max 5 | fail |
| `cp` |  | `up_low_ua` | 349.2 |  | recorded |
| `cp` |  | `dn_low_ua` | 248.8 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 33.59 |  | recorded |
| `cp` |  | `up_mid_ua` | 348.6 |  | recorded |
| `cp` |  | `dn_mid_ua` | 335.2 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 3.92 |  | recorded |
| `cp` |  | `up_high_ua` | 346.9 |  | recorded |
| `cp` |  | `dn_high_ua` | 346.8 |  | recorded |
| `cp` |  | `mismatch_high_pct` | 0.03644 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.01742 |  | recorded |
| `ldo` |  | `vref_v` | 1.171 |  | recorded |
| `ldo` |  | `vosc_v` | 1.417 |  | recorded |
| `ldo` |  | `dropout_mv` | 472.9 |  | recorded |
| `ldo` |  | `quiescent_ua` | 514.1 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 53.95 |  | recorded |
| `ldo` |  | `psrr_min_db` | 33.83 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 13.3 |  | recorded |
| `ldo` |  | `margin_on_deg` | 51.53 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.088 |  | recorded |
| `ldo` |  | `margin_off_deg` | 55.56 |  | recorded |
| `ldo` |  | `enable_us` | 23.02 |  | recorded |
| `ldo` |  | `reference_us` | 22.94 |  | recorded |
| `ldo` |  | `step_us` | 1.758 |  | recorded |
| `ldo` |  | `undershoot_mv` | 107.2 |  | recorded |
| `ldo` |  | `load_shift_mv` | 1.761 |  | recorded |
| `lf` |  | `vp_rest_mv` | 469.9 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | -0.1308 |  | recorded |
| `lf` |  | `r_kohm` | 19.55 |  | recorded |
| `lf` |  | `cp_pf` | 0.5035 |  | recorded |
| `lf` |  | `rc_ns` | 9.841 |  | recorded |
| `lf` |  | `cint_pf` | 33.77 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2551 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.1979 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.76 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 207.1 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 192.4 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 305.5 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 176.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 209.4 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 311.9 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 131.5 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 130.5 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 7.006 |  | recorded |
| `pfd` |  | `static_offset_ps` | -19.65 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2585 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.008251 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.27 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1231 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 5.748 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 3.66 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -13.12 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -3.094 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 9.32 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 51.29 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 361.6 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 7.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.592 |  | recorded |
| `tspc_half` |  | `delay_ps` | 173 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 7.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.18 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 114.6 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 717.1 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 98.55 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 521.9 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 44.9 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 281.2 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 509.8 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 729.8 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 16.34 |  | recorded |
| `vco_tank` |  | `tail_ua` | 2884 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.209 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 960.8 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.6 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 954.8 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 934.7 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 20.06 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.38 |  | recorded |

## ff_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 21.77 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 93.38 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -0.2702 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.11 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.11 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 49.06 | reported | stretch |
| `duty` |  | `code_chop_low` | 18 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 18 | min 4 max 27 | pass |
| `duty` |  | `code` | 18 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -21.95 |  | recorded |
| `duty` |  | `input_step1_mv` | 58.11 |  | recorded |
| `duty` |  | `input_step2_mv` | 14.77 |  | recorded |
| `duty` |  | `input_step3_mv` | -4.144 |  | recorded |
| `duty` |  | `input_step4_mv` | 4.937 |  | recorded |
| `duty` |  | `input_step5_mv` | 21.96 |  | recorded |
| `duty` |  | `input_step6_mv` | -58.11 |  | recorded |
| `duty` |  | `input_step7_mv` | -14.76 |  | recorded |
| `duty` |  | `input_step8_mv` | 4.132 |  | recorded |
| `duty` |  | `input_step9_mv` | -4.925 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 6.16 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 3.188 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 3.188 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 12.85 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.981 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 7 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 218 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 39.37 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.819 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.17 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 58.14 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.664 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 0.5681 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.819 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.179 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 58.14 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.819 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.179 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 58.14 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.784 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.17 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 79.66 |  | recorded |
| `vco` |  | `startup_ns` | 1.28 |  | recorded |
| `vco` |  | `tail_ma` | 4.045 |  | recorded |
| `vco` |  | `amplitude_v` | 1.248 |  | recorded |
| `vco` |  | `pushing_code` | 7 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -174.1 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | -0.5681 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | -0.3557 |  | recorded |
| `bias` |  | `ib_tail_ua` | 120.5 |  | recorded |
| `bias` |  | `ib_div1_ua` | 94.2 |  | recorded |
| `bias` |  | `ib_div2_ua` | 71.15 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 47.95 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 47.95 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 49.22 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.307 |  | recorded |
| `bias` |  | `ib_det_ua` | 19.23 |  | recorded |
| `bias` |  | `ib_mon_ua` | 9.667 |  | recorded |
| `bias` |  | `disabled_na` | 0.0373 |  | recorded |
| `bias` |  | `startup_ns` | 412.4 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 19.23 |  | recorded |
| `bias` |  | `vref_v` | 1.174 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.1855 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.174 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.183 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.43 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 45.64 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 53.72 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 64.16 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.598 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.96 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.478 |  | recorded |
| `clk_drv` |  | `rise_ps` | 26.09 |  | recorded |
| `clk_drv` |  | `fall_ps` | 25.6 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.223 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 47.93 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 188.4 |  | recorded |
| `cml2cmos` |  | `current_ua` | 872.5 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 21.93 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 571.8 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1464 |  | recorded |
| `cml_div2` |  | `current_ua` | 1670 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 200 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 150 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 8.817 | max 5 | fail |
| `cp` |  | `up_low_ua` | 331.8 |  | recorded |
| `cp` |  | `dn_low_ua` | 303.8 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 8.817 |  | recorded |
| `cp` |  | `up_mid_ua` | 330.8 |  | recorded |
| `cp` |  | `dn_mid_ua` | 336.7 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -1.76 |  | recorded |
| `cp` |  | `up_high_ua` | 329.2 |  | recorded |
| `cp` |  | `dn_high_ua` | 344.7 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.585 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.0007464 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 50.98 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.007503 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0275 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.009997 |  | recorded |
| `duty_det` |  | `tau_ns` | 19 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.684 |  | recorded |
| `duty_det` |  | `supply_ua` | 41.6 |  | recorded |
| `ldo` |  | `vref_v` | 1.174 |  | recorded |
| `ldo` |  | `vosc_v` | 1.421 |  | recorded |
| `ldo` |  | `dropout_mv` | 289.4 |  | recorded |
| `ldo` |  | `quiescent_ua` | 505.2 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 54.62 |  | recorded |
| `ldo` |  | `psrr_min_db` | 32.77 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 16.49 |  | recorded |
| `ldo` |  | `margin_on_deg` | 53.26 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.872 |  | recorded |
| `ldo` |  | `margin_off_deg` | 60.39 |  | recorded |
| `ldo` |  | `enable_us` | 16.76 |  | recorded |
| `ldo` |  | `reference_us` | 16.63 |  | recorded |
| `ldo` |  | `step_us` | 1.208 |  | recorded |
| `ldo` |  | `undershoot_mv` | 79.45 |  | recorded |
| `ldo` |  | `load_shift_mv` | 0.93 |  | recorded |
| `lf` |  | `vp_rest_mv` | 470.1 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.09079 |  | recorded |
| `lf` |  | `r_kohm` | 14.46 |  | recorded |
| `lf` |  | `cp_pf` | 0.3818 |  | recorded |
| `lf` |  | `rc_ns` | 5.523 |  | recorded |
| `lf` |  | `cint_pf` | 29.3 |  | recorded |
| `lf` |  | `preset_settle_ns` | 1471 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.4774 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9203 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 147.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 125.6 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 252.9 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 114 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 154.4 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 254 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 167 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 166 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 5.614 |  | recorded |
| `pfd` |  | `static_offset_ps` | -13.51 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2195 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.003474 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.78 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2189 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 7.215 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 4.234 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -10.36 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 5.354 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 1.484 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 41.97 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 290.6 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 8 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.493 |  | recorded |
| `tspc_half` |  | `delay_ps` | 179.1 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 7.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 10.29 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 109.3 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 715.9 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 65.8 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 484.4 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.41 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 317.8 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 465.9 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 623.6 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.28 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3888 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.27 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1244 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.8 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 952.8 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 943.1 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 9.729 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.25 |  | recorded |

## ff_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 26.59 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 92.73 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -3.483 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 49.43 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.43 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.9 | reported | stretch |
| `duty` |  | `code_chop_low` | 8 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 8 | min 4 max 27 | pass |
| `duty` |  | `code` | 8 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 83.55 |  | recorded |
| `duty` |  | `input_step1_mv` | -7.15 |  | recorded |
| `duty` |  | `input_step2_mv` | 37.57 |  | recorded |
| `duty` |  | `input_step3_mv` | 15.59 |  | recorded |
| `duty` |  | `input_step4_mv` | 4.789 |  | recorded |
| `duty` |  | `input_step5_mv` | -83.55 |  | recorded |
| `duty` |  | `input_step6_mv` | 7.147 |  | recorded |
| `duty` |  | `input_step7_mv` | -37.56 |  | recorded |
| `duty` |  | `input_step8_mv` | -15.59 |  | recorded |
| `duty` |  | `input_step9_mv` | -4.788 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.201 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.339 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.339 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 8.629 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.03 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 6 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 265.3 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 40.47 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.819 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.17 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 58.14 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.589 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 7.409 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.784 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.17 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 79.19 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.819 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.179 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 58.14 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.784 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.17 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 79.19 |  | recorded |
| `vco` |  | `startup_ns` | 2.403 |  | recorded |
| `vco` |  | `tail_ma` | 3.744 |  | recorded |
| `vco` |  | `amplitude_v` | 1.108 |  | recorded |
| `vco` |  | `pushing_code` | 6 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -174.8 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 7.409 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 7.935 |  | recorded |
| `bias` |  | `ib_tail_ua` | 112 |  | recorded |
| `bias` |  | `ib_div1_ua` | 147.4 |  | recorded |
| `bias` |  | `ib_div2_ua` | 126 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 87.46 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 87.46 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 49.33 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.522 |  | recorded |
| `bias` |  | `ib_det_ua` | 35.12 |  | recorded |
| `bias` |  | `ib_mon_ua` | 17.67 |  | recorded |
| `bias` |  | `disabled_na` | 3.827 |  | recorded |
| `bias` |  | `startup_ns` | 249.4 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 35.12 |  | recorded |
| `bias` |  | `vref_v` | 1.183 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.3982 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.174 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.183 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.78 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 43.31 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 54.8 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 67.98 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.702 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.28 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.606 |  | recorded |
| `clk_drv` |  | `rise_ps` | 32.06 |  | recorded |
| `clk_drv` |  | `fall_ps` | 34.14 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.537 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 49.37 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 190.6 |  | recorded |
| `cml2cmos` |  | `current_ua` | 952.1 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 21.73 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 538 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1466 |  | recorded |
| `cml_div2` |  | `current_ua` | 1679 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 150 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 100 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 28.71 | max 5 | fail |
| `cp` |  | `up_low_ua` | 344.2 |  | recorded |
| `cp` |  | `dn_low_ua` | 257.8 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 28.71 |  | recorded |
| `cp` |  | `up_mid_ua` | 343.1 |  | recorded |
| `cp` |  | `dn_mid_ua` | 335.5 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 2.233 |  | recorded |
| `cp` |  | `up_high_ua` | 340.2 |  | recorded |
| `cp` |  | `dn_high_ua` | 346.5 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -1.824 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.02574 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.02 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.02 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.007503 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0275 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.009997 |  | recorded |
| `duty_det` |  | `tau_ns` | 21 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.158 |  | recorded |
| `duty_det` |  | `supply_ua` | 42.95 |  | recorded |
| `ldo` |  | `vref_v` | 1.183 |  | recorded |
| `ldo` |  | `vosc_v` | 1.433 |  | recorded |
| `ldo` |  | `dropout_mv` | 277.5 |  | recorded |
| `ldo` |  | `quiescent_ua` | 755.6 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 51.08 |  | recorded |
| `ldo` |  | `psrr_min_db` | 31.48 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 13.22 |  | recorded |
| `ldo` |  | `margin_on_deg` | 57.13 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.369 |  | recorded |
| `ldo` |  | `margin_off_deg` | 56.25 |  | recorded |
| `ldo` |  | `enable_us` | 18.17 |  | recorded |
| `ldo` |  | `reference_us` | 18.06 |  | recorded |
| `ldo` |  | `step_us` | 1.349 |  | recorded |
| `ldo` |  | `undershoot_mv` | 97 |  | recorded |
| `ldo` |  | `load_shift_mv` | 2.323 |  | recorded |
| `lf` |  | `vp_rest_mv` | 469.9 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | -0.08211 |  | recorded |
| `lf` |  | `r_kohm` | 14.45 |  | recorded |
| `lf` |  | `cp_pf` | 0.4053 |  | recorded |
| `lf` |  | `rc_ns` | 5.858 |  | recorded |
| `lf` |  | `cint_pf` | 28.63 |  | recorded |
| `lf` |  | `preset_settle_ns` | 1663 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.3287 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.79 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 170.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 156.2 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 268.5 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 135.2 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 171.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 277.7 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 147.7 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 147.2 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 8.523 |  | recorded |
| `pfd` |  | `static_offset_ps` | -21.66 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2907 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.007668 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.42 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1649 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 10.81 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 3.479 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -18.02 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 0.3862 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 4.825 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 46.44 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 312.1 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.714 |  | recorded |
| `tspc_half` |  | `delay_ps` | 152.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 9.932 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 116.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 715.2 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 101.8 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 516.3 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 47.15 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 284.1 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 499.3 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 654.7 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.71 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3644 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.22 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1130 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.7 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.7 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 934.4 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 258.7 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 19.29 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 10.99 |  | recorded |

## ff_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 25.37 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 90.66 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -0.1226 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.32 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.32 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 48.45 | reported | stretch |
| `duty` |  | `code_chop_low` | 20 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 20 | min 4 max 27 | pass |
| `duty` |  | `code` | 20 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -35.49 |  | recorded |
| `duty` |  | `input_step1_mv` | 39.82 |  | recorded |
| `duty` |  | `input_step2_mv` | -0.6647 |  | recorded |
| `duty` |  | `input_step3_mv` | 17.98 |  | recorded |
| `duty` |  | `input_step4_mv` | 8.35 |  | recorded |
| `duty` |  | `input_step5_mv` | 35.52 |  | recorded |
| `duty` |  | `input_step6_mv` | -39.81 |  | recorded |
| `duty` |  | `input_step7_mv` | 0.6607 |  | recorded |
| `duty` |  | `input_step8_mv` | -17.97 |  | recorded |
| `duty` |  | `input_step9_mv` | -8.341 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 6.163 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.68 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.68 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 11.03 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 2.134 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 7 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 217.8 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 39.33 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.819 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.172 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 58.05 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.665 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 0.5681 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.819 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.179 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 58.05 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.819 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.179 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 58.05 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.785 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.172 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 79.92 |  | recorded |
| `vco` |  | `startup_ns` | 1.076 |  | recorded |
| `vco` |  | `tail_ma` | 4.049 |  | recorded |
| `vco` |  | `amplitude_v` | 1.249 |  | recorded |
| `vco` |  | `pushing_code` | 7 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -148 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | -0.5681 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | -0.3557 |  | recorded |
| `bias` |  | `ib_tail_ua` | 120.7 |  | recorded |
| `bias` |  | `ib_div1_ua` | 97.62 |  | recorded |
| `bias` |  | `ib_div2_ua` | 73.61 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 49.53 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 49.53 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 54.49 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.782 |  | recorded |
| `bias` |  | `ib_det_ua` | 19.86 |  | recorded |
| `bias` |  | `ib_mon_ua` | 9.977 |  | recorded |
| `bias` |  | `disabled_na` | 0.053 |  | recorded |
| `bias` |  | `startup_ns` | 376.5 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 19.86 |  | recorded |
| `bias` |  | `vref_v` | 1.174 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.1855 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.174 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.183 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 45.4 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.64 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 61.38 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.516 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.8 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.424 |  | recorded |
| `clk_drv` |  | `rise_ps` | 22.85 |  | recorded |
| `clk_drv` |  | `fall_ps` | 22.98 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.966 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 47.43 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 169.8 |  | recorded |
| `cml2cmos` |  | `current_ua` | 956.7 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 21.82 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 616.6 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1635 |  | recorded |
| `cml_div2` |  | `current_ua` | 1730 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 200 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 150 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 10.87 | max 5 | fail |
| `cp` |  | `up_low_ua` | 342.1 |  | recorded |
| `cp` |  | `dn_low_ua` | 306.9 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 10.87 |  | recorded |
| `cp` |  | `up_mid_ua` | 341.3 |  | recorded |
| `cp` |  | `dn_mid_ua` | 339.3 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 0.5917 |  | recorded |
| `cp` |  | `up_high_ua` | 340.2 |  | recorded |
| `cp` |  | `dn_high_ua` | 349.3 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -2.639 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.000877 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 48.96 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 50.98 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | 0.002497 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0225 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 19 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.684 |  | recorded |
| `duty_det` |  | `supply_ua` | 44.15 |  | recorded |
| `ldo` |  | `vref_v` | 1.174 |  | recorded |
| `ldo` |  | `vosc_v` | 1.421 |  | recorded |
| `ldo` |  | `dropout_mv` | 469.1 |  | recorded |
| `ldo` |  | `quiescent_ua` | 515.6 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 56.73 |  | recorded |
| `ldo` |  | `psrr_min_db` | 34.95 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 17.37 |  | recorded |
| `ldo` |  | `margin_on_deg` | 51.16 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.918 |  | recorded |
| `ldo` |  | `margin_off_deg` | 59.27 |  | recorded |
| `ldo` |  | `enable_us` | 16.48 |  | recorded |
| `ldo` |  | `reference_us` | 16.6 |  | recorded |
| `ldo` |  | `step_us` | 1.189 |  | recorded |
| `ldo` |  | `undershoot_mv` | 77.3 |  | recorded |
| `ldo` |  | `load_shift_mv` | 0.893 |  | recorded |
| `lf` |  | `vp_rest_mv` | 470.1 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.09079 |  | recorded |
| `lf` |  | `r_kohm` | 14.46 |  | recorded |
| `lf` |  | `cp_pf` | 0.3818 |  | recorded |
| `lf` |  | `rc_ns` | 5.523 |  | recorded |
| `lf` |  | `cint_pf` | 29.88 |  | recorded |
| `lf` |  | `preset_settle_ns` | 1397 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.4775 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9203 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 124.3 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 104.9 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 229.5 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 94.13 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 130 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 231.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 159.9 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 168.6 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 4.163 |  | recorded |
| `pfd` |  | `static_offset_ps` | -10.55 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2426 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.003671 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 47.01 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2979 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 6.489 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 6.065 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -9.128 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 5.26 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 6.244 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.51 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 250.4 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.049 |  | recorded |
| `tspc_half` |  | `delay_ps` | 110.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 10.29 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 109.3 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 715.9 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 65.8 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 484.4 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.41 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 317.8 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 465.9 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 623.6 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.28 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3893 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.27 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1246 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.9 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 953.7 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 943.4 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 259 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 10.28 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.16 |  | recorded |

## ff_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 31.77 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 90.5 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -3.011 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 49.64 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.64 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 53.95 | reported | stretch |
| `duty` |  | `code_chop_low` | 9 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 9 | min 4 max 27 | pass |
| `duty` |  | `code` | 9 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 73.56 |  | recorded |
| `duty` |  | `input_step1_mv` | -17.35 |  | recorded |
| `duty` |  | `input_step2_mv` | 27.76 |  | recorded |
| `duty` |  | `input_step3_mv` | 5.692 |  | recorded |
| `duty` |  | `input_step4_mv` | -5.327 |  | recorded |
| `duty` |  | `input_step5_mv` | -73.55 |  | recorded |
| `duty` |  | `input_step6_mv` | 17.35 |  | recorded |
| `duty` |  | `input_step7_mv` | -27.75 |  | recorded |
| `duty` |  | `input_step8_mv` | -5.69 |  | recorded |
| `duty` |  | `input_step9_mv` | 5.324 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.19 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.579 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.579 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 8.598 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.061 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 6 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 266.2 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 40.58 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.819 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.172 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 58.05 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.588 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` | 7.409 | max 10 | pass |
| `vco` |  | `fmin_corner_ghz` | 3.785 |  | recorded |
| `vco` |  | `fmax_corner_ghz` | 4.172 |  | recorded |
| `vco` |  | `overlap_corner_mhz` | 79.44 |  | recorded |
| `vco` |  | `fmin_cold_ghz` | 3.819 |  | recorded |
| `vco` |  | `fmax_cold_ghz` | 4.179 |  | recorded |
| `vco` |  | `overlap_cold_mhz` | 58.05 |  | recorded |
| `vco` |  | `fmin_hot_ghz` | 3.785 |  | recorded |
| `vco` |  | `fmax_hot_ghz` | 4.172 |  | recorded |
| `vco` |  | `overlap_hot_mhz` | 79.44 |  | recorded |
| `vco` |  | `startup_ns` | 2.311 |  | recorded |
| `vco` |  | `tail_ma` | 3.73 |  | recorded |
| `vco` |  | `amplitude_v` | 1.106 |  | recorded |
| `vco` |  | `pushing_code` | 6 |  | recorded |
| `vco` |  | `pushing_vdd_signed_mhz_per_v` | -166.4 |  | recorded |
| `vco` |  | `pushing_regulated_signed_mhz_per_v` | 7.409 |  | recorded |
| `vco` |  | `pushing_ideal_signed_mhz_per_v` | 7.935 |  | recorded |
| `bias` |  | `ib_tail_ua` | 111.6 |  | recorded |
| `bias` |  | `ib_div1_ua` | 167.6 |  | recorded |
| `bias` |  | `ib_div2_ua` | 132 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 90.07 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 90.07 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 54.6 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.979 |  | recorded |
| `bias` |  | `ib_det_ua` | 36.15 |  | recorded |
| `bias` |  | `ib_mon_ua` | 18.18 |  | recorded |
| `bias` |  | `disabled_na` | 3.879 |  | recorded |
| `bias` |  | `startup_ns` | 192.4 |  | recorded |
| `bias` |  | `ib_ldo_ua` | 36.15 |  | recorded |
| `bias` |  | `vref_v` | 1.183 |  | recorded |
| `bias` |  | `vref_line_mv` | 0.3982 |  | recorded |
| `bias` |  | `vref_cold_v` | 1.174 |  | recorded |
| `bias` |  | `vref_hot_v` | 1.183 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.58 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 43.58 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 54.08 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 65.9 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.616 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 1.14 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.55 |  | recorded |
| `clk_drv` |  | `rise_ps` | 29.07 |  | recorded |
| `clk_drv` |  | `fall_ps` | 31.25 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.438 |  | recorded |
| `cml2cmos` |  | `duty_pct` | 48.62 |  | recorded |
| `cml2cmos` |  | `delay_ps` | 178.5 |  | recorded |
| `cml2cmos` |  | `current_ua` | 1055 |  | recorded |
| `cml_div2` |  | `out_ghz` | 2 | min 1.99 max 2.01 | pass |
| `cml_div2` |  | `cin_ff` | 21.56 |  | recorded |
| `cml_div2` |  | `out_swing_mv` | 566.6 |  | recorded |
| `cml_div2` |  | `out_cm_mv` | 1636 |  | recorded |
| `cml_div2` |  | `current_ua` | 1747 |  | recorded |
| `cml_div2` |  | `self_osc_ghz` | 0 |  | recorded |
| `cml_div2` |  | `min_amp_4g5_mv` | 150 |  | recorded |
| `cml_div2` |  | `min_amp_3g5_mv` | 150 |  | recorded |
| `cp` |  | `mismatch_worst_pct` | 28.99 | max 5 | fail |
| `cp` |  | `up_low_ua` | 353 |  | recorded |
| `cp` |  | `dn_low_ua` | 263.6 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 28.99 |  | recorded |
| `cp` |  | `up_mid_ua` | 352.1 |  | recorded |
| `cp` |  | `dn_mid_ua` | 338.8 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 3.857 |  | recorded |
| `cp` |  | `up_high_ua` | 349.9 |  | recorded |
| `cp` |  | `dn_high_ua` | 350.5 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -0.1663 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.01732 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | 0.002497 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0225 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 21 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.158 |  | recorded |
| `duty_det` |  | `supply_ua` | 45 |  | recorded |
| `ldo` |  | `vref_v` | 1.183 |  | recorded |
| `ldo` |  | `vosc_v` | 1.433 |  | recorded |
| `ldo` |  | `dropout_mv` | 457 |  | recorded |
| `ldo` |  | `quiescent_ua` | 772.9 |  | recorded |
| `ldo` |  | `psrr_dc_db` | 51.85 |  | recorded |
| `ldo` |  | `psrr_min_db` | 33.91 |  | recorded |
| `ldo` |  | `crossover_on_mhz` | 14.04 |  | recorded |
| `ldo` |  | `margin_on_deg` | 54.59 |  | recorded |
| `ldo` |  | `crossover_off_mhz` | 1.402 |  | recorded |
| `ldo` |  | `margin_off_deg` | 55.43 |  | recorded |
| `ldo` |  | `enable_us` | 18.17 |  | recorded |
| `ldo` |  | `reference_us` | 18.15 |  | recorded |
| `ldo` |  | `step_us` | 1.324 |  | recorded |
| `ldo` |  | `undershoot_mv` | 95.57 |  | recorded |
| `ldo` |  | `load_shift_mv` | 2.199 |  | recorded |
| `lf` |  | `vp_rest_mv` | 469.9 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | -0.08211 |  | recorded |
| `lf` |  | `r_kohm` | 14.45 |  | recorded |
| `lf` |  | `cp_pf` | 0.4053 |  | recorded |
| `lf` |  | `rc_ns` | 5.858 |  | recorded |
| `lf` |  | `cint_pf` | 29.17 |  | recorded |
| `lf` |  | `preset_settle_ns` | 1559 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.3293 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.79 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 149.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 136.4 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 248.8 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 117.6 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 150.6 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 257.6 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 150.3 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 151.8 |  | recorded |
| `pfd` |  | `charge_zero_fc` | 7.706 |  | recorded |
| `pfd` |  | `static_offset_ps` | -19.69 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.3119 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.00816 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.79 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2052 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | 11.5 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 3.901 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | -17.72 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 0.6495 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 6.486 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 51.92 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 277.5 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 10 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 6.458 |  | recorded |
| `tspc_half` |  | `delay_ps` | 166.1 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 10 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 9.932 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 116.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 715.2 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 101.8 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 516.3 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 47.15 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 284.1 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 499.3 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 654.7 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.71 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3631 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.222 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1128 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 247.7 | min 200 | pass |
| `vi_mon` |  | `trip_high_mv` | 954.6 | max 1000 | pass |
| `vi_mon` |  | `release_high_mv` | 934.4 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 258.7 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 20.15 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 11.01 |  | recorded |

## Cell state

The cells at the start of the run, commit `b01d389`.

| Cell | SHA-256 (first 12) |
|---|---|
| `bank_drv.spice` | 740e726c3e2c |
| `bias.spice` | eb61e86d833f |
| `clk_drv.spice` | 25f4e0da8886 |
| `cml2cmos.spice` | f2c41123c668 |
| `cml_div2.spice` | ab09038923ef |
| `coil.spice` | e78ba65a51b7 |
| `cp.spice` | 08593e48d1d6 |
| `duty_det.spice` | 3f0787eb957e |
| `ldo.spice` | bec0489df99e |
| `lf_int.spice` | 6d8ec3bf2d18 |
| `lf_prop.spice` | 35d97a6dcd86 |
| `pfd.spice` | db054c2dbb5f |
| `tomvara.spice` | 80ebcff48ae5 |
| `tspc_div8.spice` | 831705e95e15 |
| `tspc_half.spice` | 15523b467b92 |
| `vco_tail.spice` | 6ce5b04e4d59 |
| `vco_tank.spice` | e209ce4080b3 |
| `vi_mon.spice` | 60ed4b18c74c |
