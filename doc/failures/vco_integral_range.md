# Integral range short of the tank's drift

On the code that holds 4.0 GHz the first-cut tank drifted 107 MHz at tt from -40 to 125 C, with vi and vp at mid-rail and the tail on the bias cell. From centre to the vi monitor's trips the large varactor reached only 79 MHz up (at 125 C) and 89 MHz down (at -40 C). The integral range over half a bank step plus that drift was 0.61 up and 0.69 down, where the row asks for 1 and the architecture's window rule for 20 % to spare.

## Attempt 1: a larger varactor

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

## Attempt 2: a well bias that tracks the varactor's threshold

This attempt was studied on a copy of the cells and is not in `cells/`. The large varactor was taken off the tank nodes. Each side's varactor (pfet_01v8, drain, source and body tied) now sits on its own well node, which is coupled to outp or outn by four 30 um x 30 um cap_mim_m3_1 (7.4 pF a side, about ten times the varactor) and biased through a 1 MOhm xhigh_po resistor from a node `track`. The gate stays on vi. `track` is the source of a PMOS follower (pfet_01v8, W = 20 um, L = 0.5 um, the varactor's own length) whose gate is on the bank's mid-rail divider and whose drain is on vss, fed from vdd by 150 kOhm and decoupled by four 30 um x 30 um MIMs to vss. The follower's |Vgs| falls with temperature as the varactor's threshold does, so the gate-to-well point of the varactor holds its place on the C-V curve. At tt `track` is at 1.79, 1.72 and 1.58 V at -40, 27 and 125 C, at slow 1.71, 1.66 and 1.53 V, and at fast 1.86, 1.78 and 1.63 V (operating points of the tank cell). The met3 bottom plates of the coupling MIMs are carried as 64 fF from each well node to ground, at the floorplan's met3 area and fringe values. The n-well junction is left out as in the product tank.

The bias node's noise reaches the varactor through two low-pass stages (the follower's output on its MIMs, then 1 MOhm on the well node's 7.4 pF, a pole at about 20 kHz). A `.noise` run of the tank cell at 27 C gives 27 nV/sqrt(Hz) on the well node at 10 kHz, 2.9 nV/sqrt(Hz) at 100 kHz and 0.09 nV/sqrt(Hz) at 1 MHz at tt (0.11 nV/sqrt(Hz) at slow), so at 1 MHz it adds under 0.04 Hz/sqrt(Hz) of frequency noise at Ki = 400 MHz/V. Below 100 kHz it is inside the loop's bandwidth. The pair's margin on the same copy is 3.11 at slow (`tomvara.oscillator.conductance_ratios`, worst code 15), against 3.1 for the product tank.

| Corner | Tank | Code | Step (MHz) | Drift (MHz) | Up at 125 C (MHz) | Down at -40 C (MHz) | Range ratio up | Range ratio down | Ki (MHz/V) | Code 0 at 125 C (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | doubled | 5 | 43.0 | 179.5 | 163.8 | 189.5 | 0.81 | 0.94 | 446 | |
| tt | tracked | 5 | 42.1 | 85.5 | 107.4 | 170.7 | 1.01 | 1.60 | 378 | 4170 |
| tt | tracked, L 0.18 | 3 | 42.9 | 67.2 | 111.9 | 153.0 | 1.26 | 1.73 | 370 | 4075 |
| slow | doubled | 5 | 54.0 | 209.7 | 164.6 | 203.2 | 0.69 | 0.86 | 482 | |
| slow | tracked | 5 | 52.6 | 120.2 | 106.0 | 183.3 | 0.72 | 1.25 | 410 | 4198 |
| slow | tracked, L 0.18 | 3 | 53.5 | 93.5 | 106.4 | 164.2 | 0.88 | 1.37 | 395 | 4096 |
| fast | doubled | 4 | 35.4 | 144.6 | 158.4 | 171.2 | 0.98 | 1.06 | 399 | 4061 |
| fast | tracked | 4 | 34.9 | 51.6 | 107.0 | 154.5 | 1.55 | 2.24 | 338 | 4117 |
| fast | tracked, L 0.18 | 1 | 35.2 | 44.4 | 120.0 | 143.9 | 1.94 | 2.32 | 348 | 4028 |

Every figure is from the schematic, from `tomvara.oscillator.survey` on a copy of the cells with the tracked tank, at each corner's process, supply and passives and at -40, 27 and 125 C, computed as in the first table. The doubled rows are the product tank (the fast row's code 0 was run the same way on it). The "L 0.18" tank has an 88-finger varactor of L = 0.18 um (W = 396 um, about the same gate area), a follower of the same length, its follower gate on its own 0.56 vdd divider of xhigh_po (400 kOhm in all) and six coupling MIMs a side.

