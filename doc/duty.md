# Forwarded-clock duty bench

The bench `duty` (`benches/duty.py`) runs the forwarded-clock path on transistors at the corner and replays the logic's duty search on it, decision for decision. A 4 GHz differential sine of 0.6 V a side, centred on vdd, drives the first `cml_div2` through about 100 Ohm of kit poly on each side. The first divider drives the second divider, as on the top level, and `cml2cmos`, which drives `clk_drv` into the 200 fF pad capacitor and `duty_det`. Every bias current comes from the bias cell, the top level's wire estimates sit on their nets, and `duty_hi` drives a minimum inverter for the synchroniser. The trim bits and `chop` come through logic-level buffers.

## How a sample runs

Each step is its own ngspice run on the same header and netlist, so every run draws the sample's mismatch again from the corner's seed.

- Clock run. Code 16 runs for 16 ns from the simulator start, because the second divider's input bias settles with a time constant of about 2 ns at slow and more at ss, 1.71 V, -40 C (failure note on the duty bench's first run). Every other code starts from the state that code 16 ended in, with its own trim, and runs for 3.5 ns. The duty at vdd/2 and the mean level are read over the last five cycles, and the two halves of that window must agree within 0.02 %.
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

Every figure below is from the IP's sign-off in `.ci/run` on a clean clone of ed13a2e on two CPUs, the corners without mismatch and eight samples each. Codes 0 and 31 are the bench's own clock runs of those codes, from the vertex runs on the same commit (section Range over the vertices).

| Corner | Code 0 (%) | Untrimmed, code 16 (%) | Code 31 (%) | Codes, chop low and high | Code | Trimmed (%) | Polarity checks, errors |
|---|---|---|---|---|---|---|---|
| tt | 40.48 | 51.27 | 63.89 | 14, 14 | 14 | 49.84 | 8, 0 |
| slow | 40.08 | 54.64 | 71.41 | 11, 11 | 11 | 50.14 | 8, 0 |
| fast | 41.14 | 48.44 | 57.27 | 20, 20 | 20 | 50.32 | 8, 0 |

Eight mismatch samples at each corner:

| Corner | Untrimmed (%) | Driven codes | Trimmed (%) | Polarity errors |
|---|---|---|---|---|
| tt | 49.97 to 51.99 | 14 to 17 | 49.74 to 50.81 | 0 |
| slow | 52.87 to 55.47 | 10 to 14 | 49.89 to 50.77 | 0 |
| fast | 47.36 to 49.14 | 19 to 23 | 50.04 to 50.90 | 0 |

Rows `duty_trimmed` and `duty_trimmed_mismatch` are met at every corner and sample. The 27 runs took 35.2 CPU-minutes in that run. The decision table below is of the earlier driver, with switched capacitors on node b (commit 86baf9b), and shows how the bench reads a search; the codes and levels differ with the present trim.

The comparator's input at each decision at tt, without mismatch:

| Decision | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Chop | low | low | low | low | low | high | high | high | high | high |
| Code | 16 | 24 | 20 | 18 | 17 | 16 | 24 | 20 | 18 | 19 |
| Clock level (%) | 49.49 | 51.50 | 50.54 | 50.01 | 49.74 | 49.49 | 51.50 | 50.54 | 50.01 | 50.26 |
| Input (mV) | -9.21 | +26.78 | +9.61 | +0.07 | -4.78 | +9.20 | -26.77 | -9.61 | -0.06 | -4.46 |
| `duty_hi` | 0 | 1 | 1 | 1 | 0 | 0 | 1 | 1 | 0 | 1 |

With `chop` high the comparator's inputs are swapped, so its input changes sign. The clock's average drifted by at most 0.05 mV over a decision run at tt and slow and 0.18 mV at fast.

We note two things about the trimmed duty:
- The detector balances the clock's mean level, while the row reads the duty at vdd/2. The output's edges are not symmetric about vdd/2, so its mean level sat 0.3 to 0.4 % below the duty on the earlier driver, and every trimmed duty landed 0.1 to 0.6 % above 50 %; with the present trim's larger steps the trimmed duty lands on either side, 49.74 to 50.90 % over the samples.
- The chop cancels the comparator's offset but not a mismatch of the mid-rail divider's resistors, which moves the trim point directly. In fast sample 2 the inputs at code 31 in the two chop states put the mid-rail average 4.8 mV high, about 0.25 % of duty.

