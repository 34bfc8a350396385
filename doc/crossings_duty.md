# Crossings and vertices of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and at each vertex of the specification's range (tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. These corners are outside the sign-off corners, so they run outside CI.

Row benches are judged against the specification's rows that apply at every corner. Rows held to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and the duty bench's trim codes are judged on the figures the architecture or the design review gives a number for, and a deck fails on any measurement it reports as failed. A run that crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.

The run started 2026-12-24 00:26 UTC on commit `ed13a2e` and ran at most 2 ngspice processes at once. CPU time is user plus system time of each run and its ngspice children.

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
| `slow_cold` | 2 | 0 | 0 | 6.6 |
| `fast_hot` | 2 | 0 | 0 | 6.7 |
| `slow_rc_low` | 2 | 0 | 0 | 6.7 |
| `fast_rc_high` | 2 | 0 | 0 | 12.1 |
| `tt_1v71_cold` | 2 | 0 | 0 | 8.0 |
| `tt_1v71_hot` | 2 | 0 | 0 | 6.7 |
| `tt_1v89_cold` | 2 | 0 | 0 | 7.5 |
| `tt_1v89_hot` | 2 | 0 | 0 | 7.2 |
| `ss_1v71_cold` | 2 | 0 | 0 | 6.6 |
| `ss_1v71_hot` | 2 | 0 | 0 | 6.4 |
| `ss_1v89_cold` | 2 | 0 | 0 | 6.8 |
| `ss_1v89_hot` | 2 | 0 | 0 | 6.6 |
| `ff_1v71_cold` | 2 | 0 | 0 | 9.2 |
| `ff_1v71_hot` | 2 | 0 | 0 | 6.8 |
| `ff_1v89_cold` | 2 | 0 | 0 | 10.6 |
| `ff_1v89_hot` | 2 | 0 | 0 | 7.0 |

## Runs not met

Every run met its rows.

## Worst case of each judged row

The figure with the least margin to its limit over the corners that printed it.

| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |
|---|---|---|---|---|---|---|---|
| `duty` |  | `code_chop_high` | min 4 max 27 | 8 | `fast_hot` | 16 | pass |
| `duty` |  | `code_chop_low` | min 4 max 27 | 8 | `fast_hot` | 16 | pass |
| `duty` |  | `code` | min 4 max 27 | 8 | `fast_hot` | 16 | pass |
| `duty` | duty_trimmed | `trimmed_pct` | min 48 max 52 | 49.43 | `fast_hot` | 16 | pass |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each corner (a blank is a run that gave no figure).

