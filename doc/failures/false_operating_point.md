# False operating point at tt, 1.71 V, -40 C

At the vertex `tt_1v71_cold` every oscillator deck started from an operating point that no circuit can hold. The bias cell's `resistor_top` sat at -584 V, the first divider's `ip` and `in` at 86.8 V, and vdd drew 58.8 mA. ngspice reported no error for the point itself, so the runner had nothing to refuse until each transient stopped within 20 ps with "timestep too small" at a load device of the bias cell. `vco`, `loop` and `cycles` all failed this way.

## Cause

ngspice's first attempt at the operating point, a plain Newton iteration from zero, converged without any stepping onto a root of the kit's xhigh_po model. The model's body resistance falls with the voltage across it (its `bp2` term is negative) and passes through zero at about 110 V for Rset (w 0.69, l 14.27) and about 16 V for the divider's 0.74 kOhm loads. Beyond that the resistor is negative, so a PMOS driving it from vdd can balance it at hundreds of volts. The point is a solution of the model equations only.

We ruled out the other suspects on copies of the deck:
- The bias cell has no second state of its own. Its block deck with en high converges to the normal point at this vertex.
- The start-up `.ic` on outp and outn is not the cause. A plain `op`, which ignores `.ic`, lands on the same point.
- No singular matrix was met, so the runner's acceptance of recovered stepping played no part.
- With `.option noopiter` (gmin stepping from the start) or with source stepping alone, the same deck converges to the normal point, with 1.77 mA from vdd and 3.19 mA from the centre tap, and the transient runs.

The oscillator's calibration deck met the same false point. It reads only vi and vp, which stayed at their bench values, so its result looked normal.

## Fix