Tracking cut the drift by half or more at every corner and brought the ratio to 1.01 at tt and 1.55 at fast on the same bank, but slow stays at 0.72. Two things hold it back.

- The well bias cannot rise above vdd. At slow the supply is 1.71 V and the threshold is higher, so the follower runs into the rail at -40 C and `track` moves only 0.18 V from -40 to 125 C, where the varactor's threshold moves about 0.3 V (0.28 V at tt for a diode of L = 0.5 um).
- At 125 C the well sits lower, so the range from centre up to the monitor's trip runs into the C-V curve's depletion floor. The up range fell from about 164 MHz to 106 MHz at every corner, while the down range kept 1.25 to 2.3 times what it needs.

A follower with more tracking (W = 50 um, 300 kOhm, with an earlier 40 fF estimate on the well node) took the drift at tt to 66 MHz but the up range to 86 MHz (ratio 0.98), and a follower gate above mid-rail (0.58 vdd) kept the up range but lost the tracking at the cold end (slow 0.72, tt 0.92). The short-channel varactor has about 0.16 V less threshold, so its well bias can sit higher without reaching the rail. It reaches 0.88 at slow, but its larger overlap capacitance lowers the whole band, and code 0 at fast comes down to 4052 MHz at 27 C, so the band no longer covers 4.1 GHz there. A short-channel varactor 1.5 times larger (132 fingers, eight coupling MIMs, with an earlier 40 fF estimate on the well node) reached 1.18 at slow and 1.67 at tt, with code 0 only 3945 MHz at tt and 27 C.

The ratio now sits against the band's top rather than the varactor's drift. The tracked tank of L = 0.5 um holds the band and the pair's margin and helps tt and fast, but slow needs at least 40 % more range, and a larger varactor takes that out of the band. Ki falls by about 15 % with tracking, so Cint would follow it down to hold the zero's ratio.

## Attempt 3: a complementary pair

A small-signal C-V of the large varactor (W = 144 um, L = 0.5 um, tt) shows why tracking alone runs out. Both of its edges move the same way with temperature, so at a fixed gate-to-well voltage the inversion edge gains capacitance when hot (236, 337 and 426 fF at -0.9 V and -40, 27 and 125 C) while the accumulation edge loses it (472, 345 and 248 fF at +0.2 V). A varactor tuned from its well on the accumulation edge therefore drifts against the one tuned from its gate on the inversion edge, and both lower their capacitance as vi rises.

We split the large varactor into two pfet_01v8 pairs, with drain, source and body tied in each:

- an inversion pair as in the product tank, with the gates on vi and the wells on outp and outn;
- an accumulation pair with the wells on vi and each gate coupled to outp or outn by two 30 um x 30 um MIMs (3.7 pF), the gates biased at 0.72 vdd through 1 MOhm of xhigh_po from a 400 kOhm xhigh_po divider decoupled by two MIMs.

The bias is a fixed fraction of vdd, so the pair needs no tracking device, and the gate nodes carry the 32 fF estimate of their MIM bottom plates. The accumulation pair's wells and junctions sit on vi, where they add to Cint and to the leakage that lf_int sees.

