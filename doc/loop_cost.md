# Cost of the whole transistor loop

Before the settling run was built we timed the whole transistor deck of `cells/tomvara.spice` (every block on transistors, driver into 200 fF) on a 20 ns slice at tt, one ngspice thread, trap integration with a 5 ps step ceiling and the KLU solver. The slice starts from the operating point with the oscillator kicked and the pumps off. `python3 tools/loop_cost.py` makes the figures below.

| Figure | Value |
|---|---|
| Accepted time steps in 20 ns | 4806 |
| CPU time | 47.9 s |
| Cost a step | 9.96 ms |
| Projected 2.5 us settling run | about 100 minutes |

The sparse solver that ngspice picks by default cost 12.8 ms a step on the same slice, so the transistor decks select KLU (never for `.noise`).

At about 100 minutes a corner the whole transistor deck cannot serve as the settling run within 30 minutes. The `loop` bench therefore settles on transistor bias, PFD, pumps, filters and vi monitor around a behavioural oscillator and divider. The oscillator's f(vi, vp) on the chosen bank code and the divider chain's latency are fitted at the same corner from transistor runs made by the same bench. Bench `cycles` runs the whole transistor deck for ten reference cycles from lock at every corner, which shows the count and the sign of the correction on transistors.
