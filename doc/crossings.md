# Crossings and vertices of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and at each vertex of the specification's range (tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. These corners are outside the sign-off corners, so they run outside CI.

Row benches are judged against the specification's rows that apply at every corner. Rows held to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and the duty bench's trim codes are judged on the figures the architecture or the design review gives a number for, and a deck fails on any measurement it reports as failed. A run that crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.

The run started 2026-12-23 04:23 UTC on commit `ef059ec` and ran at most 6 ngspice processes at once. CPU time is user plus system time of each run and its ngspice children.

The record is rewritten after every run. When this copy was written these runs had not finished: `loop` at `ff_1v89_cold`, `loop` at `ff_1v89_hot`, `loop` at `slow_cold`, `loop` at `slow_rc_low`, `loop` at `ss_1v71_cold`, `loop` at `ss_1v71_hot`, `loop` at `ss_1v89_cold`, `loop` at `ss_1v89_hot`, `loop` at `tt_1v71_cold`, `loop` at `tt_1v71_hot`, `loop` at `tt_1v89_cold`, `loop` at `tt_1v89_hot`, `pfd` at `fast_hot`, `pfd` at `fast_rc_high`, `pfd` at `ff_1v71_cold`, `pfd` at `ff_1v71_hot`, `pfd` at `ff_1v89_cold`, `pfd` at `ff_1v89_hot`, `pfd` at `slow_cold`, `pfd` at `slow_rc_low`, `pfd` at `ss_1v71_cold`, `pfd` at `ss_1v71_hot`, `pfd` at `ss_1v89_cold`, `pfd` at `ss_1v89_hot`, `pfd` at `tt_1v71_cold`, `pfd` at `tt_1v71_hot`, `pfd` at `tt_1v89_cold`, `pfd` at `tt_1v89_hot`, `static_offset` at `fast_hot`, `static_offset` at `fast_rc_high`, `static_offset` at `ff_1v71_cold`, `static_offset` at `ff_1v71_hot`, `static_offset` at `ff_1v89_cold`, `static_offset` at `ff_1v89_hot`, `static_offset` at `slow_cold`, `static_offset` at `slow_rc_low`, `static_offset` at `ss_1v71_cold`, `static_offset` at `ss_1v71_hot`, `static_offset` at `ss_1v89_cold`, `static_offset` at `ss_1v89_hot`, `static_offset` at `tt_1v71_cold`, `static_offset` at `tt_1v71_hot`, `static_offset` at `tt_1v89_cold`, `static_offset` at `tt_1v89_hot`, `pump_off` at `fast_hot`, `pump_off` at `fast_rc_high`, `pump_off` at `ff_1v71_cold`, `pump_off` at `ff_1v71_hot`, `pump_off` at `ff_1v89_cold`, `pump_off` at `ff_1v89_hot`, `pump_off` at `slow_cold`, `pump_off` at `slow_rc_low`, `pump_off` at `ss_1v71_cold`, `pump_off` at `ss_1v71_hot`, `pump_off` at `ss_1v89_cold`, `pump_off` at `ss_1v89_hot`, `pump_off` at `tt_1v71_cold`, `pump_off` at `tt_1v71_hot`, `pump_off` at `tt_1v89_cold`, `pump_off` at `tt_1v89_hot`, `duty_det` at `fast_hot`, `duty_det` at `fast_rc_high`, `duty_det` at `ff_1v71_cold`, `duty_det` at `ff_1v71_hot`, `duty_det` at `ff_1v89_cold`, `duty_det` at `ff_1v89_hot`, `duty_det` at `slow_cold`, `duty_det` at `slow_rc_low`, `duty_det` at `ss_1v71_cold`, `duty_det` at `ss_1v71_hot`, `duty_det` at `ss_1v89_cold`, `duty_det` at `ss_1v89_hot`, `duty_det` at `tt_1v71_cold`, `duty_det` at `tt_1v71_hot`, `duty_det` at `tt_1v89_cold`, `duty_det` at `tt_1v89_hot`.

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
| `slow_cold` | 13 | 1 | 1 | 35.4 |
| `fast_hot` | 15 | 1 | 0 | 68.2 |
| `slow_rc_low` | 13 | 2 | 0 | 37.5 |
| `fast_rc_high` | 14 | 2 | 0 | 79.8 |
| `tt_1v71_cold` | 12 | 2 | 1 | 38.2 |
| `tt_1v71_hot` | 15 | 0 | 0 | 36.6 |
| `tt_1v89_cold` | 13 | 1 | 1 | 24.0 |
| `tt_1v89_hot` | 13 | 1 | 1 | 22.4 |
| `ss_1v71_cold` | 13 | 1 | 1 | 36.7 |
| `ss_1v71_hot` | 14 | 1 | 0 | 36.6 |
| `ss_1v89_cold` | 14 | 0 | 1 | 36.9 |
| `ss_1v89_hot` | 14 | 1 | 0 | 36.2 |
| `ff_1v71_cold` | 14 | 2 | 0 | 79.8 |
| `ff_1v71_hot` | 15 | 1 | 0 | 68.8 |
| `ff_1v89_cold` | 14 | 1 | 0 | 47.3 |
| `ff_1v89_hot` | 12 | 3 | 0 | 39.4 |

## Runs not met

Every run that missed a row (with the row, its figure and limit) or failed (with its error line).

| Corner | Bench | Status | Detail | CPU (s) |
|---|---|---|---|---|
| `slow_cold` | `cp` | missed | mismatch_worst_pct 5.861 (max 5) | 1 |
| `slow_cold` | `duty` | failed | exit 1: duty: decide_16_0: duty 43.7719 % after the restart, 43.8033 % in its clock run | 31 |
| `fast_hot` | `duty` | missed | code_chop_low 0 (min 4 max 27), code_chop_high 0 (min 4 max 27), code 0 (min 4 max 27) | 161 |
| `slow_rc_low` | `cp` | missed | mismatch_worst_pct 5.04 (max 5) | 1 |
| `slow_rc_low` | `duty` | missed | code_chop_low 1 (min 4 max 27), code_chop_high 1 (min 4 max 27), code 1 (min 4 max 27) | 140 |
| `fast_rc_high` | `cp` | missed | mismatch_worst_pct 5.18 (max 5) | 1 |
| `fast_rc_high` | `duty` | missed | code_chop_low 31 (min 4 max 27), code_chop_high 31 (min 4 max 27), code 31 (min 4 max 27) | 245 |
| `tt_1v71_cold` | `cp` | missed | mismatch_worst_pct 5.833 (max 5) | 1 |
| `tt_1v71_cold` | `duty` | missed | code_chop_low 31 (min 4 max 27), code_chop_high 31 (min 4 max 27), code 31 (min 4 max 27) | 106 |
| `tt_1v71_cold` | `vco_tank` | failed | timed out after 3600 s | 0 |
| `tt_1v89_cold` | `cycles` | failed | exit 1: tomvara.spice.SimulationError: cycles_seed: Error: 2.72329e+183, 2 out of range for ^ (see /work/wt/vertex/build/run/cycles/tt_1v89_cold/cycles_seed.log) | 331 |
| `tt_1v89_cold` | `duty` | missed | code_chop_low 28 (min 4 max 27), code_chop_high 28 (min 4 max 27), code 28 (min 4 max 27) | 156 |
| `tt_1v89_hot` | `cp` | missed | mismatch_worst_pct 6.023 (max 5) | 1 |
| `tt_1v89_hot` | `cycles` | failed | exit 1: tomvara.spice.SimulationError: cycles_seed: Error: 2.72329e+183, 2 out of range for ^ (see /work/wt/vertex/build/run/cycles/tt_1v89_hot/cycles_seed.log) | 323 |
| `ss_1v71_cold` | `cp` | missed | mismatch_worst_pct 5.861 (max 5) | 1 |
| `ss_1v71_cold` | `duty` | failed | exit 1: duty: decide_16_0: duty 43.7719 % after the restart, 43.8033 % in its clock run | 33 |
| `ss_1v71_hot` | `cp` | missed | mismatch_worst_pct 5.04 (max 5) | 1 |
| `ss_1v89_cold` | `duty` | failed | exit 1: duty: decide_16_0: duty 46.5896 % after the restart, 46.6161 % in its clock run | 26 |
| `ss_1v89_hot` | `cp` | missed | mismatch_worst_pct 6.23 (max 5) | 1 |
| `ff_1v71_cold` | `cp` | missed | mismatch_worst_pct 6.071 (max 5) | 1 |
| `ff_1v71_cold` | `duty` | missed | code_chop_low 29 (min 4 max 27), code_chop_high 29 (min 4 max 27), code 29 (min 4 max 27) | 275 |
| `ff_1v71_hot` | `duty` | missed | code_chop_low 0 (min 4 max 27), code_chop_high 0 (min 4 max 27), code 0 (min 4 max 27) | 154 |
| `ff_1v89_cold` | `cp` | missed | mismatch_worst_pct 5.18 (max 5) | 1 |
| `ff_1v89_hot` | `cp` | missed | mismatch_worst_pct 5.995 (max 5) | 1 |
| `ff_1v89_hot` | `duty` | missed | code_chop_low 0 (min 4 max 27), code_chop_high 0 (min 4 max 27), code 0 (min 4 max 27) | 147 |
| `ff_1v89_hot` | `vco` | missed | tuning_high 4.098 (min 4.1) | 678 |

