# Extracted tank in the loop

The oscillator benches simulate `vco_tank` as drawn. `signoff/tomvara.toml` gives the cell its layout (`build/gds/vco_tank.gds`) with capacitance-only parasitics, so signoff extracts it with Magic and puts the extraction in `$SIGNOFF_NETLIST` for every bench that lists the cell (vco, gm, loop, cycles, pump and model). A bench run alone takes the same netlist from `build/extracted/vco_tank.spice`, which `signoff extract signoff/tank.toml vco_tank` writes, and refuses one that is missing or older than the GDS. The two netlists were compared and are identical. The extraction keeps the schematic's net names, so the stress figure still probes `xtank.a0` to `xtank.c3` and `xtank.mid`.

The extraction holds no resistance. The spine's series resistance is therefore added as the named resistors `rspinep` and `rspinen`, plain SPICE resistors that stand for the met4 and met5 spine, between the coil's ports (`coilp`, `coiln`) and the tank's `outp` and `outn`. Their values are read from `cells/tomvara.spice` by every deck that holds the tank:

- the top level itself, which the cycles bench simulates,
- `oscillator.circuit`, used by the vco bench and by the oscillator fits of the model, pump and loop benches,
- `oscillator.conductance_deck` (gm), where the AC sources drive the coil's side, so the tank's loss includes the spine.

The first CML divider taps at the coil's side, as drawn. The pump decks hold only copies of the varactors, now with the extracted wiring on vp and vi, and need no spine. The top level now holds the drawn spines' largest lumped value over the codes at the kit's high sheet and via resistance, 0.130 Ohm on outp and 0.128 Ohm on outn (tank layout note), at every corner. Most figures in this note were run before that, at the nominal 0.093 and 0.092 Ohm; every figure includes the spine resistance as these named resistors, at the value given beside it.

The top level's wire estimates on outp and outn (`cw_outp`, `cw_outn`, 79 fF each) are gone, because the extraction carries the tank's wiring. Every other net keeps its estimate. The benches check that the two agree, so a schematic tank without the estimates, or an extracted tank with them, stops the run.

## Frequency of each code at tt

The drawn tank carries about 180 fF of wiring on each output, and about 207 fF a side in the differential mode, against the floorplan's 79 fF (tank layout note). Frequencies below are at vi = vp = vdd/2. The schematic column is the committed `cells/vco_tank.spice` (3.8 um bank unit) with the 79 fF estimates on outp and outn. Both columns have the spine resistors at 0.093 and 0.092 Ohm.

| Code | Schematic (GHz) | Extracted (GHz) | Shift (MHz) | Ki schematic (MHz/V) | Ki extracted (MHz/V) |
|---|---|---|---|---|---|
| 0 | 4.3502 | 4.1840 | -166.3 | 521 | 391 |
| 1 | 4.3203 | 4.1615 | -158.8 | 516 | 392 |
| 2 | 4.2902 | 4.1360 | -154.2 | 510 | 392 |
| 3 | 4.2609 | 4.1138 | -147.1 | 505 | 392 |
| 4 | 4.2309 | 4.0856 | -145.4 | 500 | 392 |
| 5 | 4.2024 | 4.0640 | -138.4 | 495 | 392 |
| 6 | 4.1738 | 4.0396 | -134.2 | 490 | 391 |
| 7 | 4.1460 | 4.0182 | -127.7 | 485 | 391 |
| 8 | 4.1157 | 3.9859 | -129.9 | 479 | 390 |
| 9 | 4.0886 | 3.9648 | -123.8 | 474 | 389 |
| 10 | 4.0615 | 3.9408 | -120.7 | 470 | 389 |
| 11 | 4.0349 | 3.9200 | -115.0 | 466 | 388 |
| 12 | 4.0078 | 3.8937 | -114.2 | 462 | 387 |
| 13 | 3.9819 | 3.8733 | -108.6 | 457 | 387 |
| 14 | 3.9558 | 3.8501 | -105.6 | 454 | 386 |
| 15 | 3.9303 | 3.8299 | -100.3 | 450 | 385 |

Ki here is the vco bench's slope over vi = vdd/2 +- 0.2 V. Both columns come from `TOMVARA_CORNER=tt python3 benches/vco.py` (`build/run/vco/tt/tuning.csv`), the schematic one on a copy of the tree with the layout key removed and the 79 fF estimates put back.

The shift is largest at code 0, where the fixed capacitance is the larger share of the tank. Ki falls by 14 to 25 %, more than the cube of the frequency gives (11 % at code 0). The amplitude at code 8 rises from 1.102 V to 1.133 V, which flattens the varactors' averaged C-V curve, but we have not separated that part from the rest.

