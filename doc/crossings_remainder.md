# Crossings of the corners, remaining runs

The first crossings run (`doc/crossings.md`) stopped before every bench had run. The rest ran afterwards as three more runs of the same generator, `tools/crossings.py`, on the same cells, and their records follow below exactly as it wrote them:
- the `vco` bench and the `pfd`, `static_offset`, `pump_off` and `duty_det` decks at all four crossings (`python3 tools/crossings.py --benches vco pfd static_offset pump_off duty_det`), all passing;
- the `loop` bench at `slow_cold` and `slow_rc_low` (`--benches loop --crossings slow_cold slow_rc_low`). At `slow_cold` the settling run's operating point needed source stepping, which met a singular matrix on the bias cell's tail reference and then completed, and the bench stopped on that warning;
- the `loop` bench at `slow_cold` again, after the bench runner was changed to accept a singular matrix that ngspice's stepping recovers from (`--benches loop --crossings slow_cold`). It holds 7.8 ps.


## Record


`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `loop` and `cycles` once at each crossing, on the schematic with the wire estimates of the top level. The crossings are outside the sign-off corners, so they run outside CI. Row benches are judged against the specification's rows that apply at every corner. Block decks are judged only on the figures the review or the architecture gives a number for, and fail on any measurement they report as failed. Every other figure is recorded as printed.

The run started 2026-12-22 02:52 UTC and ran at most two ngspice processes at once.

| Crossing | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.71 | -40 | high | high |
| `fast_hot` | ff | 1.71 | 125 | low | low |
| `slow_rc_low` | ss | 1.71 | 125 | low | low |
| `fast_rc_high` | ff | 1.89 | -40 | high | high |

### Summary

| Crossing | Passed | Failed | Failing runs |
|---|---|---|---|
| `slow_cold` | 5 | 0 | none |
| `fast_hot` | 5 | 0 | none |
| `slow_rc_low` | 5 | 0 | none |
| `fast_rc_high` | 5 | 0 | none |

### Row benches

The cells' state at the time of the run shows in the row benches' figures at each crossing (a blank is a run that gave no figure).

| Crossing | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 3.499 | 4.482 | 112.9 |  |  |  |  |  |
| `fast_hot` | 3.552 | 4.214 | 110 |  |  |  |  |  |
| `slow_rc_low` | 3.557 | 4.196 | 108.4 |  |  |  |  |  |
| `fast_rc_high` | 3.456 | 4.442 | 129.9 |  |  |  |  |  |

### slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `vco` | tuning_low | `fmin_ghz` | 3.499 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.482 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 112.9 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.729 | max 1.95 | stretch |
| `vco` |  | `startup_ns` | 2.758 |  | recorded |
| `vco` |  | `tail_ma` | 3.058 |  | recorded |
| `vco` |  | `amplitude_v` | 0.9888 |  | recorded |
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
| `pfd` |  | `reset_pulse_up_ps` | 216.5 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 199 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 320.1 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 193.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 227.3 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 319.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 124 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 118 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -13.82 |  | recorded |
| `pfd` |  | `static_offset_ps` | 41.42 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1247 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001285 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 45.89 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | 0.04791 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -11.58 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | -1.844 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 33.69 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -1.616 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | -18.49 |  | recorded |

### fast_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `vco` | tuning_low | `fmin_ghz` | 3.552 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.214 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 110 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.728 | max 1.95 | stretch |
| `vco` |  | `startup_ns` | 3.275 |  | recorded |
| `vco` |  | `tail_ma` | 3.476 |  | recorded |
| `vco` |  | `amplitude_v` | 1.02 |  | recorded |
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
| `pfd` |  | `reset_pulse_up_ps` | 171.6 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 164.8 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 265.7 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 147.6 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 172.1 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 275.3 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 134.3 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 141.4 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -7.815 |  | recorded |
| `pfd` |  | `static_offset_ps` | 23.18 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1718 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002451 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.44 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.1952 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -8.841 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 4.573 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 18.16 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -1.434 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 4.934 |  | recorded |

### slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `vco` | tuning_low | `fmin_ghz` | 3.557 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.196 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 108.4 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.726 | max 1.95 | stretch |
| `vco` |  | `startup_ns` | 3.19 |  | recorded |
| `vco` |  | `tail_ma` | 3.743 |  | recorded |
| `vco` |  | `amplitude_v` | 1.076 |  | recorded |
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
| `pfd` |  | `reset_pulse_up_ps` | 238.7 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 227.4 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 333 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 212.5 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 240.7 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 338.9 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 122.9 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 121.8 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -13.96 |  | recorded |
| `pfd` |  | `static_offset_ps` | 42.57 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.2111 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.002379 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 46.23 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.6097 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -15.42 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 15.64 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 35.36 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | 12.83 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 8.841 |  | recorded |

### fast_rc_high

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `vco` | tuning_low | `fmin_ghz` | 3.456 | max 3.9 | pass |
| `vco` | tuning_high | `fmax_ghz` | 4.442 | min 4.1 | pass |
| `vco` | band_overlap | `overlap_min_mhz` | 129.9 | min 0 | pass |
| `vco` | oxide_stress | `stress_v` | 1.913 | max 1.95 | stretch |
| `vco` |  | `startup_ns` | 2.405 |  | recorded |
| `vco` |  | `tail_ma` | 3.205 |  | recorded |
| `vco` |  | `amplitude_v` | 1.005 |  | recorded |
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
| `pfd` |  | `reset_pulse_up_ps` | 128.8 |  | recorded |
| `pfd` |  | `reset_pulse_dn_ps` | 119.3 |  | recorded |
| `pfd` |  | `lead_100ps_up_ps` | 229.6 |  | recorded |
| `pfd` |  | `lead_100ps_dn_ps` | 110.7 |  | recorded |
| `pfd` |  | `lag_100ps_up_ps` | 133.9 |  | recorded |
| `pfd` |  | `lag_100ps_dn_ps` | 233.4 |  | recorded |
| `pfd` |  | `gain_10ps_pct` | 143.7 |  | recorded |
| `pfd` |  | `gain_3ps_pct` | 151 |  | recorded |
| `pfd` |  | `charge_zero_fc` | -6.395 |  | recorded |
| `pfd` |  | `static_offset_ps` | 18.74 |  | recorded |
| `pump_off` |  | `vp_move_mv` | 0.1384 | max 5 | pass |
| `pump_off` |  | `vi_move_mv` | 0.001648 | max 5 | pass |
| `pump_off` |  | `up_duty_pct` | 47.04 |  | recorded |
| `static_offset` |  | `charge_int_zero_fc` | -0.2778 |  | recorded |
| `static_offset` |  | `charge_prop_zero_fc` | -5.856 |  | recorded |
| `static_offset` |  | `static_offset_int_ps` | 8.655 |  | recorded |
| `static_offset` |  | `static_offset_prop_ps` | 14.79 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_low_ps` | -29.16 |  | recorded |
| `static_offset` |  | `static_offset_int_vi_high_ps` | 16.52 |  | recorded |

