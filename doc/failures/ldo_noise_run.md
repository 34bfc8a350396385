# Regulator bench: the noise analysis ended without output

Seen: the first `ldo` bench runs stopped at "no such plot named noise1". ngspice printed "doAnalyses: Too many iterations without convergence" and "noise simulation(s) aborted" only when the deck was cut down; in the full deck the analysis ended silently.

Cause: `.noise` solves its own operating point without the gmin stepping that the deck's `op` and `ac` runs needed, and the input source had no AC value. Plots are also numbered across the whole session, so the spectrum was not `noise1`.

Fix: the deck sets `option itl1=1000` and an AC magnitude on vdd for the noise run, and writes the spectrum from `setplot previous` after the analysis (benches/ldo.py).