The first drawing (5 um unit, pair strips with met1 over their whole length) shifted by -239 MHz at code 0 and -117 MHz at code 15 against its own schematic, and reached only 4.082 GHz at tt (`signoff sim signoff/tomvara.toml vco --corner tt`, spine at 0.110 and 0.109 Ohm). The tank wiring capacitance note gives the changes that followed.

## Tuning at each corner

| Corner | fmin (GHz) | fmax (GHz) | Least overlap (MHz) | Stress (V) | gm.ratio_min, extracted | gm.ratio_min, schematic with 79 fF |
|---|---|---|---|---|---|---|
| tt | 3.748 | 4.257 | 124.1 | 1.833 | 4.775 | 4.672 |
| slow | 3.619 | 4.253 | 133.4 | 1.740 | 3.213 | 3.148 |
| fast | 3.790 | 4.189 | 95.9 | 1.925 | 6.541 | 6.394 |

The tuning columns are the extracted tank's, from `TOMVARA_CORNER=CORNER python3 benches/vco.py`, and the ratios come from `benches/gm.py` in the same way. Every row has the spine at 0.093 and 0.092 Ohm. The worst ratio is at code 15 and 3.5 GHz throughout. With the slow corner's high-resistance metal (0.130 and 0.128 Ohm, tank layout note) the extracted tank's ratio at slow is 3.184, run on a copy of the tree with those values in `cells/tomvara.spice`.

Every corner meets tuning_low, tuning_high and band_overlap at its own temperature, and the fast corner holds the least margin at both ends: 110 MHz under the specification's 3.9 GHz and 89 MHz over its 4.1 GHz, with 96 MHz of overlap. The start-up margin at slow is 3.21 with the nominal spine and 3.18 with the high one. The re-centring that brought the band here (3.8 um unit and 10 um of switch a unit, pair strips with less met1) is in the tank wiring capacitance note.

Over temperature the band is still too narrow at the fast corner, so the bank needs one more re-centring (next sections).

## Gains and bank step

The model bench's fits on the extracted tank, against the same bench on the schematic. Kp is read at the first vi code, Ki at vi = vdd/2 on each of the two vi codes, and the step is the mean of the 27 C bank's 15 steps.

| Figure | Schematic, tt (5 um bank) | Extracted, tt | Extracted, slow | Extracted, fast |
|---|---|---|---|---|
| vi codes | 2, 9 | 2, 14 | 4, 14 | 0, 13 |
| Kp at 27 C (MHz/V) | 52.6 | 45.3 | 49.8 | 39.4 |
| Kp at -40 C (MHz/V) | 47.7 | 40.2 | 42.5 | 35.3 |
| Ki at 27 C (MHz/V) | 499, 448 | 409, 405 | 448, 450 | 356, 351 |
| Mean bank step at 27 C (MHz) | 42.5 | 23.7 | 30.0 | 18.6 |
| bandwidth_low (MHz) | 1.586 | 1.390 | 1.413 | 1.350 |
| bandwidth_high (MHz) | 2.246 | 2.061 | 2.297 | 1.790 |
| peaking (dB) | 0.869 | 0.944 | 0.793 | 1.165 |
| integral_cover | 0.766 | 0.874 | 0.734 | 1.054 |

