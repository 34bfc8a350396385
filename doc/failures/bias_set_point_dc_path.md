# Singular matrix at the bias cell's set point

The `static_offset` block deck at the vertex `ff_1v89_hot` (ff, 1.89 V, 125 C, passives low) logged "singular matrix: check node xbias.set_point" in the operating points of its later transients, so the crossings record counted the deck as failed. The deck still printed its figures, because ngspice recovered each time by source stepping.

## Cause

`set_point` is the mid-point of the V/R reference's 100 kOhm divider. The divider's foot is switched to vss by `XMshut_divider`, whose gate is `en`, so the divider draws nothing while the cell is disabled. Both halves were res_xhigh_po, whose body is a behavioural resistance of the voltage across it.

Each transient after `alterparam` and `reset` holds vi by `.ic` away from its settled value. At this vertex plain Newton and both gmin steppings then fail, and ngspice falls back to source stepping. Source stepping starts with every source at zero, so `en` is low and the foot switch is off. `set_point` and `divider_foot` are then held only by the two xhigh_po bodies, a gate and the switch's leakage. The matrix turned singular at exactly that point.

We narrowed it down on a copy of the deck cut to two of its transients (`alterparam`, `reset`, a 2 ns transient, twice), which met the warning twice in 8 s:

| Variant at `ff_1v89_hot` | Singular matrix lines |
|---|---|
| Cell as it was | 2 |
| Divider foot tied to vss, xhigh_po kept | 0 |
| Foot switch kept, both halves res_high_po | 0 |

The fault needs both parts, the floating foot and the behavioural bodies. The kit's xhigh_po body falls with the voltage across it and can overflow far outside the rails (see the note on the false operating point). A floating node lets the first steps of the stepping wander there, which is the likely way the row lost its entries.

## Fix

Both halves of the divider are now res_high_po (w 0.35 um, l 99 um, about 99.5 kOhm at tt), an ordinary resistor with its own temperature coefficient. The set point stays at exactly vdd/2, since the halves match, and the disable switch stays, so the cell still draws nothing with `en` low. Rset and the filters stay in xhigh_po, because Ip times the filter's R has to follow only the supply.

The same cut deck on the fixed cell logs no singular matrix, and its operating points converge by gmin stepping. The tail's own vdd/2 divider had the same shape and has gone, because the tail's set point now comes from the bandgap.

The `static_offset` and `bias` decks at the 16 crossings and vertices are recorded in the bias cell's note. At l 99.2 um the bias deck's transient stalled at `fast_hot` in the integral pump's load, which l 99 um and the old divider did not, a sign of how close that deck's loads sit to a step failure (failure note on the bias deck's divider loads).
