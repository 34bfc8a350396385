# Noise runs started by an .ic on the tank

Seen: the noise budget's oscillator runs (the kicked run for the ISF and the tail current runs) started from `.ic v(outp)=vdd+0.05 v(outn)=vdd-0.05`. ngspice holds an `.ic` node at its value while it solves the operating point, so the coil between outp and outn carried about 19 mA of DC at time zero, and every run began from a state the oscillator cannot reach.

Cause: `.ic` is enforced in the operating point as well as at the start of the transient, which the decks did not allow for.

Fix: the noise decks have no `.ic`. A differential current pulse from outn into outp (10 mA for 50 ps, 0.5 pC) starts the oscillator from the true operating point. The convergence record in the noise budget note shows that a start-up twice as long moves no row by 2 % or more. The oscillator's characterisation decks still start from the `.ic`.