## Worst case of each judged row

The figure with the least margin to its limit over the corners that printed it.

| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |
|---|---|---|---|---|---|---|---|
| `cml_div2` |  | `out_ghz` | min 1.99 max 2.01 | 2 | `ss_1v71_hot` | 16 | pass |
| `cp` |  | `mismatch_worst_pct` | max 5 | 6.23 | `ss_1v89_hot` | 16 | fail |
| `cycles` | cycles_correction | `sign_errors` | max 0 | 0 | `fast_hot` | 14 | pass |
| `cycles` | cycles_count | `count_error` | max 0 | 0 | `fast_hot` | 14 | pass |
| `duty` |  | `code_chop_high` | min 4 max 27 | 0 | `fast_hot` | 13 | fail |
| `duty` |  | `code_chop_low` | min 4 max 27 | 0 | `fast_hot` | 13 | fail |
| `duty` |  | `code` | min 4 max 27 | 0 | `fast_hot` | 13 | fail |
| `duty` | duty_trimmed | `trimmed_pct` | min 48 max 52 | 50.85 | `fast_hot` | 13 | pass |
| `gm` | gm_margin | `ratio_min` | min 3 | 3.183 | `ss_1v71_hot` | 16 | pass |
| `loop` | lock_corners | `hold_error_ps` | max 25 | 4.516 | `ff_1v71_cold` | 4 | pass |
| `loop` | model_agreement | `model_error_pct` | max 20 | 17.27 | `fast_rc_high` | 4 | pass |
| `tspc_div8` |  | `ratio` | min 7.99 max 8.01 | 8 | `fast_hot` | 16 | pass |
| `tspc_half` |  | `ratio` | min 1.99 max 2.01 | 2 | `ff_1v71_cold` | 16 | pass |
| `varactor` |  | `bank_step_min_ff` | min 0 | 9.571 | `slow_rc_low` | 16 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | min 0 | 97.07 | `ff_1v71_cold` | 16 | pass |
| `vco` | tuning_high | `fmax_ghz` | min 4.1 | 4.098 | `ff_1v89_hot` | 16 | fail |
| `vco` | tuning_low | `fmin_ghz` | max 3.9 | 3.86 | `ff_1v71_cold` | 16 | pass |
| `vi_mon` |  | `trip_high_mv` | max vdd-400 | 1237 | `ss_1v71_hot` | 16 | pass |
| `vi_mon` |  | `trip_low_mv` | min 400 | 472 | `slow_cold` | 16 | pass |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each corner (a blank is a run that gave no figure).

