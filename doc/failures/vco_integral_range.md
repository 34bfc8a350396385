# Integral range short of the tank's drift

On the code that holds 4.0 GHz the first-cut tank drifted 107 MHz at tt from -40 to 125 C, with vi and vp at mid-rail and the tail on the bias cell. From centre to the vi monitor's trips the large varactor reached only 79 MHz up (at 125 C) and 89 MHz down (at -40 C). The integral range over half a bank step plus that drift was 0.61 up and 0.69 down, where the row asks for 1 and the architecture's window rule for 20 % to spare.

We doubled the large varactor to W = 144 um (32 fingers) a side and doubled Cint to 40 pF, so that the zero's ratio Ii Ki / (Cint Ip R Kp) stays where the first cut put it. Ii and the small varactor are unchanged. The preset divider in `lf_int` was halved to 10 kOhm Thevenin, so that the preset still settles in about 0.5 us. The 57 fF fixed MIM across the tank came out to re-centre the bank.

The range doubled, but so did the large varactor's share of the drift, and the ratio rose by only a third:

| Corner | Tank | Code | Step (MHz) | Drift (MHz) | Up at 125 C (MHz) | Down at -40 C (MHz) | Range ratio up | Range ratio down | Ki (MHz/V) | Kp (MHz/V) | Zero ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | first cut | 8 | 44.6 | 107.2 | 79.4 | 89.5 | 0.61 | 0.69 | 212 | 48.4 | 1 |
| tt | doubled | 5 | 43.0 | 179.5 | 163.8 | 189.5 | 0.81 | 0.94 | 446 | 49.4 | 1.03 |
| slow | first cut | 7 | 55.9 | 134.9 | 82.4 | 98.8 | 0.51 | 0.61 | 238 | 54.8 | 1 |
| slow | doubled | 5 | 54.0 | 209.7 | 164.6 | 203.2 | 0.69 | 0.86 | 482 | 54.4 | 1.02 |
| fast | first cut | 8 | 36.5 | 75.3 | 75.8 | 79.2 | 0.81 | 0.85 | 187 | 42.1 | 1 |
| fast | doubled | 4 | 35.4 | 144.6 | 158.4 | 171.2 | 0.98 | 1.06 | 399 | 43.2 | 1.04 |

Every figure is from the schematic, from `tomvara.oscillator.survey` at the corner's process, supply and passives and at -40, 27 and 125 C. The code is the one nearest 4.0 GHz at 27 C, vi is at the corner's measured monitor trips (497 and 1302 mV at tt, 472 and 1237 mV at slow, 522 and 1367 mV at fast) and vp at mid-rail. The step is the mean of the two neighbouring steps at 27 C. Ki is the secant over vi = vdd/2 +- 0.2 V and Kp the secant over vp +- 0.1 V, both at 27 C. The zero ratio is taken against the first cut at the same corner, with Cint including the large varactor seen from vi (20.34 and 40.67 pF). Ip R Kp moves by at most 3 %. The first cut ran with the top level's old 8 fF wiring estimate, the doubled tank with the floorplan's 79 fF.

Doubling the large varactor added 72 MHz of drift at tt, so its own C-V moves by about a third of a volt of vi from -40 to 125 C whatever its size, because its threshold falls with temperature. A larger varactor therefore cannot bring the ratio much above 0.4 V over 0.33 V. The rest of the tank drifts about 35 MHz at tt by the same difference, and the tail on the bias cell helps, since its current falls 8 % from -40 to 125 C and a lower amplitude raises the frequency (on the first-cut tank at tt, 125 C and code 8, an ideal tail reference lowered from 100 to 80 uA took 0.12 V off the amplitude and raised the frequency by 35 MHz). With the doubled tank on an ideal, exactly flat 100 uA tail reference the drift at tt is 204 MHz and the ratio 0.71 up and 0.88 down (code 6, with an earlier 70 fF wiring estimate), so a tail that falls slightly with temperature is worth keeping.

A vp rest point that follows temperature was weighed and set aside. Kp is about 46 MHz/V at the temperature ends, so even 0.4 V of travel in lf_prop would take out only 18 MHz, and lf_prop must stay a 20 kOhm pair of the pump's resistor material so that Ip R holds.

The ratio is still short at every corner. The next step is a varactor whose rest point tracks its own threshold, for example the large varactor coupled to the tank through MIMs with its well biased from a PMOS diode, so that vi only has to absorb the rest of the tank's drift.