On the earlier driver one sample took 60 s at tt, 54 s at slow and 82 s at fast (wall time, one ngspice process at a time, mean of nine runs with three running side by side), with 18 to 24 ngspice runs a sample.

## Range over the vertices

Each vertex of the specification's range and each crossing was run alone on one core without mismatch (`python3 tools/crossings.py --benches duty duty_det --jobs 2`, commit ed13a2e, the crossings record of the duty bench), and tt, slow and fast the same way (`TOMVARA_CORNER=... python3 benches/duty.py`, same commit). Codes 0, 16 and 31 are the bench's own clock runs of those codes.

| Corner | Code 0 (%) | Code 16 (%) | Code 31 (%) | Codes, chop low and high | Code | Trimmed (%) |
|---|---|---|---|---|---|---|
| tt | 40.48 | 51.27 | 63.89 | 14, 14 | 14 | 49.84 |
| slow (`ss_1v71_hot`) | 40.08 | 54.64 | 71.41 | 11, 11 | 11 | 50.14 |
| fast (`ff_1v89_cold`) | 41.14 | 48.44 | 57.27 | 20, 20 | 20 | 50.32 |
| `tt_1v71_cold` | 39.36 | 49.91 | 63.38 | 16, 16 | 16 | 49.91 |
| `tt_1v71_hot` | 41.46 | 54.13 | 68.65 | 10, 10 | 10 | 49.59 |
| `tt_1v89_cold` | 39.59 | 48.86 | 59.96 | 18, 18 | 18 | 50.00 |
| `tt_1v89_hot` | 41.58 | 53.00 | 65.66 | 11, 11 | 11 | 49.62 |
| `ss_1v71_cold`, `slow_cold` | 36.85 | 49.79 | 66.25 | 17, 17 | 17 | 50.52 |
| `ss_1v89_cold` | 38.65 | 49.51 | 62.74 | 17, 17 | 17 | 50.12 |
| `ss_1v89_hot` | 40.29 | 53.08 | 67.41 | 12, 12 | 12 | 49.88 |
| `ff_1v71_cold` | 40.92 | 49.06 | 59.51 | 18, 18 | 18 | 50.11 |
| `ff_1v71_hot`, `fast_hot` | 43.23 | 54.90 | 68.26 | 8, 8 | 8 | 49.43 |
| `ff_1v89_hot` | 43.29 | 53.95 | 65.90 | 9, 9 | 9 | 49.64 |
| `slow_rc_low` | 41.77 | 56.01 | 72.61 | 9, 9 | 9 | 49.94 |
| `fast_rc_high` | 40.29 | 47.68 | 56.67 | 21, 21 | 21 | 50.07 |

Design review case H3 is met: every search ends between codes 8 and 21, at least 8 codes from either end, with no polarity error, and the eight mismatch samples of tt, slow and fast end on codes 10 to 23 (section Results). Code 16 still spans 47.7 to 56.0 % over the vertices, but the trim now covers 16 to 31 % at each, because it sets stage 3's drive ratio instead of hanging switched capacitors on node b (failure note on the trim's drift, section Fix). The steps are 0.4 to 1.6 % a code and grow toward both ends of the code, so the trimmed duty lands within 49.4 to 50.5 % here.

## Design review case R8

`make duty-review` (`tools/duty_review.py`) applies patches to a copy of the cells and runs the bench there at each corner without mismatch, outside CI. The comparator's positive input reads 30 mV high (a source in series with its gate in the copy), and the first divider's slave latch has one load resistor 15 % above the other, which moves the forwarded clock's duty by 2 % at tt, in either direction. Every run trims into 48 to 52 %. The record is "Duty bench on patched copies". The worst is 51.78 % at slow with the duty skewed high, where the chop-low pass ends on code 0.
