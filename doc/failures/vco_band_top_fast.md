# Band top short at fast and 125 C

At the fast corner the product tank's code 0 reaches only 4061 MHz at 125 C with vi at centre and vp at rest, against 4149 MHz at 27 C. The search needs 4.1 GHz (32 times 128.125 MHz) with vi near centre, so the references from 127.54 MHz up end in cal_fail at fast and 125 C. Most of that loss is the large varactor's own drift, because its threshold falls with temperature and its capacitance at a fixed vi rises.

We did not take fixed load off the tank. The tracked well bias of the integral range's second attempt moves the top by itself, since the varactor no longer gains capacitance when hot.

| Corner | Tank | Code 0 at 27 C (MHz) | Code 0 at 125 C (MHz) |
|---|---|---|---|
| fast | product (doubled varactor) | 4149 | 4061 |
| fast | tracked, L 0.5 | 4144 | 4117 |
| tt | tracked, L 0.5 | 4213 | 4170 |
| slow | tracked, L 0.5 | 4261 | 4198 |

The figures are from the schematic, from `tomvara.oscillator.survey` with vi at centre and vp at rest, on the product cells and on a copy with the tracked tank (described in the integral range note), each at its corner's process, supply and passives. With the tracked tank code 0 holds 4.1 GHz at centre at every corner and temperature we ran. The band search itself was not replayed on the copy, so search_centre stays listed until the tank is taken into cells and the model bench is run at fast. The short-channel tracked tank of the same note lowers the whole band, and its code 0 at fast is only 4052 MHz at 27 C. The split varactor pair of that note also holds the top, with code 0 at 4105 MHz at fast and 125 C.

## How attempts 2 and 3 were run

Both attempts start from the current tank (3.8 um bank unit, 10 um of switch a unit) and were run on copies of the cells of cd8f64e, never on `cells/` itself. A first copy simulates the schematic tank, with the `layout` key of `vco_tank` removed from its sign-off configuration and the drawn tank's wiring added as 180 fF from each of outp and outn to ground (`cw_outp` and `cw_outn` in the copy's top level, the figure of the tank extraction note). A second copy keeps the drawn tank's extraction and changes the devices in it, each finger's width and length and each MIM's side, so that the drawn wiring stays as it is. There the pair's fingers are scaled by the same ratio as the schematic's width, since the drawn pair has 61 fingers of 4.915 um. The spine is at 0.130 and 0.128 Ohm in both, as in the top level.

On the current tank the two copies compare as follows.

| Tank | Code 0 at fast, 125 C (MHz) | Code 15 at fast, 125 C (MHz) | Least overlap at fast (MHz) | gm margin at slow |
|---|---|---|---|---|
| extraction | 4024.9 | 3744.2 | 98.0 | 3.183 |
| schematic with 180 fF a side | 4041.6 | 3742.2 | 129.0 | 3.109 |

The estimate puts code 0 17 MHz too high and code 15 within 2 MHz. It misses the wiring inside the bank (the drain and source strips of each switch couple by 2.6 to 17.7 fF a bit), which the open bank sees, and it carries the schematic's larger junction areas. Its Ki is about a fifth higher than the drawn tank's, so its overlaps are too generous, while its gm margin is 0.07 low. The estimate is therefore used to compare changes, and every result that decides the attempt was run on the extraction copy.