| Corner | Varactors (fingers of 4.5 um a side) | Code | Step (MHz) | Drift (MHz) | Up at 125 C (MHz) | Down at -40 C (MHz) | Range ratio up | Range ratio down | Ki (MHz/V) | Code 0 at 125 C (MHz) | gm margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 inversion, 16 accumulation | 4 | 46.8 | 92.2 | 133.5 | 137.9 | 1.15 | 1.19 | 392 | 4152 | |
| slow | 16 inversion, 16 accumulation | 4 | 58.6 | 96.8 | 149.5 | 159.0 | 1.19 | 1.26 | 472 | 4173 | 2.97 |
| fast | 16 inversion, 16 accumulation | 4 | 37.5 | 76.5 | 115.4 | 117.5 | 1.21 | 1.23 | 319 | 4105 | |
| tt | 12 inversion, 20 accumulation (0.70 vdd) | 5 | 47.2 | 68.7 | 117.0 | 132.3 | 1.27 | 1.43 | 386 | 4190 | |
| slow | 12 inversion, 20 accumulation (0.70 vdd) | 4 | 61.2 | 62.7 | 138.0 | 154.1 | 1.48 | 1.65 | 497 | 4204 | 2.93 |
| fast | 12 inversion, 20 accumulation (0.70 vdd) | 5 | 37.8 | 63.6 | 95.8 | 104.2 | 1.16 | 1.26 | 292 | 4147 | |
| tt | 16 inversion, 23 accumulation of L 0.35 | 4 | 46.2 | 92.7 | 114.6 | 145.1 | 0.99 | 1.25 | 368 | 4157 | |
| slow | 16 inversion, 23 accumulation of L 0.35 | 4 | 57.7 | 98.9 | 127.3 | 171.0 | 0.997 | 1.34 | 446 | 4182 | 3.01 |
| fast | 16 inversion, 23 accumulation of L 0.35 | 4 | 37.0 | 75.7 | 100.0 | 121.1 | 1.06 | 1.28 | 297 | 4107 | |

The figures come from the same runs as the table above, on a copy of the cells with the split varactor, and the gm margin from `tomvara.oscillator.conductance_ratios` on that copy at slow.

The split pair meets the ratio of 1 at every corner and keeps code 0 above 4.1 GHz at 125 C, but every version that does so takes the pair's margin below 3 at slow. The accumulation pair adds loss to the tank, most likely through its RF current in the n-well, which we did not separate. The shorter accumulation device holds the margin at 3.01 but leaves the ratio at 0.99 at tt and 0.997 at slow. Raising its gate bias to 0.76 vdd lost the margin again (2.99), and a pair of 62 fingers instead of 59 on the 16 and 16 split gave only 2.99 on the same tail current. An accumulation pair of 32 fingers of L = 0.25 um held the margin at 3.03, but at 0.72 vdd its edge sat away from the window and the ratio fell to 0.81 at tt, 0.77 at slow and 0.88 at fast. Its bias was not re-tuned.

The row is therefore still open. The split pair is the better direction, since it meets the ratio at every corner with the band intact. It needs about 2 % more margin at slow, from a lower-loss accumulation device or a little more tail current, and the loop's zero must be rechecked with its Ki (292 to 497 MHz/V) and the added capacitance and leakage on vi.


## Attempt 4: a vosc that falls with temperature (study)

This is a study on the extracted tank with the centre tap on an ideal source, not a change in `cells/`. With the wells on vosc the varactors' edge lies at 0.40 to 0.70 V of vi (note on varactor bias with the wells on vosc), so vi is held at 0.60 V and vp at 0.55 V, and vosc moves linearly with temperature about 1.42 V at 27 C. A falling vosc brings the wells toward the gates as the threshold falls, which is the tracked well bias of attempt 2 without its coupling MIMs. Drift of code 8 from -40 to 125 C (`make vosc-study` on 2da754f):

| vosc slope (mV/K) | vosc at -40 / 125 C (V) | tt (MHz) | slow (MHz) | fast (MHz) |
|---|---|---|---|---|
| 0 | 1.420 / 1.420 | -145.7 | -167.2 | -121.3 |
| -0.75 | 1.470 / 1.347 | -103.8 | -121.1 | -84.0 |
| -1.5 | 1.520 / 1.273 | -61.6 | -74.6 | -46.4 |
| -2.5 | 1.587 / 1.175 | -7.2 | -15.1 | 2.2 |

The slope works on the whole tank, not on the large varactor alone. At -1.5 mV/K the drift falls to about 40 % of its value at zero slope at every corner, and at -2.5 mV/K it nearly vanishes. Neither slope fits vosc's bounds as they stand. At -1.5 mV/K vosc reaches 1.52 V at -40 C, over the 1.51 V that leaves 200 mV across the pass device at 1.71 V, so vosc at 27 C must come down to about 1.40 V. At -2.5 mV/K vosc spans 1.59 to 1.18 V, which leaves the pass device no headroom at -40 C. The tank itself holds at the low end: at 125 C on 1.18 V its amplitude and tail current are within 1.4 % of their values on 1.42 V at every corner, though its `gm_margin` there was not run.

