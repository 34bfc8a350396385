# CI cost

The architecture's section on budgets sets the CI time: a CI machine may have two cores and `.ci/run` has 120 minutes there, so the budget is 30 minutes on 8 cores and under 100 minutes on 2 (`taskset -c 0,1 bash .ci/run`), with no row, corner, sample or fault dropped. signoff sizes its pool from the CPUs the process may use, and so does every bench (`spice.workers()`), so `taskset -c 0,1` stands for a two-core machine.

## Where the time goes

Every bench logs `bench NAME at CORNER [sample S]: wall time N s, cpu time N s`, the CPU time being user plus system time of the bench and every ngspice run it waited for. `.ci/run` prints them all with `tools/ci_cost.py`, as a table by run and a total by bench and by fault, after `make check`.

The totals below are what `.ci/run` printed (`tools/ci_cost.py`) in three runs on clean clones on 8 CPUs (section Runs), summed by bench and by fault. A run whose bench failed or ran out of time logged no time and is not counted; the per-run tables are in those runs' output.

| bench or fault | 3516c2a: runs | cpu minutes | bbc94cb: runs | cpu minutes | 70870ed: runs | cpu minutes |
|---|---|---|---|---|---|---|
| pump | 31 | 93.8 | 33 | 124.3 | 30 | 199.7 |
| model | 2 | 62.3 | 2 | 59.7 | 3 | 112.5 |
| duty | 25 | 78.0 | 27 | 100.9 | 27 | 105.0 |
| loop | 3 | 80.2 | 2 | 62.4 | 3 | 98.1 |
| cycles | 3 | 56.9 | 3 | 66.2 | 3 | 66.4 |
| fault lf_prop_short_resistor | 2 | 48.5 | 1 | 18.5 | 2 | 57.8 |
| flow | 1 | 34.3 | 1 | 42.0 | 1 | 39.2 |
| vco | 3 | 33.7 | 3 | 31.4 | 3 | 33.7 |
| logic | 1 | 2.2 | 1 | 2.3 | 1 | 2.3 |
| gm | 3 | 2.0 | 3 | 1.8 | 3 | 2.2 |
| fault lock_difference_cleared | 1 | 1.8 | 1 | 1.8 | 1 | 1.8 |
| fault tail_ratio | 3 | 1.6 | 3 | 1.6 | 3 | 1.6 |
| tank | 3 | 1.4 | 3 | 1.4 | 3 | 1.4 |
| reset | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| total | 82 | 497.0 | 84 | 514.4 | 84 | 721.6 |

On 70870ed a pump run cost 298 to 513 CPU-s, against 172 to 290 s on bbc94cb: its transient runs at reltol 1e-4 since that commit (failure note on the pump zero search). The model bench rose from about 30 to 37.5 CPU-minutes a corner for the same reason. Wall time ran ahead of CPU time wherever a bench's own pool ran beside signoff's: `vco` 1171 s of wall time for 681 CPU-s, `model` 1414 s for 2227 CPU-s with its workers, the pump's nominal runs 730 to 774 s for 391 to 473 CPU-s.

## Cuts

Each cut was taken only with a check that the figures it touches did not move by more than the tolerances set for the work: frequencies within 0.2 MHz, Kp and Ki within 1 %, the pump's offset within 0.25 ps, the spur within 0.2 dB, jitter within 2 %. Where a check missed a tolerance, the row says so.

