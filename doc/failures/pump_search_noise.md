# Pump zero search stalls on the deck's charge noise

Seen: in the CI run on a clean clone of 3516c2a (8 CPUs), two runs failed at slow.
- The `model` bench at slow stopped in the pump characterisation at -40 C: "pumps_-40: no zero of the integral charge within 4 runs (last 6.12e-17 C at -0.10 ps)".
- The `pump` bench at slow, mismatch sample 7, stopped on its own drift check: "the integral charge moved to 1.13e-17 C over the spur run". The check allows twice the search tolerance, about 1.2e-17 C at this slope.

The first failure repeats alone (`pumps.characterise` at slow and -40 C, with the secant's points printed). The search tolerance is 0.25 ps times the integral pump's slope, 6.4e-18 C with a slope of 25.5 uA.

| Run | Offset (ps) | Integral charge of the read cycle (C) |
|---|---|---|
| 0 | -1.476 | +1.82e-17 |
| 1 | -2.191 | -2.53e-17 |
| 2 | -1.775 | -2.03e-17 |
| 3 | -0.097 | +6.12e-17 |

From run 0 to run 2 the charge moves by 3.9e-17 C over 0.30 ps of offset, five times what the slope gives (7.6e-18 C). So the cycle's charge carries noise of about 2e-17 C, three times the search tolerance, or about 0.8 ps of offset. The secant step from runs 1 and 2 then lands 1.7 ps away. The same noise explains the second failure, where the spur run's last cycle reads 1.13e-17 C at the zero the search found.

Cause: the pump deck's 50 ps largest step with a 1e-18 C charge tolerance (pump notes, section on the step change). Its check covered the pump bench at tt, slow, fast and two tt samples, and the characterisation at tt. It did not cover the characterisation at -40 and 125 C of every corner, nor the ten samples a corner.

Fix: the deck's largest step is 20 ps. On the two failing cases, run alone with the CI run's headers:

| Case | 50 ps | 20 ps | 5 ps |
|---|---|---|---|
| characterisation, slow, -40 C: zero (ps) | no zero in 4 runs | -1.817 (3 runs) | -1.811 (1 run) |
| `pump`, slow sample 7: spur (dBc), offset (ps) | drift check failed | -58.66, 10.13 | -58.66, 10.12 |

The third failure, `pump` at fast sample 4 (drift 1.65e-17 C), was not rerun, because the copy of its run stopped in the kit's BSIM4 parameter check on the reproduction's set-up, and no whole CI has run at 20 ps. The figures of the pump notes' tables are of the 50 ps deck.

## Second failure: the default reltol

Seen: in the CI run on bbc94cb (8 CPUs), at the 20 ps step, the `model` bench at tt stopped in the pump characterisation at -40 C: "pumps_-40: no zero of the integral charge within 4 runs (last -7.96e-18 C at 8.74 ps)". The short-resistor fault then failed too, because `bandwidth_low` had no figure at tt.

It repeats alone. The secant's four runs lay between 8.63 and 9.00 ps, with charges of -1.15e-17 to +1.10e-17 C against a tolerance of 8.2e-18 C, and no two of them gave a slope of the right size. Thirteen search runs 0.05 ps apart around the zero at slow and -40 C (three cycles held, each cycle read) show that the step was not the cause:

| Deck | Charge left about a line through the 13 runs, rms (C) | As offset (ps) | Zero from the line (ps) | CPU s a three-cycle run, seven at once |
|---|---|---|---|---|
| 20 ps step, default reltol (1e-3) | 1.1e-17 to 1.8e-17, in every cycle read | 0.4 to 0.7 | -1.61 | 20 |
| 20 ps step, reltol 1e-4 | 3.4e-19 to 4.6e-19 | 0.02 | -1.91 to -1.92 | 37 |
| 50 ps step, reltol 1e-4 | 3.0e-19 | 0.01 | -1.90 to -1.94 | 35 |

At tt and -40 C the same comparison at 20 ps gave 6.9e-18 C at the default reltol and 4.3e-18 C at a 5 ps step. Cause: ngspice's default relative tolerance lets each pulse's charge wander by about a tenth of a per cent, and the up and down pulses carry some 5e-15 C each at slow, so the net charge of a cycle carries 1e-17 C of noise whatever the step. The first fix (the step from 50 to 20 ps) only halved it. The secant then made it worse, since two points a fraction of a picosecond apart give a slope made of noise.

Fix:
- The pump deck's transient runs at reltol 1e-4 (`pumps.RELTOL`), set in its control block just before the transient. Set for the whole deck, the filters' plain operating point at slow and -40 C fell into source stepping for nine minutes.
- The search may take six runs, and its secant is taken only through points whose charges differ by more than the tolerance's charge (below).
- The step stays at 20 ps. At 50 ps with reltol 1e-4 the run cost about the same.

Rerun alone with the fix, characterisation at -40 C: tt gives 8.48 ps in 2 runs (secant at the default reltol: no zero in 4), slow -1.83 ps in 1 run (five runs before), and at 125 C fast gives 1.19 ps in 1 run. The `pump` bench at tt, slow and fast with reltol 1e-4 gives -65.48, -61.38 and -73.88 dBc and 14.17, 13.79 and 11.12 ps, against -65.42, -61.33 and -74.32 dBc and 14.25, 13.77 and 11.25 ps in the pump notes' table. Those three runs set reltol for the whole deck; with it set for the transient alone, as kept, slow gives -61.37 dBc and 13.78 ps. A run costs 217 to 310 CPU-s with four to seven other runs on the machine, against 172 to 290 s at the default reltol in the CI run on bbc94cb.

## Third failure: a fixed slope on the kinked curve

Seen: in the CI run on 70870ed (8 CPUs), with the fix above but a search that stepped with the probe's slope alone (Newton), the `pump` bench failed at fast samples 1, 7 and 10: "no zero of the integral charge within 6 runs", last -1.34e-16 C at 12.54 ps, -1.81e-17 C at 17.96 ps and -2.57e-16 C at 16.05 ps. Every other pump run and the model's characterisations at three corners passed.

At sample 1 the six runs gave +4.2e-16, -3.3e-16, +2.6e-16, -2.1e-16, +1.7e-16 and -1.3e-16 C: each step overshot the zero by nine tenths of the last error. The probe measures the slope from 0 to -10 ps, the down side of the kink at zero offset, 23.3 uA there. With that sample's mismatch the zero lies at +12 to +18 ps, on the up side, where the slope is about 42 uA, so a step with the probe's slope goes 1.8 times too far.

Fix: the step takes the secant through the last two points when their charges differ by more than the search tolerance's charge (6 to 12e-18 C, twenty times the deck's noise at reltol 1e-4) and the secant is positive, and the given slope otherwise. Tests hold the sample's two points, a steep up side, and two points within the noise.

With it, `signoff sim signoff/tomvara.toml pump --corner fast` passed the nominal run and all ten samples: samples 1, 7 and 10 at 15.78, 18.37 and 21.65 ps of static phase error and -76.96, -76.74 and -67.13 dBc of spur.
