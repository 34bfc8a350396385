# Whole-loop seed fails at tt and 1.89 V

Seen: in the crossings record on ef059ec, `cycles` fails at `tt_1v89_cold` and `tt_1v89_hot` after its fits, in the seed run of the whole transistor deck: "Error: 2.72329e+183, 2 out of range for ^ in line b.xtop.xdiv2.xrbp.brbody". The other 14 corners pass.

Cause: during the seed's operating point, Newton's iteration drives the kit's poly resistor body in the second CML divider (`xdiv2.xrbp`) to an overflow. ngspice then reports that dynamic gmin stepping failed and true gmin stepping completed, and the seed transient writes its 59 points. The runner accepts a singular matrix that the stepping recovers from, but it takes this error line as a failure.

Fix: open. The runner should accept the overflow line when the stepping that follows completes, as it does for a singular matrix, since the deck's own run checks the operating point that the seed leads to; then `cycles` must be run again at both corners.
