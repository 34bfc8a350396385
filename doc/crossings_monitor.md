# Crossings and vertices of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and at each vertex of the specification's range (tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. These corners are outside the sign-off corners, so they run outside CI.

Row benches are judged against the specification's rows that apply at every corner. Rows held to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and the duty bench's trim codes are judged on the figures the architecture or the design review gives a number for, and a deck fails on any measurement it reports as failed. A run that crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.

The run started 2026-12-24 04:43 UTC on commit `f4aa2d1` and ran at most 4 ngspice processes at once. CPU time is user plus system time of each run and its ngspice children.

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
| `slow_cold` | 3 | 0 | 0 | 10.2 |
| `fast_hot` | 3 | 0 | 0 | 10.1 |
| `slow_rc_low` | 3 | 0 | 0 | 10.5 |
| `fast_rc_high` | 3 | 0 | 0 | 11.9 |
| `tt_1v71_cold` | 3 | 0 | 0 | 10.9 |
| `tt_1v71_hot` | 3 | 0 | 0 | 10.0 |
| `tt_1v89_cold` | 3 | 0 | 0 | 11.5 |
| `tt_1v89_hot` | 3 | 0 | 0 | 10.5 |
| `ss_1v71_cold` | 3 | 0 | 0 | 11.9 |
| `ss_1v71_hot` | 3 | 0 | 0 | 10.7 |
| `ss_1v89_cold` | 3 | 0 | 0 | 11.8 |
| `ss_1v89_hot` | 3 | 0 | 0 | 11.5 |
| `ff_1v71_cold` | 3 | 0 | 0 | 11.3 |
| `ff_1v71_hot` | 3 | 0 | 0 | 9.9 |
| `ff_1v89_cold` | 3 | 0 | 0 | 12.4 |
| `ff_1v89_hot` | 3 | 0 | 0 | 10.1 |

## Runs not met

Every run met its rows.

## Worst case of each judged row

The figure with the least margin to its limit over the corners that printed it.

| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |
|---|---|---|---|---|---|---|---|
| `cycles` | cycles_correction | `sign_errors` | max 0 | 0 | `fast_hot` | 16 | pass |
| `cycles` | cycles_count | `count_error` | max 0 | 0 | `fast_hot` | 16 | pass |
| `loop` | lock_corners | `hold_error_ps` | max 25 | 13.87 | `slow_rc_low` | 16 | pass |
| `loop` | model_agreement | `model_error_pct` | max 20 | 17.45 | `fast_rc_high` | 16 | pass |
| `vi_mon` |  | `trip_high_mv` | max vdd-400 | 1237 | `slow_rc_low` | 16 | pass |
| `vi_mon` |  | `trip_low_mv` | min 400 | 472.1 | `slow_cold` | 16 | pass |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each corner (a blank is a run that gave no figure).