The study holds vi and vp against vss. The regulator's noise then reaches the oscillator through the varactors' full supply gain (about 385 MHz/V at tt with vi held), so the noise budget must carry it. If the preset, lf_prop's divider and Cint were referred to vosc instead, that noise would cancel on the varactors, but the slope would reach them only in part (one minus the divider's ratio). The model bench's `integral_cover`, the bandwidth's span and the pair's headroom at 125 C wait for the tank on vosc with vi's window moved down.

## Attempt 5: the tank on vosc, with and without a slope

The tank, the bank's drivers and both filters now sit on vosc, and vi's preset, Cint, lf_prop's divider and Cp are referred to vosc (note on the varactors on vosc). vi's window is 0.25 to 0.95 V about 0.60 V, 0.35 V either side against 0.4 V on vdd. The model bench gives `integral_cover` 0.77 at tt, 0.69 at slow and 0.87 at fast on e70bf19 (`TOMVARA_CORNER=X python3 benches/model.py`), against 0.91, 0.76 and 1.07 on vdd, and `ramp_unlocks` 41, 48 and 34 of 66. The narrower window costs most of it.

With vi referred to vosc a slope of vosc no longer moves the varactors' gate to well, so it reaches the tank only through the pair and the centre tap. We gave the bench's ideal vosc a slope of -1.5 mV/K about 1.42 V at 27 C with vi 0.82 V under vosc and vp at 0.331 of vosc, on code 8 (`TOMVARA_CORNER=X python3 tools/slope_study.py` on 3280f19):

| Corner | vosc slope (mV/K) | f at -40 / 125 C (GHz) | Drift (MHz) | Amplitude at -40 / 125 C (V) |
|---|---|---|---|---|
| tt | 0 | 4.0447 / 3.8997 | -145.0 | 1.147 / 0.994 |
| tt | -1.5 | 4.0488 / 3.8932 | -155.6 | 1.161 / 0.971 |
| slow | 0 | 4.0592 / 3.8904 | -168.9 | 1.091 / 0.933 |
| slow | -1.5 | 4.0623 / 3.8847 | -177.6 | 1.107 / 0.906 |
| fast | 0 | 4.0101 / 3.8892 | -120.9 | 1.217 / 1.060 |
| fast | -1.5 | 4.0144 / 3.8825 | -131.9 | 1.231 / 1.037 |

The slope makes the drift 5 to 9 % worse at every corner, because a lower vosc when hot lowers the amplitude, and the varactors' mean capacitance follows the swing. `integral_cover` scales as the range over the drift, so at -1.5 mV/K it would fall by the same fraction, to about 0.72, 0.66 and 0.80. The slope also takes vosc to 1.52 V at -40 C, over the 1.51 V that leaves the pass device 200 mV at 1.71 V. The product keeps vosc flat. The slope of attempt 4 helps only with vi referred to vss, where the regulator's noise reaches the varactors through about 360 MHz/V, against 33 MHz/V of df/dvosc with vi on vosc (noise budget note).

## Attempt 6: the complementary pair on vosc (the fix)

With the tank on vosc the split pair of attempt 3 works far better than it did on vdd, because vi's window, the inversion pair's well and the accumulation pair's gate bias now all hang from the same regulated supply. We split the large varactor again on a copy of the drawn tank's extraction (13259f3): the inversion pair keeps some of its 32 fingers a side, and an accumulation pair of 4.5 um x 0.5 um fingers is added with its wells on vi, each gate coupled to outp or outn by two 30 um MIMs (3.7 pF) and biased through 1 MOhm of xhigh_po from 0.714 of vosc, with 32 fF of bottom plate on each gate node. Figures are from `tomvara.oscillator.survey` on the copy at each corner's process, supply and passives, computed as in the tables above, with vi's window of 0.25 to 0.95 V (trips 0.248 and 0.954 V). The range ratio is the least over every code within 30 MHz of the search's span at the search temperature, in the direction of the ramp.

