# Forwarded-clock duty bench

The bench `duty` (`benches/duty.py`) runs the forwarded-clock path on transistors at the corner and replays the logic's duty search on it, decision for decision. A 4 GHz differential sine of 0.6 V a side, centred on vdd, drives the first `cml_div2` through about 100 Ohm of kit poly on each side. The first divider drives the second divider, as on the top level, and `cml2cmos`, which drives `clk_drv` into the 200 fF pad capacitor and `duty_det`. Every bias current comes from the bias cell, the top level's wire estimates sit on their nets, and `duty_hi` drives a minimum inverter for the synchroniser. The trim bits and `chop` come through logic-level buffers.

## How a sample runs

Each step is its own ngspice run on the same header and netlist, so every run draws the sample's mismatch again from the corner's seed.

- Clock run. Code 16 runs for 12 ns from the simulator start, because the second divider's input bias settles with a time constant of about 2 ns at slow. Every other code starts from the state that code 16 ended in, with its own trim, and runs for 3.5 ns. The duty at vdd/2 and the mean level are read over the last five cycles, and the two halves of that window must agree within 0.02 %.
- Decision run. The run restarts from the clock run's node voltages, with the source's phase matched, at the point of the last cycle where an RC average of the clock sits on its own mean. The detector's clock average starts at the clock's mean level, so it is settled, and the detector's other nodes start from their operating point. The comparator decides on transistors and is run for 3 ns more. `duty_hi` is read at vdd/2 at the end, and the comparator's input difference is averaged over the last four cycles. The run must repeat its clock run's duty within 0.02 %, which shows that the sample held.
- Search. The decisions are taken in the order of the logic's duty search ("Control logic", section "Duty search"): five bits from code 16 with `chop` low, five again with `chop` high, then the mean of the two codes rounded up. A code's clock run serves both chop states.

The detector's 25 ns average would need about 250 ns a decision to settle from the previous code. Starting it settled keeps a sample near one minute.

## Figures

| Figure | Meaning |
|---|---|
| `untrimmed_pct` | duty at code 16 |
| `trimmed_pct` | duty at the driven code |
| `code_chop_low`, `code_chop_high`, `code` | codes found in each chop state, and the driven code |
| `input_stepN_mv` | comparator input (positive minus negative input) at decision N, 0 to 4 with `chop` low and 5 to 9 with `chop` high |
| `polarity_errors` | decisions that read the wrong side of 50 % |
| `polarity_checks` | decisions judged for polarity |

The polarity of `duty_hi` (design review case S3) is judged on every decision whose clock level lies at least 1 % (18 mV) from 50 %, codes 0 and 31 in both chop states among them. Nearer than that the comparator's own offset may decide, and the two chop states cancel it. The bench fails when a chop state has no decision that far out.

## Results

All runs are `signoff sim signoff/tomvara.toml duty --samples 8 -j 3` at commit 86baf9b, on the schematics.

| Corner | Code 0 (%) | Untrimmed, code 16 (%) | Code 31 (%) | Codes, chop low and high | Code | Trimmed (%) | Polarity checks, errors |
|---|---|---|---|---|---|---|---|
| tt | 45.59 | 49.87 | 53.55 | 17, 18 | 18 | 50.38 | 6, 0 |
| slow | 48.26 | 52.38 | 56.22 | 8, 8 | 8 | 50.35 | 8, 0 |
| fast | 44.05 | 47.90 | 51.21 | 26, 27 | 27 | 50.33 | 4, 0 |

Eight mismatch samples at each corner:

| Corner | Untrimmed (%) | Driven codes | Trimmed (%) | Polarity errors |
|---|---|---|---|---|
| tt | 48.81 to 50.75 | 14 to 22 | 50.17 to 50.64 | 0 |
| slow | 50.80 to 53.65 | 3 to 13 | 50.08 to 50.60 | 0 |
| fast | 46.81 to 48.60 | 23 to 31 | 50.09 to 50.59 | 0 |

Rows `duty_trimmed` and `duty_trimmed_mismatch` are met at every corner and sample. The CI run on e513d6e printed the same figures at every corner and sample. The comparator's input at each decision at tt, without mismatch:

| Decision | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Chop | low | low | low | low | low | high | high | high | high | high |
| Code | 16 | 24 | 20 | 18 | 17 | 16 | 24 | 20 | 18 | 19 |
| Clock level (%) | 49.49 | 51.50 | 50.54 | 50.01 | 49.74 | 49.49 | 51.50 | 50.54 | 50.01 | 50.26 |
| Input (mV) | -9.21 | +26.78 | +9.61 | +0.07 | -4.78 | +9.20 | -26.77 | -9.61 | -0.06 | -4.46 |
| `duty_hi` | 0 | 1 | 1 | 1 | 0 | 0 | 1 | 1 | 0 | 1 |

With `chop` high the comparator's inputs are swapped, so its input changes sign. The clock's average drifted by at most 0.05 mV over a decision run at tt and slow and 0.18 mV at fast.

We note two things about the trimmed duty:
- The detector balances the clock's mean level, while the row reads the duty at vdd/2. The output's edges are not symmetric about vdd/2, so its mean level sits 0.3 to 0.4 % below the duty, and every trimmed duty lands 0.1 to 0.6 % above 50 %.
- The chop cancels the comparator's offset but not a mismatch of the mid-rail divider's resistors, which moves the trim point directly. In fast sample 2 the inputs at code 31 in the two chop states put the mid-rail average 4.8 mV high, about 0.25 % of duty.

