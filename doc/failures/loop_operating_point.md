# Whole transistor deck stalled at the slow corner

The first signoff run of `cycles` timed out at slow after 30 minutes, and at fast it stopped with "Transient op failed, timestep too small". Neither corner got past the operating point. ngspice gave up on gmin and source stepping, reported a singular matrix at `xtop.xmon.tap_high` after the kit's xhigh_po model had overflowed ("out of range for ^" in its body resistance), and fell back to its pseudo-transient operating point, which crawled for the rest of the time-out. The same deck converges at tt in seconds, as does every block deck at every corner.

We now solve the deck first at 27 C on the same corner's models, with the deck's own `.ic`, and give that solution to the corner's run as `.nodeset` lines (`spice.seeded`). The seed is taken from the first time point of a 1 ps transient, because `.ic` applies only to a transient. A seed taken from a plain `op` left vi floating near 1.6 V, which set vi_mon's high flag against the preset vi of the real run. With the seed, the operating point converges in a few seconds at tt, slow and fast (`python3 benches/cycles.py` under `TOMVARA_CORNER`).
