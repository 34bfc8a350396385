# Crossings of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

Each block deck of `benches/` and the row benches `vco`, `gm`, `loop` and `cycles` ran once at each crossing, on the schematic with the wire estimates of the top level. The crossings are outside the sign-off corners, so they run outside CI. Row benches are judged against the specification's rows that apply at every corner. Block decks are judged only on the figures the review or the architecture gives a number for, and fail on any measurement they report as failed. Every other figure is recorded as printed.

The run started 2026-12-22 02:00 UTC and ran at most two ngspice processes at once.

The record is rewritten after every run. When this copy was written these runs had not finished: `cml_div2` at `slow_cold`, `cml_div2` at `slow_rc_low`, `cp` at `fast_hot`, `cp` at `fast_rc_high`, `cp` at `slow_cold`, `cp` at `slow_rc_low`, `lf` at `fast_hot`, `lf` at `fast_rc_high`, `lf` at `slow_cold`, `lf` at `slow_rc_low`, `tspc_div8` at `fast_hot`, `tspc_div8` at `fast_rc_high`, `tspc_div8` at `slow_cold`, `tspc_div8` at `slow_rc_low`, `tspc_half` at `fast_hot`, `tspc_half` at `fast_rc_high`, `tspc_half` at `slow_cold`, `tspc_half` at `slow_rc_low`, `varactor` at `fast_hot`, `varactor` at `fast_rc_high`, `varactor` at `slow_cold`, `varactor` at `slow_rc_low`, `vco_tank` at `fast_hot`, `vco_tank` at `fast_rc_high`, `vco_tank` at `slow_cold`, `vco_tank` at `slow_rc_low`, `vi_mon` at `fast_hot`, `vi_mon` at `fast_rc_high`, `vi_mon` at `slow_cold`, `vi_mon` at `slow_rc_low`, `gm` at `fast_hot`, `gm` at `fast_rc_high`, `gm` at `slow_cold`, `gm` at `slow_rc_low`, `cycles` at `fast_hot`, `cycles` at `fast_rc_high`, `cycles` at `slow_cold`, `cycles` at `slow_rc_low`, `loop` at `fast_hot`, `loop` at `fast_rc_high`, `loop` at `slow_cold`, `loop` at `slow_rc_low`, `vco` at `fast_hot`, `vco` at `fast_rc_high`, `vco` at `slow_cold`, `vco` at `slow_rc_low`, `pfd` at `fast_hot`, `pfd` at `fast_rc_high`, `pfd` at `slow_cold`, `pfd` at `slow_rc_low`, `static_offset` at `fast_hot`, `static_offset` at `fast_rc_high`, `static_offset` at `slow_cold`, `static_offset` at `slow_rc_low`, `pump_off` at `fast_hot`, `pump_off` at `fast_rc_high`, `pump_off` at `slow_cold`, `pump_off` at `slow_rc_low`, `duty_det` at `fast_hot`, `duty_det` at `fast_rc_high`, `duty_det` at `slow_cold`, `duty_det` at `slow_rc_low`.

| Crossing | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.71 | -40 | high | high |
| `fast_hot` | ff | 1.71 | 125 | low | low |
| `slow_rc_low` | ss | 1.71 | 125 | low | low |
| `fast_rc_high` | ff | 1.89 | -40 | high | high |

## Summary

| Crossing | Passed | Failed | Failing runs |
|---|---|---|---|
| `slow_cold` | 3 | 0 | none |
| `fast_hot` | 4 | 0 | none |
| `slow_rc_low` | 3 | 0 | none |
| `fast_rc_high` | 4 | 0 | none |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each crossing (a blank is a run that gave no figure).

| Crossing | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` |  |  |  |  |  |  |  |  |
| `fast_hot` |  |  |  |  |  |  |  |  |
| `slow_rc_low` |  |  |  |  |  |  |  |  |
| `fast_rc_high` |  |  |  |  |  |  |  |  |

## slow_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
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

## fast_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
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

## slow_rc_low

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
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

## fast_rc_high

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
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

## Cell state

The cells were those of commit `a742942`, with uncommitted changes in `cells/bias.spice`.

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