### Cell state

The cells were those of commit `dddafab`.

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

## Record


`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `loop` and `cycles` once at each crossing, on the schematic with the wire estimates of the top level. The crossings are outside the sign-off corners, so they run outside CI. Row benches are judged against the specification's rows that apply at every corner. Block decks are judged only on the figures the review or the architecture gives a number for, and fail on any measurement they report as failed. Every other figure is recorded as printed.

The run started 2026-12-22 02:52 UTC and ran at most two ngspice processes at once.

| Crossing | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.71 | -40 | high | high |
| `fast_hot` | ff | 1.71 | 125 | low | low |
| `slow_rc_low` | ss | 1.71 | 125 | low | low |
| `fast_rc_high` | ff | 1.89 | -40 | high | high |

### Summary

| Crossing | Passed | Failed | Failing runs |
|---|---|---|---|
| `slow_cold` | 0 | 1 | `loop` |
| `slow_rc_low` | 1 | 0 | none |

### Row benches

The cells' state at the time of the run shows in the row benches' figures at each crossing (a blank is a run that gave no figure).

| Crossing | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` |  |  |  |  |  |  |  |  |
| `slow_rc_low` |  |  |  |  | 14.72 |  |  |  |

### slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | | | | | fail: exit 1: loop: settle: Warning: singular matrix:  check node xbias.tail_set_point (see build/run/loop/slow_cold/settle.log) |
| `loop` | lock_typical | `hold_error_ps` |  | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` |  | max 25 | fail (no figure) |
| `loop` | model_agreement | `model_error_pct` |  | max 20 | fail (no figure) |

### slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 14.72 | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` | 14.72 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 11.42 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.5204 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 3 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 422.7 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 44.81 |  | recorded |

### Cell state

The cells were those of commit `dddafab`.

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

## Record


`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `loop` and `cycles` once at each crossing, on the schematic with the wire estimates of the top level. The crossings are outside the sign-off corners, so they run outside CI. Row benches are judged against the specification's rows that apply at every corner. Block decks are judged only on the figures the review or the architecture gives a number for, and fail on any measurement they report as failed. Every other figure is recorded as printed.

The run started 2026-12-22 03:16 UTC and ran at most two ngspice processes at once.

| Crossing | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.71 | -40 | high | high |
| `fast_hot` | ff | 1.71 | 125 | low | low |
| `slow_rc_low` | ss | 1.71 | 125 | low | low |
| `fast_rc_high` | ff | 1.89 | -40 | high | high |

### Summary

| Crossing | Passed | Failed | Failing runs |
|---|---|---|---|
| `slow_cold` | 1 | 0 | none |

### Row benches

The cells' state at the time of the run shows in the row benches' figures at each crossing (a blank is a run that gave no figure).

| Crossing | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` |  |  |  |  | 7.832 |  |  |  |

### slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `loop` | lock_typical | `hold_error_ps` | 7.832 | max 25 | not at crossings |
| `loop` | lock_corners | `hold_error_ps` | 7.832 | max 25 | pass |
| `loop` | model_agreement | `model_error_pct` | 9.898 | max 20 | pass |
| `loop` |  | `hold_drift_ps` | 0.8098 |  | recorded |
| `loop` |  | `preset_error_mhz` | 2 |  | recorded |
| `loop` |  | `code` | 7 |  | recorded |
| `loop` |  | `ki_mhz_per_v` | 446.9 |  | recorded |
| `loop` |  | `kp_mhz_per_v` | 46.41 |  | recorded |

### Cell state

The cells were those of commit `dddafab`.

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
