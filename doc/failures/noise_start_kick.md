# Noise runs started by an .ic on the tank

Seen: the noise budget's oscillator runs (the kicked run for the ISF and the tail current runs) started from `.ic v(outp)=vdd+0.05 v(outn)=vdd-0.05`. ngspice holds an `.ic` node at its value while it solves the operating point, so the coil between outp and outn carried about 19 mA of DC at time zero, and every run began from a state the oscillator cannot reach.

Cause: `.ic` is enforced in the operating point as well as at the start of the transient, which the decks did not allow for.

Fix: the noise decks have no `.ic`. A differential current pulse from outn into outp (10 mA for 50 ps, 0.5 pC) starts the oscillator from the true operating point. A start-up twice as long has run only together with twice the kick spacing, as the isf term of the convergence check. On commit dac49fc at 4 ps that 126 ns run took 12 of its 32 kicks wrongly. On e8d25cc at 2 ps it took every kick, the total moved 0.34 % and the pair's row 3.9 % at tt and 4.7 % at fast, which mixes the start-up with the kicks' places in the cycle (noise budget note, section Convergence). At tt the settled cycle before the first kick matches the `.ic` start within 0.1 %. The oscillator's characterisation decks still start from the `.ic`.