Frequencies are from `tomvara.oscillator.survey` with vp at rest, at the corner's process, supply and passives and at the temperature given. The least overlap is the vco bench's figure (codes at vi 0.2 V either side of centre, at the corner's own temperature), and the gm margin is the worst ratio of `tomvara.oscillator.conductance_ratios` over the codes. The tuning_low column gives code 15 at -40 C with vi 0.2 V under centre, where the band is highest.

## Attempt 2: a smaller bank switch

The open bank is a MIM in series with the switch's drain junction, overlap and wiring, so a narrower switch takes capacitance off code 0 and leaves the closed bank almost as it was. We cut the switch from 10 um to 6 um a unit (6, 12, 24 and 48 um, same finger counts) and enlarged the unit MIM from 3.8 um to 4.0 um to keep code 15 low.

| Tank (schematic with 180 fF a side) | Code 0 at fast, 125 C (MHz) | tuning_low, slow (MHz) | tuning_low, tt (MHz) | tuning_low, fast (MHz) | Least overlap slow / tt / fast (MHz) | gm margin slow / tt / fast |
|---|---|---|---|---|---|---|
| current tank | 4041.6 | 3765.4 | 3809.7 | 3805.6 | 143.8 / 149.1 / 129.0 | 3.109 / 4.626 / 6.340 |
| 6 um switch a unit, 4.0 um unit | 4070.3 | 3701.1 | 3770.5 | 3779.8 | 139.0 / 152.6 / 130.7 | 2.833 / 4.407 / 6.172 |

Code 0 rose by only 29 MHz, and the pair's margin at slow fell to 2.83. The switch's junction is only part of what the open bank sees, because the MIM's bottom plate and the bank's wiring stay, so removing 40 % of the switch took only about 26 fF a side off code 0. The worst ratio is at code 15, where the switch's resistance rose 1.7 times, and the margin at slow fell by 0.28, far more than the 0.11 it had above 3. A switch small enough to reach 4.1 GHz would need a larger tail current, so we did not take this further.

## Attempt 3: a shorter cross pair and a larger bank unit

The cross pair is the largest fixed load on the tank after the large varactor. Each output carries the gate of one device and the drain of the other, with both devices' overlap and junction capacitance. We shortened the pair from L = 0.22 um to 0.18 um, which cuts the gate area and raises W/L, so a narrower pair keeps its gm. The bank unit was then enlarged to pull code 15 back under 3.9 GHz, so the band is both lifted and widened.

A sweep on the schematic copy with 180 fF a side, each pair with 59 fingers:

| Pair L (um) | Pair W (um) | Unit (um) | Code 0 at fast, 125 C (MHz) | tuning_low, slow (MHz) | tuning_low, tt (MHz) | tuning_low, fast (MHz) | gm margin at slow |
|---|---|---|---|---|---|---|---|
| 0.22 | 295 | 3.8 | 4041.6 | 3765.4 | 3809.7 | 3805.6 | 3.109 |
| 0.18 | 295 | 3.8 | 4111.1 | 3819.8 | 3862.4 | 3855.1 | 3.136 |
| 0.20 | 268.2 | 3.8 | 4160.5 | 3855.9 | 3898.2 | 3893.8 | 3.090 |
| 0.18 | 241.4 | 3.8 | 4288.0 | 3947.9 | 3989.7 | 3986.3 | 3.036 |
| 0.18 | 280 | 4.0 | 4155.5 | 3792.1 | 3848.8 | 3851.8 | 3.053 |
| 0.18 | 270 | 4.1 | 4186.9 | 3782.5 | 3846.2 | 3855.1 | 3.003 |

Near these points the figures move linearly. Each um of pair width taken off raises code 0 by 3.3 MHz and code 15 by 2.4 MHz and costs 0.002 of margin, and each 0.2 um on the unit lowers code 15 by about 49 MHz and code 0 by 5 MHz and costs 0.055 of margin. Shortening the pair at its full width gains 70 MHz at code 0 and 0.03 of margin.

The band search asks for more than tuning_low. With vi at centre, code 0 must be within half a step of 4.1 GHz at 125 C and code 15 within half a step of 3.9 GHz at -40 C, at every corner. The 280 um pair with a 4.0 um unit meets the top, but the model bench's fits on its schematic copy at fast put code 15 at 3935 MHz at -40 C, so the four lowest references end in cal_fail there (search_vint_offset 0.945 V, search_failures 4). On the extraction copy the same tank gives code 0 at 4134.9 MHz, tuning_low at 3824.8, 3856.3 and 3844.0 MHz, an overlap of 97.9 MHz at fast and a margin of 3.107 at slow. We therefore moved to 283 um (59 fingers of 4.80 um) and a 4.12 um unit, from the linear fit, to buy the search a wider span at some cost in margin.

Search ends on the extraction copy, vi at centre:

| Corner | Tank | Code 0 at 125 C (MHz) | Code 1 at 125 C (MHz) | Code 14 at -40 C (MHz) | Code 15 at -40 C (MHz) |
|---|---|---|---|---|---|
| fast | current | 4024.9 | 4006.9 | 3881.4 | 3866.1 |
| fast | L 0.18, 283 um, 4.12 um unit | 4123.7 | 4100.3 | 3906.9 | 3887.8 |
| tt | current | 4103.1 | 4080.2 | 3917.1 | 3897.0 |
| tt | L 0.18, 283 um, 4.12 um unit | 4204.7 | 4175.6 | 3934.1 | 3908.9 |
| slow | current | 4166.3 | 4137.5 | 3917.4 | 3890.5 |
| slow | L 0.18, 283 um, 4.12 um unit | 4272.7 | 4236.8 | 3918.6 | 3883.9 |

Code 0 at fast and 125 C is now 4123.7 MHz, 24 MHz above 4.1 GHz. Code 15 at tt and -40 C sits 8.9 MHz above 3.9 GHz, inside half of its 25 MHz step, so the search keeps code 15 there and vi moves down by about 0.02 V. The margin at slow on the extraction copy is 3.069 (worst code 15).

The rest of the conditions on the same extraction copy, against the current tank's extraction:

| Tank (extraction copy) | Code 0 at fast, 125 C (MHz) | tuning_low, slow (MHz) | tuning_low, tt (MHz) | tuning_low, fast (MHz) | Least overlap at fast (MHz) | gm margin at slow | Stress at fast (V) |
|---|---|---|---|---|---|---|---|
| current | 4024.9 | 3796.6 | 3814.9 | 3796.1 | 98.0 | 3.183 | 1.925 |
| L 0.18, 283 um, 4.12 um unit | 4123.7 | 3781.6 | 3822.6 | 3815.4 | 96.3 | 3.069 | 1.929 |

The new tank's margin is 4.742 at tt and 6.809 at fast. The least overlap stays between codes 7 and 8 at fast and -40 C, where the MSB step is 32.6 MHz. The overlaps at slow and tt were larger than at fast on every schematic copy we ran, as they are on the current tank's extraction.

The model bench's fits and study on the extraction copy (`benches/model.py` with its fits run one temperature at a time, noise budget left out) give:

| Corner | search_vint_offset (V) | search_failures | integral_cover | ramp_unlocks | bandwidth_low (MHz) | bandwidth_high (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| fast | 0.042 | 0 | 1.12 | 0 | 1.468 | 2.044 | 1.05 |
| tt | 0.043 | 0 | 0.90 | 16 | 1.592 | 2.351 | 0.80 |
| slow | 0.050 | 0 | 0.74 | 39 | 1.644 | 2.710 | 0.68 |

Every search succeeds at every corner, and search_centre is at most 0.050 V against the specification's 0.2 V. The loop is faster, because the band sits higher and Ki and Kp grow with it, so bandwidth_high at slow comes to 2.710 MHz, over the specification's 2.6 MHz. Scaling the proportional current by the bandwidth alone, about 5 % less current would bring slow under 2.6 MHz but leave bandwidth_low at fast near its 1.4 MHz, so the loop's split between Kp and the pump needs its own study, which was not run here.

Attempt 3 meets every condition we set for the band on the extraction copy: code 0 at fast and 125 C is 24 MHz above 4.1 GHz, code 15 reaches 3.9 GHz at every corner and temperature inside the window, adjacent codes overlap by at least 96 MHz, and the margin at slow is 3.07. The margin is thinner than today's 3.18, and the top's 24 MHz rests on the drawn wiring staying as it is. It does not meet bandwidth_high at slow, as above, so the attempt is not complete until the proportional path is re-sized with it.

## Taking attempt 3 into the tank

- In `cells/vco_tank.spice` the pair becomes W = 283 um, L = 0.18 um in 59 fingers of 4.80 um (ad and as 82.1, pd and ps 600.2), and every bank MIM 4.12 um square. The switches, hold devices and varactors are unchanged.
- The tank's layout script redraws the pair strips at the new finger width and length and the bank at the new MIM pitch, and the tank is extracted again. The pair's and bank's wiring is then new, so the band must be checked against the figures above before anything else.
- The vco, gm, pump, model, loop and cycles benches run again at every corner, and the crossings record with them. The pair's gate area falls from 65 to 51 um², so its flicker noise rises by about a quarter, and the noise budget must be rerun. The logic bench sets are regenerated from the new fits, and the tank extraction note's tables follow.

## Fix: the complementary varactor

The complementary varactor of the integral range note (attempt 6) holds the top without a shorter pair or a larger unit. Its accumulation half loses capacitance when hot while the inversion half gains it, so code 0 no longer falls 88 MHz from 27 to 125 C at fast, and the pair of 11 and 11 fingers a side carries less fixed capacitance than the 32 inversion fingers did. On a copy of the extraction with that pair and the 33-finger tail, code 0 at fast and 125 C is 4126 MHz (1.4 steps above 4.1 GHz) and code 15 at -40 C 3865 MHz (2.2 steps under 3.9 GHz), and the model bench's search_centre is 0.060 V at fast with no failed search. The cross pair stays at L 0.22 um and 295 um, and the unit at 3.8 um, so the bandwidth at slow does not rise.
