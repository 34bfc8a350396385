# Crossings of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `loop` and `cycles` once at each crossing. Block decks simulate the schematics; the row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. The crossings are outside the sign-off corners, so they run outside CI. Row benches are judged against the specification's rows that apply at every corner. Block decks are judged only on the figures the review or the architecture gives a number for, and fail on any measurement they report as failed. Every other figure is recorded as printed.

The run started 2026-12-22 11:52 UTC and ran at most 4 ngspice processes at once.

| Crossing | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.71 | -40 | high | high |
| `fast_hot` | ff | 1.71 | 125 | low | low |
| `slow_rc_low` | ss | 1.71 | 125 | low | low |
| `fast_rc_high` | ff | 1.89 | -40 | high | high |

## Summary

| Crossing | Passed | Failed | Failing runs |
|---|---|---|---|
| `slow_cold` | 18 | 1 | `cp` |
| `fast_hot` | 19 | 0 | none |
| `slow_rc_low` | 18 | 1 | `cp` |
| `fast_rc_high` | 18 | 1 | `cp` |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each crossing (a blank is a run that gave no figure).

| Crossing | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 3.797 | 4.396 | 110.7 | 4.81 | 5.197 | 0 | 0 | -2.43 |
| `fast_hot` | 3.722 | 4.163 | 125.9 | 4.005 | 1.625 | 0 | 0 | -1.306 |
| `slow_rc_low` | 3.74 | 4.167 | 117 | 4.146 | 13.78 | 0 | 0 | -1.462 |
| `fast_rc_high` | 3.726 | 4.341 | 129 | 5.138 | 1.328 | 0 | 0 | -3.01 |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 15.83 | max 40 | not at crossings |
| `cycles` |  | `first_error_ps` | 103.8 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.43 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.81 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 5.197 | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` | 5.197 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 13.36 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.101 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 11 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 391.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 42.64 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.797 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.396 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 110.7 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.749 | max 1.95 | stretch |
| `vco` |  | `startup_ns` | 2.368 |  | recorded |
| `vco` |  | `tail_ma` | 3.064 |  | recorded |
| `vco` |  | `amplitude_v` | 1.102 |  | recorded |
| `bias` |  | `ib_tail_ua` | 92.06 |  | recorded |
| `bias` |  | `ib_div1_ua` | 63.19 |  | recorded |
| `bias` |  | `ib_div2_ua` | 47.64 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 32.03 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 32.03 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 36.41 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.43 |  | recorded |
| `bias` |  | `ib_det_ua` | 12.82 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.419 |  | recorded |
| `bias` |  | `disabled_na` | 0.03485 |  | recorded |
| `bias` |  | `startup_ns` | 771.2 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 52.78 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 46.6 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 50.91 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 54.78 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.39 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.39 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.218 |  | recorded |
| `clk_drv` |  | `rise_ps` | 41.1 |  | recorded |
| `clk_drv` |  | `fall_ps` | 30.26 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.299 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 5.861 | max 5 | fail |
| `cp` |  | `up_low_ua` | 327.7 |  | recorded |
| `cp` |  | `dn_low_ua` | 329.8 |  | recorded |
| `cp` |  | `mismatch_low_pct` | -0.6576 |  | recorded |
| `cp` |  | `up_mid_ua` | 326.4 |  | recorded |
| `cp` |  | `dn_mid_ua` | 339.4 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -3.911 |  | recorded |
| `cp` |  | `up_high_ua` | 321.3 |  | recorded |
| `cp` |  | `dn_high_ua` | 340.7 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -5.861 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.0009349 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.02 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.0125 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0375 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 33 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.545 |  | recorded |
| `duty_det` |  | `supply_ua` | 38.63 |  | recorded |
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1921 |  | recorded |
| `lf` |  | `r_kohm` | 23 |  | recorded |
| `lf` |  | `cp_pf` | 0.4714 |  | recorded |
| `lf` |  | `rc_ns` | 10.84 |  | recorded |
| `lf` |  | `cint_pf` | 45.1 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3789 |  | recorded |
| `lf` |  | `preset_error_mv` | -15.52 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9127 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 216.5 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 199 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 320.1 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 193.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 227.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 319.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 124 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 118.9 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -15.05 |  | recorded |
| `pfd` |  | `static_offset_ps` | 41.53 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1242 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001285 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 45.9 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | 0.04791 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -12.79 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | -1.843 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 34.05 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -1.612 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | -18.48 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 42.25 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 392.3 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 5.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.459 |  | recorded |
| `tspc_half` |  | `delay_ps` | 218.4 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 5.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.64 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 83.31 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 744.8 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 43.73 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 393.4 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 33.87 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 307.3 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 443.2 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 667.6 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 16.06 |  | recorded |
| `vco_tank` |  | `tail_ua` | 2934 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.321 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1078 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1235 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1223 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 487.8 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 11.71 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 15.76 |  | recorded |

## fast_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.13 | max 40 | not at crossings |
| `cycles` |  | `first_error_ps` | 90.39 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.306 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.005 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.625 | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` | 1.625 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.41 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.8651 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 4 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 396.3 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.39 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.722 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.163 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 125.9 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.74 | max 1.95 | stretch |
| `vco` |  | `startup_ns` | 2.881 |  | recorded |
| `vco` |  | `tail_ma` | 3.446 |  | recorded |
| `vco` |  | `amplitude_v` | 1.061 |  | recorded |
| `bias` |  | `ib_tail_ua` | 105.6 |  | recorded |
| `bias` |  | `ib_div1_ua` | 147.4 |  | recorded |
| `bias` |  | `ib_div2_ua` | 126 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 87.46 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 87.46 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 49.35 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.523 |  | recorded |
| `bias` |  | `ib_det_ua` | 35.12 |  | recorded |
| `bias` |  | `ib_mon_ua` | 17.67 |  | recorded |
| `bias` |  | `disabled_na` | 3.476 |  | recorded |
| `bias` |  | `startup_ns` | 233.2 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.77 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.13 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.45 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 56.06 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.308 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.308 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.166 |  | recorded |
| `clk_drv` |  | `rise_ps` | 32.09 |  | recorded |
| `clk_drv` |  | `fall_ps` | 30.85 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.35 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 4.443 | max 5 | pass |
| `cp` |  | `up_low_ua` | 343.5 |  | recorded |
| `cp` |  | `dn_low_ua` | 328.6 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 4.443 |  | recorded |
| `cp` |  | `up_mid_ua` | 341.3 |  | recorded |
| `cp` |  | `dn_mid_ua` | 344.5 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -0.9217 |  | recorded |
| `cp` |  | `up_high_ua` | 334 |  | recorded |
| `cp` |  | `dn_high_ua` | 348.9 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.377 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.2452 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 48.98 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51 |  | recorded |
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
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1922 |  | recorded |
| `lf` |  | `r_kohm` | 17 |  | recorded |
| `lf` |  | `cp_pf` | 0.3983 |  | recorded |
| `lf` |  | `rc_ns` | 6.768 |  | recorded |
| `lf` |  | `cint_pf` | 36.83 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3204 |  | recorded |
| `lf` |  | `preset_error_mv` | -0.7192 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.66 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 171.6 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 164.8 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 265.7 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 147.6 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 172.1 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 275.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 134.4 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 140.8 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -8.613 |  | recorded |
| `pfd` |  | `static_offset_ps` | 23.45 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1725 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002451 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.44 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1952 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -9.684 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 4.573 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 18.24 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -1.434 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 4.933 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 46.44 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 312.1 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.714 |  | recorded |
| `tspc_half` |  | `delay_ps` | 152.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 9.957 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 110.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 990.1 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 91.68 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 822.7 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 65.67 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 589.6 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 564 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 720.3 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.9 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3352 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.114 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1092 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1222 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 489.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 15.46 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 17.05 |  | recorded |

## slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.19 | max 40 | not at crossings |
| `cycles` |  | `first_error_ps` | 99.62 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.462 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.146 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 13.78 | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` | 13.78 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 10.78 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.8763 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 5 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 380.5 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 41.71 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.74 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.167 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 117 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.739 | max 1.95 | stretch |
| `vco` |  | `startup_ns` | 2.748 |  | recorded |
| `vco` |  | `tail_ma` | 3.72 |  | recorded |
| `vco` |  | `amplitude_v` | 1.143 |  | recorded |
| `bias` |  | `ib_tail_ua` | 112.8 |  | recorded |
| `bias` |  | `ib_div1_ua` | 142.6 |  | recorded |
| `bias` |  | `ib_div2_ua` | 128.9 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 94.56 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 94.56 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 49.34 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.487 |  | recorded |
| `bias` |  | `ib_det_ua` | 37.95 |  | recorded |
| `bias` |  | `ib_mon_ua` | 19.09 |  | recorded |
| `bias` |  | `disabled_na` | 3.373 |  | recorded |
| `bias` |  | `startup_ns` | 272 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.01 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 45.16 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 49.21 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 52.86 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.27 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.3 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.164 |  | recorded |
| `clk_drv` |  | `rise_ps` | 35.64 |  | recorded |
| `clk_drv` |  | `fall_ps` | 31.59 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.143 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 5.04 | max 5 | fail |
| `cp` |  | `up_low_ua` | 339.9 |  | recorded |
| `cp` |  | `dn_low_ua` | 323.2 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 5.04 |  | recorded |
| `cp` |  | `up_mid_ua` | 338.2 |  | recorded |
| `cp` |  | `dn_mid_ua` | 340 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -0.5377 |  | recorded |
| `cp` |  | `up_high_ua` | 329 |  | recorded |
| `cp` |  | `dn_high_ua` | 343 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.17 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.02643 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 50.98 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.0125 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0325 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.009997 |  | recorded |
| `duty_det` |  | `tau_ns` | 21 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.857 |  | recorded |
| `duty_det` |  | `supply_ua` | 41.29 |  | recorded |
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1922 |  | recorded |
| `lf` |  | `r_kohm` | 17 |  | recorded |
| `lf` |  | `cp_pf` | 0.3962 |  | recorded |
| `lf` |  | `rc_ns` | 6.733 |  | recorded |
| `lf` |  | `cint_pf` | 36.47 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3455 |  | recorded |
| `lf` |  | `preset_error_mv` | -2.051 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.66 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 238.7 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 227.4 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 333 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 212.5 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 240.7 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 338.9 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 123.2 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 122.1 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -15.1 |  | recorded |
| `pfd` |  | `static_offset_ps` | 42.32 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2114 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002379 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.23 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.6097 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -16.51 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 15.64 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 34.71 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 12.84 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 8.841 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 45.82 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 420.3 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 6.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.877 |  | recorded |
| `tspc_half` |  | `delay_ps` | 240.9 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 9.571 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 107.8 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 968.4 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 87.64 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 786.7 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 61.6 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 553.8 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 559.9 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 710.2 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.55 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3612 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.115 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1150 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1222 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 488.5 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 14.92 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 16.44 |  | recorded |

## fast_rc_high

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 18.65 | max 40 | not at crossings |
| `cycles` |  | `first_error_ps` | 90.32 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -3.01 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 5.138 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.328 | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` | 1.328 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 17.37 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.766 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 9 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 440.8 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 48.31 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.726 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.341 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 129 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.929 | max 1.95 | stretch |
| `vco` |  | `startup_ns` | 2.073 |  | recorded |
| `vco` |  | `tail_ma` | 3.177 |  | recorded |
| `vco` |  | `amplitude_v` | 1.087 |  | recorded |
| `bias` |  | `ib_tail_ua` | 95.43 |  | recorded |
| `bias` |  | `ib_div1_ua` | 61.62 |  | recorded |
| `bias` |  | `ib_div2_ua` | 46.41 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 31.17 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 31.17 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 40.31 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.817 |  | recorded |
| `bias` |  | `ib_det_ua` | 12.5 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.279 |  | recorded |
| `bias` |  | `disabled_na` | 0.048 |  | recorded |
| `bias` |  | `startup_ns` | 623.8 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 46.65 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 50.63 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 53.96 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.394 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.394 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.188 |  | recorded |
| `clk_drv` |  | `rise_ps` | 27.12 |  | recorded |
| `clk_drv` |  | `fall_ps` | 22.37 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.149 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 5.18 | max 5 | fail |
| `cp` |  | `up_low_ua` | 341.6 |  | recorded |
| `cp` |  | `dn_low_ua` | 334.7 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 2.015 |  | recorded |
| `cp` |  | `up_mid_ua` | 340.2 |  | recorded |
| `cp` |  | `dn_mid_ua` | 349.2 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -2.605 |  | recorded |
| `cp` |  | `up_high_ua` | 334.7 |  | recorded |
| `cp` |  | `dn_high_ua` | 352.5 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -5.18 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.001219 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 48.98 |  | recorded |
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
| `duty_det` |  | `supply_ua` | 42.99 |  | recorded |
| `lf` |  | `vp_rest_mv` | 945.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.2348 |  | recorded |
| `lf` |  | `r_kohm` | 23 |  | recorded |
| `lf` |  | `cp_pf` | 0.4812 |  | recorded |
| `lf` |  | `rc_ns` | 11.07 |  | recorded |
| `lf` |  | `cint_pf` | 45.89 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3597 |  | recorded |
| `lf` |  | `preset_error_mv` | -2.883 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 1.11 |  | recorded |
| `pfd` |  | `reset_pulse_up_ps` | 128.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 119.3 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 229.6 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 110.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 133.9 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 233.4 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 143.6 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 152.6 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -7.091 |  | recorded |
| `pfd` |  | `static_offset_ps` | 19.05 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1385 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001648 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 47.04 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2779 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -6.506 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 8.656 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 15.04 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -29.17 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 16.52 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.37 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 250.9 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.041 |  | recorded |
| `tspc_half` |  | `delay_ps` | 110 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 15.05 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 106 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 950.9 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 64.69 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 578.2 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 37.23 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 336.3 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 482.6 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 714 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 16.67 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3054 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.246 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1091 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1350 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.83 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.14 |  | recorded |

## Cell state

The cells were those of commit `a5c3228`.

| Cell | SHA-256 (first 12) |
|---|---|
| `bias.spice` | 061e99926339 |
| `clk_drv.spice` | 080bd5ef72a0 |
| `cml2cmos.spice` | f2c41123c668 |
| `cml_div2.spice` | ab09038923ef |
| `coil.spice` | e78ba65a51b7 |
| `cp.spice` | 8c80561f8836 |
| `duty_det.spice` | 472ce2c56266 |
| `lf_int.spice` | acd422c1d514 |
| `lf_prop.spice` | cb5863029509 |
| `pfd.spice` | db054c2dbb5f |
| `tomvara.spice` | 323f304af5f2 |
| `tspc_div8.spice` | 831705e95e15 |
| `tspc_half.spice` | 15523b467b92 |
| `vco_tail.spice` | cb4d7e351496 |
| `vco_tank.spice` | 2789a3c14083 |
| `vi_mon.spice` | 1ee7826fa51d |
