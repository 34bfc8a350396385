# Restart clamps in the duty bench's session

The duty bench restarts each run of a sample from stored node voltages in one ngspice session, where `.ic` lines can't change between runs. Two clamps failed before the switch that the bench now uses:
- A voltage-controlled switch (0.01 Ohm on, 1 TOhm off) whose gate fell within 1 fs stalled the first time step ("Timestep too small; initial timepoint") at tt.
- A behavioural current of 10 kS times the node's error failed the operating point at tt, through dynamic gmin, true gmin and source stepping, because its current never met the convergence test.

Fix: the same switch with its gate falling over 1 ps, so it opens 0.5 ps into the run. The operating point and the first step then converge at tt, slow and fast. The decision runs read their clock about 0.01 % higher than the runs restarted by `.ic`, and the comparator inputs move by up to 0.05 mV.
