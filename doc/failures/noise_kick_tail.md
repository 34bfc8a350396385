# ISF kick fit sensitive to its tail model

Seen: the noise budget's convergence check failed at tt and fast on the kicked run (design review J1): with its start-up and kick spacing doubled, the cross pair's row moved -3.92 % at tt and -4.69 % at fast and the varactors' +2.14 % at tt (noise budget note, section Convergence, second record).

Cause: not where the kicks land. The doubled run's first kick falls only 0.12 rad (tt) and 0.06 rad (fast) later in the cycle than the base run's. After each kick the phase keeps moving while the amplitude recovers (AM-to-PM through the varactors), and the fit carries that tail as two exponentials of 0.4 and 2 ns with a free size per kick, on a fourth-order baseline. The base run leaves only 7 cycles (1.75 ns) between kicks, shorter than the slow time constant, so every tail model fits it equally well (residual 1.9 to 2.1 fs at tt) while the pair's row ranges from 224 to 255 fs; the longer doubled run then picks another point of that range. Fewer harmonics (3 or 4), 16 phases a node and a 10-cycle spacing, each with the old tails, all moved the rows more, and the last two cost more.

Fix, checked on copies of the noise step and not yet in the product: tails of 0.2 and 0.6 ns and a baseline of order 8. On the fits of the sign-off run on ed13a2e the isf term then moved every oscillator row under 0.65 % at tt and 0.5 % at fast, and the step term under 0.5 %, at the same CPU time; jitter went from 0.877 to 0.872 ps at tt and from 1.403 to 1.395 ps at fast, and the pair's row fell 6.6 and 7.5 %. It is a fit that holds under doubling rather than a measured recovery: the 14-cycle run alone is fitted more closely by tails of 0.5 and 3 ns, and with the base spacing at 10 cycles the pair's row still moved 2.72 % at tt. A convergence record needs the divider chain's data (`chain.dat`) in the run folder beside the fitted parameters.
