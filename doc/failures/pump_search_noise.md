# Pump zero search stalls on the deck's charge noise at slow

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