| Corner | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `duty.trimmed_pct` | `duty.code` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 3.797 | 4.396 | 110.4 | 4.81 |  |  |  | 0 | 0 | -2.637 |
| `fast_hot` | 3.723 | 4.163 | 125.9 | 4.005 | 50.85 | 0 | 1.628 | 0 | 0 | -1.579 |
| `slow_rc_low` | 3.74 | 4.168 | 116.9 | 4.146 | 50.2 | 1 |  | 0 | 0 | -1.694 |
| `fast_rc_high` | 3.726 | 4.341 | 128.8 | 5.138 | 50.3 | 31 | 1.109 | 0 | 0 | -3.334 |
| `tt_1v71_cold` | 3.844 | 4.344 | 104.8 | 5.303 | 50.02 | 31 |  | 0 | 0 | -3.225 |
| `tt_1v71_hot` | 3.685 | 4.218 | 130 | 3.561 | 50.33 | 5 |  | 0 | 0 | -2.446 |
| `tt_1v89_cold` | 3.787 | 4.272 | 108.4 | 5.812 | 50.27 | 28 |  |  |  |  |
| `tt_1v89_hot` | 3.658 | 4.155 | 113.6 | 3.927 | 50.01 | 5 |  |  |  |  |
| `ss_1v71_cold` | 3.797 | 4.396 | 110.4 | 4.81 |  |  |  | 0 | 0 | -2.637 |
| `ss_1v71_hot` | 3.617 | 4.257 | 134.7 | 3.183 | 50.35 | 8 |  | 0 | 0 | -2.844 |
| `ss_1v89_cold` | 3.75 | 4.328 | 116 | 5.291 |  |  |  | 0 | 0 | -2.759 |
| `ss_1v89_hot` | 3.603 | 4.197 | 117.6 | 3.517 | 50.25 | 9 |  | 0 | 0 | -2.619 |
| `ff_1v71_cold` | 3.86 | 4.273 | 97.07 | 5.944 | 50.18 | 29 | 4.516 | 0 | 0 | -2.283 |
| `ff_1v71_hot` | 3.723 | 4.163 | 125.9 | 4.005 | 50.85 | 0 | 1.628 | 0 | 0 | -1.579 |
| `ff_1v89_cold` | 3.796 | 4.199 | 97.69 | 6.501 | 50.33 | 27 |  | 0 | 0 | -0.9105 |
| `ff_1v89_hot` | 3.685 | 4.098 | 109.6 | 4.412 | 50.45 | 0 |  | 0 | 0 | -0.8412 |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 15.87 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 111.1 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.637 |  | recorded |
| `duty` | | | | | fail: exit 1: duty: decide_16_0: duty 43.7719 % after the restart, 43.8033 % in its clock run |
| `duty` | duty_trimmed | `trimmed_pct` |  | min 48 max 52 | fail (no figure) |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` |  | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` |  | reported | fail (no figure) |
| `duty` |  | `code_chop_low` |  | min 4 max 27 | fail (no figure) |
| `duty` |  | `code_chop_high` |  | min 4 max 27 | fail (no figure) |
| `duty` |  | `code` |  | min 4 max 27 | fail (no figure) |
| `gm` | gm_margin | `ratio_min` | 4.81 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.797 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.396 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 110.4 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.749 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 2.368 |  | recorded |
| `vco` |  | `tail_ma` | 3.059 |  | recorded |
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
| `clk_drv` |  | `duty_code0_pct` | 48.84 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 53.17 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 57.2 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.258 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.32 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.176 |  | recorded |
| `clk_drv` |  | `rise_ps` | 40.08 |  | recorded |
| `clk_drv` |  | `fall_ps` | 30.42 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.323 |  | recorded |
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
| `cycles` | power | `power_mw` | 24.19 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 94.93 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.579 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.85 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.85 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 55.24 | reported | stretch |
| `duty` |  | `code_chop_low` | 0 | min 4 max 27 | fail |
| `duty` |  | `code_chop_high` | 0 | min 4 max 27 | fail |
| `duty` |  | `code` | 0 | min 4 max 27 | fail |
| `duty` |  | `input_step0_mv` | 87.95 |  | recorded |
| `duty` |  | `input_step1_mv` | 50.91 |  | recorded |
| `duty` |  | `input_step2_mv` | 33.35 |  | recorded |
| `duty` |  | `input_step3_mv` | 23.06 |  | recorded |
| `duty` |  | `input_step4_mv` | 17.55 |  | recorded |
| `duty` |  | `input_step5_mv` | -87.94 |  | recorded |
| `duty` |  | `input_step6_mv` | -50.91 |  | recorded |
| `duty` |  | `input_step7_mv` | -33.35 |  | recorded |
| `duty` |  | `input_step8_mv` | -23.06 |  | recorded |
| `duty` |  | `input_step9_mv` | -17.55 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 12 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.005 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.628 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.628 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.38 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.8542 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 4 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 396.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.32 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.723 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.163 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 125.9 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.74 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 2.881 |  | recorded |
| `vco` |  | `tail_ma` | 3.456 |  | recorded |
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
| `clk_drv` |  | `duty_code0_pct` | 50.74 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 55.17 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 59 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.202 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.319 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.134 |  | recorded |
| `clk_drv` |  | `rise_ps` | 29.44 |  | recorded |
| `clk_drv` |  | `fall_ps` | 31.02 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.399 |  | recorded |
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
| `cycles` | power | `power_mw` | 24.24 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 102.8 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.694 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.2 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.2 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.13 | reported | stretch |
| `duty` |  | `code_chop_low` | 1 | min 4 max 27 | fail |
| `duty` |  | `code_chop_high` | 1 | min 4 max 27 | fail |
| `duty` |  | `code` | 1 | min 4 max 27 | fail |
| `duty` |  | `input_step0_mv` | 65.86 |  | recorded |
| `duty` |  | `input_step1_mv` | 30.45 |  | recorded |
| `duty` |  | `input_step2_mv` | 13.58 |  | recorded |
| `duty` |  | `input_step3_mv` | 3.518 |  | recorded |
| `duty` |  | `input_step4_mv` | -1.888 |  | recorded |
| `duty` |  | `input_step5_mv` | -65.85 |  | recorded |
| `duty` |  | `input_step6_mv` | -30.44 |  | recorded |
| `duty` |  | `input_step7_mv` | -13.57 |  | recorded |
| `duty` |  | `input_step8_mv` | -3.514 |  | recorded |
| `duty` |  | `input_step9_mv` | 1.884 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 6 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.146 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.74 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.168 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 116.9 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.739 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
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
| `clk_drv` |  | `duty_code0_pct` | 48.09 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.21 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 56.08 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.14 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.2964 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.128 |  | recorded |
| `clk_drv` |  | `rise_ps` | 33.35 |  | recorded |
| `clk_drv` |  | `fall_ps` | 31.76 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.187 |  | recorded |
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
| `cycles` | power | `power_mw` | 18.71 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 98.43 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -3.334 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.3 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.3 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 47.04 | reported | stretch |
| `duty` |  | `code_chop_low` | 31 | min 4 max 27 | fail |
| `duty` |  | `code_chop_high` | 31 | min 4 max 27 | fail |
| `duty` |  | `code` | 31 | min 4 max 27 | fail |
| `duty` |  | `input_step0_mv` | -64.69 |  | recorded |
| `duty` |  | `input_step1_mv` | -31.53 |  | recorded |
| `duty` |  | `input_step2_mv` | -14.58 |  | recorded |
| `duty` |  | `input_step3_mv` | -6.344 |  | recorded |
| `duty` |  | `input_step4_mv` | -2.478 |  | recorded |
| `duty` |  | `input_step5_mv` | 64.7 |  | recorded |
| `duty` |  | `input_step6_mv` | 31.52 |  | recorded |
| `duty` |  | `input_step7_mv` | 14.57 |  | recorded |
| `duty` |  | `input_step8_mv` | 6.341 |  | recorded |
| `duty` |  | `input_step9_mv` | 2.476 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 6 |  | recorded |
| `duty` |  | `runs` | 18 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 5.138 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.109 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.109 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 17.27 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.78 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 9 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 439.9 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 48.34 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.726 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.341 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 128.8 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.929 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 2.073 |  | recorded |
| `vco` |  | `tail_ma` | 3.183 |  | recorded |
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
| `clk_drv` |  | `duty_code0_pct` | 48.3 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.29 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 55.74 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.272 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.273 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.156 |  | recorded |
| `clk_drv` |  | `rise_ps` | 26.02 |  | recorded |
| `clk_drv` |  | `fall_ps` | 22.51 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.248 |  | recorded |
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

## tt_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 17.46 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 100.5 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -3.225 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.02 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.02 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 46.34 | reported | stretch |
| `duty` |  | `code_chop_low` | 31 | min 4 max 27 | fail |
| `duty` |  | `code_chop_high` | 31 | min 4 max 27 | fail |
| `duty` |  | `code` | 31 | min 4 max 27 | fail |
| `duty` |  | `input_step0_mv` | -71.28 |  | recorded |
| `duty` |  | `input_step1_mv` | -37.4 |  | recorded |
| `duty` |  | `input_step2_mv` | -20.14 |  | recorded |
| `duty` |  | `input_step3_mv` | -11.89 |  | recorded |
| `duty` |  | `input_step4_mv` | -8.081 |  | recorded |
| `duty` |  | `input_step5_mv` | 71.47 |  | recorded |
| `duty` |  | `input_step6_mv` | 37.43 |  | recorded |
| `duty` |  | `input_step7_mv` | 20.16 |  | recorded |
| `duty` |  | `input_step8_mv` | 11.9 |  | recorded |
| `duty` |  | `input_step9_mv` | 8.078 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 18 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 5.303 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.844 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.344 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 104.8 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.748 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 1.715 |  | recorded |
| `vco` |  | `tail_ma` | 3.333 |  | recorded |
| `vco` |  | `amplitude_v` | 1.15 |  | recorded |
| `bias` |  | `ib_tail_ua` | 101.4 |  | recorded |
| `bias` |  | `ib_div1_ua` | 75.52 |  | recorded |
| `bias` |  | `ib_div2_ua` | 56.98 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 38.35 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 38.35 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 41.86 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.804 |  | recorded |
| `bias` |  | `ib_det_ua` | 15.37 |  | recorded |
| `bias` |  | `ib_mon_ua` | 7.71 |  | recorded |
| `bias` |  | `disabled_na` | 0.03531 |  | recorded |
| `bias` |  | `startup_ns` | 568.1 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 52.2 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.21 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.58 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 56.44 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.35 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.35 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.2 |  | recorded |
| `clk_drv` |  | `rise_ps` | 31.6 |  | recorded |
| `clk_drv` |  | `fall_ps` | 25.03 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.217 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 5.833 | max 5 | fail |
| `cp` |  | `up_low_ua` | 329.4 |  | recorded |
| `cp` |  | `dn_low_ua` | 331.1 |  | recorded |
| `cp` |  | `mismatch_low_pct` | -0.5038 |  | recorded |
| `cp` |  | `up_mid_ua` | 328.2 |  | recorded |
| `cp` |  | `dn_mid_ua` | 341.6 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -3.996 |  | recorded |
| `cp` |  | `up_high_ua` | 323.8 |  | recorded |
| `cp` |  | `dn_high_ua` | 343.3 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -5.833 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.0009655 |  | recorded |
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1921 |  | recorded |
| `lf` |  | `r_kohm` | 20.01 |  | recorded |
| `lf` |  | `cp_pf` | 0.4206 |  | recorded |
| `lf` |  | `rc_ns` | 8.415 |  | recorded |
| `lf` |  | `cint_pf` | 40.48 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3655 |  | recorded |
| `lf` |  | `preset_error_mv` | -6.311 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9126 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 41.98 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 328 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 6.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.362 |  | recorded |
| `tspc_half` |  | `delay_ps` | 159.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 12.32 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 86.68 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 775.1 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 45.66 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 410.2 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 34.12 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 309.3 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 442.6 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 631.9 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 13.65 |  | recorded |
| `vco_tank` | | | | | fail: timed out after 3600 s |
| `vco_tank` |  | `tail_ua` | 3193 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1235 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1223 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 488.1 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 11.74 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 15.97 |  | recorded |