The extracted columns are `signoff sim signoff/tomvara.toml model --corner CORNER`, the tt run with the spine at 0.110 and 0.109 Ohm (the spine's value before the wiring cut) and the others at 0.093 and 0.092 Ohm, each on the same drawing. The schematic column is `TOMVARA_CORNER=tt python3 benches/model.py` on the first schematic (5 um bank), with the 79 fF estimates and the spine at 0.10 Ohm. The bank step falls with the 3.8 um unit.

## Loop bandwidth

Kp fell by 14 % at tt and Ki by 18 % on code 2, so the loop is slower. bandwidth_low misses the specification's 1.4 MHz at tt (1.390 MHz) and at fast (1.350 MHz), and meets it at slow by 0.013 MHz. The pumps and filters are unchanged, so the fix is in the proportional path. We propose to raise the proportional pump's bias current, `ib_cpp` in `bias`, by a tenth. The model bench's study on the extracted tt fit, with both proportional currents scaled, gives:

| Proportional current | bandwidth_low (MHz) | bandwidth_high (MHz) | peaking (dB) |
|---|---|---|---|
| as drawn | 1.390 | 2.061 | 0.944 |
| x 1.10 | 1.505 | 2.255 | 0.810 |
| x 1.125 | 1.535 | 2.304 | 0.781 |
| x 1.20 | 1.625 | 2.455 | 0.702 |
| x 1.25 | 1.686 | 2.558 | 0.657 |

These come from `benches/model.py`'s `study` on the tt run's `model_parameters.json` with `ip_up_a` and `ip_dn_a` scaled, so they are figures of the model, not of transistors. A quarter more current, one whole extra unit, leaves too little room under 2.6 MHz. The same study at the other corners:

| Corner | Proportional current | bandwidth_low (MHz) | bandwidth_high (MHz) | peaking (dB) |
|---|---|---|---|---|
| slow | as drawn | 1.413 | 2.297 | 0.793 |
| slow | x 1.10 | 1.540 | 2.535 | 0.678 |
| slow | x 1.125 | 1.573 | 2.595 | 0.653 |
| fast | as drawn | 1.350 | 1.790 | 1.165 |
| fast | x 1.10 | 1.450 | 1.935 | 1.003 |
| fast | x 1.125 | 1.475 | 1.972 | 0.970 |

A tenth more current meets both bandwidth rows at every corner, with slow's bandwidth_high 65 kHz under its limit. An eighth leaves only 5 kHz there. At fast the figures cover only the points whose band search succeeded (next section). The cells involved (`bias`, `cp`, `lf_prop`) are unchanged here.

## Pump bench

`signoff sim signoff/tomvara.toml pump --corner tt` on the extracted tank, spine at 0.093 and 0.092 Ohm, picks code 7 and measures Kp 45.0 MHz/V and Ki 402 MHz/V there, in line with the model bench's fits. Its decks now load vp and vi with the extracted varactors and their wiring. The reference spur is -66.3 dBc (-58.0 dBc at the worst of the 10 mismatch samples), and the untrimmed static phase error is 14.2 ps against the stretch goal's 10 ps.

## Band search at the fast corner

At the fast corner the model bench's band search fails for 13 of the 99 reference and temperature points, so search_centre reads vdd/2 (0.945 V). The bank at vi = vdd/2 spans 4.136 to 3.861 GHz at -40 C and 4.021 to 3.742 GHz at 125 C, so code 0 misses 4.1 GHz over most of the temperature range, and the span (18.6 MHz a step) leaves nothing to spare at the bottom. At slow the bank spans 4.328 to 3.888 GHz at -40 C (30 MHz a step) and the search succeeds everywhere, and tt sits between.

We ran the same study on the fast fit with the bank moved and stretched about code 0, at every temperature alike:

| Code 0 moved by | Span | Search failures | search_centre (V) |
|---|---|---|---|
| 0 | as drawn | 13 | 0.945 |
| +50 MHz | as drawn | 5 | 0.945 |
| +100 MHz | as drawn | 10 | 0.945 |
| 0 | x 1.5 | 11 | 0.945 |
| +60 MHz | x 1.4 | 2 | 0.945 |
| +80 MHz | x 1.6 | 0 | 0.064 |

The fast corner's bank needs code 0 about 80 MHz higher and a span about 1.6 times as wide, which is a step of about 30 MHz like the slow corner's. These are model figures from the extracted fit, not a cell change. A larger unit widens the span but adds open-bank capacitance, which lowers code 0, so the top has to come from less fixed capacitance on the outputs at the same time (the pair's and bank's wiring, tank layout note). We leave `cells/vco_tank.spice` as drawn, because the layout must match it. The row that shows this is search_centre at fast, and search_failures is its count.

## Logic bench sets

`tests/cases/logic_sets.json` was regenerated with `python3 tools/logic_params.py --model build/signoff/tomvara.sim.model/spec/model/slow/model_parameters.json` from the extracted runs above (`build/run/vco/CORNER/tuning.csv`). The generator's low and high sets had taken the corners' bank steps with their sign, so the low set got 0.8 times the widest step instead of the narrowest. The steps are now magnitudes, and the sets span 14.7 to 37.0 MHz a step around the measured 18.3 to 30.8 MHz, Kp from 32 to 72 MHz/V around the measured 35 to 51 MHz/V. `python3 benches/logic.py` runs its 36 cases on them with no failure.

## Still open

- bandwidth_low at tt and fast, with the proportional current a tenth higher as the proposed fix.
- The fast corner's band over temperature (search_centre, search_failures).
- The spine is lumped at its nominal value at every corner. The slow corner's high-resistance metal was applied to the gm figure only.
- The loop and cycles benches have not yet been run on the extracted tank, nor the pump bench at slow and fast.