One sample took 60 s at tt, 54 s at slow and 82 s at fast (wall time, one ngspice process at a time, mean of nine runs with three running side by side), with 18 to 24 ngspice runs a sample. The 27 runs of a CI pass take about 30 CPU minutes.

## Range over the vertices

Each vertex of the specification's range and each crossing was run alone on one core without mismatch (`TOMVARA_CORNER=... python3 benches/duty.py`, commit 46d6e04). That commit ran each sample in one ngspice session, since withdrawn (failure note "Restart clamps in one ngspice session a duty sample"). Its codes and duty agree with the bench of one ngspice run a step wherever both ran, but three cold vertices stopped on the session's restart check. The bench as it stands gives code 29 (50.18 % trimmed) at `ff_1v71_cold` and stops at `ss_1v71_cold` on the same check (43.772 against 43.803 %), both on 70fb0d5. Codes 0, 16 and 31 are the bench's own clock runs of those codes on the same cells, and the CPU time is the bench's.

| Corner | Process, supply, temperature, passives | Code 0 (%) | Code 16 (%) | Code 31 (%) | Codes, chop low and high | Code | Trimmed (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| `tt_1v71_cold` | tt, 1.71 V, -40 C, typ | 42.19 | 46.34 | 50.02 | 31, 31 | 31 | 50.01 | 54 |
| `tt_1v71_hot` | tt, 1.71 V, 125 C, typ | 48.86 | 53.15 | 56.94 | 4, 5 | 5 | 50.33 | 73 |
| `tt_1v89_cold` | tt, 1.89 V, -40 C, typ | 43.19 | 47.36 | 50.96 | 28, 28 | 28 | 50.27 | 53 |
| `tt_1v89_hot` | tt, 1.89 V, 125 C, typ | 48.48 | 52.91 | 56.82 | 5, 5 | 5 | 50.01 | 55 |
| `ss_1v71_cold` | ss, 1.71 V, -40 C, high | 39.40 | 43.80 | 47.73 | bench fails |  |  |  |
| `ss_1v71_hot` | ss, 1.71 V, 125 C, high | 48.27 | 52.38 | 56.21 | 8, 8 | 8 | 50.35 | 44 |
| `ss_1v89_cold` | ss, 1.89 V, -40 C, high | 42.35 | 46.62 | 50.39 | bench fails |  |  |  |
| `ss_1v89_hot` | ss, 1.89 V, 125 C, high | 47.68 | 52.12 | 56.17 | 9, 9 | 9 | 50.25 | 53 |
| `ff_1v71_cold` | ff, 1.71 V, -40 C, low | 43.30 | 47.23 | 50.62 | bench fails |  |  |  |
| `ff_1v71_hot` | ff, 1.71 V, 125 C, low | 50.85 | 55.24 | 59.02 | 0, 0 | 0 | 50.85 | 48 |
| `ff_1v89_cold` | ff, 1.89 V, -40 C, low | 44.05 | 47.90 | 51.21 | 26, 27 | 27 | 50.33 | 65 |
| `ff_1v89_hot` | ff, 1.89 V, 125 C, low | 50.45 | 54.83 | 58.67 | 0, 0 | 0 | 50.45 | 49 |
| `slow_cold` | ss, 1.71 V, -40 C, high | 39.40 | 43.80 | 47.73 | bench fails |  |  |  |
| `fast_hot` | ff, 1.71 V, 125 C, low | 50.85 | 55.24 | 59.02 | 0, 0 | 0 | 50.85 | 50 |
| `slow_rc_low` | ss, 1.71 V, 125 C, low | 49.90 | 54.13 | 58.05 | 1, 1 | 1 | 50.20 | 51 |
| `fast_rc_high` | ff, 1.89 V, -40 C, high | 43.22 | 47.04 | 50.30 | 31, 31 | 31 | 50.30 | 50 |

Design review case H3 is open. The search ends at least 4 codes from either end at only five of the sixteen (`tt_1v71_hot`, `tt_1v89_hot`, `ss_1v71_hot`, `ss_1v89_hot` and `ff_1v89_cold`, the last on code 27). It ends on code 0 at both hot ff vertices and `fast_hot`, on code 1 at `slow_rc_low`, on code 28 at `tt_1v89_cold` and on code 31 at `tt_1v71_cold` and `fast_rc_high`. Every trimmed duty that was read lies within 48 to 52 %, but at ss, 1.71 V, -40 C (`ss_1v71_cold` and `slow_cold`) code 31 gives only 47.73 %, below the specification's 48 %.

At three cold vertices the bench stops before the search, because the decision run at code 16 does not repeat its clock run within 0.02 %:

| Corner | Clock run (%) | Decision run (%) |
|---|---|---|
| `ss_1v71_cold`, `slow_cold` | 43.803 | 43.775 |
| `ss_1v89_cold` | 46.616 | 46.584 |
| `ff_1v71_cold` | 47.228 | 47.251 |

The driver is unchanged. The cause of the range and the copies that were tried are in the failure note "Driver trim: the centre of the trim array drifts with temperature".

## Design review case R8

`make duty-review` (`tools/duty_review.py`) applies patches to a copy of the cells and runs the bench there at each corner without mismatch, outside CI. The comparator's positive input reads 30 mV high (a source in series with its gate in the copy), and the first divider's slave latch has one load resistor 15 % above the other, which moves the forwarded clock's duty by 2 % at tt, in either direction. Every run trims into 48 to 52 %. The record is "Duty bench on patched copies". The worst is 51.78 % at slow with the duty skewed high, where the chop-low pass ends on code 0.