## tt_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 21.09 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 98.23 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.446 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.33 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.33 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 53.15 | reported | stretch |
| `duty` |  | `code_chop_low` | 4 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 5 | min 4 max 27 | pass |
| `duty` |  | `code` | 5 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 49.05 |  | recorded |
| `duty` |  | `input_step1_mv` | 12.79 |  | recorded |
| `duty` |  | `input_step2_mv` | -4.456 |  | recorded |
| `duty` |  | `input_step3_mv` | 5.61 |  | recorded |
| `duty` |  | `input_step4_mv` | 0.4667 |  | recorded |
| `duty` |  | `input_step5_mv` | -49.04 |  | recorded |
| `duty` |  | `input_step6_mv` | -12.79 |  | recorded |
| `duty` |  | `input_step7_mv` | 4.454 |  | recorded |
| `duty` |  | `input_step8_mv` | -5.608 |  | recorded |
| `duty` |  | `input_step9_mv` | -0.4643 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 6 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.561 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.685 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.218 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 130 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.741 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 3.436 |  | recorded |
| `vco` |  | `tail_ma` | 3.077 |  | recorded |
| `vco` |  | `amplitude_v` | 1.003 |  | recorded |
| `bias` |  | `ib_tail_ua` | 93.18 |  | recorded |
| `bias` |  | `ib_div1_ua` | 122.6 |  | recorded |
| `bias` |  | `ib_div2_ua` | 98.97 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 67.71 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 67.71 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 41.96 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.992 |  | recorded |
| `bias` |  | `ib_det_ua` | 27.16 |  | recorded |
| `bias` |  | `ib_mon_ua` | 13.65 |  | recorded |
| `bias` |  | `disabled_na` | 3.417 |  | recorded |
| `bias` |  | `startup_ns` | 310.3 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.91 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.85 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 53.16 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 56.98 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.202 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.3104 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.146 |  | recorded |
| `clk_drv` |  | `rise_ps` | 32.99 |  | recorded |
| `clk_drv` |  | `fall_ps` | 31.95 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.43 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 4.629 | max 5 | pass |
| `cp` |  | `up_low_ua` | 341.7 |  | recorded |
| `cp` |  | `dn_low_ua` | 326.2 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 4.629 |  | recorded |
| `cp` |  | `up_mid_ua` | 339.8 |  | recorded |
| `cp` |  | `dn_mid_ua` | 342.4 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -0.7726 |  | recorded |
| `cp` |  | `up_high_ua` | 331.8 |  | recorded |
| `cp` |  | `dn_high_ua` | 346 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.19 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.05962 |  | recorded |
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1922 |  | recorded |
| `lf` |  | `r_kohm` | 19.99 |  | recorded |
| `lf` |  | `cp_pf` | 0.4458 |  | recorded |
| `lf` |  | `rc_ns` | 8.913 |  | recorded |
| `lf` |  | `cint_pf` | 41.01 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3611 |  | recorded |
| `lf` |  | `preset_error_mv` | -3.546 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.66 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 46 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 358.1 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 7.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.138 |  | recorded |
| `tspc_half` |  | `delay_ps` | 196.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 7.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 11.97 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 109 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 979.4 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 89.68 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 804.8 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 63.6 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 571.4 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 563.9 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 750.9 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 14.12 |  | recorded |
| `vco_tank` |  | `tail_ua` | 2985 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.114 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1021 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1222 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 489.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 15.47 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 17.07 |  | recorded |

## tt_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | | | | | fail: exit 1: tomvara.spice.SimulationError: cycles_seed: Error: 2.72329e+183, 2 out of range for ^ (see /work/wt/vertex/build/run/cycles/tt_1v89_cold/cycles_seed.log) |
| `cycles` | cycles_count | `count_error` |  | max 0 | fail (no figure) |
| `cycles` | cycles_correction | `sign_errors` |  | max 0 | fail (no figure) |
| `cycles` | power | `power_mw` |  | max 40 | sign-off corners only |
| `duty` | duty_trimmed | `trimmed_pct` | 50.27 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.27 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 47.36 | reported | stretch |
| `duty` |  | `code_chop_low` | 28 | min 4 max 27 | fail |
| `duty` |  | `code_chop_high` | 28 | min 4 max 27 | fail |
| `duty` |  | `code` | 28 | min 4 max 27 | fail |
| `duty` |  | `input_step0_mv` | -58.22 |  | recorded |
| `duty` |  | `input_step1_mv` | -21.6 |  | recorded |
| `duty` |  | `input_step2_mv` | -2.949 |  | recorded |
| `duty` |  | `input_step3_mv` | 6.03 |  | recorded |
| `duty` |  | `input_step4_mv` | 1.286 |  | recorded |
| `duty` |  | `input_step5_mv` | 58.24 |  | recorded |
| `duty` |  | `input_step6_mv` | 21.61 |  | recorded |
| `duty` |  | `input_step7_mv` | 2.941 |  | recorded |
| `duty` |  | `input_step8_mv` | -6.02 |  | recorded |
| `duty` |  | `input_step9_mv` | -1.281 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 6 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 5.812 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.787 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.272 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 108.4 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.929 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 1.479 |  | recorded |
| `vco` |  | `tail_ma` | 3.756 |  | recorded |
| `vco` |  | `amplitude_v` | 1.218 |  | recorded |
| `bias` |  | `ib_tail_ua` | 112.3 |  | recorded |
| `bias` |  | `ib_div1_ua` | 78.18 |  | recorded |
| `bias` |  | `ib_div2_ua` | 58.91 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 39.59 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 39.59 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 46.35 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.209 |  | recorded |
| `bias` |  | `ib_det_ua` | 15.86 |  | recorded |
| `bias` |  | `ib_mon_ua` | 7.954 |  | recorded |
| `bias` |  | `disabled_na` | 0.048 |  | recorded |
| `bias` |  | `startup_ns` | 468 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.59 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.54 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.98 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 56.8 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.344 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.344 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.184 |  | recorded |
| `clk_drv` |  | `rise_ps` | 26.81 |  | recorded |
| `clk_drv` |  | `fall_ps` | 22.4 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.01 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 4.783 | max 5 | pass |
| `cp` |  | `up_low_ua` | 340.1 |  | recorded |
| `cp` |  | `dn_low_ua` | 333.8 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 1.885 |  | recorded |
| `cp` |  | `up_mid_ua` | 339 |  | recorded |
| `cp` |  | `dn_mid_ua` | 347.6 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -2.514 |  | recorded |
| `cp` |  | `up_high_ua` | 333.7 |  | recorded |
| `cp` |  | `dn_high_ua` | 350 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.783 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.001197 |  | recorded |
| `lf` |  | `vp_rest_mv` | 945.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.2348 |  | recorded |
| `lf` |  | `r_kohm` | 20 |  | recorded |
| `lf` |  | `cp_pf` | 0.4281 |  | recorded |
| `lf` |  | `rc_ns` | 8.561 |  | recorded |
| `lf` |  | `cint_pf` | 41.18 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3357 |  | recorded |
| `lf` |  | `preset_error_mv` | -1.202 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 1.111 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.21 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 280.4 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 8 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.133 |  | recorded |
| `tspc_half` |  | `delay_ps` | 134.2 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 8 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 12.29 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 103.8 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 930.3 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 61.39 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 549 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 36.38 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 328.9 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 477.7 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 667.3 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 13.82 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3612 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.234 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1214 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1351 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 540.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.21 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 18.17 |  | recorded |

