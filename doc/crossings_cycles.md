# Crossings and vertices of the corners

This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.

`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, `loop` and `cycles` once at each crossing and at each vertex of the specification's range (tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors computed from the drawn geometry, and every other block with the top level's wire estimates. These corners are outside the sign-off corners, so they run outside CI.

Row benches are judged against the specification's rows that apply at every corner. Rows held to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and the duty bench's trim codes are judged on the figures the architecture or the design review gives a number for, and a deck fails on any measurement it reports as failed. A run that crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.

The run started 2026-12-24 00:35 UTC on commit `ed13a2e` and ran at most 2 ngspice processes at once. CPU time is user plus system time of each run and its ngspice children.

| Corner | Kind | Process | Supply (V) | Junction (C) | Resistors | Capacitors |
|---|---|---|---|---|---|---|
| `tt_1v89_cold` | vertex | tt | 1.89 | -40 | typ | typ |
| `tt_1v89_hot` | vertex | tt | 1.89 | 125 | typ | typ |

## Summary

| Corner | Met | Missed | Failed | CPU (min) |
|---|---|---|---|---|
| `tt_1v89_cold` | 1 | 0 | 0 | 8.5 |
| `tt_1v89_hot` | 1 | 0 | 0 | 7.5 |

## Runs not met

Every run met its rows.

## Worst case of each judged row

The figure with the least margin to its limit over the corners that printed it.

| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |
|---|---|---|---|---|---|---|---|
| `cycles` | cycles_correction | `sign_errors` | max 0 | 0 | `tt_1v89_hot` | 2 | pass |
| `cycles` | cycles_count | `count_error` | max 0 | 0 | `tt_1v89_hot` | 2 | pass |

## Row benches

The cells' state at the time of the run shows in the row benches' figures at each corner (a blank is a run that gave no figure).

| Corner | `vco.fmin_ghz` | `vco.fmax_ghz` | `vco.overlap_min_mhz` | `gm.ratio_min` | `duty.trimmed_pct` | `duty.code` | `loop.hold_error_ps` | `cycles.count_error` | `cycles.sign_errors` | `cycles.warm_error_mhz` |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt_1v89_cold` |  |  |  |  |  |  |  | 0 | 0 | -2.172 |
| `tt_1v89_hot` |  |  |  |  |  |  |  | 0 | 0 | -1.986 |

## tt_1v89_cold

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 21.47 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 94.89 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -2.172 |  | recorded |

## tt_1v89_hot

| Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| `cycles` | cycles_count | `count_error` | 0 | max 0 | pass |
| `cycles` | cycles_correction | `sign_errors` | 0 | max 0 | pass |
| `cycles` | power | `power_mw` | 26.07 | max 40 | sign-off corners only |
| `cycles` |  | `first_error_ps` | 95.15 |  | recorded |
| `cycles` |  | `warm_error_mhz` | -1.986 |  | recorded |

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
