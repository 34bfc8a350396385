# Channel length of the cross pair

The pair was sized in two steps, following Design and Simulation of Low Phase Noise Voltage-Controlled Oscillator (sections III.A, III.C and IV). The first step sets the width so that the pair's negative conductance, Re(Y) across the tank nodes with the coil removed, is at least three times the tank's loss over 3.5 to 4.5 GHz at every code and corner. The second step sweeps the channel length at a fixed W/L of 1333 and keeps the length with the lowest estimated phase noise that still meets the first step and the tuning range.

The table was made with `make lsweep` (`python3 tools/length_sweep.py`) at tt, the ratio also at slow, on the cells as committed and with the kit's ngspice settings. For each length the fixed MIM capacitor across the tank is trimmed so that code 0 keeps the drawn design's top frequency. A length fails when the pair's own capacitance exceeds what that capacitor can give up.

| L (um) | W (um) | ratio tt | ratio slow | code 0 top (GHz) | code 15 bottom (GHz) | fixed MIM (fF) | amplitude (V) | Q | gm (mS) | gamma | flicker corner (MHz) | estimate at 1 MHz (dBc/Hz) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 200 | 4.17 | 3.29 | 4.521 | 3.671 | 192 | 1.02 | 9.1 | 25.4 | 1.48 | 24.57 | -104.7 | ok |
| 0.18 | 240 | 4.49 | 3.41 | 4.497 | 3.680 | 136 | 1.06 | 9.0 | 26.8 | 1.67 | 14.91 | -106.7 | ok |
| 0.22 | 295 | 4.51 | 3.48 | 4.452 | 3.674 | 57 | 1.07 | 8.8 | 27.1 | 1.82 | 9.93 | -108.2 | ok, drawn |
| 0.25 | 335 | | | | | | | | | | | | failed: the pair alone exceeds the tank's capacitance at code 0 |
| 0.3 | 400 | | | | | | | | | | | | failed: the pair alone exceeds the tank's capacitance at code 0 |
| 0.4 | 535 | | | | | | | | | | | | failed: the pair alone exceeds the tank's capacitance at code 0 |

## How the estimate is made

The phase noise is an estimate, not a simulation. ngspice has no periodic noise analysis, so we combine simulated quantities in the form of Leeson's equation given by Rael and Abidi for this topology:

- the differential amplitude V0 from a 15 ns transient at code 8 with both controls at mid-rail;
- the tank's parallel resistance R from the gm bench's loss at the oscillation frequency, and its Q from R and the capacitance that resonates 2.0 nH there;
- the excess noise factor gamma and the flicker corner of one pair device, from `.noise` at its DC point (gate and drain at vdd, 1.6 mA);
- F = 1 + 4 gamma I R / (pi V0) with I = 3.2 mA, and a factor (1 + fc / 1 MHz) for the flicker corner fc.

The tail's own noise is left out because the tail is the same in every row. Taking the device's flicker corner as the 1/f^3 corner overstates the close-in noise of a cross-coupled pair, so the absolute figures are pessimistic by several dB. The ranking between lengths is what the sweep is used for.

## Choice

The estimate improves by 3.5 dB from 0.15 to 0.22 um, almost all of it from the lower flicker corner of the longer device. The longer pair also raises the start-up margin at slow from 3.29 to 3.48. An earlier pass of the same sweep, run without the kit's ngspice settings while the pair was still drawn at 0.15 um with 214 fF of fixed capacitance, also fitted 0.25 um with an estimate of -109.5 dBc/Hz, but with only 21 fF of fixed capacitance left and code 0 at 4.33 GHz at tt. We kept 0.22 um, because 0.9 dB on a pessimistic estimate does not pay for losing the top-frequency margin at the slow corner, where code 0 reaches 4.34 GHz against the required 4.1 GHz.
