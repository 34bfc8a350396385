# Duty bench's first run too short at ss, 1.71 V, -40 C

Seen: at ss, 1.71 V, -40 C (`ss_1v71_cold`, the same corner as the crossing `slow_cold`) the bench stopped before its search on its own restart check. The decision run at code 16 read 49.786 % against 49.811 % in its clock run, a gap of 0.025 % against the check's 0.02 %. With the old driver the same check failed there by 0.031 %, and at `ss_1v89_cold` and `ff_1v71_cold` too (duty bench notes, section Range over the vertices).

Cause: the first clock run, code 16 from the simulator start, lasted 12 ns. At that vertex the second divider's bias (`ib_div2`) still moved 1.5 mV/ns at 12 ns, and with it the first divider's output duty drifted about 0.006 %/ns, the converter's 0.010 %/ns and `fclk`'s 0.011 %/ns. The decision run is read about 2.75 ns after the clock run's window, so it saw the drift. The driver passes the drift at a gain of about 1.1, so no change of the driver mends it.

Fix: the first run lasts 16 ns. At `ss_1v71_cold` the search then ends on code 17 (50.52 % trimmed), and at tt, slow and fast the codes and duties are those of the 12 ns run (14, 11 and 20; 49.84, 50.14 and 50.32 %), each a bench run alone on one core on ed13a2e. A sample costs about 4 CPU-s more.
