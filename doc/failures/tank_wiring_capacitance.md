# Tank wiring capacitance three times the estimate

The first drawing of the tank extracted to 231.1 fF of wiring on outp and 232.1 fF on outn, against the 79 fF a side of the floorplan's estimate on which the bank had been centred. Of this, 78 fF went to tail, 35 fF to the other output (which counts twice in the differential mode), 49 fF to the bank's bottom plates and 21 fF to vi. On the extracted tank with the spine resistors at 0.110 Ohm (0.161 Ohm at slow), the top of code 0 fell to 4.082 GHz at tt and 4.059 GHz at slow (the survey described below, codes 0 and 15 only), against 4.330 and 4.277 GHz on the schematic, and the gm ratio at slow fell to 2.99.

The cause was the pair's strip metal. Every drain strip carried met1 over its whole finger, 0.24 um from the met1 of the source strips on both sides, and the outp and outn drain strips faced each other on met1 across one source strip. The strips also ran under the other nets' straps, which were 0.3 um apart on met2 and met3. The estimate had counted the strips beside their sources but not the straps, the bottom plates or vi.

The fix came in two parts.

- Met1 now covers each drain strip only from the row's edge to the tail band and each source strip only under the tail band, and the straps are 0.5 um apart. Each drain band also covers its own net's gate strap outside the row, which cut the spine resistance to 0.093 Ohm (0.130 Ohm with the high-resistance values).
- The bank was re-centred with a 3.8 um unit (31.2 fF) and 10 um of switch a unit, in place of 5 um (53 fF) and 20 um. The smaller open bank raises code 0, and the smaller closed bank loses less at code 15.

The extraction now holds 179.0 fF on outp and 180.6 fF on outn, with 41 fF to tail, 28 fF between the outputs and 38 fF to the bottom plates. The figures below are from the extracted tank with its spine resistors, through `tomvara.oscillator.survey` over the 16 codes with vi at mid-rail and 0.2 V either side, and `tomvara.oscillator.conductance_ratios`, each at its corner's header from `tomvara/corners.py`.

| Corner | tuning_low (GHz) | tuning_high (GHz) | band_overlap (MHz) | gm ratio |
|---|---|---|---|---|
| tt | 3.748 | 4.257 | 124.1 | 4.78 |
| slow | 3.617 | 4.255 | 134.3 | 3.18 |
| fast | 3.790 | 4.189 | 95.9 | 6.54 |
