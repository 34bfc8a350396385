# Tail current noise through the oscillator's current sensitivity

The first full noise budget missed the jitter row at two corners. The figures are the noise step of the model bench (`noise.estimate`) on the schematic, at the lock at 125 MHz and each corner's own temperature, on the parameters of `TOMVARA_CORNER=<corner> python3 benches/model.py`. On the extracted tank the model bench alone gave 3.17 ps at tt.

| Corner | Jitter, 10 kHz to 100 MHz | Of which the tail and its bias |
|---|---|---|
| tt, 27 C | 2.18 ps | 2.15 ps |
| slow, 125 C | 0.85 ps | 0.70 ps |
| fast, -40 C | 4.31 ps | 4.29 ps |

## Cause

The tail current's low-frequency noise moves the tank's frequency through df/dI, which is -77 MHz per mA at tt, -103 at fast and -36 at slow (two oscillator runs with 160 uA added and taken at the tail node). Most of that noise is the flicker of the reference diode `xref` (4.2 um by 0.3 um), multiplied by 32 through the mirror, and the thermal noise of the 58 kOhm gate filter resistor. Below the filter's 550 kHz pole the tail's phase noise rises as 1/f^3 towards low offsets, while the loop's suppression |1 - H|^2 grows only as 1/f^4 below its bandwidth (2.0 MHz at tt). The closed-loop tail term therefore peaks at about -86 dBc/Hz near 300 kHz at tt.

The estimate in the note on the tail bias drift (0.24 ps at tt) integrated only from 2 to 100 MHz, open loop, and read the tail noise from a `.noise` run in which the `res_xhigh_po` filter resistor is silent. The kit's xhigh_po body is a behavioural element, and ngspice's noise analysis gives it no thermal noise. The noise budget now adds it from the heads' generators.

## Attempt

On a copy of the cells we moved the gate filter's pole to 27 kHz, with the filter resistor at l = 200 um (about 580 kOhm) and a second 50 um MIM beside the first (10 pF). The same noise step on the same parameters gave 0.80 ps at tt (tail 0.69 ps) and 1.41 ps at fast (tail 1.34 ps). The change is not in `cells/vco_tail.spice`. The RC is twenty times longer, so the bypass that charges the gate after `vco_en` must be retimed and the tail's settling checked again before it can go in.

A larger reference diode would cut the flicker in proportion to its area, and a lower df/dI would help every corner. Neither has been tried.

## Fix

The gate filter went into `vco_tail` with its pole at 12.5 kHz (1.26 MOhm and 10 pF), below the attempt's 27 kHz, with the bypass retimed to about 0.9 us and LVT switches so the tail settles within 1 % inside the sequencer's wait at every corner. The note on the tail current noise filter has the settling and noise figures. The noise budget has not yet been run on the new cell.

## Next attempt, a longer tail

On the extracted tank with the 12.5 kHz filter every corner met the jitter row, but the tail and its bias gave 774 of 872 fs at tt and 1325 of 1395 fs at fast, and the tail device's own flicker was most of it (663 and 1088 fs). The tail and the reference diode went to L 1 um with the overdrive kept (0.23 V at tt), the tail at 448 um by 1 um in 32 fingers of 14 um and the reference at one such finger, so the tail has 11 times the gate area. The second hold MIM went from 50 to 37 um so the tail's added 2.3 pF of gate keeps the filter's pole at 12.5 kHz.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `jitter_ps` | 0.872 | 0.604 | 0.532 | 0.468 | 1.395 | 0.899 |
| Tail and its bias, fs | 774 | 457 | 314 | 188 | 1325 | 779 |
| Tail device's flicker, fs | 663 | 271 | 268 | 106 | 1088 | 452 |
| Gate filter resistor, fs | 316 | 328 | 124 | 130 | 598 | 579 |
| `gm_margin` | 4.74 | 4.75 | 3.18 | 3.17 | 6.50 | 6.55 |

Before is the bench on commit 7441d69 with the split budget of commit 2e302a7, after is the bench on commit 08609b2 (`TOMVARA_CORNER=<corner> python3 benches/model.py`), and `gm_margin` after is `signoff sim signoff/tomvara.toml gm --corner <corner>` on 08609b2. The oscillator's rows moved little (`signoff sim signoff/tomvara.toml vco --corner <corner>` on 08609b2, against the sign-off run on 6222bf7):

| Row | tt | slow | fast |
|---|---|---|---|
| `fmin_ghz` | 3.743 (3.751) | 3.613 (3.617) | 3.783 (3.796) |
| `fmax_ghz` | 4.262 (4.265) | 4.256 (4.257) | 4.190 (4.199) |
| `overlap_min_mhz` | 127.3 (125.9) | 135.5 (134.7) | 99.0 (97.7) |
| `stress_v` | 1.834 (1.833) | 1.741 (1.740) | 1.926 (1.925) |
| `startup_ns` | 1.86 | 3.65 | 1.05 |
| `amplitude_v`, code 8 | 1.129 | 0.950 | 1.295 |

The tail drain's added capacitance lowers the top of the band by 9 MHz at fast. The ratio fault, drawn with 16 of the 32 fingers, still fails `gm_margin` at slow (1.79 against 3, the gm bench on a copy with the patch applied).

The jitter at fast is 0.90 ps, inside 1.0 ps, so no second attempt was needed. The gate filter's resistor is now the largest single term at every corner, and a lower filter pole or a smaller resistor with a larger capacitance would be the next step.

With the tail's set point moved from vdd/2 to the bandgap (commit c04adc6) the bench gives 0.643, 0.507 and 0.903 ps at tt, slow and fast. The bandgap's white noise raises the bias cell's share of the tail term from 92 to 334 fs at fast, and the tail's lower current at 1.89 V takes part of it back, so the target still holds.