## tt_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | | | | | fail: exit 1: tomvara.spice.SimulationError: cycles_seed: Error: 2.72329e+183, 2 out of range for ^ (see /work/wt/vertex/build/run/cycles/tt_1v89_hot/cycles_seed.log) |
| `cycles` | cycles_count | `count_error` |  | max 0 | fail (no figure) |
| `cycles` | cycles_correction | `sign_errors` |  | max 0 | fail (no figure) |
| `cycles` | power | `power_mw` |  | max 40 | sign-off corners only |
| `duty` | duty_trimmed | `trimmed_pct` | 50.01 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.01 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 52.9 | reported | stretch |
| `duty` |  | `code_chop_low` | 5 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 5 | min 4 max 27 | pass |
| `duty` |  | `code` | 5 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 49.34 |  | recorded |
| `duty` |  | `input_step1_mv` | 8.493 |  | recorded |
| `duty` |  | `input_step2_mv` | -11.21 |  | recorded |
| `duty` |  | `input_step3_mv` | 0.4721 |  | recorded |
| `duty` |  | `input_step4_mv` | -5.483 |  | recorded |
| `duty` |  | `input_step5_mv` | -49.33 |  | recorded |
| `duty` |  | `input_step6_mv` | -8.491 |  | recorded |
| `duty` |  | `input_step7_mv` | 11.21 |  | recorded |
| `duty` |  | `input_step8_mv` | -0.4695 |  | recorded |
| `duty` |  | `input_step9_mv` | 5.481 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 6 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.927 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.658 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.155 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 113.6 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.923 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 2.809 |  | recorded |
| `vco` |  | `tail_ma` | 3.458 |  | recorded |
| `vco` |  | `amplitude_v` | 1.072 |  | recorded |
| `bias` |  | `ib_tail_ua` | 103.1 |  | recorded |
| `bias` |  | `ib_div1_ua` | 133.5 |  | recorded |
| `bias` |  | `ib_div2_ua` | 102.5 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 69.58 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 69.58 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 46.44 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.381 |  | recorded |
| `bias` |  | `ib_det_ua` | 27.89 |  | recorded |
| `bias` |  | `ib_mon_ua` | 14.01 |  | recorded |
| `bias` |  | `disabled_na` | 3.458 |  | recorded |
| `bias` |  | `startup_ns` | 245.2 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.67 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.85 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 53.33 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 57.3 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.14 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.326 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.134 |  | recorded |
| `clk_drv` |  | `rise_ps` | 29.81 |  | recorded |
| `clk_drv` |  | `fall_ps` | 29.32 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.323 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 6.023 | max 5 | fail |
| `cp` |  | `up_low_ua` | 350.6 |  | recorded |
| `cp` |  | `dn_low_ua` | 330.1 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 6.023 |  | recorded |
| `cp` |  | `up_mid_ua` | 348.4 |  | recorded |
| `cp` |  | `dn_mid_ua` | 348.6 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -0.04097 |  | recorded |
| `cp` |  | `up_high_ua` | 339.9 |  | recorded |
| `cp` |  | `dn_high_ua` | 352.8 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -3.707 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.03676 |  | recorded |
| `lf` |  | `vp_rest_mv` | 945.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.2349 |  | recorded |
| `lf` |  | `r_kohm` | 19.99 |  | recorded |
| `lf` |  | `cp_pf` | 0.4526 |  | recorded |
| `lf` |  | `rc_ns` | 9.047 |  | recorded |
| `lf` |  | `cint_pf` | 41.46 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3454 |  | recorded |
| `lf` |  | `preset_error_mv` | -1.503 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.85 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 51.44 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 312 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.759 |  | recorded |
| `tspc_half` |  | `delay_ps` | 159.1 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 12 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 114.3 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 1027 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 99.73 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 895.5 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 75.32 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 676 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 583.9 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 771.5 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 14.21 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3362 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.055 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1099 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 521.7 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1368 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1349 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.3 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 18.62 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.63 |  | recorded |

## ss_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 15.87 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 111.1 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.637 |  | recorded |
| `duty` | | | | | fail: exit 1: duty: decide_16_0: duty 43.7719 % after the restart, 43.8033 % in its clock run |
| `duty` | duty_trimmed | `trimmed_pct` |  | min 48 max 52 | fail (no figure) |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` |  | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` |  | reported | fail (no figure) |
| `duty` |  | `code_chop_low` |  | min 4 max 27 | fail (no figure) |
| `duty` |  | `code_chop_high` |  | min 4 max 27 | fail (no figure) |
| `duty` |  | `code` |  | min 4 max 27 | fail (no figure) |
| `gm` | gm_margin | `ratio_min` | 4.81 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.797 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.396 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 110.4 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.749 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 2.368 |  | recorded |
| `vco` |  | `tail_ma` | 3.059 |  | recorded |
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
| `clk_drv` |  | `duty_code0_pct` | 48.84 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 53.17 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 57.2 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.258 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.32 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.176 |  | recorded |
| `clk_drv` |  | `rise_ps` | 40.08 |  | recorded |
| `clk_drv` |  | `fall_ps` | 30.42 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.323 |  | recorded |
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

## ss_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 18.85 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 103.9 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.844 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.35 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.35 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 52.38 | reported | stretch |
| `duty` |  | `code_chop_low` | 8 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 8 | min 4 max 27 | pass |
| `duty` |  | `code` | 8 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 34.11 |  | recorded |
| `duty` |  | `input_step1_mv` | -0.6609 |  | recorded |
| `duty` |  | `input_step2_mv` | 18.26 |  | recorded |
| `duty` |  | `input_step3_mv` | 8.856 |  | recorded |
| `duty` |  | `input_step4_mv` | 3.948 |  | recorded |
| `duty` |  | `input_step5_mv` | -34.1 |  | recorded |
| `duty` |  | `input_step6_mv` | 0.6579 |  | recorded |
| `duty` |  | `input_step7_mv` | -18.26 |  | recorded |
| `duty` |  | `input_step8_mv` | -8.852 |  | recorded |
| `duty` |  | `input_step9_mv` | -3.945 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.183 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.617 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.257 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 134.7 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.74 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 3.799 |  | recorded |
| `vco` |  | `tail_ma` | 2.815 |  | recorded |
| `vco` |  | `amplitude_v` | 0.9466 |  | recorded |
| `bias` |  | `ib_tail_ua` | 84.57 |  | recorded |
| `bias` |  | `ib_div1_ua` | 103.6 |  | recorded |
| `bias` |  | `ib_div2_ua` | 81.05 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 55.18 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 55.18 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 36.5 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.597 |  | recorded |
| `bias` |  | `ib_det_ua` | 22.11 |  | recorded |
| `bias` |  | `ib_mon_ua` | 11.1 |  | recorded |
| `bias` |  | `disabled_na` | 3.373 |  | recorded |
| `bias` |  | `startup_ns` | 405 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.01 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.19 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.29 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 56.16 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.146 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.3 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.13 |  | recorded |
| `clk_drv` |  | `rise_ps` | 38.97 |  | recorded |
| `clk_drv` |  | `fall_ps` | 36.98 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.506 |  | recorded |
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
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1923 |  | recorded |
| `lf` |  | `r_kohm` | 22.99 |  | recorded |
| `lf` |  | `cp_pf` | 0.4963 |  | recorded |
| `lf` |  | `rc_ns` | 11.41 |  | recorded |
| `lf` |  | `cint_pf` | 45.55 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3790 |  | recorded |
| `lf` |  | `preset_error_mv` | -10.01 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.66 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 45.82 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 420.2 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 6.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.909 |  | recorded |
| `tspc_half` |  | `delay_ps` | 242.1 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.26 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 107.8 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 968.4 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 87.64 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 786.7 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 61.6 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 553.8 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 563.2 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 784.9 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 16.56 |  | recorded |
| `vco_tank` |  | `tail_ua` | 2735 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.093 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 955.9 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1221 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 489.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 15.95 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 17.11 |  | recorded |

