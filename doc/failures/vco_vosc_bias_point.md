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
Not yet in `cells/`. The rest points and the monitor's trips move down under the fold, which sits near 1.0 V at fast and -40 C. Where they are referred is a trade. Referred to vosc (with Cint), the varactors see vi - vosc, so vosc's noise cancels on them. Referred to vss, a vosc that falls with temperature holds the varactors' bias point and cuts the tank's drift to about 40 % at -1.5 mV/K (integral range note, attempt 4), but the regulator's noise reaches the output through the full supply gain. At about 385 MHz/V the regulator's 21.5 nV/sqrt(Hz) at 1 MHz (tt) is 8.3 Hz/sqrt(Hz) of frequency noise, about -104.6 dBc/Hz at 1 MHz, against the oscillator's own -102.5 dBc/Hz at tt in the noise budget note, both before the loop's suppression. Referred to vss, the regulator's noise would have to fall about threefold to sit 10 dB under the oscillator's own. The pumps' sinks set how far down it can go (the last tables of the same run). The proportional pump, whose output stays near its rest point, gives a down current within 3.6 % of its up current at 0.55 V at every corner, so vp can rest there on today's cell. The integral pump at its 3 uA reference has no sharp compliance edge: its down current falls gently with the output, from 24.8 uA at 0.9 V to 23.5 uA at 0.45 V and 22.5 uA at 0.25 V at tt, so its mismatch to the up current grows from 1 % to 5 % at 0.45 V and 9 % at 0.25 V, at every corner alike. That mismatch moves the integral pump's zero and with it the static phase error, whose stretch row is already missed. A window of about 0.25 to 0.95 V on today's integral pump spans some 245 MHz at tt on the ideal vosc (extended by the slope at 0.4 V), against 279 MHz today over 0.5 to 1.3 V, about 12 % less integral range. The monitor's lower comparator must then trip near 0.25 V, and the model's vdd/2 centre must give way to the new rest point. None of it is built, and `integral_cover`, the static phase error and the spur must be rechecked in the same step.