| Cut | Check | Figures | Record |
|---|---|---|---|
| Oscillator points start from the deck's own operating point with a differential current pulse (no `.ic` across the coil), read 2 to 4.25 ns instead of 4 to 9 ns, and calibrate both controls inside the point's own deck | `vco` at tt, slow and fast, old method on 70fb0d5 against the new on 5a9bda2; pump gains at the same corners | bench figures within 0.21 MHz; 5 of 144 points off by more than 0.2 MHz (0.24 at most, codes 0 and 1); Ki within 0.3 %; Kp within 2 %, over the 1 % tolerance, because neither window is settled on vi and vp | failure note on the read window; 269 to 292 CPU-s a `vco` run against 459 to 551 |
| `vco` bench reads mid-rail on code 8 alone, since only the window's edges bear on its rows | `vco` at tt | every figure the same | commit 653bccd; 197 against 269 CPU-s |
| Pump deck at a 50 ps largest step with a 1e-18 C charge tolerance, later runs seeded from the probe's operating point, two-cycle search runs; the step is now 20 ps, because 50 ps stalled the zero search at slow in CI (failure note on the pump zero search) | `pump` at tt, slow, fast and two tt samples | offsets within 0.25 ps; spur within 0.2 dB except at fast (-73.71 to -74.32 dBc, the old figure being the one in error, failure note on the spur's time step) and on seed 1 with ten cycles (0.25 dB, from the zero's own 0.21 ps move) | pump notes, section "Check of the step change"; probe, search and spur from 96 to 111 down to 33 to 42 CPU-s |
| PFD deck reads the fourth reference cycle instead of the sixth | `make pfd` at tt | offset within 0.01 ps | commit 42a8e55; 49 against 74 CPU-s |
| `cycles` bench as one transient continued from its warm-up | `cycles` at tt, slow and fast | counts and signs unchanged; warm error within 0.14 MHz | loop cost note, section on the `cycles` bench; 406 against 558 CPU-s at tt |
| Noise budget: both tail currents in one run at a 4 ps step; the kicked run stays at 2 ps | the convergence check at tt and fast | tail row within 0.24 % with its step halved; the kicked run at 4 ps moved the pair's row 3.9 %, so it was not cut | noise budget note, sections Convergence and Cost |
| Worker pools from `len(os.sched_getaffinity(0))` in signoff's benches, the fits, the noise budget, the loop bench and `make -j` | | no figure depends on it | `spice.workers()` |

Cuts tried and not kept:
- one ngspice session a duty sample, later runs restarted through switched clamps: it failed a cold vertex and bypassed the runner's operating-point check (failure note on the duty bench's restart clamps);

Cuts not made:
- f(vi) from one slow ramp of vi in place of four points. Each point now costs a 2 ns start and a 2.25 ns read, so a ramp that gives each of the four levels a read of the same length, with the up and down halves averaged against the lag of vi behind its resistor, would run about as long as the four points.
- The bank from fewer codes with a residual check. The fits read all 16 codes at 27 C in one run split over the workers; the end temperatures already read five codes and map the rest.
- The settling run's step. Its largest step stays 20 ps, because a change there needs the hold, drift and model comparison checked at all three corners.

## Runs

Runs of `.ci/run` on clean clones with an empty HOME (`env -u HOME CI=true`), on this machine of 8 CPUs, and the project's CI run on bbc94cb, also on 8 CPUs.

On two CPUs (`taskset -c 0,1 bash .ci/run`, clone of 69bc696, started 05:59 UTC) the run was stopped after 73 minutes, with the IP's sign-off about a fifth done. The vertices sweep of the crossings record ran on the other six CPUs throughout, so every CPU of the machine was busy. The run took:

| Part | Minutes |
|---|---|
| tank extraction | 0.2 |
| block decks at tt (`make -j2 all`) | 20.5 |
| pytest and the tank's sign-off | 2.5 |
| IP sign-off, until stopped | 50 |

In the IP's sign-off it had finished `vco` and `gm` at three corners, `model` at tt and `pump` at tt, 68.8 CPU-minutes with the tank's runs. With every CPU of the machine busy a run costs more CPU: `vco` took 635 CPU-s at tt there, against 197 s for the same code in the check of commit 653bccd, and `model` at tt took 1791 s, against 1615 s in a bench run of the same code on a machine with about 12 runs on its 8 CPUs. CPU figures from different loads do not compare.