## ss_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 19.44 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 99.13 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.759 |  | recorded |
| `duty` | | | | | fail: exit 1: duty: decide_16_0: duty 46.5896 % after the restart, 46.6161 % in its clock run |
| `duty` | duty_trimmed | `trimmed_pct` |  | min 48 max 52 | fail (no figure) |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` |  | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` |  | reported | fail (no figure) |
| `duty` |  | `code_chop_low` |  | min 4 max 27 | fail (no figure) |
| `duty` |  | `code_chop_high` |  | min 4 max 27 | fail (no figure) |
| `duty` |  | `code` |  | min 4 max 27 | fail (no figure) |
| `gm` | gm_margin | `ratio_min` | 5.291 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.75 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.328 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 116 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.931 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 2.082 |  | recorded |
| `vco` |  | `tail_ma` | 3.446 |  | recorded |
| `vco` |  | `amplitude_v` | 1.167 |  | recorded |
| `bias` |  | `ib_tail_ua` | 102.3 |  | recorded |
| `bias` |  | `ib_div1_ua` | 51.52 |  | recorded |
| `bias` |  | `ib_div2_ua` | 62.11 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 33.11 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 33.11 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 40.31 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.783 |  | recorded |
| `bias` |  | `ib_det_ua` | 13.18 |  | recorded |
| `bias` |  | `ib_mon_ua` | 6.61 |  | recorded |
| `bias` |  | `disabled_na` | 0.04776 |  | recorded |
| `bias` |  | `startup_ns` | 642.4 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.96 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.9 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 53.45 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 57.48 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.306 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.32 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.186 |  | recorded |
| `clk_drv` |  | `rise_ps` | 33.04 |  | recorded |
| `clk_drv` |  | `fall_ps` | 26.79 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.18 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 4.464 | max 5 | pass |
| `cp` |  | `up_low_ua` | 338.8 |  | recorded |
| `cp` |  | `dn_low_ua` | 332.7 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 1.793 |  | recorded |
| `cp` |  | `up_mid_ua` | 337.7 |  | recorded |
| `cp` |  | `dn_mid_ua` | 345.9 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -2.387 |  | recorded |
| `cp` |  | `up_high_ua` | 332.5 |  | recorded |
| `cp` |  | `dn_high_ua` | 347.7 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -4.464 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.001175 |  | recorded |
| `lf` |  | `vp_rest_mv` | 945.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.2348 |  | recorded |
| `lf` |  | `r_kohm` | 23 |  | recorded |
| `lf` |  | `cp_pf` | 0.4783 |  | recorded |
| `lf` |  | `rc_ns` | 11 |  | recorded |
| `lf` |  | `cint_pf` | 45.59 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3683 |  | recorded |
| `lf` |  | `preset_error_mv` | -4.972 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 1.111 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.44 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 325.9 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 7 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.886 |  | recorded |
| `tspc_half` |  | `delay_ps` | 168.6 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 6.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.62 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 101.4 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 908.3 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 58.26 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 521.4 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 35.64 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 322.6 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 474.9 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 699.8 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 16.24 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3316 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.241 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1150 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 521.7 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1351 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 540.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.36 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 18.49 |  | recorded |

## ss_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 23.04 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 98.64 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.619 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.25 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.25 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 52.11 | reported | stretch |
| `duty` |  | `code_chop_low` | 9 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 9 | min 4 max 27 | pass |
| `duty` |  | `code` | 9 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 32.64 |  | recorded |
| `duty` |  | `input_step1_mv` | -8.095 |  | recorded |
| `duty` |  | `input_step2_mv` | 14.66 |  | recorded |
| `duty` |  | `input_step3_mv` | 3.442 |  | recorded |
| `duty` |  | `input_step4_mv` | -2.455 |  | recorded |
| `duty` |  | `input_step5_mv` | -32.64 |  | recorded |
| `duty` |  | `input_step6_mv` | 8.094 |  | recorded |
| `duty` |  | `input_step7_mv` | -14.66 |  | recorded |
| `duty` |  | `input_step8_mv` | -3.441 |  | recorded |
| `duty` |  | `input_step9_mv` | 2.454 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 6 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 3.517 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.603 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.197 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 117.6 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.924 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 3.098 |  | recorded |
| `vco` |  | `tail_ma` | 3.163 |  | recorded |
| `vco` |  | `amplitude_v` | 1.018 |  | recorded |
| `bias` |  | `ib_tail_ua` | 93.63 |  | recorded |
| `bias` |  | `ib_div1_ua` | 109.9 |  | recorded |
| `bias` |  | `ib_div2_ua` | 83.61 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 56.6 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 56.6 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 40.4 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 2.936 |  | recorded |
| `bias` |  | `ib_det_ua` | 22.67 |  | recorded |
| `bias` |  | `ib_mon_ua` | 11.37 |  | recorded |
| `bias` |  | `disabled_na` | 3.411 |  | recorded |
| `bias` |  | `startup_ns` | 327.2 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.75 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.2 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.68 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 56.8 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.09 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.3292 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.09 |  | recorded |
| `clk_drv` |  | `rise_ps` | 34.81 |  | recorded |
| `clk_drv` |  | `fall_ps` | 33.68 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.406 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 6.23 | max 5 | fail |
| `cp` |  | `up_low_ua` | 348.8 |  | recorded |
| `cp` |  | `dn_low_ua` | 327.7 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 6.23 |  | recorded |
| `cp` |  | `up_mid_ua` | 347 |  | recorded |
| `cp` |  | `dn_mid_ua` | 346.7 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | 0.07617 |  | recorded |
| `cp` |  | `up_high_ua` | 337.9 |  | recorded |
| `cp` |  | `dn_high_ua` | 350.2 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -3.561 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.0202 |  | recorded |
| `lf` |  | `vp_rest_mv` | 945.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.235 |  | recorded |
| `lf` |  | `r_kohm` | 22.98 |  | recorded |
| `lf` |  | `cp_pf` | 0.5031 |  | recorded |
| `lf` |  | `rc_ns` | 11.56 |  | recorded |
| `lf` |  | `cint_pf` | 45.9 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3734 |  | recorded |
| `lf` |  | `preset_error_mv` | -5.683 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.85 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 51.29 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 361.6 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 7.5 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.592 |  | recorded |
| `tspc_half` |  | `delay_ps` | 173 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 7.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 14.29 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 113.4 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 1019 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 98.04 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 880.3 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 73.13 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 656.7 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 575.8 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 798.3 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 16.66 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3078 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.041 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1034 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 521.6 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1368 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1349 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.4 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 19.24 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.77 |  | recorded |

