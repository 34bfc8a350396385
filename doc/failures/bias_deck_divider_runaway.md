# Bias deck stopped by the divider loads

After the bandgap went into the bias cell, the bias block deck stopped with "Timestep too small" at three points of the range, although the bias cell itself had settled in each:

| Point | Largest step | Where it stopped |
|---|---|---|
| `ff_1v71_cold` | 1 ns | 310 ns, `xdiv2` outputs at 7 to 12 kV |
| `ff_1v89_hot` | 0.5 ns | 297 ns, `xdiv2.xm1` |
| `fast_hot` | 0.2 ns | 227 ns, `vcpi` |
| `fast_hot` | 1 ns | 553 ns, in `xcpi` (with the V/R divider at l 99.2 um) |

## Cause

The deck loads each output with its block from the top level, a whole `cml_div2` with its clock inputs at vdd on `ib_div2` and the pumps on `ib_cpp` and `ib_cpi`. At the two vertices, about 100 ns after `en` rises, the second divider's load nodes ran away to kilovolts, past the 16 V where the kit's xhigh_po body resistance of those loads passes through zero and turns negative (the note on the false operating point). Nothing physical drives them there. At `fast_hot` the step collapsed in the integral pump instead. The step sequence changed with the bandgap's start-up, and a change as small as the V/R divider's length from 99.2 to 99 um moved the stall at `fast_hot` away. The bias cell's own nodes were smooth up to each stop.

## Fix

Smaller steps did not cure it. With at most 0.5 ns `ff_1v71_cold` ran and `ff_1v89_hot` stopped, and with at most 0.2 ns `ff_1v89_hot` ran and `fast_hot` stopped at 227 ns on the integral pump's sense source. The deck now integrates with gear at steps of 1 ns at most, which ran at all three points and at all 16 points of the range. The deck reads settled currents and a settling time to 2 %, so trap's accuracy buys nothing there, and the oscillator benches keep trap. The loads are outside the bias cell, so the cell is unchanged by this fix.