On eight CPUs (`bash .ci/run`, clone of 3516c2a, started 07:13 UTC, nothing else running) `make check` took 87 minutes and failed: the tank's sign-off passed, and the IP's ended SIGNOFF FAIL. Parts: 7 minutes for the block decks, under a minute for pytest (674 cases passed), 5 for the tank's sign-off, 62 for the IP's benches and 13 for its faults. Its benches took 497 CPU-minutes, which on two CPUs would be at least 250 minutes; every CPU was busy, so each run cost more than it does alone (above).

The IP's sign-off failed on four runs, none of them a row:
- `model` at slow and `pump` at slow sample 7 and fast sample 4, on the pump deck's charge noise at its 50 ps step (failure note on the pump zero search). The short-resistor fault then failed too, because `bandwidth_low` had no figure at slow without it.
- `duty` at fast samples 4 and 8 ran past the bench's 6-minute time-out.

The pump deck's largest step is now 20 ps, and the duty bench's time-out 15 minutes. At 20 ps the characterisation at slow and -40 C finds its zero at -1.817 ps (-1.811 ps at 5 ps), and the pump bench at slow sample 7 gives -58.66 dBc and 10.13 ps (5 ps: -58.66 dBc, 10.12 ps). No whole CI has run on these two changes.

Against the targets: 87 minutes on 8 CPUs against 30, and about 250 CPU-minutes of benches against the 150 of the architecture's budget. The two-CPU target of 100 minutes is out of reach at this cost. The largest parts against the plan: `model` about 31 CPU-minutes a corner and its fault again (plan 5), `pump` 33 runs of about 3 (plan 0.6), `duty` 27 runs of about 3 (plan 0.5), `loop` about 27 a corner (plan 5), `cycles` about 19 (plan 6) and `flow` 34 (plan 17).

The project's CI on bbc94cb (8 CPUs) took 90 minutes and failed: `model` at tt stopped in its pump characterisation at -40 C, where the cycle's charge noise at ngspice's default reltol stalled the zero search even at the 20 ps step, and the short-resistor fault then lacked its tt figure; `loop` at tt logged no time, past its 30-minute time-out with every CPU busy (it takes 1219 CPU-s alone on two CPUs, with hold_error 10.50 ps and model_error 13.44 %). 674 pytest cases and the tank's sign-off passed.

On 70870ed (this machine, 8 CPUs, started 11:43 UTC; a loop bench on two CPUs ran beside it for its first ten minutes) `.ci/run` took 115 minutes and failed. 678 pytest cases and the tank's sign-off passed. The IP's sign-off failed on two items:
- `pump` at fast samples 1, 7 and 10: the zero search, then stepping with the probe's slope alone, overshot on the steeper up side of the charge curve for six runs (failure note on the pump zero search, third failure). With the mended secant, `signoff sim signoff/tomvara.toml pump --corner fast` passed the nominal run and all ten samples (samples 1, 7 and 10 at 15.78, 18.37 and 21.65 ps; samples 2 and 3 the same figures as in CI).
- the short-resistor fault: at tt its model run stopped on a non-physical operating point of the patched resistor's body (-32.75 and +21.51 V), which gmin stepping from the start did not leave, so the row had no figure there; at slow and fast the fault gave 1.30 and 0.63 MHz against the 1.4 MHz limit. The runner now tries source stepping third, and the model with the patch at tt then gives 0.714 and 1.309 MHz (failure note on the short-resistor fault's false operating point).

Every other run passed: `model` at three corners, `loop` at three (hold and model rows met), `cycles`, `duty` at 27 runs, `vco`, `gm`, `flow`, `logic`, `reset`. No whole CI has run on the two mends. At 115 minutes on 8 CPUs the run is within 5 minutes of CI's 120-minute stop, so the cost is the first work left: 721.6 CPU-minutes of benches against the architecture's 150.
