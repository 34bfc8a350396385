# CI cost

The architecture's section on budgets sets the CI time: a CI machine may have two cores and `.ci/run` has 120 minutes there, so the budget is 30 minutes on 8 cores and under 100 minutes on 2 (`taskset -c 0,1 bash .ci/run`), with no row, corner, sample or fault dropped. signoff sizes its pool from the CPUs the process may use, and so does every bench (`spice.workers()`), so `taskset -c 0,1` stands for a two-core machine.

## Where the time goes

Every bench logs `bench NAME at CORNER [sample S]: wall time N s, cpu time N s`, the CPU time being user plus system time of the bench and every ngspice run it waited for. `.ci/run` prints them all with `tools/ci_cost.py`, as a table by run and a total by bench and by fault, after `make check`.

The totals below are what `.ci/run` printed (`tools/ci_cost.py`) in four runs on clean clones on 8 CPUs and two on two CPUs (section Runs), summed by bench and by fault. The first three ran the benches' own pools beside signoff's runs (section Pools under the sign-off), so their figures are two to three times a run's CPU time alone. A run whose bench failed or ran out of time logged no time and is not counted; the per-run tables are in those runs' output.

| bench or fault | 3516c2a: runs | cpu minutes | bbc94cb: runs | cpu minutes | 70870ed: runs | cpu minutes | 0af8672: runs | cpu minutes | ed13a2e, two CPUs: runs | cpu minutes | 7d7a2f4, two CPUs: runs | cpu minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pump | 31 | 93.8 | 33 | 124.3 | 30 | 199.7 | 33 | 71.0 | 33 | 52.2 | 33 | 37.8 |
| model | 2 | 62.3 | 2 | 59.7 | 3 | 112.5 | 3 | 38.9 | 3 | 34.2 | 3 | 22.8 |
| duty | 25 | 78.0 | 27 | 100.9 | 27 | 105.0 | 27 | 31.0 | 27 | 35.2 | 27 | 36.3 |
| loop | 3 | 80.2 | 2 | 62.4 | 3 | 98.1 | 3 | 36.6 | 3 | 21.1 | 3 | 14.5 |
| cycles | 3 | 56.9 | 3 | 66.2 | 3 | 66.4 | 3 | 28.2 | 3 | 21.2 | 3 | 16.1 |
| fault lf_prop_short_resistor | 2 | 48.5 | 1 | 18.5 | 2 | 57.8 | 3 | 38.8 | 3 | 33.6 | 3 | 19.9 |
| flow | 1 | 34.3 | 1 | 42.0 | 1 | 39.2 | 1 | 19.6 | 1 | 18.2 | 1 | 20.8 |
| vco | 3 | 33.7 | 3 | 31.4 | 3 | 33.7 | 3 | 11.5 | 3 | 11.1 | 3 | 5.2 |
| logic | 1 | 2.2 | 1 | 2.3 | 1 | 2.3 | 1 | 1.0 | 1 | 0.9 | 1 | 0.9 |
| gm | 3 | 2.0 | 3 | 1.8 | 3 | 2.2 | 3 | 0.9 | 3 | 0.7 | 3 | 0.3 |
| fault lock_difference_cleared | 1 | 1.8 | 1 | 1.8 | 1 | 1.8 | 1 | 1.1 | 1 | 0.9 | 1 | 1.2 |
| fault tail_ratio | 3 | 1.6 | 3 | 1.6 | 3 | 1.6 | 3 | 0.8 | 3 | 0.7 | 3 | 0.3 |
| tank | 3 | 1.4 | 3 | 1.4 | 3 | 1.4 | 3 | 1.0 | 3 | 0.8 | 3 | 1.0 |
| reset | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 | 1 | 0.0 |
| total | 82 | 497.0 | 84 | 514.4 | 84 | 721.6 | 88 | 280.3 | 88 | 230.9 | 88 | 177.1 |

