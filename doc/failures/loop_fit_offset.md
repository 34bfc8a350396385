# Whole transistor deck away from the oscillator fit

The first `cycles` run at tt preset vi from the oscillator bench's fit for exactly 4.000 GHz on code 8 (vi = 0.9172 V). The whole transistor deck ran at 3.9921 GHz instead, 7.9 MHz low, so fb slipped 16 ps a reference cycle behind the ideal reference and the first counted cycle started 145 ps off rather than the intended 100 ps.

Two effects add up:
- Trap integration reads a 4 GHz tank low by roughly (w h)^2 / 12. The oscillator bench alone at code 8 and vi = 0.9172 V gave 4.0028 GHz with a 2 ps step ceiling, 4.0001 GHz at 4 ps and 3.9981 GHz at 5 ps (`oscillator.measure` at tt). The whole deck's step pattern differs from the bench's.
- The rest, about 5 MHz, is the difference between the bench's surroundings (bench mirror for the tail, ideal control sources behind kit resistors) and the top level's (bias cell, pumps and filters on vp and vi).

We now measure the tank's own frequency in the warm-up run of `cycles`, move vi by the error over the fitted Ki, and scale the predicted fb edges by the same ratio before the reference is placed. The second tt run started 104 ps off, with the warm-up error printed as `warm_error_mhz` (-7.9 MHz).

With the first cells the signoff run gave a warm-up error of -4.6 MHz at tt, -31.8 MHz at slow and +0.2 MHz at fast, and 50 to 70 MHz at cold crossings with high passives. The oscillator bench was not the whole deck's oscillator. Its tail came from an ideal 100 uA reference through a bench mirror, while the top level feeds it from the bias cell, whose current follows the resistor corner and the temperature, and the frequency follows the amplitude through the varactors. At slow the bias cell gave the tail 3.65 mA against the bench's 3.2 mA.

The oscillator is now characterised on its real surroundings, not on the whole top level:
- the bias cell feeds the tail, and the first CML divider on the tank draws from its `ib_div1`, while its other outputs go into diode loads like the inputs of their blocks;
- vp and vi sit on `lf_prop` and `lf_int` themselves, each moved by a bench source behind a kit resistor (a two-point operating-point run sets each source, since `lf_prop` holds vp at its rest point through 20 kOhm);
- the tank carries the top level's wire estimates, read from the `cw_outp`, `cw_outn`, `cw_vp` and `cw_vi` lines of `cells/tomvara.spice`, so one figure serves both.

The fit also reaches further. f(vi) is a quintic over 11 points across mid-rail +-0.5 V at 1.8 V, scaled to the supply, which lies past the vi monitor's trips (0.47 to 0.52 V and 1.24 to 1.37 V over the corners). `operating.vi_for` refuses a frequency outside that span rather than extrapolate. The quintic's worst residual over its 11 points is 134 kHz at tt, 23 kHz at slow and 433 kHz at fast.

With these surroundings, the tail's own reference and the present tank, `signoff sim signoff/tomvara.toml cycles --corner X` gives a warm-up error of -1.89 MHz at tt, -2.51 MHz at slow and -1.40 MHz at fast (schematic, whole transistor deck against the fit). The project row `fit_agreement` holds `cycles.warm_error_mhz` within 5 MHz at every corner.

Outside CI, `TOMVARA_CORNER=X python3 benches/cycles.py` gives -2.39 MHz at the crossing of cold fast transistors with high passives (`fast_rc_high`), where the first cells ran 50 to 70 MHz off, and -1.38 MHz at fast and hot on 1.71 V with low passives (`fast_hot`), where they ran 198 MHz off. Both count 32 on every cycle with ten corrections of the right sign.

Note that the fit reads the wire estimates when it builds its decks, and the whole deck when it runs. A run made while `cells/tomvara.spice` was being edited once read -11.8 MHz at tt, because its fit had 70 fF on each tank node and its whole deck 79 fF.

With the doubled integral varactor and Cint, the first `cycles` run at tt counted two wrong-sign corrections of ten. Both were artefacts of the bench. vi carries the tank's second harmonic through the integral varactor, about 1 mV peak to peak, against 0.05 to 0.1 mV of charge a cycle, and the sign was read from two single samples. The pumps were also enabled at the warm-up's last instant, so the charge their enable injects fell into the first counted cycles. Each end of a cycle is now a mean over four tank cycles (eight periods of the ripple), and the pumps come on a cycle and a half before the counted window. The same run's waveform then gives ten corrections of the right sign, from +0.063 mV at 92 ps of phase error down to +0.041 mV at 51 ps.
