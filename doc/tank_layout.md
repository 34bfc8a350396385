# Tank layout

The tank `vco_tank` is drawn by `layout/vco_tank.py` in plain KLayout shapes, and `make layout` writes it to `build/gds/vco_tank.gds`. The cell is 70.0 um wide and 56.4 um tall inside its substrate ring (signoff reports 3980 um2 with the implant margins). It is mirrored about the vertical centre line, with outp on the left half and outn on the right, and the coil attaches to both spines at the top edge.

![Drawn tank](tank_layout.png)

From the bottom up the cell holds:

- the cross pair in one row of 120 fingers of 4.915 um at L = 0.22 um, in 15 ABBA groups with a shorted dummy at each end,
- the varactors of each side in their own n-well, tied to that side's output (32 fingers of 4.5 um and 4 fingers of 4.0 um, L = 0.5 um),
- the bank, 15 unit MIMs of 3.8 um a side in three columns and five rows at a 6.5 um pitch, with the four switches on the centre line,
- the two mid-rail resistors along the top edge.

Each side has one spine, 8 um of met4 over the middle column of units with 18 um of met5 above it, from the pair's drain band to the top edge.

## Devices

Each device of the pair has 60 fingers of 4.915 um, 294.9 um in all against the schematic's 295 um, which LVS merges and accepts. The outp device's gates (net outn) are contacted above the row and the outn device's gates below it. Each drain band (met2, met3 and met4) extends over the gate strap of its own net outside the row and reaches it through via1 along the strap's whole length, which keeps the gate straps' series resistance small although the extraction does not see it.

Met1 covers a drain strip only from the row's edge on its own band's side to the tail band, and a source strip only under the tail band. The two outputs' strips therefore never face each other on met1, and no drain strip faces a source strip there. The li left bare on the strips adds about 2.5 Ohm at each device's drain and 0.8 Ohm at its source (12.8 Ohm a square, each strip loaded evenly along its length), which the capacitance-only extraction does not hold. The drain's share carries only that strip's junction and overlap current, because the gate current reaches the band through the straps. The source's share lowers each device's gm by about 2 %.