| Corner | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `duty.trimmed_pct` | `duty.code` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` |  |  |  |  |  |  | 5.307 | 0 | 0 | -2.786 |
| `fast_hot` |  |  |  |  |  |  | 1.666 | 0 | 0 | -1.615 |
| `slow_rc_low` |  |  |  |  |  |  | 13.87 | 0 | 0 | -1.84 |
| `fast_rc_high` |  |  |  |  |  |  | 1.035 | 0 | 0 | -3.604 |
| `tt_1v71_cold` |  |  |  |  |  |  | 2.991 | 0 | 0 | -2.979 |
| `tt_1v71_hot` |  |  |  |  |  |  | 4.714 | 0 | 0 | -2.464 |
| `tt_1v89_cold` |  |  |  |  |  |  | 3.467 | 0 | 0 | -2.172 |
| `tt_1v89_hot` |  |  |  |  |  |  | 2.328 | 0 | 0 | -1.986 |
| `ss_1v71_cold` |  |  |  |  |  |  | 5.307 | 0 | 0 | -2.786 |
| `ss_1v71_hot` |  |  |  |  |  |  | 8.776 | 0 | 0 | -2.892 |
| `ss_1v89_cold` |  |  |  |  |  |  | 0.9458 | 0 | 0 | -2.917 |
| `ss_1v89_hot` |  |  |  |  |  |  | 3.9 | 0 | 0 | -2.648 |
| `ff_1v71_cold` |  |  |  |  |  |  | 4.216 | 0 | 0 | -2.194 |
| `ff_1v71_hot` |  |  |  |  |  |  | 1.666 | 0 | 0 | -1.615 |
| `ff_1v89_cold` |  |  |  |  |  |  | 5.673 | 0 | 0 | -1.056 |
| `ff_1v89_hot` |  |  |  |  |  |  | 3.962 | 0 | 0 | -0.8716 |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 16.04 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 111.2 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.786 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 5.307 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 5.307 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.9973 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 11 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 390.3 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 42.55 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1235 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1223 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 490.3 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 11.7 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 18.24 |  | recorded |

## fast_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.32 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 94.78 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.615 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 1.666 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.666 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.43 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.8741 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 4 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 396.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.32 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.4 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1222 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 489.1 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 15.41 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 16.66 |  | recorded |

## slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.4 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 102.8 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.84 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 13.87 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 13.87 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 10.97 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.9078 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 5 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 380.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 41.73 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.4 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1222 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 488.9 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 15.33 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 16.54 |  | recorded |

## fast_rc_high

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 18.86 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 98.47 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -3.604 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 1.035 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.035 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 17.45 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.768 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 9 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 439.9 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 48.34 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1350 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.5 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.81 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.41 |  | recorded |

## tt_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 17.6 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 100.1 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.979 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 2.991 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 2.991 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 12.46 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.41 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 12 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 357.7 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 39.25 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.3 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1234 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1223 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 490 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 11.73 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 17.67 |  | recorded |

## tt_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 21.25 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 98.23 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.464 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 4.714 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 4.714 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 12.81 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.263 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 5 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 434.5 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 47.4 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.4 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1221 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 489.3 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 15.82 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 16.91 |  | recorded |

## tt_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 21.47 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 94.89 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.172 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 3.467 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 3.467 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.72 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.967 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 9 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 363.1 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 40.05 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1351 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.5 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.24 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.4 |  | recorded |

## tt_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 26.07 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 95.15 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.986 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 2.328 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 2.328 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.51 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.125 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 3 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 390.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 42.74 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1368 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1349 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.1 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 18.8 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.14 |  | recorded |

## ss_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 16.04 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 111.2 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.786 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 5.307 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 5.307 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.9973 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 11 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 390.3 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 42.55 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1235 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1223 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 490.3 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 11.7 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 18.24 |  | recorded |

## ss_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 19.02 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 103.9 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.892 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 8.776 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 8.776 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 10.04 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.9574 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 5 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 467.6 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 51.01 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1221 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 489.5 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 15.91 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 17.35 |  | recorded |

## ss_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 19.61 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 98.98 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.917 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 0.9458 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 0.9458 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 12.05 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.374 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 9 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 398.8 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.89 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1351 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.5 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.24 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.44 |  | recorded |

## ss_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 23.23 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 98.72 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.648 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 3.9 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 3.9 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 13.3 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.015 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 4 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 418.6 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 45.75 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1368 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1349 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.1 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 19.14 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.18 |  | recorded |

## ff_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 19.91 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 94.98 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.194 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 4.216 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 4.216 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 13.75 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 2.243 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 11 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 319.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 35.29 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.5 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1234 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1223 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 489.7 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 11.63 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 17.27 |  | recorded |

## ff_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.32 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 94.78 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.615 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 1.666 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.666 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.43 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.8741 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 4 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 396.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.32 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 472.4 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1237 | max 1310 | pass |
| `vi_mon` |  | `release_high_mv` | 1222 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 489.1 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 15.41 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 16.66 |  | recorded |

## ff_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 24.23 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 92.74 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.056 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 5.673 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 5.673 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 17.12 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.821 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 7 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 322.8 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 35.64 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522.1 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1367 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1351 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541.4 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 16.03 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.3 |  | recorded |

## ff_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 30.13 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 93.36 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -0.8716 |  | recorded |
| `loop` | lock_typical | `hold_error_ps` | 3.962 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 3.962 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 15.36 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.9491 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 1 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 358.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 39.37 |  | recorded |
| `vi_mon` |  | `trip_low_mv` | 522 | min 400 | pass |
| `vi_mon` |  | `trip_high_mv` | 1368 | max 1490 | pass |
| `vi_mon` |  | `release_high_mv` | 1349 |  | recorded |
| `vi_mon` |  | `release_low_mv` | 541 |  | recorded |
| `vi_mon` |  | `hysteresis_high_mv` | 18.59 |  | recorded |
| `vi_mon` |  | `hysteresis_low_mv` | 19.04 |  | recorded |

## Cell state

The cells at the start of the run, commit `f4aa2d1`.

| Cell | SHA-256 (first 12) |
|---|---|
| `bias.spice` | 061e99926339 |
| `clk_drv.spice` | bde0894ca0ae |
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
| `vi_mon.spice` | 9488c0e413a1 |