On 70870ed a pump run cost 298 to 513 CPU-s, against 172 to 290 s on bbc94cb: its transient runs at reltol 1e-4 since that commit (failure note on the pump zero search). The model bench rose from about 30 to 37.5 CPU-minutes a corner for the same reason. Wall time ran ahead of CPU time wherever a bench's own pool ran beside signoff's: `vco` 1171 s of wall time for 681 CPU-s, `model` 1414 s for 2227 CPU-s with its workers, the pump's nominal runs 730 to 774 s for 391 to 473 CPU-s.

## Pools under the sign-off

signoff runs as many bench runs at once as the process has CPUs, and hands each command bench one core, which it states in `OMP_NUM_THREADS=1`. Until fd6f59a the benches sized their own ngspice pools from every CPU the process may use, so the `model` bench at three corners and its fault at three more each started eight ngspice runs beside signoff's eight runs. With three runs or more on each CPU every run cost about three times its CPU time alone:

| Runs of one pump search deck (`pump_search0.sp`, tt) on 8 CPUs | CPU-s each |
|---|---|
| one alone | 8.3 |
| eight at once, one a CPU | 8.3 to 9.3 |
| 24 at once | 12.8 on average |

`spice.workers()` now takes the smaller of the usable CPUs and `OMP_NUM_THREADS`, so a bench under signoff runs its ngspice runs one at a time and every CPU holds one run. The IP's sign-off on fd6f59a (8 CPUs, nothing else running, stopped in the `loop` runs) gave these CPU times, against the CI run on b1ad1fe:

| Bench | runs | CPU-s a run, fd6f59a | CPU-s a run, CI on b1ad1fe |
|---|---|---|---|
| `model` | 3 | 831 to 851 | 2211 to 2311 |
| `pump` | 33 | 128 to 189 | 317 to 754 |
| `vco` | 3 | 244 to 278 | 638 to 698 |
| `duty` | 27 | 67 to 184 | 199 on average |
| `cycles` | 2 | 537 and 601 | 1130 on average |
| `gm` | 3 | 18 to 22 | 40 on average |

