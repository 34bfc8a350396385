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

## Open points

- The oscillator point at tt costs 13.6 s of CPU with the transient-start check, against 12.0 s with a plain op, because the point with the tank's `.ic` held needs gmin stepping. The check costs in the table were taken with the plain op.
- The `.ic` of +-50 mV on the tank nodes drives about 18.9 mA of DC through the coil before each oscillator transient starts. That belongs to the oscillator decks.
