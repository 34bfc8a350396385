# Whole transistor deck away from the oscillator fit

The first `cycles` run at tt preset vi from the oscillator bench's fit for exactly 4.000 GHz on code 8 (vi = 0.9172 V). The whole transistor deck ran at 3.9921 GHz instead, 7.9 MHz low, so fb slipped 16 ps a reference cycle behind the ideal reference and the first counted cycle started 145 ps off rather than the intended 100 ps.

Two effects add up:
- Trap integration reads a 4 GHz tank low by roughly (w h)^2 / 12. The oscillator bench alone at code 8 and vi = 0.9172 V gave 4.0028 GHz with a 2 ps step ceiling, 4.0001 GHz at 4 ps and 3.9981 GHz at 5 ps (`oscillator.measure` at tt). The whole deck's step pattern differs from the bench's.
- The rest, about 5 MHz, is the difference between the bench's surroundings (bench mirror for the tail, ideal control sources behind kit resistors) and the top level's (bias cell, pumps and filters on vp and vi).

We now measure the tank's own frequency in the warm-up run of `cycles`, move vi by the error over the fitted Ki, and scale the predicted fb edges by the same ratio before the reference is placed. The second tt run started 104 ps off, with the warm-up error printed as `warm_error_mhz` (-7.9 MHz).

In the signoff run of the present cells the warm-up error is -4.6 MHz at tt, -31.8 MHz at slow and +0.2 MHz at fast, and the first counted cycle starts 100, 141 and 96 ps off. The slow corner's larger error is not explained yet. Its bias cell gives the tail 110 uA against the bench mirror's 100 uA, which is one candidate, since the amplitude moves the varactors' mean capacitance. The correction is a single step, so at slow fb still drifts a little during the ten cycles. The settling run of `loop` is not affected, because its behavioural oscillator is the fit itself.