| Corner | Varactors (fingers a side) | Tail | Code | Drift (MHz) | Least range ratio | Ki (MHz/V) | Code 0 at 125 C (MHz) | Code 15 at -40 C (MHz) | gm margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32 inversion (product) | 32 fingers | 8 | 145.0 | 0.78 | 396 | 4096.0 | 3896.7 | 4.56 |
| tt | 16 inversion, 16 accumulation | 32 fingers | 4 | 36.2 | 1.93 | 388 | 4061.9 | 3766.0 | 4.51 |
| slow | 16 inversion, 16 accumulation | 32 fingers | 4 | 45.6 | 1.62 | 415 | 4087.9 | 3722.3 | 3.13 |
| tt | 12 inversion, 12 accumulation | 32 fingers | 8 | 36.6 | 1.54 | 299 | 4161.5 | 3845.5 | 4.53 |
| slow | 12 inversion, 12 accumulation | 32 fingers | 7 | 45.2 | 1.24 | 324 | 4192.6 | 3805.9 | 3.15 |
| fast | 12 inversion, 12 accumulation | 32 fingers | 7 | 25.1 | 1.96 | 272 | 4112.7 | 3856.1 | 6.04 |
| slow | 12 inversion, 12 accumulation | 33 fingers | 7 | 41.2 | 1.30 | 319 | 4184.8 | 3802.4 | 3.23 |
| fast | 12 inversion, 12 accumulation | 33 fingers | 6 | 21.8 | 2.12 | 267 | 4101.8 | 3845.5 | 6.17 |
| tt | 11 inversion, 11 accumulation | 33 fingers | 8 | 31.6 | 1.46 | 271 | 4177.8 | 3858.3 | 4.65 |
| slow | 11 inversion, 11 accumulation | 33 fingers | 8 | 46.3 | 1.19 | 293 | 4211.8 | 3823.8 | 3.23 |
| fast | 11 inversion, 11 accumulation | 33 fingers | 7 | 21.2 | 2.03 | 246 | 4126.1 | 3865.2 | 6.18 |

The drift of the code nearest 4 GHz falls from 145 to 22 to 46 MHz. The pair of 16 and 16 lowers the whole band, so the varactors were cut to 12 and then 11 fingers a side, which lifts code 0 at fast and 125 C and still leaves the ratio above 1.2 at every corner. The tail's 33rd finger buys the pair's margin at slow (3.15 to 3.23) and lowers code 0 at fast by about 11 MHz, and with 12 and 12 that left code 0 only 0.1 of a step above 4.1 GHz at fast and 125 C. The product takes 11 and 11 with the 33-finger tail.

On the copy with 11 and 11 and the 33-finger tail, the model bench (`TOMVARA_CORNER=X python3 benches/model.py`, Cint still 40 pF) gave:

| Corner | integral_cover | ramp_unlocks | search_centre (V) | Bandwidth (MHz) | Peaking (dB) | Jitter (ps) |
|---|---|---|---|---|---|---|
| tt | 1.56 | 0 | 0.063 | 1.59 to 2.06 | 0.57 | 0.668 |
| slow | 1.26 | 0 | 0.066 | 1.65 to 2.11 | 0.47 | 0.528 |
| fast | 1.95 | 0 | 0.060 | 1.58 to 2.01 | 0.74 | 0.865 |

Ki falls to about 0.7 of the inversion pair's, so Cint goes from 40 to 28 pF to keep the loop's zero ratio. The bandwidth's span over corners and temperatures is 1.34, inside the 1.6 that the spread of Ip R Kp was to be cut to, because on vosc both varactors' bias points no longer move with the corner's supply. The product's own figures are in the README.

### Loss of the accumulation device
A small AC deck of one pfet_01v8 finger at 4 GHz, with the gate driven and drain, source and body held (the accumulation pair), gives at ss and a gate 0.4 V above the well a capacitance of 16.9 fF and a Q of 102 at -40 C, 12.1 fF and 146 at 125 C, for a 4.5 um x 0.5 um finger. The kit's model gives the same admittance with the two terminals swapped, so its loss is the gate's and the channel's series resistance along the finger, with no separate n-well network. The RF current that crosses the well to its taps is therefore not in these figures. A 2.25 um finger has twice the Q at half the capacitance. On the copy with 11 and 11, twice as many fingers of half the width moved the pair's margin at slow only from 3.232 to 3.237, so the accumulation pair adds about 0.2 % to the tank's loss and the 4.5 um finger is kept. The margin therefore comes from the tail.

## Effect on the ramps

The ramp rows follow this one. On the product tank the model bench counts 23, 42 and 11 unlocks over 66 ramps at tt, slow and fast, because vi passes a monitor trip before the ramp ends (the worst ramp's headroom is -0.40 V at tt and slow). None of the three attempts went into `cells/`, so none was run through the model's ramps. Their range ratios stand for them here, and a ratio below 1 at a corner means that some ramp from the far temperature end must cross a trip there. Only the split pair reaches 1 at every corner, and it fails the pair's margin.
