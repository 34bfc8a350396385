# Varactors on vosc fold the tuning curve inside vi's window

## Failure
Moving the coil's centre tap to the regulator's vosc (1.42 V) with vi and vp still resting at vdd/2 cuts the integral gain at vdd/2 to 105 to 305 MHz/V over the corners, against 355 to 440 MHz/V with the tank on vdd (secants over 0.8 to 1.0 V), and above about 1.0 V of vi the gain changes sign. On the extracted tank at code 8 (`make vosc-study` on 68fa0f6, recorded in the note on varactor bias with the wells on vosc) the frequency over vi from 0.5 to 1.3 V is:

| Corner | Centre tap | 0.5 V | 0.9 V | 1.1 V | 1.3 V | Peak at |
|---|---|---|---|---|---|---|
| tt | vdd | 3.827 | 3.986 | 4.060 | 4.106 | beyond 1.3 V |
| tt | vosc | 3.960 | 4.089 | 4.104 | 4.076 | 1.1 V |
| slow | vosc | 3.860 | 4.024 | 4.067 | 4.070 | 1.2 V |
| fast | vosc | 3.984 | 4.077 | 4.081 | 4.046 | 1.0 V |

Frequencies in GHz. Across the monitor's window (vdd/2 +- 0.4 V) the loop would meet a tuning curve that falls again, so the search and the lock would both fail at fast.

## Cause
The pfet_01v8 varactor's C-V edge sits about 0.9 V below its well at 27 C and moves about 0.25 V from -40 to 125 C. With the well at vdd that edge lies at vi = 0.70 to 1.15 V over the corners and temperatures, which is why vdd/2 was the rest point. With the well at 1.42 V the edge lies at 0.40 to 0.70 V, and vdd/2 lands on the flat bottom of the curve (large varactor slope 79 to 231 fF/V at 27 C against 1497 to 1601 fF/V on vdd). Shorter channels move the edge up only a little: at L 0.15 um it sits at 0.70 V with a C ratio of 2.0, against 0.50 V and 3.2 at L 0.5 um (one side at tt and 27 C, same run), so a short varactor would trade most of its range for 0.2 V. The specification names the device.

Referring lf_prop's divider and lf_int's preset to vosc does hold each varactor's bias independent of vdd, but it puts the rest point near 0.55 V. Today's window needs 0.4 V of compliance under its lower trip, so the window cannot simply follow.

## What the regulator buys
The `vco` bench on 2da754f holds vi and vp at the same gate-to-well bias (vdd/2 below the well) and moves vdd from 1.71 to 1.89 V on the code nearest 4 GHz:

| Corner | Code | Tank on vdd (MHz/V) | Tank on the regulator (MHz/V) | Tank on an ideal vosc (MHz/V) |
|---|---|---|---|---|
| tt | 7 | -385.1 | 1.11 | 1.80 |
| slow | 5 | -397.3 | 1.65 | 2.59 |
| fast | 8 | -266.1 | 6.03 | 6.53 |

The ideal-vosc column is every path that bypasses vosc: the bank's gates and mid-rail on vdd, the tail's reference and the first divider's load. It stays under the specification's 10 MHz/V at every corner, so the bank's switch drivers can move to vosc with the rest of the tank, without being needed for the row. With the well on vdd, vi held, the varactors alone give most of the -385 MHz/V, which is also the gain with which noise on vosc would reach the output if Cint and the preset were referred to vss.

## Fix
The tank now sits on vosc with its controls referred to it:
- lf_int's preset divider gives vi 0.4225 of vosc (0.60 V), and Cint hangs from vosc, so vi holds its distance under the well and vosc's noise moves gate and well together.
- lf_prop's divider gives vp 0.331 of vosc (0.47 V) and Cp hangs from vosc. R is 22.6 kOhm (below).
- The monitor's trip string hangs from vosc, with trips at 0.954 and 0.248 V at every corner and temperature (`make vi_mon`), under the fold and over the pumps' sinks.
- The bank's mid-rail divider and holds are on vosc, and its switches' gates are driven by inverters on vosc (`bank_drv`), so a closed switch's resistance no longer follows vdd (design review Q2). The gates at 1.42 V instead of vdd cost the pair's margin 0.14 at code 15 at slow (`gm` 3.30 to 3.16, `tank` 3.18 to 3.14, benches at slow on 904e625 and f2ca3f6).

vp's rest was chosen on the small varactor's gain against vp at code 8 with vi at its centre (oscillator runs at each corner and temperature on ce332a8):

| Corner | Temp (C) | Kp at 0.45 V | Kp at 0.50 V | Kp at 0.55 V | Kp at 0.60 V |
|---|---|---|---|---|---|
| tt | -40 | 45.8 | 43.8 | 40.9 | 36.8 |
| tt | 27 | 49.4 | 48.5 | 46.8 | 44.5 |
| tt | 125 | 44.0 | 45.8 | 46.4 | 46.8 |
| slow | -40 | 51.7 | 48.5 | 44.9 | 40.2 |
| slow | 125 | 48.1 | 49.8 | 50.6 | 50.6 |
| fast | -40 | 40.2 | 38.7 | 36.6 | 33.2 |
| fast | 125 | 39.8 | 41.4 | 42.4 | 42.6 |

Kp in MHz/V. At 0.55 V the cold end's gain fell furthest, and the model bench at tt gave a bandwidth of 1.29 MHz at -40 C on the lowest reference (vp at 0.55 V, R 20 kOhm). Between 0.45 and 0.50 V the gain moves least with temperature, and the proportional pump's sink stays within 7 % of its source (down to 0.45 V at slow), so vp rests at 0.47 V. There the model bench at fast still gave 1.29 MHz (vp at 0.47 V, R 20 kOhm), so R rose 13 %, to 22.6 kOhm, which gave 1.47 to 2.23 MHz at tt, 1.64 to 2.45 at slow and 1.42 to 2.05 at fast (model bench on 3f1304b). The pump cell re-balanced for the lower window then gave a charge near zero offset about 1.4 times its DC current (failure note on the pump's lower window), and the bandwidth rose to 2.17 to 3.13 MHz at tt and 2.29 to 3.25 at slow (model bench on d0c2a39). R is now 17.0 kOhm, which gives 1.61 to 2.23 MHz at tt, 1.65 to 2.27 at slow and 1.63 to 2.13 at fast, with peaking at most 0.90 dB (model bench on e70bf19).

With the tank on vosc the `vco` bench gives, on f2ca3f6:

| Corner | Code | vosc tied to vdd (MHz/V) | On the regulator (MHz/V) | On an ideal vosc (MHz/V) |
|---|---|---|---|---|
| tt | 7 | -362.7 | 5.36 | 6.06 |
| slow | 5 | -405.0 | 4.26 | 5.18 |
| fast | 8 | -207.8 | -1.24 | -0.83 |

Before the tail mirror moved to L 1.5 the regulated figure at fast was 13.5 MHz/V, nearly all of it the tail's reference falling with vdd (bias cell note).