| Corner | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `duty.trimmed_pct` | `duty.code` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` |  |  |  |  | 50.52 | 17 |  |  |  |  |
| `fast_hot` |  |  |  |  | 49.43 | 8 |  |  |  |  |
| `slow_rc_low` |  |  |  |  | 49.94 | 9 |  |  |  |  |
| `fast_rc_high` |  |  |  |  | 50.07 | 21 |  |  |  |  |
| `tt_1v71_cold` |  |  |  |  | 49.91 | 16 |  |  |  |  |
| `tt_1v71_hot` |  |  |  |  | 49.59 | 10 |  |  |  |  |
| `tt_1v89_cold` |  |  |  |  | 50 | 18 |  |  |  |  |
| `tt_1v89_hot` |  |  |  |  | 49.62 | 11 |  |  |  |  |
| `ss_1v71_cold` |  |  |  |  | 50.52 | 17 |  |  |  |  |
| `ss_1v71_hot` |  |  |  |  | 50.14 | 11 |  |  |  |  |
| `ss_1v89_cold` |  |  |  |  | 50.12 | 17 |  |  |  |  |
| `ss_1v89_hot` |  |  |  |  | 49.88 | 12 |  |  |  |  |
| `ff_1v71_cold` |  |  |  |  | 50.11 | 18 |  |  |  |  |
| `ff_1v71_hot` |  |  |  |  | 49.43 | 8 |  |  |  |  |
| `ff_1v89_cold` |  |  |  |  | 50.32 | 20 |  |  |  |  |
| `ff_1v89_hot` |  |  |  |  | 49.64 | 9 |  |  |  |  |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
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
| `duty` |  | `input_step4_mv` | -1.319 |  | recorded |
| `duty` |  | `input_step5_mv` | 13.8 |  | recorded |
| `duty` |  | `input_step6_mv` | -112 |  | recorded |
| `duty` |  | `input_step7_mv` | -42.42 |  | recorded |
| `duty` |  | `input_step8_mv` | -13.32 |  | recorded |
| `duty` |  | `input_step9_mv` | 1.32 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## fast_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 49.43 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.43 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.9 | reported | stretch |
| `duty` |  | `code_chop_low` | 8 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 8 | min 4 max 27 | pass |
| `duty` |  | `code` | 8 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 83.55 |  | recorded |
| `duty` |  | `input_step1_mv` | -7.152 |  | recorded |
| `duty` |  | `input_step2_mv` | 37.57 |  | recorded |
| `duty` |  | `input_step3_mv` | 15.59 |  | recorded |
| `duty` |  | `input_step4_mv` | 4.788 |  | recorded |
| `duty` |  | `input_step5_mv` | -83.54 |  | recorded |
| `duty` |  | `input_step6_mv` | 7.149 |  | recorded |
| `duty` |  | `input_step7_mv` | -37.56 |  | recorded |
| `duty` |  | `input_step8_mv` | -15.59 |  | recorded |
| `duty` |  | `input_step9_mv` | -4.786 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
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
| `duty` |  | `input_step4_mv` | -2.906 |  | recorded |
| `duty` |  | `input_step5_mv` | -98.59 |  | recorded |
| `duty` |  | `input_step6_mv` | 16 |  | recorded |
| `duty` |  | `input_step7_mv` | -37.73 |  | recorded |
| `duty` |  | `input_step8_mv` | -11.48 |  | recorded |
| `duty` |  | `input_step9_mv` | 2.902 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## fast_rc_high

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 50.07 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.07 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 47.68 | reported | stretch |
| `duty` |  | `code_chop_low` | 21 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 21 | min 4 max 27 | pass |
| `duty` |  | `code` | 21 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -52.11 |  | recorded |
| `duty` |  | `input_step1_mv` | 24.2 |  | recorded |
| `duty` |  | `input_step2_mv` | -16.95 |  | recorded |
| `duty` |  | `input_step3_mv` | 1.969 |  | recorded |
| `duty` |  | `input_step4_mv` | -7.813 |  | recorded |
| `duty` |  | `input_step5_mv` | 52.1 |  | recorded |
| `duty` |  | `input_step6_mv` | -24.19 |  | recorded |
| `duty` |  | `input_step7_mv` | 16.95 |  | recorded |
| `duty` |  | `input_step8_mv` | -1.967 |  | recorded |
| `duty` |  | `input_step9_mv` | 7.812 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## tt_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 49.91 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.91 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 49.91 | reported | stretch |
| `duty` |  | `code_chop_low` | 16 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 16 | min 4 max 27 | pass |
| `duty` |  | `code` | 16 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -9.993 |  | recorded |
| `duty` |  | `input_step1_mv` | 92.83 |  | recorded |
| `duty` |  | `input_step2_mv` | 36.9 |  | recorded |
| `duty` |  | `input_step3_mv` | 12.87 |  | recorded |
| `duty` |  | `input_step4_mv` | 1.009 |  | recorded |
| `duty` |  | `input_step5_mv` | 9.993 |  | recorded |
| `duty` |  | `input_step6_mv` | -92.83 |  | recorded |
| `duty` |  | `input_step7_mv` | -36.91 |  | recorded |
| `duty` |  | `input_step8_mv` | -12.88 |  | recorded |
| `duty` |  | `input_step9_mv` | -1.002 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.04 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.02 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.007497 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0325 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 27 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.037 |  | recorded |
| `duty_det` |  | `supply_ua` | 40.14 |  | recorded |

## tt_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 49.59 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.59 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.13 | reported | stretch |
| `duty` |  | `code_chop_low` | 10 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 10 | min 4 max 27 | pass |
| `duty` |  | `code` | 10 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 66.47 |  | recorded |
| `duty` |  | `input_step1_mv` | -33.87 |  | recorded |
| `duty` |  | `input_step2_mv` | 14.5 |  | recorded |
| `duty` |  | `input_step3_mv` | -9.105 |  | recorded |
| `duty` |  | `input_step4_mv` | 3.339 |  | recorded |
| `duty` |  | `input_step5_mv` | -66.46 |  | recorded |
| `duty` |  | `input_step6_mv` | 33.86 |  | recorded |
| `duty` |  | `input_step7_mv` | -14.5 |  | recorded |
| `duty` |  | `input_step8_mv` | 9.103 |  | recorded |
| `duty` |  | `input_step9_mv` | -3.337 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.02 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.02 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | -0.007503 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0325 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 27 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.889 |  | recorded |
| `duty_det` |  | `supply_ua` | 41.43 |  | recorded |

## tt_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 50 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 48.86 | reported | stretch |
| `duty` |  | `code_chop_low` | 18 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 18 | min 4 max 27 | pass |
| `duty` |  | `code` | 18 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -30.01 |  | recorded |
| `duty` |  | `input_step1_mv` | 64.06 |  | recorded |
| `duty` |  | `input_step2_mv` | 13.26 |  | recorded |
| `duty` |  | `input_step3_mv` | -8.753 |  | recorded |
| `duty` |  | `input_step4_mv` | 1.945 |  | recorded |
| `duty` |  | `input_step5_mv` | 30.01 |  | recorded |
| `duty` |  | `input_step6_mv` | -64.05 |  | recorded |
| `duty` |  | `input_step7_mv` | -13.26 |  | recorded |
| `duty` |  | `input_step8_mv` | 8.75 |  | recorded |
| `duty` |  | `input_step9_mv` | -1.937 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 48.98 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 50.98 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | 0.002497 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0225 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 27 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.037 |  | recorded |
| `duty_det` |  | `supply_ua` | 43.2 |  | recorded |

## tt_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 49.62 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.62 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 53 | reported | stretch |
| `duty` |  | `code_chop_low` | 11 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 11 | min 4 max 27 | pass |
| `duty` |  | `code` | 11 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 51.74 |  | recorded |
| `duty` |  | `input_step1_mv` | -47.22 |  | recorded |
| `duty` |  | `input_step2_mv` | 0.8028 |  | recorded |
| `duty` |  | `input_step3_mv` | -22.5 |  | recorded |
| `duty` |  | `input_step4_mv` | -10.17 |  | recorded |
| `duty` |  | `input_step5_mv` | -51.73 |  | recorded |
| `duty` |  | `input_step6_mv` | 47.21 |  | recorded |
| `duty` |  | `input_step7_mv` | -0.8015 |  | recorded |
| `duty` |  | `input_step8_mv` | 22.5 |  | recorded |
| `duty` |  | `input_step9_mv` | 10.16 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 10 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | 0.002497 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0225 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 27 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.889 |  | recorded |
| `duty_det` |  | `supply_ua` | 43.63 |  | recorded |

## ss_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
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
| `duty` |  | `input_step4_mv` | -1.319 |  | recorded |
| `duty` |  | `input_step5_mv` | 13.8 |  | recorded |
| `duty` |  | `input_step6_mv` | -112 |  | recorded |
| `duty` |  | `input_step7_mv` | -42.42 |  | recorded |
| `duty` |  | `input_step8_mv` | -13.32 |  | recorded |
| `duty` |  | `input_step9_mv` | 1.32 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## ss_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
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
| `duty` |  | `input_step4_mv` | -1.901 |  | recorded |
| `duty` |  | `input_step5_mv` | -73.29 |  | recorded |
| `duty` |  | `input_step6_mv` | 43.24 |  | recorded |
| `duty` |  | `input_step7_mv` | -11.62 |  | recorded |
| `duty` |  | `input_step8_mv` | 15.22 |  | recorded |
| `duty` |  | `input_step9_mv` | 1.899 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## ss_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 50.12 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.12 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 49.51 | reported | stretch |
| `duty` |  | `code_chop_low` | 17 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 17 | min 4 max 27 | pass |
| `duty` |  | `code` | 17 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -19.35 |  | recorded |
| `duty` |  | `input_step1_mv` | 92.96 |  | recorded |
| `duty` |  | `input_step2_mv` | 31.42 |  | recorded |
| `duty` |  | `input_step3_mv` | 5.257 |  | recorded |
| `duty` |  | `input_step4_mv` | -8.057 |  | recorded |
| `duty` |  | `input_step5_mv` | 19.37 |  | recorded |
| `duty` |  | `input_step6_mv` | -92.96 |  | recorded |
| `duty` |  | `input_step7_mv` | -31.36 |  | recorded |
| `duty` |  | `input_step8_mv` | -5.25 |  | recorded |
| `duty` |  | `input_step9_mv` | 8.052 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 10 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49.04 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51.02 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | 0.002503 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0225 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 33 |  | recorded |
| `duty_det` |  | `settle_tau` | 7.091 |  | recorded |
| `duty_det` |  | `supply_ua` | 42.38 |  | recorded |

## ss_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 49.88 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.88 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 53.09 | reported | stretch |
| `duty` |  | `code_chop_low` | 12 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 12 | min 4 max 27 | pass |
| `duty` |  | `code` | 12 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 51.69 |  | recorded |
| `duty` |  | `input_step1_mv` | -60.78 |  | recorded |
| `duty` |  | `input_step2_mv` | -7.465 |  | recorded |
| `duty` |  | `input_step3_mv` | 19.55 |  | recorded |
| `duty` |  | `input_step4_mv` | 5.478 |  | recorded |
| `duty` |  | `input_step5_mv` | -51.68 |  | recorded |
| `duty` |  | `input_step6_mv` | 60.77 |  | recorded |
| `duty` |  | `input_step7_mv` | 7.463 |  | recorded |
| `duty` |  | `input_step8_mv` | -19.54 |  | recorded |
| `duty` |  | `input_step9_mv` | -5.476 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 10 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
| `duty_det` |  | `duty_low_pct` | 49 |  | recorded |
| `duty_det` |  | `duty_high_pct` | 51 |  | recorded |
| `duty_det` |  | `out_low_chop0` | 0 |  | recorded |
| `duty_det` |  | `out_low_chop1` | 0 |  | recorded |
| `duty_det` |  | `out_high_chop0` | 1 |  | recorded |
| `duty_det` |  | `out_high_chop1` | 1 |  | recorded |
| `duty_det` |  | `offset_chop0_pct` | 0.002497 |  | recorded |
| `duty_det` |  | `offset_chop1_pct` | 0.0225 |  | recorded |
| `duty_det` |  | `offset_pct` | 0.0125 |  | recorded |
| `duty_det` |  | `tau_ns` | 35 |  | recorded |
| `duty_det` |  | `settle_tau` | 6.909 |  | recorded |
| `duty_det` |  | `supply_ua` | 42.76 |  | recorded |

## ff_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 50.11 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.11 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 49.06 | reported | stretch |
| `duty` |  | `code_chop_low` | 18 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 18 | min 4 max 27 | pass |
| `duty` |  | `code` | 18 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -21.95 |  | recorded |
| `duty` |  | `input_step1_mv` | 58.11 |  | recorded |
| `duty` |  | `input_step2_mv` | 14.77 |  | recorded |
| `duty` |  | `input_step3_mv` | -4.146 |  | recorded |
| `duty` |  | `input_step4_mv` | 4.935 |  | recorded |
| `duty` |  | `input_step5_mv` | 21.97 |  | recorded |
| `duty` |  | `input_step6_mv` | -58.11 |  | recorded |
| `duty` |  | `input_step7_mv` | -14.76 |  | recorded |
| `duty` |  | `input_step8_mv` | 4.135 |  | recorded |
| `duty` |  | `input_step9_mv` | -4.922 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## ff_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 49.43 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.43 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 54.9 | reported | stretch |
| `duty` |  | `code_chop_low` | 8 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 8 | min 4 max 27 | pass |
| `duty` |  | `code` | 8 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 83.55 |  | recorded |
| `duty` |  | `input_step1_mv` | -7.152 |  | recorded |
| `duty` |  | `input_step2_mv` | 37.57 |  | recorded |
| `duty` |  | `input_step3_mv` | 15.59 |  | recorded |
| `duty` |  | `input_step4_mv` | 4.788 |  | recorded |
| `duty` |  | `input_step5_mv` | -83.54 |  | recorded |
| `duty` |  | `input_step6_mv` | 7.149 |  | recorded |
| `duty` |  | `input_step7_mv` | -37.56 |  | recorded |
| `duty` |  | `input_step8_mv` | -15.59 |  | recorded |
| `duty` |  | `input_step9_mv` | -4.786 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## ff_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 50.32 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 50.32 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 48.44 | reported | stretch |
| `duty` |  | `code_chop_low` | 20 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 20 | min 4 max 27 | pass |
| `duty` |  | `code` | 20 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | -35.5 |  | recorded |
| `duty` |  | `input_step1_mv` | 39.82 |  | recorded |
| `duty` |  | `input_step2_mv` | -0.6671 |  | recorded |
| `duty` |  | `input_step3_mv` | 17.98 |  | recorded |
| `duty` |  | `input_step4_mv` | 8.347 |  | recorded |
| `duty` |  | `input_step5_mv` | 35.52 |  | recorded |
| `duty` |  | `input_step6_mv` | -39.8 |  | recorded |
| `duty` |  | `input_step7_mv` | 0.663 |  | recorded |
| `duty` |  | `input_step8_mv` | -17.97 |  | recorded |
| `duty` |  | `input_step9_mv` | -8.339 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## ff_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `duty` | duty_trimmed | `trimmed_pct` | 49.64 | min 48 max 52 | pass |
| `duty` | duty_trimmed_mismatch | `trimmed_pct` | 49.64 | min 48 max 52 | sign-off corners only |
| `duty` | duty_untrimmed | `untrimmed_pct` | 53.95 | reported | stretch |
| `duty` |  | `code_chop_low` | 9 | min 4 max 27 | pass |
| `duty` |  | `code_chop_high` | 9 | min 4 max 27 | pass |
| `duty` |  | `code` | 9 | min 4 max 27 | pass |
| `duty` |  | `input_step0_mv` | 73.56 |  | recorded |
| `duty` |  | `input_step1_mv` | -17.36 |  | recorded |
| `duty` |  | `input_step2_mv` | 27.76 |  | recorded |
| `duty` |  | `input_step3_mv` | 5.691 |  | recorded |
| `duty` |  | `input_step4_mv` | -5.328 |  | recorded |
| `duty` |  | `input_step5_mv` | -73.55 |  | recorded |
| `duty` |  | `input_step6_mv` | 17.35 |  | recorded |
| `duty` |  | `input_step7_mv` | -27.75 |  | recorded |
| `duty` |  | `input_step8_mv` | -5.689 |  | recorded |
| `duty` |  | `input_step9_mv` | 5.325 |  | recorded |
| `duty` |  | `polarity_errors` | 0 |  | recorded |
| `duty` |  | `polarity_checks` | 8 |  | recorded |
| `duty` |  | `runs` | 21 |  | recorded |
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

## Cell state

The cells at the start of the run, commit `ed13a2e`.

| Cell | SHA-256 (first 12) |
|---|---|
| `bias.spice` | 061e99926339 |
| `clk_drv.spice` | a4cf89cf2779 |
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
