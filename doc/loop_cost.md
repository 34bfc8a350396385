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

## Cost of the `cycles` bench

The bench first ran the warm-up alone, read the tank's frequency and fb's edges from it, and then ran the whole deck again from a second seed and operating point with vi corrected and the reference placed. The warm-up was simulated twice. It now runs as one transient that pauses three times in the control section:
- before the reference's first edge, where fb's edges are projected at the target frequency and the reference and pump enable are placed on them;
- at the end of the warm-up (40 ns), where the tank's frequency over its second half gives the error, and a first charge of the vi step (error over Ki) times 40 pF goes onto vi;
- 2.2 ns later, where the step that charge made gives the node's own capacitance (40.8 pF at tt), and a second charge finishes the move.

The reference starts during the warm-up's last cycle, while the pumps stay off until a cycle and a half before the counted window, so the run simulates 145 to 148 ns rather than 172 ns over two runs. The bench checks that the error ngspice corrected for is the one it reads from the saved tank waveform, within 10 kHz.

The figures that the change must not move, from `TOMVARA_CORNER=X python3 benches/cycles.py` on the parent of the change (tt) or the CI run on e513d6e (slow, fast), and from this change:

| Corner | count_error | sign_errors | warm_error_mhz before, after | power_mw before, after |
|---|---|---|---|---|
| tt | 0, 0 | 0, 0 | -2.272, -2.315 | 20.966, 20.971 |
| slow | 0, 0 | 0, 0 | -2.75, -2.698 | |
| fast | 0, 0 | 0, 0 | -0.72, -0.855 | |

The vi node's capacitance read by the first charge was 40.8 pF at tt, 45.7 pF at slow and 36.3 pF at fast, and the two charges moved vi to within 0.01 mV of the step asked for at tt.

CPU seconds of the ngspice runs after the oscillator fits, on core 3 with the tt fit held fixed, measured one after the other:

| Run | Parent of the change | This change |
|---|---|---|
| warm-up seed and run | 14 + 105 | |
| cycles seed and run | 14 + 425 | 13 + 393 |
| In all | 558 | 406 |

The same parent code took 13 + 104 + 10 + 261 = 388 s an hour earlier on the same core, so the cost a step moves by up to two thirds with the load of the machine, and only runs made next to each other compare. At slow and fast the one transient took 420 s (shared core) and 505 s (alone), and the oscillator fits 230 to 290 s on a shared core, so the bench is still over 6 CPU-minutes a corner before the fits are made cheaper.