## ff_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 19.78 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 95.02 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.283 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.18 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.18 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 47.23 | reported | stretch |
| `duty` |  | `code_chop_low` | 29 | min 4 max 27 | fail |
| `duty` |  | `code_chop_high` | 29 | min 4 max 27 | fail |
| `duty` |  | `code` | 29 | min 4 max 27 | fail |
| `duty` |  | `input_step0_mv` | -53.89 |  | recorded |
| `duty` |  | `input_step1_mv` | -22.54 |  | recorded |
| `duty` |  | `input_step2_mv` | -6.676 |  | recorded |
| `duty` |  | `input_step3_mv` | 0.918 |  | recorded |
| `duty` |  | `input_step4_mv` | -3.114 |  | recorded |
| `duty` |  | `input_step5_mv` | 53.98 |  | recorded |
| `duty` |  | `input_step6_mv` | 22.55 |  | recorded |
| `duty` |  | `input_step7_mv` | 6.669 |  | recorded |
| `duty` |  | `input_step8_mv` | -0.9099 |  | recorded |
| `duty` |  | `input_step9_mv` | 3.104 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 6 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 5.944 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 4.516 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 4.516 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 13.5 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 2.357 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 11 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 319.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 35.3 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.86 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.273 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 97.07 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.745 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 1.318 |  | recorded |
| `vco` |  | `tail_ma` | 3.734 |  | recorded |
| `vco` |  | `amplitude_v` | 1.212 |  | recorded |
| `bias` |  | `ib_tail_ua` | 115 |  | recorded |
| `bias` |  | `ib_div1_ua` | 94.2 |  | recorded |
| `bias` |  | `ib_div2_ua` | 71.15 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 47.95 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 47.95 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 49.23 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.308 |  | recorded |
| `bias` |  | `ib_det_ua` | 19.23 |  | recorded |
| `bias` |  | `ib_mon_ua` | 9.667 |  | recorded |
| `bias` |  | `disabled_na` | 0.03572 |  | recorded |
| `bias` |  | `startup_ns` | 405.8 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51.43 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.11 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.26 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 55.82 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.326 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.326 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.186 |  | recorded |
| `clk_drv` |  | `rise_ps` | 24.86 |  | recorded |
| `clk_drv` |  | `fall_ps` | 21.75 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.092 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 6.071 | max 5 | fail |
| `cp` |  | `up_low_ua` | 331.1 |  | recorded |
| `cp` |  | `dn_low_ua` | 332.2 |  | recorded |
| `cp` |  | `mismatch_low_pct` | -0.3408 |  | recorded |
| `cp` |  | `up_mid_ua` | 329.8 |  | recorded |
| `cp` |  | `dn_mid_ua` | 343.5 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -4.091 |  | recorded |
| `cp` |  | `up_high_ua` | 325.5 |  | recorded |
| `cp` |  | `dn_high_ua` | 345.9 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -6.071 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.0009952 |  | recorded |
| `lf` |  | `vp_rest_mv` | 855.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.1921 |  | recorded |
| `lf` |  | `r_kohm` | 17.01 |  | recorded |
| `lf` |  | `cp_pf` | 0.3734 |  | recorded |
| `lf` |  | `rc_ns` | 6.35 |  | recorded |
| `lf` |  | `cint_pf` | 36.21 |  | recorded |
| `lf` |  | `preset_settle_ns` | 3324 |  | recorded |
| `lf` |  | `preset_error_mv` | -1.606 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 0.9125 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 41.97 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 290.6 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 8 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 4.493 |  | recorded |
| `tspc_half` |  | `delay_ps` | 179.1 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 7.5 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 10.28 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 89.98 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 804.8 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 47.8 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 428.9 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 34.42 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 311.9 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 441.9 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 600.2 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.5 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3579 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.293 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1213 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.4 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1234 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1223 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 488.1 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 11.55 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 15.73 |  | recorded |

## ff_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.19 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 94.93 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.579 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.85 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.85 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 55.24 | reported | stretch |
| `duty` |  | `code_chop_low` | 0 | min 4 max 27 | fail |
| `duty` |  | `code_chop_high` | 0 | min 4 max 27 | fail |
| `duty` |  | `code` | 0 | min 4 max 27 | fail |
| `duty` |  | `input_step0_mv` | 87.95 |  | recorded |
| `duty` |  | `input_step1_mv` | 50.91 |  | recorded |
| `duty` |  | `input_step2_mv` | 33.35 |  | recorded |
| `duty` |  | `input_step3_mv` | 23.06 |  | recorded |
| `duty` |  | `input_step4_mv` | 17.55 |  | recorded |
| `duty` |  | `input_step5_mv` | -87.94 |  | recorded |
| `duty` |  | `input_step6_mv` | -50.91 |  | recorded |
| `duty` |  | `input_step7_mv` | -33.35 |  | recorded |
| `duty` |  | `input_step8_mv` | -23.06 |  | recorded |
| `duty` |  | `input_step9_mv` | -17.55 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 12 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.005 | min 3 | pass |
| `loop` | lock_typical | `hold_error_ps` | 1.628 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.628 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.38 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.8542 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 4 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 396.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.32 |  | recorded |
| `vco` | tuning_low | `fmin_ghz` | 3.723 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.163 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 125.9 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.74 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 2.881 |  | recorded |
| `vco` |  | `tail_ma` | 3.456 |  | recorded |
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
| `clk_drv` |  | `duty_code0_pct` | 50.74 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 55.17 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 59 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.202 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.319 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.134 |  | recorded |
| `clk_drv` |  | `rise_ps` | 29.44 |  | recorded |
| `clk_drv` |  | `fall_ps` | 31.02 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.399 |  | recorded |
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

## ff_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.09 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 92.69 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -0.9105 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.33 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.33 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 47.9 | reported | stretch |
| `duty` |  | `code_chop_low` | 26 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 27 | min 4 max 27 | pass |
| `duty` |  | `code` | 27 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -46.07 |  | recorded |
| `duty` |  | `input_step1_mv` | -12.46 |  | recorded |
| `duty` |  | `input_step2_mv` | 4.665 |  | recorded |
| `duty` |  | `input_step3_mv` | -3.931 |  | recorded |
| `duty` |  | `input_step4_mv` | 0.09322 |  | recorded |
| `duty` |  | `input_step5_mv` | 46.1 |  | recorded |
| `duty` |  | `input_step6_mv` | 12.45 |  | recorded |
| `duty` |  | `input_step7_mv` | -4.659 |  | recorded |
| `duty` |  | `input_step8_mv` | 3.926 |  | recorded |
| `duty` |  | `input_step9_mv` | -0.08854 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 4 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 6.501 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.796 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.199 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 97.69 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.925 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 1.176 |  | recorded |
| `vco` |  | `tail_ma` | 4.21 |  | recorded |
| `vco` |  | `amplitude_v` | 1.29 |  | recorded |
| `bias` |  | `ib_tail_ua` | 127.3 |  | recorded |
| `bias` |  | `ib_div1_ua` | 97.62 |  | recorded |
| `bias` |  | `ib_div2_ua` | 73.61 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 49.52 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 49.53 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 54.5 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.783 |  | recorded |
| `bias` |  | `ib_det_ua` | 19.86 |  | recorded |
| `bias` |  | `ib_mon_ua` | 9.977 |  | recorded |
| `bias` |  | `disabled_na` | 0.048 |  | recorded |
| `bias` |  | `startup_ns` | 325.9 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 51 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 48.34 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 52.34 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 55.82 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.272 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.2738 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.154 |  | recorded |
| `clk_drv` |  | `rise_ps` | 21.77 |  | recorded |
| `clk_drv` |  | `fall_ps` | 19.64 |  | recorded |
| `clk_drv` |  | `power_mw` | 3.858 |  | recorded |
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
| `lf` |  | `vp_rest_mv` | 945.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.2348 |  | recorded |
| `lf` |  | `r_kohm` | 17 |  | recorded |
| `lf` |  | `cp_pf` | 0.3813 |  | recorded |
| `lf` |  | `rc_ns` | 6.483 |  | recorded |
| `lf` |  | `cint_pf` | 37.23 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2752 |  | recorded |
| `lf` |  | `preset_error_mv` | 0.0081 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 1.11 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 47.51 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 250.4 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 9 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 5.049 |  | recorded |
| `tspc_half` |  | `delay_ps` | 110.7 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 9 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 10.24 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 106 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 950.9 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 64.69 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 578.2 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 37.23 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 336.3 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 480.3 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 638.8 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.67 |  | recorded |
| `vco_tank` |  | `tail_ua` | 4052 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.201 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1302 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1351 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 540.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.12 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 18.15 |  | recorded |

