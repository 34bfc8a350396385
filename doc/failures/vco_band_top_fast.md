# Band top short at fast and 125 C

At the fast corner the product tank's code 0 reaches only 4061 MHz at 125 C with vi at centre and vp at rest, against 4149 MHz at 27 C. The search needs 4.1 GHz (32 times 128.125 MHz) with vi near centre, so the references from 127.54 MHz up end in cal_fail at fast and 125 C. Most of that loss is the large varactor's own drift, because its threshold falls with temperature and its capacitance at a fixed vi rises.

We did not take fixed load off the tank. The tracked well bias of the integral range's second attempt moves the top by itself, since the varactor no longer gains capacitance when hot.

| Corner | Tank | Code 0 at 27 C (MHz) | Code 0 at 125 C (MHz) |
|---|---|---|---|
| fast | product (doubled varactor) | 4149 | 4061 |
| fast | tracked, L 0.5 | 4144 | 4117 |
| tt | tracked, L 0.5 | 4213 | 4170 |
| slow | tracked, L 0.5 | 4261 | 4198 |

The figures are from the schematic, from `tomvara.oscillator.survey` with vi at centre and vp at rest, on the product cells and on a copy with the tracked tank (described in the integral range note), each at its corner's process, supply and passives. With the tracked tank code 0 holds 4.1 GHz at centre at every corner and temperature we ran. The band search itself was not replayed on the copy, so search_centre stays listed until the tank is taken into cells and the model bench is run at fast. The short-channel tracked tank of the same note lowers the whole band, and its code 0 at fast is only 4052 MHz at 27 C. The split varactor pair of that note also holds the top, with code 0 at 4105 MHz at fast and 125 C.
