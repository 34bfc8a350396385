# Crossings of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `loop` and `cycles` once at each crossing, on the schematic with the wire estimates of the top level. The crossings are outside the sign-off corners, so they run outside CI. Row benches are judged against the specification's rows that apply at every corner. Block decks are judged only on the figures the review or the architecture gives a number for, and fail on any measurement they report as failed. Every other figure is recorded as printed.

The run started 2026-12-22 02:00 UTC and ran at most two ngspice processes at once.

The record is rewritten after every run. When this copy was written these runs had not finished: `loop` at `slow_cold`, `loop` at `slow_rc_low`, `vco` at `fast_hot`, `vco` at `fast_rc_high`, `vco` at `slow_cold`, `vco` at `slow_rc_low`, `pfd` at `fast_hot`, `pfd` at `fast_rc_high`, `pfd` at `slow_cold`, `pfd` at `slow_rc_low`, `static_offset` at `fast_hot`, `static_offset` at `fast_rc_high`, `static_offset` at `slow_cold`, `static_offset` at `slow_rc_low`, `pump_off` at `fast_hot`, `pump_off` at `fast_rc_high`, `pump_off` at `slow_cold`, `pump_off` at `slow_rc_low`, `duty_det` at `fast_hot`, `duty_det` at `fast_rc_high`, `duty_det` at `slow_cold`, `duty_det` at `slow_rc_low`.

| Crossing | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.71 | -40 | high | high |
| `fast_hot` | ff | 1.71 | 125 | low | low |
| `slow_rc_low` | ss | 1.71 | 125 | low | low |
| `fast_rc_high` | ff | 1.89 | -40 | high | high |

## Summary

| Crossing | Passed | Failed | Failing runs |
|---|---|---|---|
| `slow_cold` | 12 | 1 | `cp` |
| `fast_hot` | 14 | 0 | none |
| `slow_rc_low` | 13 | 0 | none |
| `fast_rc_high` | 13 | 1 | `cp` |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each crossing (a blank is a run that gave no figure).

