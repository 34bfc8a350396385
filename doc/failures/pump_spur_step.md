# Reference spur at fast not converged in time step

The pump bench's spur run used a 5 ps largest step with ngspice's default charge tolerance (10 fC). At fast the spur is under -73 dBc, so vp's ripple is small, and the figure followed the step: on one spur deck (the bench's run at fast on ac777d9, seven cycles at its zero of 11.25 ps) a 10 ps step gave -73.36 dBc, 5 ps gave -73.85 dBc and 2 ps gave -74.33 dBc. The 5 ps figure was therefore about 0.5 dB from its converged value.

The cause is the truncation error control. With the default charge tolerance, which is large against the few femtocoulombs a pump pulse carries, only the largest step bounds the error on the pump pulses. We set `chgtol=1e-18` on the pump deck, which puts the time steps on the pulses' edges, and raised the largest step to 50 ps for the quiet part of each cycle.

| Largest step | Charge tolerance | spur_dbc at fast |
|---|---|---|
| 10 ps | default | -73.36 |
| 5 ps | default | -73.85 |
| 2 ps | default | -74.33 |
| 5 ps | 1e-18 C | -74.26 |
| 20 ps | 1e-18 C | -74.32 |
| 50 ps | 1e-18 C | -74.24 |
| 100 ps | 1e-18 C | -74.36 |
| 50 ps | 1e-18 C, trtol=2 | -74.39 |

Every run with the tight tolerance lands within 0.15 dB of the 2 ps run. The bench's fast figure moved from -73.71 dBc (5 ps, ten cycles, on 70fb0d5) to -74.24 dBc (50 ps, seven cycles, on ac777d9), more than the 0.2 dB we allow a cost cut to move a figure, and the move is the old figure's own error. At tt and slow and on two mismatch samples the same change moved the spur by 0.14 dB at most.
