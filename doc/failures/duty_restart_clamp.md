# Restart clamps in one ngspice session a duty sample

We tried to run each duty sample in one interactive ngspice session, so that the kit's models load once a sample instead of once a run. A session can't change `.ic` lines between runs, so every restart node was held by a switch to its own source, closed for the operating point and opened by a gate falling over 1 ps. Two other clamps failed first: a switch whose gate fell within 1 fs stalled the first time step at tt, and a behavioural current of 10 kS times the node's error never met the operating point's convergence test.

The session took a tt sample from 59 to 48 CPU-s, and the codes and trimmed duty at tt, slow, fast and two tt samples did not move. But the clamps open 0.5 ps into the run while the source runs on, so each decision run reads its clock about 0.01 % higher than its clock run. At ff, 1.71 V, -40 C (`ff_1v71_cold`) that broke the bench's own check that a decision run repeats its clock run within 0.02 % (47.251 against 47.228 %), where the bench with one ngspice run a step passes (code 29, 50.18 % trimmed, 70fb0d5). The session also fed ngspice outside the runner, so its operating points went unchecked.

Fix: the session was withdrawn. Each step is again its own ngspice run through the runner, which checks every starting point. At ss, 1.71 V, -40 C the decision run at code 16 fails the 0.02 % check with either bench (43.772 against 43.803 % on 70fb0d5), and that vertex is open with the trim's range.