`spice.run` now solves an `op` ahead of each deck's own analyses, writes it as ASCII and checks it before the deck's results are read:
- every node must lie between -0.3 V and vdd + 1.2 V
- the current drawn from every top-level source between a node named vdd and ground, plus the centre-tap source `vtank`, must stay within twice the supply budget (the whole IP's 23.5 mW at 1.8 V by default, or a tighter figure from the bench)
- a missing, garbled or empty op output fails the run

A deck with `.ic` is checked at the first point of a 1 ps transient instead, because `op` ignores `.ic` and every transient of the deck starts from it. The loop bench's deck needs this. Its behavioural phase integrator (`phase`, a 1 F capacitor fed by a current) has no DC path, so the plain op at `tt_1v71_cold` met singular matrices, failed gmin and source stepping, and left `phase` at 10.9 kV and the preset vi at -0.33 V. Nodes set by `.ic` are also checked at their `.ic` values.

An awk program applies the same limits inside the run, and ngspice reads its verdict back and quits before the deck's own analyses when the point fails. The worst nodes are then reported by name, and the deck is run once more with `.option noopiter`. If that point fails too, the run fails with the nodes named. Decks that pass the first time run exactly as before. The 27 C seed run of the whole transistor deck is not checked itself, because its solution only sets `.nodeset` values for the deck, whose own point is checked.

## Results

One oscillator point (code 8, vi and vp at vdd/2, `oscillator.survey`) was run at `tt_1v71_cold` on the final runner. It stopped on the false point, ran again with gmin stepping and gave 4.086 GHz, 1.149 V of differential amplitude and 3.32 mA of tail current, in 17.6 s of CPU. At tt the same point gave 3.991 GHz, 1.124 V and 3.45 mA without a second run, as before the check.

Whole benches at `tt_1v71_cold` on the runner of commit d90b859, which lacks only the later refusal of an op without node voltages:

| Bench | Decks run twice | Figures | CPU |
|---|---|---|---|
| `vco` | calibration, survey, start-up | `fmin_ghz` 3.844, `fmax_ghz` 4.344, `overlap_min_mhz` 105.0, `stress_v` 1.748, `startup_ns` 1.715, `tail_ma` 3.321, `amplitude_v` 1.149 | 526 s |
| `gm` | conductance | `ratio_min` 5.303 | 29 s |

At tt the same `vco` bench ran no deck twice, gave `fmin_ghz` 3.751, `fmax_ghz` 4.265, `overlap_min_mhz` 126.1 and `stress_v` 1.833, the figures recorded from the CI run on e513d6e, and took 511 s of CPU, of which the check's three ops take about 1 s by the table below.

A pump transient of three cycles, the duty bench's middle-code clock run and decision, and a 2 ns slice of the seeded whole loop (`cycles.deck`) all passed the check at `tt_1v71_cold` on their first run.

The check costs what the deck's own operating point costs, because ngspice solves it afresh for the deck's first analysis. The table gives the CPU time of the check alone, from the deck cut after the check against the same deck cut before it, on one core.

| Deck | Corner | Check |
|---|---|---|
| Oscillator point | tt | 0.28 s |
| Oscillator calibration | tt | 0.37 s |
| Duty clock run (middle code) | tt | 0.07 s |
| Duty decision (middle code, chop 0) | tt | 0.23 s |
| Pump transient (three cycles) | tt | 1.56 s |
| Whole loop, seeded, 2 ns | tt | 0.39 s |
| Whole loop, seeded, 2 ns | tt_1v71_cold | 3.22 s |

The pump deck and the whole loop at the cold vertex need gmin stepping for their operating point, and the check repeats it.

## Block decks

The block decks of `benches/` ran straight from `make` and bypassed the check. In the vertices sweep on ef059ec the `vco_tank` deck at `tt_1v71_cold` sat on the same false point and crawled at a step of about 0.3 fs. The decks now run through `tools/block.py`, which makes the same check with the IP's supply budget and reruns a failing deck with gmin stepping from the start. `make CORNER=tt_1v71_cold vco_tank` then named `v(xbias.xrset.t1)` at -584.3 V, and the rerun oscillated at 4.321 GHz with 1137 mV of amplitude. A measure that fails is left to the deck, because the sensitivity searches step until one fails.

The `vco_tank` deck now starts from the same differential current pulse as the oscillator benches (0.83 pC, no `.ic` across the coil). At tt its figures moved from 4.175 to 4.196 GHz and from 1158 to 1128 mV, and the tail current printed from its first operating point from 3531 to 3333 uA, the old figure being the one with the coil's forced 18.9 mA in it. The deck reads rises 30 to 55, about 7 to 13 ns from the start, with vi behind the 40 pF integral capacitor and its resistor, and neither start was checked for settling there. The deck is a quick look at the oscillator; the rows come from the `vco` bench.

## Open points

- The oscillator point at tt costs 13.6 s of CPU with the transient-start check, against 12.0 s with a plain op, because the point with the tank's `.ic` held needs gmin stepping. The check costs in the table were taken with the plain op, and the points now start from a pulse with no `.ic`.

## The tank and the filters on vosc

Once the tank's bank divider, lf_prop and lf_int hung from the regulator's vosc, the same kind of root came back in the decks that step from point to point. The runner checks only a deck's first operating point, and each later point solves its own after its sources are altered:
- the oscillator calibration's second point put vp at -121 V, through the bench's kit resistor into vp and lf_prop's lower half, which at 10.35 um reaches zero resistance near 80 V
- tuning points after the first put vp at +79 V, the tank's mid node at -7.5 kV, or the bias cell's Rset at -482 V, and gmin and source stepping met the same roots on the single points at fast
- the regulator bench's oscillator-off point, reached by an alter, put the tank's mid node at -7.2 kV at 125 C and read 2 mA of quiescent current

On a copy of one failing point, the same deck with vosc held by a source instead of the regulator converged to the physical point with plain Newton, and so did every failing point we tried. The regulator's loop sends vosc, and every divider hung from it, far outside the rails during the first iterations.

We changed the benches, not the cells:
- The characterisation runs (tuning, bank, calibration, start-up, noise sources and kicks) hold vosc at the regulator's set point by a source. The regulator runs in the supply-pushing figures, in its own bench, in the noise step's regulator run and in the loop and cycles benches, which simulate the whole top level.
- The bench resistors that move vi and vp from their sources are ideal and noiseless.
- Each oscillator deck first solves its rest point alone, checked by the runner, and gives every node of it to the deck as `.nodeset`. The decks that keep the regulator need it: with it taken out, the `vco` bench's pushing runs through the regulator met a calibration root at tt (a vp gain of -408 from its source) and a false calibration at slow (gain 1.033), and the figure at fast moved from 1.24 to 1.38 MHz/V on a point that needed gmin and source stepping (`vco` bench on 93a23ca with the anchor removed, not kept).
- A tuning point whose first sample lies outside the rails is run again alone, where the runner checks its point, and fails the run if it is still outside.
- The regulator bench's oscillator-off case is a deck of its own, so its point is checked.
- The pump runs retry once on the sparse solver when KLU stops with a timestep too small, which it did at slow and 125 C at the first pump pulse.
