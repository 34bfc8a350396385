# Oscillator points read before vi recovers

Every tuning point now starts from the tank's own operating point, with no initial condition on outp and outn, and a differential current pulse at 0 ns puts about 0.83 pC across the tank. The pulse is scaled by the centre tap's rest current from the deck's first operating point, because the settled amplitude follows the tail current over the corners. The point is read from 2 to 4.25 ns at a 4 ps step with trap integration. The old deck held outp and outn 50 mV either side of vdd in its operating point, which drove about 19 mA through the coil, and read from 4 to 9 ns.

We compared both methods on the same points with the `vco` bench (48 points a corner) at tt, slow and fast, the old one on 70fb0d5 and the new one on 5a9bda2. The bench figures move by 0.21 MHz at most:

| Figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.75054 | 3.75066 | 3.61692 | 3.61685 | 3.79632 | 3.79643 |
| fmax_ghz | 4.26479 | 4.26489 | 4.25675 | 4.25693 | 4.19876 | 4.19874 |
| overlap_min_mhz | 126.08 | 125.94 | 134.71 | 134.67 | 97.89 | 97.69 |
| stress_v | 1.8333 | 1.8333 | 1.7402 | 1.7401 | 1.9252 | 1.9252 |
| startup_ns | 2.012 | 2.012 | 3.799 | 3.799 | 1.176 | 1.176 |
| tail_ma | 3.4478 | 3.4512 | 2.8044 | 2.8153 | 4.2102 | 4.2099 |
| amplitude_v | 1.1240 | 1.1241 | 0.9471 | 0.9466 | 1.2900 | 1.2903 |
| cpu time (s) | 528 | 269 | 459 | 292 | 551 | 339 |

Some runs shared their core with another run for part of the time, which raises their CPU time, the new fast run most (410 s of wall time for 339 s of CPU).

Point by point the new frequencies are higher by 0.11, 0.09 and 0.04 MHz on average at tt, slow and fast. Five of the 144 points differ by more than 0.2 MHz, the largest by 0.24 MHz, all on codes 0 and 1. Amplitudes agree within 0.6 mV, stress within 1.0 mV and the tail current within 1 %.

The pump bench's gains (code nearest 4 GHz, 50 mV steps) agree on Ki within 0.3 %, but Kp moves by up to 2 %:

| Corner | Kp old (MHz/V) | Kp new | Ki old (MHz/V) | Ki new |
|---|---|---|---|---|
| tt | 45.169 | 44.979 | 404.500 | 404.493 |
| slow | 52.074 | 51.965 | 468.063 | 468.060 |
| fast | 35.202 | 35.888 | 314.782 | 313.880 |

## Cause

Neither window is settled on vi. When the tank starts, the varactors' mean charge changes and lifts vi by about 2 mV, which then leaks back through the kit resistor from the bench source over tens of ns and more. We ran the worst point for 20 ns from the kick (tt, code 0, vi set to 0.7 V):

| 1 ns bin from (ns) | 3 | 4 | 6 | 9 | 14 | 19 |
|---|---|---|---|---|---|---|
| Frequency (MHz) | 4106.10 | 4106.04 | 4105.92 | 4105.82 | 4105.55 | 4105.35 |
| Mean vi (V) | 0.70179 | 0.70167 | 0.70146 | 0.70120 | 0.70086 | 0.70061 |

The old start follows the same curve, because releasing the coil's forced current also starts the tank at a large amplitude. At equal times the two starts agree within 0.2 MHz from 3 ns on, the old one reading up to 0.2 MHz higher. The old 4 to 9 ns window simply sits further down the recovery of vi. The kick's own run averages 4105.93 MHz over 4 to 9 ns, while the new bench read 4106.19 MHz and the old bench 4105.99 MHz at this point. With the code's slope of about 425 MHz/V, both read some 0.6 to 0.8 MHz above the frequency at the intended vi, by the same mechanism.

Kp is read from a 1.8 to 2.6 MHz shift, so 1 % is 18 to 26 kHz, and vp is also lifted at the start and recovers through its filter. At fast the stepped point's reading drops 13 kHz more than the centre's when only the window's last 1.25 ns are read, and those 1.25 ns alone give 35.62 MHz/V. A window ending at 3.75 ns read Kp 44.52, 52.43 and 34.91 MHz/V at tt, slow and fast, so the error moves with the window and has no fixed sign.

## Fix

We kept a 2 to 4.25 ns window, which holds every bench figure within 0.25 MHz and Ki within 0.3 %. A later window moves both methods along the same recovery and does not make either correct. Kp within 1 % needs each point corrected to its intended controls, from the mean vp and vi over its window and the code's own slopes, which would also remove the offset from both methods. That correction is open, so the pump bench's Kp carries about 2 % from this method.
