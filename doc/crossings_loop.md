# Crossings and vertices of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and at each vertex of the specification's range (tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. These corners are outside the sign-off corners, so they run outside CI.

Row benches are judged against the specification's rows that apply at every corner. Rows held to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and the duty bench's trim codes are judged on the figures the architecture or the design review gives a number for, and a deck fails on any measurement it reports as failed. A run that crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.

The run started 2026-12-23 14:00 UTC on commit `ad925b6` and ran at most 4 ngspice processes at once. CPU time is user plus system time of each run and its ngspice children.

The record is rewritten after every run. When this copy was written these runs had not finished: `loop` at `ss_1v89_cold`, `loop` at `ss_1v89_hot`, `loop` at `tt_1v71_cold`, `loop` at `tt_1v71_hot`, `loop` at `tt_1v89_cold`, `loop` at `tt_1v89_hot`.

| Corner | Kind | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|---|
| `slow_cold` | crossing | ss | 1.71 | -40 | high | high |
| `slow_rc_low` | crossing | ss | 1.71 | 125 | low | low |
| `tt_1v71_cold` | vertex | tt | 1.71 | -40 | typ | typ |
| `tt_1v71_hot` | vertex | tt | 1.71 | 125 | typ | typ |
| `tt_1v89_cold` | vertex | tt | 1.89 | -40 | typ | typ |
| `tt_1v89_hot` | vertex | tt | 1.89 | 125 | typ | typ |
| `ss_1v71_cold` | vertex | ss | 1.71 | -40 | high | high |
| `ss_1v71_hot` | vertex | ss | 1.71 | 125 | high | high |
| `ss_1v89_cold` | vertex | ss | 1.89 | -40 | high | high |
| `ss_1v89_hot` | vertex | ss | 1.89 | 125 | high | high |
| `ff_1v89_cold` | vertex | ff | 1.89 | -40 | low | low |
| `ff_1v89_hot` | vertex | ff | 1.89 | 125 | low | low |

## Summary

| Corner | Met | Missed | Failed | CPU (min) |
|---|---|---|---|---|
| `slow_cold` | 1 | 0 | 0 | 22.0 |
| `slow_rc_low` | 1 | 0 | 0 | 21.5 |
| `ss_1v71_cold` | 1 | 0 | 0 | 25.3 |
| `ss_1v71_hot` | 1 | 0 | 0 | 25.0 |
| `ff_1v89_cold` | 1 | 0 | 0 | 21.9 |
| `ff_1v89_hot` | 1 | 0 | 0 | 20.5 |

## Runs not met

Every run met its rows.

## Worst case of each judged row

The figure with the least margin to its limit over the corners that printed it.

| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |
|---|---|---|---|---|---|---|---|
| `loop` | lock_corners | `hold_error_ps` | max 25 | 13.74 | `slow_rc_low` | 6 | pass |
| `loop` | model_agreement | `model_error_pct` | max 20 | 17.17 | `ff_1v89_cold` | 6 | pass |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each corner (a blank is a run that gave no figure).

| Corner | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `duty.trimmed_pct` | `duty.code` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` |  |  |  |  |  |  | 5.145 |  |  |  |
| `slow_rc_low` |  |  |  |  |  |  | 13.74 |  |  |  |
| `ss_1v71_cold` |  |  |  |  |  |  | 5.145 |  |  |  |
| `ss_1v71_hot` |  |  |  |  |  |  | 8.754 |  |  |  |
| `ff_1v89_cold` |  |  |  |  |  |  | 5.788 |  |  |  |
| `ff_1v89_hot` |  |  |  |  |  |  | 3.842 |  |  |  |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 5.145 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 5.145 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 13.89 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.038 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 11 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 390.3 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 42.55 |  | recorded |

## slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 13.74 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 13.74 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 10.87 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.7687 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 5 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 380.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 41.74 |  | recorded |

## ss_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 5.145 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 5.145 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 13.89 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.038 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 11 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 390.3 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 42.55 |  | recorded |

## ss_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 8.754 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 8.754 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 9.941 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.015 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 5 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 467.7 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 51.02 |  | recorded |

## ff_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 5.788 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 5.788 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 17.17 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.777 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 7 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 322.8 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 35.64 |  | recorded |

## ff_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 3.842 | max 25 | sign-off corners only |
| `loop` | lock_corners | `hold_error_ps` | 3.842 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 15.39 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 1.463 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 1 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 358.4 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 39.37 |  | recorded |

## Cell state

The cells at the start of the run, commit `ad925b6`.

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
