# Whole-loop seed fails at tt and 1.89 V

Seen: in the crossings record on ef059ec, `cycles` fails at `tt_1v89_cold` and `tt_1v89_hot` after its fits, in the seed run of the whole transistor deck: "Error: 2.72329e+183, 2 out of range for ^ in line b.xtop.xdiv2.xrbp.brbody". The other 14 corners pass.

Cause: during the seed's operating point, Newton's iteration drives the kit's poly resistor body in the second CML divider (`xdiv2.xrbp`) to an overflow. ngspice then reports that dynamic gmin stepping failed and true gmin stepping completed, and the seed transient writes its 59 points. The runner accepts a singular matrix that the stepping recovers from, but it takes this error line as a failure.

Fix: the runner takes the overflow line, like a singular matrix, as recovered when a stepping that follows it completes, and a failed stepping passes on to the next one (`spice.stepping_recovered`, with tests of both logs). The seed only guides the deck's own operating point, which the runner checks. Run again with the fix (`TOMVARA_CORNER=tt_1v89_cold python3 benches/cycles.py`, and `tt_1v89_hot`):

| Corner | count_error | sign_errors | warm_error_mhz | power_mw | CPU s |
|---|---|---|---|---|---|
| tt_1v89_cold | 0 | 0 | -2.065 | 21.31 | 842 |
| tt_1v89_hot | 0 | 0 | -1.940 | 25.91 | 743 |