## ff_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 30.03 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 93.24 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -0.8412 |  | recorded |
| `duty` | duty_trimmed | `trimmed_pct` | 50.45 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.45 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.83 | reported | stretch |
| `duty` |  | `code_chop_low` | 0 | min 4 max 27 | fail |
| `duty` |  | `code_chop_high` | 0 | min 4 max 27 | fail |
| `duty` |  | `code` | 0 | min 4 max 27 | fail |
| `duty` |  | `input_step0_mv` | 88.91 |  | recorded |
| `duty` |  | `input_step1_mv` | 48.35 |  | recorded |
| `duty` |  | `input_step2_mv` | 29.02 |  | recorded |
| `duty` |  | `input_step3_mv` | 17.66 |  | recorded |
| `duty` |  | `input_step4_mv` | 11.55 |  | recorded |
| `duty` |  | `input_step5_mv` | -88.9 |  | recorded |
| `duty` |  | `input_step6_mv` | -48.35 |  | recorded |
| `duty` |  | `input_step7_mv` | -29.02 |  | recorded |
| `duty` |  | `input_step8_mv` | -17.66 |  | recorded |
| `duty` |  | `input_step9_mv` | -11.55 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `gm` | gm_margin | `ratio_min` | 4.412 | min 3 | pass |
| `vco` | tuning_low | `fmin_ghz` | 3.685 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.098 | min 4.1 | fail |
| `vco` | band_overlap | `overlap_min_mhz` | 109.6 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.922 | max 1.95 | stretch |
| `vco` | supply_pushing | `pushing_mhz_per_v` |  | max 10 | pending (no figure) |
| `vco` |  | `startup_ns` | 2.497 |  | recorded |
| `vco` |  | `tail_ma` | 3.887 |  | recorded |
| `vco` |  | `amplitude_v` | 1.136 |  | recorded |
| `bias` |  | `ib_tail_ua` | 116.9 |  | recorded |
| `bias` |  | `ib_div1_ua` | 167.6 |  | recorded |
| `bias` |  | `ib_div2_ua` | 132 |  | recorded |
| `bias` |  | `ib_c2c1_ua` | 90.07 |  | recorded |
| `bias` |  | `ib_c2c2_ua` | 90.07 |  | recorded |
| `bias` |  | `ib_cpp_ua` | 54.62 |  | recorded |
| `bias` |  | `ib_cpi_ua` | 3.98 |  | recorded |
| `bias` |  | `ib_det_ua` | 36.15 |  | recorded |
| `bias` |  | `ib_mon_ua` | 18.18 |  | recorded |
| `bias` |  | `disabled_na` | 3.519 |  | recorded |
| `bias` |  | `startup_ns` | 181.9 |  | recorded |
| `clk_drv` |  | `duty_in_pct` | 50.58 |  | recorded |
| `clk_drv` |  | `duty_code0_pct` | 50.59 |  | recorded |
| `clk_drv` |  | `duty_code16_pct` | 55.01 |  | recorded |
| `clk_drv` |  | `duty_code31_pct` | 58.9 |  | recorded |
| `clk_drv` |  | `step_mid_pct` | 0.146 |  | recorded |
| `clk_drv` |  | `step_max_pct` | 0.3218 |  | recorded |
| `clk_drv` |  | `step_min_pct` | 0.122 |  | recorded |
| `clk_drv` |  | `rise_ps` | 26.78 |  | recorded |
| `clk_drv` |  | `fall_ps` | 28.59 |  | recorded |
| `clk_drv` |  | `power_mw` | 4.323 |  | recorded |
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
| `cp` |  | `mismatch_worst_pct` | 5.995 | max 5 | fail |
| `cp` |  | `up_low_ua` | 352.4 |  | recorded |
| `cp` |  | `dn_low_ua` | 331.9 |  | recorded |
| `cp` |  | `mismatch_low_pct` | 5.995 |  | recorded |
| `cp` |  | `up_mid_ua` | 349.9 |  | recorded |
| `cp` |  | `dn_mid_ua` | 350.3 |  | recorded |
| `cp` |  | `mismatch_mid_pct` | -0.0913 |  | recorded |
| `cp` |  | `up_high_ua` | 341.7 |  | recorded |
| `cp` |  | `dn_high_ua` | 355.4 |  | recorded |
| `cp` |  | `mismatch_high_pct` | -3.916 |  | recorded |
| `cp` |  | `leakage_off_na` | 0.1366 |  | recorded |
| `lf` |  | `vp_rest_mv` | 945.2 |  | recorded |
| `lf` |  | `vp_rest_error_mv` | 0.2349 |  | recorded |
| `lf` |  | `r_kohm` | 16.99 |  | recorded |
| `lf` |  | `cp_pf` | 0.405 |  | recorded |
| `lf` |  | `rc_ns` | 6.881 |  | recorded |
| `lf` |  | `cint_pf` | 37.45 |  | recorded |
| `lf` |  | `preset_settle_ns` | 2907 |  | recorded |
| `lf` |  | `preset_error_mv` | -0.0753 |  | recorded |
| `lf` |  | `hold_leakage_pa` | 10.85 |  | recorded |
| `tspc_div8` |  | `ratio` | 8 | min 7.99 max 8.01 | pass |
| `tspc_div8` |  | `current_ua` | 51.92 |  | recorded |
| `tspc_div8` |  | `delay_ps` | 277.5 |  | recorded |
| `tspc_div8` |  | `fmax_ghz` | 10 |  | recorded |
| `tspc_half` |  | `ratio` | 2 | min 1.99 max 2.01 | pass |
| `tspc_half` |  | `current_ua` | 6.458 |  | recorded |
| `tspc_half` |  | `delay_ps` | 166.1 |  | recorded |
| `tspc_half` |  | `fmax_ghz` | 10 |  | recorded |
| `varactor` |  | `bank_step_min_ff` | 9.975 | min 0 | pass |
| `varactor` |  | `c_small_ff_low` | 115.2 |  | recorded |
| `varactor` |  | `c_large_ff_low` | 1035 |  | recorded |
| `varactor` |  | `c_small_ff_mid` | 101.4 |  | recorded |
| `varactor` |  | `c_large_ff_mid` | 910.3 |  | recorded |
| `varactor` |  | `c_small_ff_high` | 77.54 |  | recorded |
| `varactor` |  | `c_large_ff_high` | 695.6 |  | recorded |
| `varactor` |  | `bank_code0_ff` | 583.4 |  | recorded |
| `varactor` |  | `bank_code15_ff` | 740.2 |  | recorded |
| `varactor` |  | `bank_step_max_ff` | 11.98 |  | recorded |
| `vco_tank` |  | `tail_ua` | 3778 |  | recorded |
| `vco_tank` |  | `freq_ghz` | 4.049 |  | recorded |
| `vco_tank` |  | `amplitude_mv` | 1177 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 521.9 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1368 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1349 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.2 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 18.62 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.23 |  | recorded |

## Cell state

The cells at the start of the run, commit `ef059ec`.

| Cell | SHA-256 (first 12) |
|---|---|
| `bias.spice` | 061e99926339 |
| `clk_drv.spice` | e4003878d1a3 |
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
