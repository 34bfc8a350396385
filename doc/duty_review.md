# Duty bench on patched copies

Written by `tools/duty_review.py` (`make duty-review`) from the bench `duty`, run without mismatch on copies of the cells with the patches below applied, at commit e08f065.

## Offset and skew low

Patches `tools/duty_review_offset.patch` and `tools/duty_review_skew_low.patch`.

| Corner | Untrimmed (%) | Code, chop low | Code, chop high | Code | Trimmed (%) | Polarity errors | Within 48 to 52 % |
|---|---|---|---|---|---|---|---|
| tt | 47.84 | 19 | 31 | 25 | 50.00 | 2 | yes |
| slow | 49.23 | 13 | 27 | 20 | 50.27 | 4 | yes |
| fast | 46.23 | 27 | 31 | 29 | 49.06 | 1 | yes |

## Offset and skew high

Patches `tools/duty_review_offset.patch` and `tools/duty_review_skew_high.patch`.

| Corner | Untrimmed (%) | Code, chop low | Code, chop high | Code | Trimmed (%) | Polarity errors | Within 48 to 52 % |
|---|---|---|---|---|---|---|---|
| tt | 52.14 | 3 | 15 | 9 | 50.20 | 3 | yes |
| slow | 55.78 | 0 | 2 | 1 | 51.78 | 2 | yes |
| fast | 49.80 | 11 | 25 | 18 | 50.27 | 3 | yes |

A decision whose clock lies within the planted offset of 50 % reads the offset's side in one chop state, so the copy's polarity errors are expected. The two chop states cancel them.
