# Tank wiring estimate too low

The top level carried 8 fF of wiring on each of outp and outn, about the capacitance of an 80 um met2 route. The tank's own spine reaches the cross pair, both varactor pairs and 30 MIM units, so the drawn tank would have moved every code down in frequency after the loop had been tuned on the schematic.

We placed the tank as it will be drawn and summed the kit's extraction values over each segment (tank floorplan note). The estimate is 79 fF a side, and half of it is the pair's drain strips beside their source strips. The spine is drawn 8 um wide on met4 and met5, because a 4 um met4 spine would add about a quarter of the coil's series resistance. The top level's `cw_outp` and `cw_outn` now carry it, and the oscillator benches read it from there.

The bank was re-centred on the new load together with the doubled large varactor. Removing the 57 fF fixed MIM across the tank took back about half of the added capacitance, and the band settled about 150 MHz lower, where 4.0 GHz sits near the middle of code 5 at tt and both tuning rows keep margin at every corner. The unit capacitor stays at 5 um, which keeps the bank step near 45 MHz. All figures are from the schematic, with the `vco` bench's points (codes 0 to 15, vi at mid-rail and 0.2 V either side):

| Corner | Tank | tuning_low (GHz) | tuning_high (GHz) | band_overlap (MHz) | Code holding 4.0 GHz |
|---|---|---|---|---|---|
| tt | first cut, 8 fF | 3.676 | 4.481 | 46.6 | 8, at 0.25 of its range |
| tt | re-centred, 79 fF | 3.531 | 4.330 | 120.9 | 5, at 0.48 of its range |
| slow | re-centred, 79 fF | 3.347 | 4.277 | 106.3 | 3, at 0.46 of its range |
| fast | re-centred, 79 fF | 3.634 | 4.290 | 105.0 | 6, at 0.59 of its range |

The re-centred rows come from `TOMVARA_CORNER=tt python3 benches/vco.py` and the same command at slow and fast, with the bias cell feeding the tail. The first-cut row is the same set of points on the tank before the change. The least margin is 177 MHz, on tuning_high at slow. The fast corner is no higher than tt because its colder, larger tail current raises the amplitude, which lowers the frequency.
