# Tank layout

The tank `vco_tank` is drawn by `layout/vco_tank.py` in plain KLayout shapes, and `make layout` writes it to `build/gds/vco_tank.gds`. The cell is 70.0 um wide and 57.6 um tall inside its substrate ring (signoff reports 4064 um2 with the implant margins). It is mirrored about the vertical centre line, with outp on the left half and outn on the right, and the coil attaches to both spines at the top edge.

![Drawn tank](tank_layout.png)

From the bottom up the cell holds:

- the cross pair in one row of 120 fingers of 4.915 um at L = 0.22 um, in 15 ABBA groups with a shorted dummy at each end,
- the varactors of each side in their own n-well, tied to that side's output (32 fingers of 4.5 um and 4 fingers of 4.0 um, L = 0.5 um),
- the bank, 15 unit MIMs a side in three columns and five rows at a 6.5 um pitch, with the four switches on the centre line,
- the two mid-rail resistors along the top edge.

Each side has one spine, 8 um of met4 over the middle column of units with 18 um of met5 above it, from the pair's drain band to the top edge.

## Devices

Each device of the pair has 60 fingers of 4.915 um, 294.9 um in all against the schematic's 295 um, which LVS merges and accepts. The outp device's gates (net outn) are contacted above the row, next to the outn drain band, and the outn device's gates below it, next to the outp band. Every group has one met2 link from each gate strap to that band, which keeps the gate straps' series resistance small although the extraction does not see it.

| Bit | Units a side | Rows (0 at the bottom) | Switch | Fingers |
|---|---|---|---|---|
| b0 | 1 | 2 | 20 um | 5 of 4 um |
| b1 | 2 | 4 | 40 um | 10 of 4 um |
| b2 | 4 | 3 and 4 | 80 um | 20 of 4 um |
| b3 | 8 | 0 to 2 | 160 um | 16 of 10 um |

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
| tail | 78.3 | 78.0 |
| vss | 44.5 | 45.6 |
| the other output | 34.7 | 34.7 |
| bank bottom plates | 49.1 | 49.0 |
| vi | 21.2 | 21.7 |
| vp | 2.4 | 2.5 |
| vdd, mid, b0 to b3 | 1.0 | 0.4 |
| total | 231.1 | 232.1 |

Over all nets the extraction holds 619.3 fF of wiring (signoff's `vco_tank.wiring_fF`). The floorplan's estimate was 79 fF a side. Most of the difference is in the pair, where every drain strip runs beside two source strips (78 fF to tail) and beside the other device's gates (35 fF between the outputs). The coupling between the outputs counts twice in the differential mode. The bank's bottom plates and vi were not in the estimate, and part of the pair's and varactors' coupling overlaps what their device models already hold, so the drawn tank will read lower in frequency than the schematic with its estimate.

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

The pair, the varactors and every bank unit join the spine at their own height. We take each load's share of the tank's current as its share of the capacitance (the pair and the varactors from their gate area at a toxe of 4.148 nm, a unit at 51 fF), and weigh each resistor by the square of the share it carries. A strap fed at one point and loaded evenly along its length counts a third of its resistance. The lumped resistance between the coil port and the tank is largest with the bank open (code 0), where all of the current comes from the bottom of the spine.

| Part (outp side) | Nominal, code 0 | Nominal, code 15 | High, code 0 |
|---|---|---|---|
| spine | 0.058 Ohm | 0.038 Ohm | 0.071 Ohm |
| pair branch (drain band, vias) | 0.043 Ohm | 0.016 Ohm | 0.069 Ohm |
| varactor branch | 0.010 Ohm | 0.004 Ohm | 0.021 Ohm |
| bank branches | | 0.010 Ohm | |
| total | 0.110 Ohm | 0.067 Ohm | 0.161 Ohm |

We use the largest value over the 16 codes, so `rspinep` is 0.110 Ohm and `rspinen` 0.109 Ohm at nominal resistance, and 0.161 and 0.160 Ohm with the high-resistance values (`$PYTHON_EXE layout/spine_resistance.py build/gds/vco_tank.gds`, with `--corner high` for the second pair).

## Sign-off

`make layout && signoff run signoff/tank.toml` gives zero DRC errors in the KLayout deck and in Magic's full rules, and LVS matches 58 devices and all 11 ports. Note that the tail's DC current collects in the tail band and its two met3 leads, and that no electromigration rule is checked here.

The layout fault `tests/faults/bank_switch_fingers_swapped.patch` exchanges the finger counts of the switches of bits 1 and 2 in the script. The cell still draws and passes DRC, and LVS catches it.