The unit MIM is 3.8 um square (31.2 fF in the kit's model) and every bit's switch has 10 um of width per unit at L = 0.15 um, which is 78 Ohm closed and a Q of about 33 at 4 GHz (an operating point of the 10 um device alone at tt, its gate at 1.8 V and its drain at 10 mV). The open bank's capacitance sets the top of code 0, and the closed switches' loss sets the gm ratio at code 15. Both were scaled down together from the first drawing's 5 um unit and 20 um a unit, until code 0 reached 4.18 GHz at fast with the gm ratio above 3.15 at slow.

| Bit | Units a side | Rows (0 at the bottom) | Switch | Fingers |
|---|---|---|---|---|
| b0 | 1 | 2 | 10 um | 4 of 2.5 um |
| b1 | 2 | 4 | 20 um | 8 of 2.5 um |
| b2 | 4 | 3 and 4 | 40 um | 16 of 2.5 um |
| b3 | 8 | 0 to 2 | 80 um | 16 of 5 um |

The bottom plates of one bit are joined on met3 and reach their switch through a met2 and met3 strap at the switch's row. The top plates are joined by a met4 bar along each row, which merges with the spine. Beside every switch sit its two pull-downs, each with its own substrate tap and on the ground line, and its two holds in an n-well column on each side. The mid-rail line and the hold wells' supply run up that column to the resistors.

| Port | Layer | Place |
|---|---|---|
| outp, outn | met5 | top of each spine |
| vdd | met2 | top edge, centre |
| vss | met1 | substrate ring |
| tail | met3 | bottom edge, leads at both ends of the pair |
| vi | met2 | centre, below the varactors |
| vp | met3 | centre, below the varactors |
| b0 to b3 | met1 | each switch's gate strap |

## Wiring capacitance

The figures below come from the extracted tank of `signoff run signoff/tank.toml` (Magic, capacitance only, nominal rules). They are the capacitance of every extracted wiring element on each output, whatever its far end.

| Far end | outp (fF) | outn (fF) |
|---|---|---|
| vss | 46.9 | 48.6 |
| tail | 41.0 | 40.6 |
| bank bottom plates | 38.2 | 38.1 |
| the other output | 28.3 | 28.3 |
| vi | 21.2 | 21.8 |
| vp | 2.4 | 2.5 |
| vdd, mid, b0 to b3 | 1.1 | 0.6 |
| total | 179.0 | 180.6 |

Over all nets the extraction holds 470.7 fF of wiring (signoff's `vco_tank.wiring_fF`). The coupling between the outputs counts twice in the differential mode, so each side carries about 207 fF of wiring in that mode. The first drawing carried 266 fF in that mode, and the floorplan's estimate was 79 fF. The estimate left out the bank's bottom plates and vi, which now make up 59 fF a side. Part of the pair's and varactors' coupling overlaps what their device models already hold. The first drawing's figures and the changes that cut them are in the tank wiring capacitance note.

## Spine resistance

The extraction holds no resistance, so the spines' series resistance is computed from the drawn geometry by `layout/spine_resistance.py`, which reads the GDS for its via counts. Sheet and via resistances are the extract values of Magic's technology file for sky130A (nominal, and the high-resistance variant for the slow corner).

| Layer or cut | Nominal | High |
|---|---|---|
| met2 | 125 mOhm/sq | 145 mOhm/sq |
| met3, met4 | 47 mOhm/sq | 56 mOhm/sq |
| met5 | 29 mOhm/sq | 36 mOhm/sq |
| via1 | 4.5 Ohm | 15 Ohm |
| via2, via3 | 3.41 Ohm | 8 Ohm |
| via3 on a MIM | 4.5 Ohm | 15 Ohm |

The pair, the varactors and every bank unit join the spine at their own height. We take each load's share of the tank's current as its share of the capacitance (the pair and the varactors from their gate area at a toxe of 4.148 nm, a unit at its 31.2 fF), and weigh each resistor by the square of the share it carries. A strap fed at one point and loaded evenly along its length counts a third of its resistance. The lumped resistance between the coil port and the tank is largest with the bank open (code 0), where all of the current comes from the bottom of the spine.

| Part (outp side) | Nominal, code 0 | Nominal, code 15 | High, code 0 |
|---|---|---|---|
| spine | 0.056 Ohm | 0.042 Ohm | 0.069 Ohm |
| pair branch (drain band, vias) | 0.027 Ohm | 0.014 Ohm | 0.039 Ohm |
| varactor branch | 0.010 Ohm | 0.005 Ohm | 0.021 Ohm |
| bank branches | | 0.010 Ohm | |
| total | 0.093 Ohm | 0.070 Ohm | 0.130 Ohm |

We use the largest value over the 16 codes, so `rspinep` is 0.093 Ohm and `rspinen` 0.092 Ohm at nominal resistance, and 0.130 and 0.128 Ohm with the high-resistance values (`$PYTHON_EXE layout/spine_resistance.py build/gds/vco_tank.gds`, with `--corner high` for the second pair). The top level (`cells/tomvara.spice`) holds the high values at every corner, so one value covers the worst sheet resistance. The table below was run before that change, with the values it names.

## Tuning on the extracted tank

The table gives the oscillator's locked rows on the extracted tank with the coil, tail, bias cell, first divider and loop filter cells around it, and with the spine resistors above (0.093 and 0.092 Ohm at tt and fast, 0.130 and 0.128 Ohm at slow). The frequencies come from `tomvara.oscillator.survey` over the 16 codes with vi at mid-rail and 0.2 V either side and vp at mid-rail, and the gm ratio from `tomvara.oscillator.conductance_ratios`, each at its corner's header from `tomvara/corners.py`.

| Corner | tuning_low (GHz) | tuning_high (GHz) | band_overlap (MHz) | gm ratio | Mean step (MHz) |
|---|---|---|---|---|---|
| tt | 3.748 | 4.257 | 124.1 | 4.78 | 23.5 |
| slow | 3.617 | 4.255 | 134.3 | 3.18 | 30.6 |
| fast | 3.790 | 4.189 | 95.9 | 6.54 | 18.4 |

The fast corner sets both ends of the margin, because its varactor range is the narrowest (123 MHz across code 0 against 157 MHz at tt). Its tuning_high is 89 MHz above the specification's 4.1 GHz and its tuning_low 110 MHz below 3.9 GHz. The least gm ratio is at code 15 and 3.5 GHz at every corner, where the closed switches add most of their loss.

## Sign-off

`make layout && signoff run signoff/tank.toml` gives zero DRC errors in the KLayout deck and in Magic's full rules, and LVS matches 58 devices and all 11 ports. Its `tank` bench reads the top level's spine resistors, which were 0.110 and 0.109 Ohm at every corner in that run, and gives a `tank_gm_margin` of 4.76 at tt, 3.20 at slow and 6.52 at fast. Note that the tail's DC current collects in the tail band and its two met3 leads, and that no electromigration rule is checked here.

The layout fault `tests/faults/bank_switch_fingers_swapped.patch` exchanges the finger counts of the switches of bits 1 and 2 in the script. The cell still draws and passes DRC, and LVS catches it.
