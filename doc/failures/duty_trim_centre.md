# Driver trim: code 16 sat 2.4 % low behind the real converter

The driver's stage 3 was sized on its block deck, whose source is a pair of inverters with 51.4 % duty, so that code 16 left that duty unchanged. The first run of the forwarded-clock bench, with the 4 GHz source, `cml_div2`, `cml2cmos` and the detector around the driver, gave these duties at vdd/2 without mismatch:

| Corner | Code 0 (%) | Code 16 (%) | Code 31 (%) | Trimmed (%) |
|---|---|---|---|---|
| tt | 43.42 | 47.64 | 51.12 | 50.19 (code 27) |
| slow | 45.22 | 49.27 | 52.85 | 50.27 (code 20) |
| fast | 42.42 | 46.28 | 49.47 | 49.49 (code 31, the end) |

The converter delivers 48.9 % at tt, and its output edges into the driver's first stage are slower than the block deck's inverters, so the driver took a further 1.2 % off at tt and 2.7 % at fast. At fast no code reached 50 %, and the search ended on code 31 in both chop states.

We widened XMN3 from 12 um to 16 um (two fingers of 8 um), which moves the fall of node c ahead and lengthens the output's high time. Narrowing XMP3 to 20 um was also tried and moved code 16 by 4.4 % at tt, too far, and XMN3 at 20 um moved it by 3.6 %. With XMN3 at 16 um:

| Corner | Code 0 (%) | Code 16 (%) | Code 31 (%) | Trimmed (%) |
|---|---|---|---|---|
| tt | 45.60 | 49.87 | 53.55 | 50.38 (code 18) |
| slow | 48.26 | 52.38 | 56.22 | 50.35 (code 8) |
| fast | 44.05 | 47.90 | 51.21 | 50.33 (code 27) |

The spread of code 16 over the corners grew from 3.0 % to 4.5 %, because the wider nfet gains more at slow than at fast. It leaves 1.7 % below 50 % at slow and 1.2 % above it at fast. The block deck (`make clk_drv`) still runs at all three corners, with code 16 at 53.3 % (tt), 52.3 % (slow) and 52.3 % (fast) on its own 51 % source.
