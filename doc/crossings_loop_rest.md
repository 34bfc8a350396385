# Crossings and vertices of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and at each vertex of the specification's range (tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. These corners are outside the sign-off corners, so they run outside CI.

Row benches are judged against the specification's rows that apply at every corner. Rows held to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and the duty bench's trim codes are judged on the figures the architecture or the design review gives a number for, and a deck fails on any measurement it reports as failed. A run that crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.

The run started 2026-12-24 00:15 UTC on commit `264c4d7` and ran at most 2 ngspice processes at once. CPU time is user plus system time of each run and its ngspice children.

| Corner | Kind | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|---|
| `tt_1v71_cold` | vertex | tt | 1.71 | -40 | typ | typ |
| `tt_1v71_hot` | vertex | tt | 1.71 | 125 | typ | typ |
| `tt_1v89_cold` | vertex | tt | 1.89 | -40 | typ | typ |
| `tt_1v89_hot` | vertex | tt | 1.89 | 125 | typ | typ |
| `ss_1v89_cold` | vertex | ss | 1.89 | -40 | high | high |
| `ss_1v89_hot` | vertex | ss | 1.89 | 125 | high | high |

## Summary

| Corner | Met | Missed | Failed | CPU (min) |
|---|---|---|---|---|
| `tt_1v71_cold` | 1 | 0 | 0 | 7.9 |
| `tt_1v71_hot` | 0 | 0 | 1 | 3.5 |
| `tt_1v89_cold` | 1 | 0 | 0 | 7.8 |
| `tt_1v89_hot` | 1 | 0 | 0 | 6.6 |
| `ss_1v89_cold` | 1 | 0 | 0 | 8.6 |
| `ss_1v89_hot` | 1 | 0 | 0 | 8.0 |

## Runs not met

Every run that missed a row (with the row, its figure and limit) or failed (with its error line).

| Corner | Bench | Status | Detail | CPU (s) |
|---|---|---|---|---|
| `tt_1v71_hot` | `loop` | failed | exit 1: loop: high_set: 2 edges of its flag, expected one | 207 |

## Worst case of each judged row

The figure with the least margin to its limit over the corners that printed it.

| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |
|---|---|---|---|---|---|---|---|
| `loop` | lock_corners | `hold_error_ps` | max 25 | 3.903 | `ss_1v89_hot` | 5 | pass |
| `loop` | model_agreement | `model_error_pct` | max 20 | 14.76 | `tt_1v89_cold` | 5 | pass |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each corner (a blank is a run that gave no figure).

| Corner | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `duty.trimmed_pct` | `duty.code` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt_1v71_cold` |  |  |  |  |  |  | 3.037 |  |  |  |
| `tt_1v71_hot` |  |  |  |  |  |  |  |  |  |  |
| `tt_1v89_cold` |  |  |  |  |  |  | 3.481 |  |  |  |
| `tt_1v89_hot` |  |  |  |  |  |  | 2.363 |  |  |  |
| `ss_1v89_cold` |  |  |  |  |  |  | 1.12 |  |  |  |
| `ss_1v89_hot` |  |  |  |  |  |  | 3.903 |  |  |  |

## tt_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 3.037 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 3.037 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 12.42 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.381 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 12 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 357.7 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 39.25 |  | recorded |

## tt_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | | | | | fail: exit 1: loop: high_set: 2 edges of its flag, expected one |
| `loop` | lock_typical | `hold_error_ps` |  | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` |  | max 25 | fail (no figure) |
| `loop` | model_agreement | `model_error_pct` |  | max 20 | fail (no figure) |

## tt_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 3.481 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 3.481 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.76 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.887 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 9 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 363.1 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 40.06 |  | recorded |

## tt_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 2.363 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 2.363 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 14.53 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.135 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 3 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 390.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 42.74 |  | recorded |

## ss_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 1.12 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 1.12 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 12.03 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.418 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 9 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 398.8 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 43.9 |  | recorded |

## ss_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 3.903 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 3.903 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 13.29 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.9998 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 4 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 418.6 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 45.75 |  | recorded |

## Cell state

The cells at the start of the run, commit `264c4d7`.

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
