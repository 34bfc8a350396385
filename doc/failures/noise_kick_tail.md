# ISF kick fit sensitive to its tail model

Seen: the noise budget's convergence check failed at tt and fast on the kicked run (design review J1): with its start-up and kick spacing doubled, the cross pair's row moved -3.92 % at tt and -4.69 % at fast and the varactors' +2.14 % at tt (noise budget note, section Convergence, second record).

Cause: not where the kicks land. The doubled run's first kick falls only 0.12 rad (tt) and 0.06 rad (fast) later in the cycle than the base run's. After each kick the phase keeps moving while the amplitude recovers (AM-to-PM through the varactors), and the fit carries that tail as two exponentials of 0.4 and 2 ns with a free size per kick, on a fourth-order baseline. The base run leaves only 7 cycles (1.75 ns) between kicks, shorter than the slow time constant, so every tail model fits it equally well (residual 1.9 to 2.1 fs at tt) while the pair's row ranges from 224 to 255 fs; the longer doubled run then picks another point of that range. Fewer harmonics (3 or 4), 16 phases a node and a 10-cycle spacing, each with the old tails, all moved the rows more, and the last two cost more.

Fix (commit 1c6bfc4): tails of 0.2 and 0.6 ns and a baseline of order 8. On the fits of the sign-off run on ed13a2e the isf term then moved every oscillator row under 0.65 % at tt and 0.5 % at fast, and the step term under 0.5 %, at the same CPU time; jitter went from 0.877 to 0.872 ps at tt and from 1.403 to 1.395 ps at fast, and the pair's row fell 6.6 and 7.5 %. It is a fit that holds under doubling rather than a measured recovery: the 14-cycle run alone is fitted more closely by tails of 0.5 and 3 ns, and with the base spacing at 10 cycles the pair's row still moved 2.72 % at tt. A convergence record needs the divider chain's data (`chain.dat`) in the run folder beside the fitted parameters.

The same check then failed only on the pumps' smallest row (drivers and loads, under 0.01 fs), which moved 8 % at tt and 13 % at fast with the `.noise` points doubled from 2 a decade. From 4 a decade it moved 2.5 %, from 8 a decade 0.6 %, so the pump deck takes 8 a decade (commit 345edbd); the held oscillator deck keeps 2, where its rows move under 1.6 %. The third record of the noise budget note holds the check on this code.

At slow (125 C), checked for the first time on that code, the pair's row still moved 3.2 % with the isf term. On copies at slow (isf term, then isf and step): four harmonics in place of five moved it 3.7 %, tails of 0.3 and 1 ns 6.4 %, tails of 0.15 and 0.45 ns 1.8 %, sixteen kicks a tank node 2.3 %, and the first kick at 10 ns instead of 7 ns 1.2 %, because at slow the oscillator was still settling at 7 ns. With the start at 10 ns the step term then moved the pair's row 9.0 % (13.7 % from a 12 ns start): with twelve kicks a node the fifth-harmonic fit has eleven terms and one sample to spare, so one kick read differently moves it. With sixteen kicks a node and the start at 10 ns it moved 1.0 % with the run doubled and 0.9 % with the step halved at slow (commit 7d7a2f4), but at tt and fast the step term then moved the bank, varactor, coil and other oscillator rows 3 to 6 % and the pair's 3.7 % at fast, and a kick of twice the width (8 ps) changed neither pattern. Twelve kicks a node with the start at 10 ns hold at tt and fast (commits 1edaf55 and 83f2e02), so the noise step keeps them, and the step term at slow stays open: which kicks the fit reads differently at a finer step depends on where they fall, and a fit that tolerates it (more kicks with fewer harmonics, or a weighted fit) is still to be found.
