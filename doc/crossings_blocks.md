# Crossings and vertices of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and at each vertex of the specification's range (tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. These corners are outside the sign-off corners, so they run outside CI.

Row benches are judged against the specification's rows that apply at every corner. Rows held to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and the duty bench's trim codes are judged on the figures the architecture or the design review gives a number for, and a deck fails on any measurement it reports as failed. A run that crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.

The run started 2026-12-23 23:30 UTC on commit `c4194b2` and ran at most 2 ngspice processes at once. CPU time is user plus system time of each run and its ngspice children.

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
| `slow_cold` | 3 | 0 | 0 | 7.9 |
| `fast_hot` | 3 | 0 | 0 | 7.3 |
| `slow_rc_low` | 3 | 0 | 0 | 7.5 |
| `fast_rc_high` | 3 | 0 | 0 | 8.3 |
| `tt_1v71_cold` | 3 | 0 | 0 | 7.8 |
| `tt_1v71_hot` | 3 | 0 | 0 | 7.2 |
| `tt_1v89_cold` | 3 | 0 | 0 | 7.7 |
| `tt_1v89_hot` | 3 | 0 | 0 | 7.2 |
| `ss_1v71_cold` | 3 | 0 | 0 | 7.7 |
| `ss_1v71_hot` | 3 | 0 | 0 | 7.6 |
| `ss_1v89_cold` | 3 | 0 | 0 | 7.5 |
| `ss_1v89_hot` | 3 | 0 | 0 | 7.0 |
| `ff_1v71_cold` | 3 | 0 | 0 | 7.5 |
| `ff_1v71_hot` | 3 | 0 | 0 | 7.4 |
| `ff_1v89_cold` | 3 | 0 | 0 | 8.6 |
| `ff_1v89_hot` | 2 | 0 | 1 | 7.5 |

## Runs not met

Every run that missed a row (with the row, its figure and limit) or failed (with its error line).

| Corner | Bench | Status | Detail | CPU (s) |
|---|---|---|---|---|
| `ff_1v89_hot` | `static_offset` | failed | exit 2: Warning: singular matrix:  check node xbias.set_point | 153 |

## Worst case of each judged row

The figure with the least margin to its limit over the corners that printed it.

| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |
|---|---|---|---|---|---|---|---|
| `pump_off` |  | `vi_move_mv` | max 5 | 0.003422 | `ff_1v89_hot` | 16 | pass |
| `pump_off` |  | `vp_move_mv` | max 5 | 0.2114 | `slow_rc_low` | 16 | pass |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each corner (a blank is a run that gave no figure).

