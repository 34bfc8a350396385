# Closing the loop

The loop was closed in three steps at tt, each on one ngspice thread.

| Step | Oscillator and dividers | Bias, PFD, pumps, filters | Run | Result |
|---|---|---|---|---|
| 1 | behavioural, planned gains (Ki 200 MHz/V, Kp 50 MHz/V) | transistors | 40 reference cycles from a 300 ps error and 2 MHz preset | locks, error 296 ps to -29 ps with the expected overshoot |
| 2 | behavioural, fitted at tt (code 8, Ki 223 MHz/V, Kp 48 MHz/V) | transistors | `TOMVARA_CORNER=tt python3 benches/loop.py`, 320 cycles | locks, but first settled on a static offset of about 25 ps (`doc/failures/pump_static_offset.md`). With the pump mended the hold error is 7.9 ps |
| 3 | transistors | transistors | `TOMVARA_CORNER=tt python3 benches/cycles.py`, whole deck for ten cycles from lock | 32 tank cycles in every fb cycle, correction of the right sign in every cycle |

The oscillator and both dividers went onto transistors together in step 3, because the settling run cannot be the whole transistor deck at any corner (`doc/loop_cost.md`). The first step 3 run started further from lock than intended (`doc/failures/loop_fit_offset.md`).

The behavioural oscillator integrates its frequency deviation from 32 x 125 MHz as a node voltage in oscillator cycles. Integrating the whole phase instead would put thousands of cycles on a node, and ngspice's relative tolerance would then allow several cycles of error. The divider is that phase over 32, turned into an edge of about 35 ps. The chain's measured latency (585 ps at tt) is a constant time shift, so it is folded into the starting phase rather than simulated as a delay. It adds under one degree of phase at the 2 MHz bandwidth.

The settling run at tt undershoots to about -30 ps where the linear loop with the fitted Kp and Ki and the nominal pump currents predicts -57 ps (`doc/lock_transient.png`, made by `make lock`). We have not explained the difference yet. One candidate is that the proportional pump's zero-charge point lies about 29 ps from the integral pump's (`make static_offset`), which the linear loop does not model. The model's agreement with the transistor loop is a row of its own and is not built yet.