No figure depends on the pool size.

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
| Worker pools from `len(os.sched_getaffinity(0))` in signoff's benches, the fits, the noise budget, the loop bench and `make -j`, capped by the cores signoff grants a run (`OMP_NUM_THREADS`) | | no figure depends on it | `spice.workers()`, section Pools under the sign-off |
| Pump zero search: the first step's secant goes through the probe's zero-offset cycle, which has the search runs' history; the spur run has eight cycles, and a ninth to sixteenth only when vp still spreads over the settle limit | `pump` at tt, slow and fast; `signoff sim` of `pump` at slow, nominal and ten samples | spur within 0.09 dB and offset within 0.12 ps (tt, slow, fast and slow samples 1 to 3, the others having no earlier figures); Kp, Ki and code the same; no slow sample needed the second spur run (largest spread 0.31 mV, sample 4) | commit 357eecb; 16 simulated cycles a run against 20 at tt and slow, 18 against 20 at fast |
| Duty bench: the detector of each run starts from node sets of the nearest earlier run in the same chop state, so direct Newton converges (7 to 20 iterations) where gmin stepping took up to 18 s a run at fast | `duty` at tt, slow and fast; `signoff sim` of `duty` at fast, nominal and eight samples, before and after | every code the same; duty within 1e-7 %; detector input steps within 0.015 mV | commit ab47328; fast 1392 against 701 CPU-s for nine runs; tt 74 against 64, slow 69 against 60 |
| The model bench's oscillator transients (the 27 C bank, the tuning sweeps, the kicked run and the tail step) on ngspice's KLU solver; the noise decks stay on the default solver, because ngspice 45 refuses a noise analysis under `option klu` | `model` at tt, slow and fast | banks within 7.6 kHz; bandwidths within 0.05 %; jitter within 0.007 %; every count the same | about a tenth off each transient run (isf 142 against 133 s at tt side by side), about 5 % of the bench |
| Settling run saves only the four vectors it reads | `loop` at tt, slow and fast | every figure identical | commit be27121; 0.47 GB of memory against 1.6 GB, CPU time within the machine's noise |
| Pump bench's spur runs at a charge tolerance (`chgtol`) of 1e-16 C; the probe, the search and the characterisation keep 1e-18 C | `pump` at tt, slow and fast, old and new code side by side; the spur decks of slow samples 1 to 3 and fast samples 1 and 2 | spur within 0.03 dB (samples within 0.016 dB); every other figure the same to its printed digit; vp's spread and drift checks as before | commit d9df5a3; tt 111 against 88 CPU-s, slow 112 against 87, fast 127 against 112; the spur run at tt 44 against 25 s |
| Settling run at a 100 ps largest step (was 20 ps) | `loop` at tt, slow and fast against the unchanged bench, and the unchanged settling deck with its instances in three other orders (section Settling run's numerical spread) | hold error within 0.10 ps (tolerance 0.25 ps, as for the pump's offset), model error within 0.10 points (tolerance 0.5 points of its 20 % limit), Kp, Ki and code the same | commit 264c4d7; 473 to 502 CPU-s a run against 688 to 720 |
| Identical kit MOSFETs in parallel inside a subcircuit run as one instance with `m` (`spice.parallel_merged`), first in the runs without mismatch; the drawn tank's extraction lists each finger as an instance (286 in the tank, 38 distinct), and ngspice multiplies every current, charge and noise source by `m` | one finger group against its fingers, by op, `.ac` and `.noise` (identical to the printed digit); the first 12 ns of the `cycles` deck at tt (every oscillator crossing within 1e-7 ps, vi and vp identical, the same 2583 time points); one oscillator point (0.0008 MHz); then every bench at tt, slow and fast on 455408d, eight runs at once, against the sign-off run on ed13a2e, whose cells and benches are the same | `cycles`: counts and signs the same, warm error within 0.003 MHz, first error within 0.18 ps; `vco`: every frequency within 0.002 MHz, start-up within 0.04 ns; `gm` within 1e-5; `model`: bandwidths within 0.05 %, peaking 0.04 %, jitter 0.015 %; `pump` at tt, slow and fast: spur within 0.006 dB, offset within 0.003 ps, Kp and Ki within 0.011 %; `loop`: hold error within 0.18 ps at fast (tolerance 0.25) and model error within 0.035 points; `duty`: every figure the same | commit 455408d; CPU-s a run, eight at once on 8 CPUs against the two-CPU run: `model` 465 to 474 (646 to 718), `vco` 117 to 128 (211 to 228), `gm` 6 to 7 (13 to 16), `loop` 315 to 342 (401 to 440), `cycles` 253 to 423 (341 to 521), `pump` 73 to 79 (90 to 104), `duty` 66 to 88 (69 to 95) |
| The mismatch samples merged too, each group with `mult` = N beside `m`, so that the kit draws its threshold offset once with the spread of the group's whole area, as for any device of N fingers. The kit draws offsets in netlist order, so every device of a sample gets a new draw of the same spread | `signoff run --only =spec` on the `reference_spur*` rows (33 `pump` runs) and the `duty_trimmed*` rows (27 `duty` runs) on 1edaf55, against the sign-off run on ed13a2e; decks of slow sample 3 side by side | the sample rows met on the new draws: `reference_spur_mismatch` worst -57.8, -55.2 and -61.9 dBc at tt, slow and fast (-57.1, -54.0 and -61.7 before, limit -42), `duty_trimmed_mismatch` 49.46 to 50.72 % (limit 48 to 52), trim codes 7 to 22 (4 to 27 allowed), the stretch `static_phase_error` up to 33.9 ps at slow (43.7 before); each sample's own figures moved with its draws, a code by up to three and Kp by up to 11 % | commit 1edaf55. Side by side on slow sample 3: the oscillator gain deck 15.2 against 7.7 CPU-s and the probe with its varactor copies merged 26.4 against 19.5. The drawn tank alone was tried first (59c2845) and withdrawn (1a48229) when its samples' figures moved, before its time was read under a like load; the run on f4aa2d1 then projected 108 minutes (section Runs) |
| The model's and the loop's pump fits no longer search the integral pump's zero-charge offset, which no loop model reads; the pump bench still finds it at every corner and sample | | no figure reads it | commit 7fab4bc; the model's searches took 46 CPU-s at tt (six runs), the loop's 10 |
| The block decks run beside the IP's sign-off at the lowest priority (`nice -n 19`) instead of before the tests, so they take the cores that its faults, one core each, leave idle; they have no time limit | | | commit 9778521; the block decks took 8 of the 141 minutes on ed13a2e |