| Crossing | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` |  |  |  | 4.615 |  | 0 | 0 | -1.241 |
| `fast_hot` |  |  |  | 3.986 | 1.216 | 0 | 0 | -1.378 |
| `slow_rc_low` |  |  |  | 4.055 |  | 0 | 0 | -1.683 |
| `fast_rc_high` |  |  |  | 5.126 | 3.247 | 0 | 0 | -2.389 |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 15.76 | max 40 | not at crossings |
| `cycles` |  | `first_error_ps` | 104.7 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.241 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.615 | min 3 | pass |
| `bias` |  | `ib_tail_ua` | 92.06 |  | recorded |
| `bias` |  | `ib_div1_ua` | 63.17 |  | recorded |
| `bias` |  | `ib_div2_ua` | 47.64 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 32.03 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 32.03 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 33.1 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.43 |  | recorded |
| `bias` |  | `ib_det_ua` | 12.82 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.419 |  | recorded |
| `bias` |  | `disabled_na` | 0.03484 |  | recorded |
| `bias` |  | `startup_ns` | 771 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 5.371 | max 5 | fail |
| `cp` |  | `up_low_ua` | 299 |  | recorded |
| `cp` |  | `dn_low_ua` | 300.7 |  | recorded |
| `cp` |  | `mismatch_low_pct` | -0.5665 |  | recorded |
| `cp` |  | `up_mid_ua` | 298 |  | recorded |
| `cp` |  | `dn_mid_ua` | 309.4 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -3.75 |  | recorded |
| `cp` |  | `up_high_ua` | 294.4 |  | recorded |
| `cp` |  | `dn_high_ua` | 310.6 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -5.371 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.0009523 |  | recorded |
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1921 |  | recorded |
| `lf` |  | `r_kohm` | 23 |  | recorded |
| `lf` |  | `cp_pf` | 0.4714 |  | recorded |
| `lf` |  | `rc_ns` | 10.84 |  | recorded |
| `lf` |  | `cint_pf` | 45.1 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3789 |  | recorded |
| `lf` |  | `preset_error_mv` | -15.52 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9127 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 42.25 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 392.3 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 5.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.459 |  | recorded |
| `tspc_half` |  | `delay_ps` | 218.4 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 5.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 24.18 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 83.31 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 744.8 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 43.73 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 393.4 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 33.87 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 307.3 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 486.8 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 854 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 25.45 |  | recorded |
| `vco_tank` |  | `tail_ua` | 2934 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.022 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1003 |  | recorded |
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
| `cycles` | power | `power_mw` | 24.05 | max 40 | not at crossings |
| `cycles` |  | `first_error_ps` | 91.03 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.378 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.986 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.216 | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` | 1.216 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.18 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.7826 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 3 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 432.1 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 45.73 |  | recorded |
| `bias` |  | `ib_tail_ua` | 105.6 |  | recorded |
| `bias` |  | `ib_div1_ua` | 147.4 |  | recorded |
| `bias` |  | `ib_div2_ua` | 126 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 87.46 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 87.46 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 44.89 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.523 |  | recorded |
| `bias` |  | `ib_det_ua` | 35.12 |  | recorded |
| `bias` |  | `ib_mon_ua` | 17.67 |  | recorded |
| `bias` |  | `disabled_na` | 3.446 |  | recorded |
| `bias` |  | `startup_ns` | 232.8 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 4.187 | max 5 | pass |
| `cp` |  | `up_low_ua` | 313.6 |  | recorded |
| `cp` |  | `dn_low_ua` | 300.7 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 4.187 |  | recorded |
| `cp` |  | `up_mid_ua` | 311.6 |  | recorded |
| `cp` |  | `dn_mid_ua` | 314.3 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -0.8692 |  | recorded |
| `cp` |  | `up_high_ua` | 305.5 |  | recorded |
| `cp` |  | `dn_high_ua` | 318.3 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.097 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.1756 |  | recorded |
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1922 |  | recorded |
| `lf` |  | `r_kohm` | 17 |  | recorded |
| `lf` |  | `cp_pf` | 0.3983 |  | recorded |
| `lf` |  | `rc_ns` | 6.768 |  | recorded |
| `lf` |  | `cint_pf` | 36.83 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3204 |  | recorded |
| `lf` |  | `preset_error_mv` | -0.7192 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.66 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 46.44 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 312.1 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.714 |  | recorded |
| `tspc_half` |  | `delay_ps` | 152.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 17.06 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 110.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 990.1 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 91.68 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 822.7 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 65.67 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 589.6 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 600.3 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 863 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 18.92 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3355 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 3.909 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1035 |  | recorded |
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
| `cycles` | power | `power_mw` | 24.11 | max 40 | not at crossings |
| `cycles` |  | `first_error_ps` | 100.1 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.683 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.055 | min 3 | pass |
| `bias` |  | `ib_tail_ua` | 112.8 |  | recorded |
| `bias` |  | `ib_div1_ua` | 141.5 |  | recorded |
| `bias` |  | `ib_div2_ua` | 129.7 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 94.65 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 94.65 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 44.87 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.487 |  | recorded |
| `bias` |  | `ib_det_ua` | 38.03 |  | recorded |
| `bias` |  | `ib_mon_ua` | 19.12 |  | recorded |
| `bias` |  | `disabled_na` | 3.346 |  | recorded |
| `bias` |  | `startup_ns` | 271.8 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 4.531 | max 5 | pass |
| `cp` |  | `up_low_ua` | 310.3 |  | recorded |
| `cp` |  | `dn_low_ua` | 296.6 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 4.531 |  | recorded |
| `cp` |  | `up_mid_ua` | 308.9 |  | recorded |
| `cp` |  | `dn_mid_ua` | 310.6 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -0.5332 |  | recorded |
| `cp` |  | `up_high_ua` | 302 |  | recorded |
| `cp` |  | `dn_high_ua` | 313.2 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -3.633 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.02282 |  | recorded |
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1922 |  | recorded |
| `lf` |  | `r_kohm` | 17 |  | recorded |
| `lf` |  | `cp_pf` | 0.3962 |  | recorded |
| `lf` |  | `rc_ns` | 6.733 |  | recorded |
| `lf` |  | `cint_pf` | 36.47 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3455 |  | recorded |
| `lf` |  | `preset_error_mv` | -2.051 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.66 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 45.82 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 420.3 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 6.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.877 |  | recorded |
| `tspc_half` |  | `delay_ps` | 240.9 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 16.34 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 107.8 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 968.4 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 87.64 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 786.7 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 61.6 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 553.8 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 601.2 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 852.8 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 18.13 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3614 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 3.905 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1090 |  | recorded |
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
| `cycles` | power | `power_mw` | 18.58 | max 40 | not at crossings |
| `cycles` |  | `first_error_ps` | 89.58 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.389 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 5.126 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 3.247 | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` | 3.247 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 12.54 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.725 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 6 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 493 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 51.77 |  | recorded |
| `bias` |  | `ib_tail_ua` | 95.43 |  | recorded |
| `bias` |  | `ib_div1_ua` | 61.62 |  | recorded |
| `bias` |  | `ib_div2_ua` | 46.41 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 31.17 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 31.17 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 36.66 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.817 |  | recorded |
| `bias` |  | `ib_det_ua` | 12.5 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.279 |  | recorded |
| `bias` |  | `disabled_na` | 0.04788 |  | recorded |
| `bias` |  | `startup_ns` | 623.2 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 5.106 | max 5 | fail |
| `cp` |  | `up_low_ua` | 311.3 |  | recorded |
| `cp` |  | `dn_low_ua` | 305 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 2.034 |  | recorded |
| `cp` |  | `up_mid_ua` | 310.1 |  | recorded |
| `cp` |  | `dn_mid_ua` | 318.1 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -2.56 |  | recorded |
| `cp` |  | `up_high_ua` | 305.3 |  | recorded |
| `cp` |  | `dn_high_ua` | 321.3 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -5.106 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.001232 |  | recorded |
| `lf` |  | `vp_rest_mv` | 945.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.2348 |  | recorded |
| `lf` |  | `r_kohm` | 23 |  | recorded |
| `lf` |  | `cp_pf` | 0.4812 |  | recorded |
| `lf` |  | `rc_ns` | 11.07 |  | recorded |
| `lf` |  | `cint_pf` | 45.89 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3597 |  | recorded |
| `lf` |  | `preset_error_mv` | -2.883 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 1.11 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.37 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 250.9 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.041 |  | recorded |
| `tspc_half` |  | `delay_ps` | 110 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 25.01 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 106 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 950.9 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 64.69 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 578.2 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 37.23 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 336.3 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 520.1 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 900.4 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 26.46 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3054 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 3.971 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1019 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1350 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.83 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.14 |  | recorded |

## Cell state

The cells were those of commit `2f5ebba`.

| Cell | SHA-256 (first 12) |
|---|---|
| `bias.spice` | 4f6cb246bb62 |
| `clk_drv.spice` | 080bd5ef72a0 |
| `cml2cmos.spice` | f2c41123c668 |
| `cml_div2.spice` | ab09038923ef |
| `coil.spice` | e78ba65a51b7 |
| `cp.spice` | 8c80561f8836 |
| `duty_det.spice` | 472ce2c56266 |
| `lf_int.spice` | acd422c1d514 |
| `lf_prop.spice` | cb5863029509 |
| `pfd.spice` | db054c2dbb5f |
| `tomvara.spice` | 1df0e48ba63f |
| `tspc_div8.spice` | 831705e95e15 |
| `tspc_half.spice` | 15523b467b92 |
| `vco_tail.spice` | 5d76886801f4 |
| `vco_tank.spice` | 30ae6d9bfd44 |
| `vi_mon.spice` | 1ee7826fa51d |