| Corner | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `duty.trimmed_pct` | `duty.code` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` |  |  |  |  |  |  |  |  |  |  |
| `fast_hot` |  |  |  |  |  |  |  |  |  |  |
| `slow_rc_low` |  |  |  |  |  |  |  |  |  |  |
| `fast_rc_high` |  |  |  |  |  |  |  |  |  |  |
| `tt_1v71_cold` |  |  |  |  |  |  |  |  |  |  |
| `tt_1v71_hot` |  |  |  |  |  |  |  |  |  |  |
| `tt_1v89_cold` |  |  |  |  |  |  |  |  |  |  |
| `tt_1v89_hot` |  |  |  |  |  |  |  |  |  |  |
| `ss_1v71_cold` |  |  |  |  |  |  |  |  |  |  |
| `ss_1v71_hot` |  |  |  |  |  |  |  |  |  |  |
| `ss_1v89_cold` |  |  |  |  |  |  |  |  |  |  |
| `ss_1v89_hot` |  |  |  |  |  |  |  |  |  |  |
| `ff_1v71_cold` |  |  |  |  |  |  |  |  |  |  |
| `ff_1v71_hot` |  |  |  |  |  |  |  |  |  |  |
| `ff_1v89_cold` |  |  |  |  |  |  |  |  |  |  |
| `ff_1v89_hot` |  |  |  |  |  |  |  |  |  |  |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 216.5 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 199 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 320.1 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 193.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 227.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 319.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 124.1 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 118.9 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -14.96 |  | recorded |
| `pfd` |  | `static_offset_ps` | 41.59 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1242 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001285 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 45.9 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | 0.04791 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -12.79 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | -1.843 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 34.05 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -1.843 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | -1.843 |  | recorded |

## fast_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 171.6 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 164.8 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 265.7 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 147.6 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 172.1 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 275.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 134.5 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 140.9 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -8.611 |  | recorded |
| `pfd` |  | `static_offset_ps` | 23.45 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1725 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002451 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.44 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1952 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -9.684 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 4.573 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 18.24 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 4.573 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 4.573 |  | recorded |

## slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 238.7 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 227.4 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 333 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 212.5 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 240.7 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 338.9 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 123.4 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 122.4 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -15.12 |  | recorded |
| `pfd` |  | `static_offset_ps` | 42.37 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2114 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002379 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.23 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.6097 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -16.51 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 15.64 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 34.71 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 15.64 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 15.64 |  | recorded |

## fast_rc_high

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 128.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 119.3 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 229.6 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 110.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 133.9 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 233.4 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 143.7 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 152.7 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -7.046 |  | recorded |
| `pfd` |  | `static_offset_ps` | 19.06 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1385 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001648 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 47.04 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2779 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -6.506 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 8.656 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 15.04 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 8.656 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 8.656 |  | recorded |

## tt_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 180.6 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 166.2 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 282.7 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 159.2 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 189 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 284 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 130.8 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 123.1 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -12.57 |  | recorded |
| `pfd` |  | `static_offset_ps` | 34.82 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.173 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001847 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.15 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1998 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -12.2 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 6.494 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 29.93 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 6.494 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 6.494 |  | recorded |

## tt_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 200.9 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 192.2 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 295.3 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 176.4 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 202.2 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 303.2 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 128.8 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 128.2 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -11.95 |  | recorded |
| `pfd` |  | `static_offset_ps` | 32.81 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1492 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001475 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.25 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.306 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -11.55 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 8.803 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 26.94 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 8.803 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 8.803 |  | recorded |

## tt_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 150.5 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 138.6 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 252.2 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 131.9 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 157.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 254 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 134.9 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 127.8 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -9.769 |  | recorded |
| `pfd` |  | `static_offset_ps` | 26.91 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2081 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002216 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.82 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.3307 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -10.45 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 9.047 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 22.9 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 9.047 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 9.047 |  | recorded |

## tt_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 175.3 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 168 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 271.2 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 154.1 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 176.7 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 278.7 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 131.1 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 132.6 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -9.641 |  | recorded |
| `pfd` |  | `static_offset_ps` | 26.19 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.192 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002324 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.51 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1174 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -10.23 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 2.849 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 21.24 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 2.849 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 2.849 |  | recorded |

## ss_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 216.5 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 199 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 320.1 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 193.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 227.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 319.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 124.1 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 118.9 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -14.96 |  | recorded |
| `pfd` |  | `static_offset_ps` | 41.59 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1242 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001285 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 45.9 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | 0.04791 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -12.79 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | -1.843 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 34.05 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -1.843 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | -1.843 |  | recorded |

## ss_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 238.7 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 227.4 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 333 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 212.5 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 240.6 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 338.9 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 123.4 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 122.2 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -14.72 |  | recorded |
| `pfd` |  | `static_offset_ps` | 41.09 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1677 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001883 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.23 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.3856 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -12.76 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 13.17 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 34.83 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 13.17 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 13.17 |  | recorded |

## ss_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 177.3 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 162.9 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 280.2 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 157.6 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 186.2 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 280.4 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 126.9 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 124.4 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -11.62 |  | recorded |
| `pfd` |  | `static_offset_ps` | 31.96 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1815 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001974 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.38 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2706 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -10.77 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 8.598 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 27.35 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 8.598 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 8.598 |  | recorded |

## ss_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 206.1 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 196.7 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 301.9 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 183.5 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 208.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 308.1 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 127.6 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 123.6 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -12.39 |  | recorded |
| `pfd` |  | `static_offset_ps` | 33.8 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1622 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.00165 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.34 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2595 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -11.47 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 7.423 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 28.19 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 7.423 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 7.423 |  | recorded |

## ff_1v71_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 152.3 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 140.9 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 252.8 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 131.4 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 158.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 256.4 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 140.6 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 141.1 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -9.156 |  | recorded |
| `pfd` |  | `static_offset_ps` | 25.16 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1505 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001779 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.83 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.4442 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -10.35 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 11.77 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 20.25 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 11.77 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 11.77 |  | recorded |

## ff_1v71_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 171.6 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 164.8 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 265.7 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 147.6 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 172.1 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 275.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 134.5 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 140.9 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -8.611 |  | recorded |
| `pfd` |  | `static_offset_ps` | 23.45 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1725 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002451 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.44 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1952 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -9.684 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 4.573 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 18.24 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 4.573 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 4.573 |  | recorded |

## ff_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 128.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 119.3 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 229.6 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 110.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 133.9 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 233.4 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 144.8 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 154.1 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -7.087 |  | recorded |
| `pfd` |  | `static_offset_ps` | 19.49 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1759 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002085 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 47.04 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.4315 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -8.981 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 9.715 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 15.94 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 9.715 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 9.715 |  | recorded |

## ff_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `pfd` |  | `reset_pulse_up_ps` | 151 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 145.2 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 246.6 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 130.1 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 151.8 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 255.6 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 138.8 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 141.7 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -6.567 |  | recorded |
| `pfd` |  | `static_offset_ps` | 17.82 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1956 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.003422 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.76 |  | recorded |
| `static_offset` | | | | | fail: exit 2: Warning: singular matrix:  check node xbias.set_point |
| `static_offset` |  | `charge_int_zero_fc` | -0.01125 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -8.285 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 0.1815 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 13.97 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 0.1815 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 0.1815 |  | recorded |

## Cell state

The cells at the start of the run, commit `c4194b2`.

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