Cuts tried and not kept:
- one ngspice session a duty sample, later runs restarted through switched clamps: it failed a cold vertex and bypassed the runner's operating-point check (failure note on the duty bench's restart clamps);
- the duty bench at a 10 ps step: tt failed the bench's own restart check (decide_24_0 at 51.7660 % against 51.8023 % in its clock run) and slow moved the trimmed duty by 0.037 %, while some decisions sit 0.065 mV from the comparator's threshold;
- one warm-up cycle in the pump characterisation: the up and down currents moved 1.03 % at 125 C and the proportional offset charge up to 19 %;
- a shorter spur run from a predicted vp: from an already settled level five cycles still spread 0.19 mV at slow, because the first cycles after the operating point carry an extra charge, and seven would have needed the second run at slow samples 3 to 5;
- a looser reltol for the spur run's settling cycles alone: in ngspice 45 an `option reltol` between `stop` and `resume` does not take effect (the resumed part ran at about 660 points a cycle against 1394 at 1e-4);
- every pump deck at a charge tolerance of 1e-16 C: 72 to 78 CPU-s a run, but the settling undershoot moved 1.8 % at slow sample 1 (the probe's slope, which the undershoot follows about six times over); with the probe alone at 1e-18 C, vp's offset moved 2.75 % at fast sample 1 (the zero by 0.034 ps);
- the last search run merged into the spur run: the proportional charge read in that cycle moved 5 % with vp's start;
- on the spur deck, `.option bypass=1` (the transient aborted at 2.5 ns), `trtol=10` (slower), a 50 ps largest step at 1e-16 C (no gain) and `chgtol` 1e-15 C (spur 0.044 dB off at fast for 13 % less);
- the pump characterisation's curve without its first zero cycle, or without its 5 or 20 ps offsets: the currents moved up to 0.19 to 1.43 % and the offset charges 2 to 6 %;
- the 27 C bank from fewer codes: 1/f² linear in the four bits misses the 16 measured codes by up to 4.8 MHz at tt, and a cubic in code with bit terms, fitted on 8 to 10 codes, misses the others by 204 to 640 kHz, over the 0.2 MHz tolerance, so no residual check can vouch for the codes left out;
- the tuning sweeps with three vi offsets (Kvco at the centre moved 0.9 to 4.6 %), Kp from one side (2.7 to 6 % off), or the end temperatures mapped without code 0 or 8 (bank moved 0.48 to 0.77 MHz);
- the pump curves at -40 and 125 C and the held noise deck seeded with node sets from the 27 C curve and the kicked run: every model figure within 0.008 %, but 50 CPU-s less at tt and 3 to 4 s at slow and fast, within the machine's noise, so not taken;
- the settling deck on KLU: about 6 % less CPU time;
- the settling run at a 50 ps largest step: about a third less for its run, but no more than the 100 ps step saves;

Cuts not made:
- f(vi) from one slow ramp of vi in place of four points. Each point now costs a 2 ns start and a 2.25 ns read, so a ramp that gives each of the four levels a read of the same length, with the up and down halves averaged against the lag of vi behind its resistor, would run about as long as the four points.
- The bank from fewer codes with a residual check. The fits read all 16 codes at 27 C in one run split over the workers; the end temperatures already read five codes and map the rest.

## Settling run's numerical spread

The settling run's figures move a little when nothing but the netlist's order changes, so a cut to its step is judged against that spread and against the tolerances above. Copies of each corner's settling deck (the bench on c4194b2, one core each) were run with ngspice directly and read with the bench's own functions, which reproduce the bench's figures exactly. Reordering the subcircuit definitions gave bit-identical figures; reordering the instance lines moves them:

| Corner | Run | hold_error_ps | hold_drift_ps | model_error_pct |
|---|---|---|---|---|
| tt | as written | 10.4971 | 1.4903 | 13.4382 |
| tt | instances reversed | 10.7530 | 1.5718 | 13.4377 |
| tt | instances shuffled, first | 10.7420 | 1.4135 | 13.4554 |
| tt | instances shuffled, second | 10.4403 | 1.5649 | 13.4452 |
| slow | as written | 8.7541 | 1.0154 | 9.9414 |
| slow | instances reversed | 8.5490 | 0.8064 | 9.9387 |
| slow | instances shuffled, first | 8.4865 | 0.7422 | 9.9515 |
| slow | instances shuffled, second | 8.3890 | 0.8017 | 9.9629 |
| fast | as written | 5.7883 | 1.7766 | 17.1697 |
| fast | instances reversed | 5.8041 | 1.8156 | 17.1561 |
| fast | instances shuffled, first | 5.7924 | 1.7903 | 17.1681 |

The spread (largest less smallest) is 0.31, 0.37 and 0.02 ps of hold error and 0.018, 0.024 and 0.014 points of model error at tt, slow and fast. The reorderings leave the first ten cycles, where the phase errors are 100 to 280 ps, unchanged; a larger step shifts them by about +0.1 ps, a systematic move that shows in the model error at two to six times its spread. The one-point move recorded earlier for the deck in the sign-off's order came from that run's own oscillator fit, whose coefficients differ in the seventh digit, not from the order.

The step was judged on the tolerances: hold error within 0.25 ps and model error within 0.5 points.

| Corner | largest step | hold_error_ps | hold_drift_ps | model_error_pct | CPU-s of the bench |
|---|---|---|---|---|---|
| tt | 20 ps | 10.4971 | 1.4903 | 13.4382 | 688 |
| tt | 100 ps | 10.4930 | 1.8301 | 13.5098 | 502 |
| slow | 20 ps | 8.7541 | 1.0154 | 9.9414 | 709 |
| slow | 100 ps | 8.6511 | 0.9116 | 10.0430 | 473 |
| fast | 20 ps | 5.7883 | 1.7766 | 17.1697 | 720 |
| fast | 100 ps | 5.7149 | 1.8439 | 17.1658 | 496 |

Kp, Ki, code and preset error were the same in every run. The 20 ps runs had every CPU of the machine busy and the 100 ps runs about six of eight, so the CPU columns compare only roughly.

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

The project's CI on b1ad1fe (8 CPUs) took 118 minutes and failed on one item alone: the pending row for the stretch row `regulator_psrr_target`, under which nothing fails, because a stretch row that is not measured is printed as a note. That row now stands under the `ldo` key. Every bench and fault passed there, the pump samples at fast and the short-resistor fault included.

On 0af8672 (this machine, 8 CPUs, started 20:08 UTC, nothing else running) `.ci/run` passed in 64 minutes: the tank's sign-off SIGNOFF PASS and the IP's SIGNOFF OPEN, with every failing item on the pending list, and 688 pytest cases passed. The block decks took about 9 minutes (`duty_det` alone, 380 CPU-s, is the last), the IP's benches 33 minutes and its faults 24. The benches took 280.3 CPU-minutes against 714.4 on b1ad1fe, and `make check` 290 CPU-minutes of user time in all:

| Bench | CPU-s a run |
|---|---|
| `pump` | 104 to 155 |
| `duty` | 58 to 90 |
| `model` and its short-resistor fault | 754 to 797 |
| `loop` | 687 to 786 |
| `cycles` | 466 to 705 |
| `vco` | 218 to 250 |
| `flow` | 1173, on two threads |

Against the targets: 64 minutes on 8 CPUs against 30, and on two CPUs the 290 CPU-minutes need at least 145 minutes, over the target of 100 and over CI's 120-minute stop, so the two-CPU run was not started. The parts still furthest over the architecture's budget are `pump` (33 runs of about 2 CPU-minutes, plan 0.6), `model` and its fault (about 13 a corner each, plan 5), `loop` (about 12 a corner, plan 5, of which the settling run is about 10; section Cuts on its step) and `cycles` (about 9 a corner, plan 6).

On ed13a2e on two CPUs (`env -u HOME CI=true taskset -c 0,1 bash .ci/run`, clean clone, started 00:26 UTC) `.ci/run` passed in 141 minutes: the tank's sign-off SIGNOFF PASS and the IP's SIGNOFF OPEN, with every failing item on the pending list, and 688 pytest cases passed. The other six CPUs ran vertex records and studies for most of it, so each run shared the machine's memory with six others. The parts:

| Part | Minutes |
|---|---|
| block decks (`make -j2 all`) | about 8 |
| pytest and the tank's sign-off | about 2 |
| IP's benches (spec) | 99 |
| IP's faults | 33 |

The benches took 230.9 CPU-minutes against 280.3 on 0af8672, from the pump's spur runs (52.2 against 71.0), the settling run's step (`loop` 21.1 against 36.6) and less load; `duty` rose from 31.0 to 35.2 with the driver's trim legs and its 16 ns first run.

| Bench | CPU-s a run |
|---|---|
| `pump` | 76 to 116 |
| `duty` | 60 to 133 |
| `model` | 646 to 718 |
| short-resistor fault (`model`) | 665 to 679 |
| `loop` | 401 to 440 |
| `cycles` | 341 to 521 |
| `vco` | 211 to 228 |
| `flow` | 1093, on two threads |

Against the targets: 141 minutes on two CPUs against 100, and over CI's 120-minute stop. At two CPUs the wall time is about half the CPU time: 231 CPU-minutes of benches and about 16 of decks and tests. To land within 100 minutes the whole run must fall to about 185 CPU-minutes, with the faults' model runs, which start only after every bench has finished, as the last 33 minutes. No 8-CPU run was made on this commit.


The faults run after every bench, and each fault's sign-off gets the CPUs divided by the count of faults (at least one), so on two CPUs the short-resistor fault runs its three `model` runs one after another on one CPU while the other waits; that is why they were the last 33 minutes.

On f4aa2d1 on two CPUs (clean clone, started 04:43 UTC, the other six CPUs running the vertex record and the noise budget's convergence checks) the run was stopped after 30 minutes, in the IP's benches, to take the next cut. It had finished extraction, pytest (696 cases passed) and the tank's sign-off in 3 minutes, and `vco` (100 to 108 CPU-s a run), `gm` (7 to 8), `model` (421 to 456) and 15 `pump` runs (66 to 83 CPU-s nominal, 73 to 124 with mismatch, whose runs kept every finger). 52 CPU-minutes were spent in 26.5 minutes of benches, so both CPUs were busy. With the remaining runs at the costs above (`pump` samples about 100 CPU-s, `duty` 75, `cycles` 300, `loop` 330, `flow` 1093) the benches would have ended at about 85 minutes and the faults' three `model` runs (about 22 minutes) at about 108. The mismatch samples were then merged too (section Cuts).

A run on 1edaf55 (started 05:22 UTC) was stopped after 25 minutes, when the noise step's kicks were changed; its `pump` runs with mismatch, now merged, took about 69 CPU-s each.

On 7d7a2f4 on two CPUs (`env -u HOME CI=true taskset -c 0,1 bash .ci/run`, clean clone, started 05:48 UTC) `make check` passed in 102 minutes: the tank's sign-off SIGNOFF PASS, the IP's SIGNOFF OPEN with every failing item on the pending list, every block deck ran without an error, 694 pytest cases passed. The other six CPUs ran the noise budget's convergence checks for its first twenty minutes and were then idle. The parts:

| Part | Minutes |
|---|---|
| extraction, pytest and the tank's sign-off | about 1 |
| IP's benches (spec) | 81.8 |
| IP's faults, with the block decks beside them | 19.2 |

| Bench | CPU-s a run |
|---|---|
| `pump` | 52 to 78 |
| `duty` | 58 to 117 |
| `model` | 391 to 472, its fault's runs among them |
| `loop` | 285 to 295 |
| `cycles` | 262 to 407 |
| `vco` | 95 to 117 |
| `flow` | 1245, on two threads |

The benches took 177.1 CPU-minutes against 230.9 on ed13a2e. The run is 2 minutes over the target of 100. The sign-off takes its benches in the order of the specification's rows, so `flow`, whose rows come last, ran alone from 06:56 to 07:11 (875 s of wall time on its two threads), and the faults' three `model` runs followed on one CPU (19 minutes). The commit after it, 83f2e02, returns the noise step from sixteen to twelve kicks a tank node, which shortens the kicked run, so it costs no more.

On 6222bf7 on 8 CPUs (`env -u HOME CI=true bash .ci/run`, clean clone, started 07:33 UTC, nothing else running) `make check` passed in 35 minutes: the tank's sign-off SIGNOFF PASS, the IP's SIGNOFF OPEN with every failing item pending, 694 pytest cases passed, the block decks without an error. The IP's benches took 24.4 minutes, `flow` last from 07:47 to 07:59, and its faults 10.6 minutes, the short-resistor fault's three `model` runs on two CPUs. The benches took 158.5 CPU-minutes. Against the targets: 35 minutes on 8 CPUs against 30, and 102 on two CPUs (7d7a2f4) against 100. What is left is mostly order: `flow`, whose rows come last in the specification, runs alone at the end of the benches, and the faults' `model` runs follow it.

On 149036c on two CPUs (`env HOME=<empty folder> taskset -c 0,1 bash .ci/run`, clean clone, started 16:46 UTC, with two vco bench runs on two of the other CPUs during its first 15 minutes) `make check` passed in 103 minutes: the tank's sign-off SIGNOFF PASS, the IP's SIGNOFF OPEN with every failing item on the pending list, and 727 pytest cases passed. This code adds the regulator's bench `ldo` (three runs of 15 to 25 CPU-s), its block deck, the longer tail and the bandgap in the bias cell.

| Part | Minutes |
|---|---|
| extraction, pytest and the tank's sign-off | about 1 |
| IP's benches (spec) | 80.9 |
| IP's faults, with the block decks beside them | 21.4 |

| Bench | CPU-s a run |
|---|---|
| `pump` | 52 to 81 |
| `duty` | 65 to 131 |
| `model` | 367 to 398, its fault's runs among them |
| `loop` | 315 to 343 |
| `cycles` | 337 to 420 |
| `vco` | 97 to 99 |
| `ldo` | 15 to 25 |
| `flow` | 1117, on two threads |

The benches took 179.9 CPU-minutes against 177.1 on 7d7a2f4. The run is 3 minutes over the target of 100 and 17 inside CI's 120-minute stop. No cut was tried in this step.

On 8459fd5 on two CPUs (`env -i` with the tool paths, `HOME` an empty folder, `taskset -c 0,1 bash .ci/run`, clean clone, started 21:06 UTC, with nothing else on those two CPUs) `make check` passed in 104 minutes (6228 s): the tank's sign-off SIGNOFF PASS, the IP's SIGNOFF OPEN with every failing item on the pending list, and 734 pytest cases passed. This code adds the `vco` bench's six pushing runs, one code at both supply ends with the centre tap on vdd, on the regulator and on an ideal vosc.

| Part | Minutes |
|---|---|
| extraction, pytest and the tank's sign-off | about 1 |
| IP's benches (spec) | 80.8 |
| IP's faults, with the block decks beside them | 21.8 |

| Bench | CPU-s a run |
|---|---|
| `pump` | 55 to 86 |
| `duty` | 63 to 117 |
| `model` | 415 to 422, and 428 to 466 for its fault's runs |
| `loop` | 323 to 340 |
| `cycles` | 270 to 463 |
| `vco` | 110 to 131 |
| `ldo` | 17 to 26 |
| `flow` | 1052, on two threads |

The benches took 181.0 CPU-minutes against 179.9 on 149036c; the pushing runs added about 14 CPU-s a `vco` run. The run is 4 minutes over the target of 100 and 16 inside CI's 120-minute stop. No cut was tried in this step.

On b41ead0 on two CPUs (the same set-up, clean clone, started 02:02 UTC, with `make crossings` on the other six CPUs) `make check` passed in 70 minutes (4201 s): the tank's sign-off SIGNOFF PASS, the IP's SIGNOFF OPEN with its three failing rows on the pending list, and 756 pytest cases passed. This code holds `vosc` by a source in the characterisation runs and simulates the regulator only in the pushing figures, its bench, the noise step's regulator run and the whole-deck benches.

| Part | Minutes |
|---|---|
| IP's benches (spec) | 55.7 |
| IP's faults, with the block decks beside them | 13.1 |

| Bench | CPU-s a run |
|---|---|
| `model` | 292 to 312, and 271 to 290 for its fault's runs |
| `loop` | 189 to 207 |
| `cycles` | 210 to 364 |
| `vco` | 80 to 91 |
| `flow` | 727, on two threads |

The benches took 121.7 CPU-minutes against 181.0 on 8459fd5. The run is inside the target of 100 minutes on two CPUs.

On b01d389 on two CPUs (the same set-up, clean clone, started 06:45 UTC, with `make crossings` on four other CPUs, `make hold` and then both release runs on the last two) `make check` passed in 103 minutes (6213 s): the tank's sign-off and the IP's both SIGNOFF PASS, and 816 pytest cases passed.

| Part | Minutes |
|---|---|
| IP's benches (spec) | 79.6 |
| IP's faults, with the block decks beside them | 22.6 |

| Bench | CPU-s a run |
|---|---|
| `pump` | 50 to 79 |
| `duty` | 57 to 117 |
| `model` | 476 to 517, and 442 to 483 for its fault's runs |
| `loop` | 283 to 314 |
| `cycles` | 367 to 490 |
| `vco` | 178 to 202 |
| `flow` | 765, on two threads |

The benches took 179.9 CPU-minutes against 121.7 on b41ead0. The `vco` bench rose from 80 to 91 CPU-s a run to 178 to 202, of which the band at -40 and 125 C accounts for a fifth by the bench's own measurement at tt, the model bench from 292 to 312 to 476 to 517, and the cycles and loop benches by about a third. The rest of the rise is not yet traced. The run is 3 minutes over the target of 100 minutes on two CPUs and 17 inside CI's 120-minute stop.

On cbc248c on two CPUs (the same set-up, clean clone, started 18:45 UTC, nothing else running on the machine's eight CPUs), `make check` passed in 197 minutes. Both sign-offs gave SIGNOFF PASS, and 816 pytest cases passed. cbc248c changes documents only, so its benches and cells are those of b01d389. The host reads as an Intel Xeon at 2.00 GHz.

| Part | Minutes |
|---|---|
| IP's benches (spec) | 147.7 |
| IP's faults, with the block decks beside them | 46.9 |

| Bench | CPU-s a run, cbc248c | CPU-s a run, b01d389 |
|---|---|---|
| `pump` | 85 to 172 | 50 to 79 |
| `duty` | 84 to 165 | 57 to 117 |
| `model` | 867 to 1053, and 882 to 1035 for its fault's runs | 476 to 517, and 442 to 483 |
| `loop` | 454 to 562 | 283 to 314 |
| `cycles` | 758 to 870 | 367 to 490 |
| `vco` | 405 to 525 | 178 to 202 |
| `flow` | 1694, on two threads | 765 |

The benches took 342.2 CPU-minutes, against 179.9 for the same benches on b01d389. Every bench took 1.9 to 2.4 times its CPU time there. The code did not change, so the host is slower. On a two-core host of this speed the CI takes 197 minutes, 77 past its 120-minute stop.
