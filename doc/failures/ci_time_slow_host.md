# CI past its 120-minute stop on a slower two-core host

Seen: `.ci/run` on a clean clone of cbc248c under `taskset -c 0,1`, with an empty HOME, passed in 197 minutes, with 342.2 CPU-minutes of benches. The same benches and cells had passed on b01d389 in 103 minutes with 179.9 CPU-minutes. Both sign-offs gave SIGNOFF PASS, and no bench reached its time-out.

Cause: every bench took 1.9 to 2.4 times its CPU time of the b01d389 run. Steal time on this host was under 0.3 % of user time, so the time was not taken by other guests: the host ran the same work at about half the speed. Work that fills two CPUs for 103 minutes leaves 17 minutes to CI's stop, and a host at half the speed takes twice as long. Most of the CPU time is in the pump's 33 runs (65.6 CPU-minutes), the model bench and its fault (96.1), and the duty bench's 27 runs (47.0).

Fix: none yet. The row stays open under the pending key `ci-time`. The cut has to halve the CPU time without dropping a row, corner, sample or fault, and the CI cost note's tables give each bench's share.
