# ISF kicks stepped over by the transient

Seen: in the convergence check's isf term, the kicked oscillator run with the kicks 14 cycles apart (126 ns at a largest step of 4 ps) gave near-zero shifts for a third of the outp kicks. At fast the pair's row went from 362 to 1798 fs and `jitter_ps` from 1.40 to 2.26 ps. The kick fit's residual stayed under its 5 % limit, so nothing stopped the run.

Cause: each kick is a 20 fC triangle of 2 ps ramps in a PWL source. On the long run ngspice kept timepoints 2 ps either side of some peaks and none on them, or none near the kick at all, so the source delivered from none to 1.63 of the kick's charge. The same corners in a linear RC deck and in the 63 ns runs at 2 and 4 ps were all hit.

Fix: the ISF analysis recomputes every kick's charge from the run's own timepoints and stops with an error if one is more than 5 % off. A kicked run that delivers its kicks wrongly now fails instead of giving an ISF. The kicked run is back at a largest step of 2 ps, one kick ramp, and there the 126 ns run took every kick within 5 % at tt and at fast (second convergence record in the noise budget note).
