# Tank layout

The tank `vco_tank` is drawn by `layout/vco_tank.py` in plain KLayout shapes, and `make layout` writes it to `build/gds/vco_tank.gds`. The cell is 134.6 um wide and 88.7 um tall inside its outer substrate ring (signoff reports 11991 um2 with the implant margins). It is mirrored about the vertical centre line, with outp on the left half and outn on the right, and the coil attaches to both spines at the top edge.

![Drawn tank](tank_layout.png)

The picture is `make doc/tank_layout.png` on 191ed5d.

A core of 70.0 um by 56.4 um in its own substrate ring holds the parts of the previous drawing and the accumulation varactor. From the bottom up it holds:

- the cross pair in one row of 120 fingers of 4.915 um at L = 0.22 um, in 15 ABBA groups with a shorted dummy at each end,
- the varactor row, with each side's small varactor and inversion varactor in one n-well on that side's output, and the accumulation varactor beyond them in an n-well of its own on vi,
- the bank, 15 unit MIMs of 3.8 um a side in three columns and five rows at a 6.5 um pitch, with the four switches on the centre line,
- the two mid-rail resistors along the top edge.

An outer column beside each half of the core holds that side's two coupling MIMs, stacked, and below them its bias chain. A band under the core holds abias's decoupling MIM in the centre and its divider on the left. The coupling MIMs stand beside the core rather than on the spine's path, so the spine is no longer than on the previous drawing.

| Part | Width x height (um) | Area (um2) |
|---|---|---|
| core | 70.0 x 56.4 | 3948 |
| band under the core | 70.0 x 32.3 | 2261 |
| outer column, each | 32.3 x 88.7 | 2863 |
| cell | 134.6 x 88.7 | 11936 |

The previous drawing was the core alone (3980 um2 in signoff). The five 30 um MIMs are 4500 um2 of capm, and with the chains and the divider the new parts take two thirds of the cell.

Each side has one spine, 8 um of met4 over the middle column of units with 23.5 um of met5 above it, from the pair's drain band to the top edge.

## Devices

### Cross pair

Each device of the pair has 60 fingers of 4.915 um, 294.9 um in all against the schematic's 295 um, which LVS merges and accepts. The outp device's gates (net outn) are contacted above the row and the outn device's gates below it. Each drain band (met2, met3 and met4) extends over the gate strap of its own net outside the row and reaches it through via1 along the strap's whole length, which keeps the gate straps' series resistance small although the extraction does not see it.

Met1 covers a drain strip only from the row's edge on its own band's side to the tail band, and a source strip only under the tail band. The two outputs' strips therefore never face each other on met1, and no drain strip faces a source strip there. The li left bare on the strips adds about 2.5 Ohm at each device's drain and 0.8 Ohm at its source (12.8 Ohm a square, each strip loaded evenly along its length), which the capacitance-only extraction does not hold. The drain's share carries only that strip's junction and overlap current, because the gate current reaches the band through the straps. The source's share lowers each device's gm by about 2 %.

### Varactors

| Device | Gate | Drain, source and well | Fingers a side | W x L (um) | Constants |
|---|---|---|---|---|---|
| inversion | vi | outp, outn | 11 | 4.5 x 0.5 | INV_FINGERS, VAR_W, VAR_L |
| accumulation | accp, accn | vi | 11 | 4.5 x 0.5 | ACC_FINGERS, ACC_W, ACC_L |
| small | vp | outp, outn | 4 | 4.0 x 0.5 | VAR_SMALL, VAR_L |

The rows run outwards from the centre line in the order small, inversion, accumulation. The accumulation n-well starts 1.27 um (nwell.2a) beyond the tank's n-well and stays 2.2 um above the substrate strip between the pair and the varactors. Its drains, sources and n-tap join a met2 band, which drops to the vi line between the two wells. The vi line is 1.8 um of met2 across the centre, because the accumulation pair's differential current returns through vi from one side to the other, and it sees about 1.5 Ohm a side there.

The accumulation gates are contacted as the small varactor's are, by a poly bar under the row with li and met1, but the bar carries met1 to met3 along its whole length (224 via1 and 132 via2 a side). A met3 sheet, 9.1 um to 18.5 um high, runs from the bar to the coupling MIMs' bottom plate. The tank's met4 band over the varactors continues over the spine, and outside the spine it widens into a bridge, 9.1 um to 19.7 um high, to the coupling MIMs' top plates. The sheet and the bridge overlap, which adds to the coupling.

### Coupling and bias

| Part | Size | Value at tt | Constants |
|---|---|---|---|
| coupling MIMs | 2 of 30 um x 30 um a side | 3.64 pF a side | COUPLING_SIDE, COUPLING_COUNT |
| bias chain | 10 units of 0.35 um x 17.5 um a side | 1.29 MOhm | BIAS_UNITS |
| divider | 2 units from vdd to abias, 5 from abias to vss | 1.6 uA | DIVIDER_UNITS |
| decoupling MIM | 30 um x 30 um | 1.82 pF | DECAP_SIDE |

The two coupling MIMs of a side share one met3 bottom plate on accp or accn and one met4 plate over their contacts (10658 via3 a side), which joins the bridge. The bottom plate's capacitance therefore loads the gate node and not the tank. The chain's units stand side by side at a 2.11 um pitch, the urpm's width and spacing, and are joined at alternate ends on met1. The outermost unit reaches the bottom plate through a met3 tab, and the innermost unit reaches abias on met2 along the top of the band. Each unit is 129 kOhm at tt in the kit's model, the same unit as the mid-rail divider.

abias is 5/7 of the tank's vdd port, 1.014 V at 1.42 V in an operating point of the schematic at tt. The decoupling MIM's bottom plate is on abias and takes the abias lines of both chains and of the divider at tabs beyond its capm. Its top plate reaches vss through a stack onto the bottom edge of the core's ring, 1.4 um clear of the capm, where Magic's rules ask for 1.34 um from a MIM to unrelated met3. The divider takes its supply from the supply line along the top edge, which runs on to the gap between the core and the left outer column and down the gap on met1.

A change of INV_FINGERS, ACC_FINGERS, PAIR_L or CAP redraws the cell with no other edit to the script. The core widens if the varactor row or the pair no longer fits in 70 um, and the band deepens if the outer columns need more height. Signoff's DRC and LVS were clean at INV_FINGERS = ACC_FINGERS = 16 and at PAIR_L = 0.18 um with CAP = 4.1 um, each with the schematic edited to the same sizes (`make layout && signoff run signoff/tank.toml --only drc,lvs` on the tree of 191ed5d). At PAIR_L = 0.18 um the pair's dummy gate pads move 5 nm outwards to keep their poly spacing (note on the pair's dummy pads).

### Bank

The unit MIM is 3.8 um square (31.2 fF in the kit's model) and every bit's switch has 10 um of width per unit at L = 0.15 um, which is 78 Ohm closed and a Q of about 33 at 4 GHz (an operating point of the 10 um device alone at tt, its gate at 1.8 V and its drain at 10 mV). The open bank's capacitance sets the top of code 0, and the closed switches' loss sets the gm ratio at code 15. Both were scaled down together from the first drawing's 5 um unit and 20 um a unit, until code 0 reached 4.18 GHz at fast with the gm ratio above 3.15 at slow.

| Bit | Units a side | Rows (0 at the bottom) | Switch | Fingers |
|---|---|---|---|---|
| b0 | 1 | 2 | 10 um | 4 of 2.5 um |
| b1 | 2 | 4 | 20 um | 8 of 2.5 um |
| b2 | 4 | 3 and 4 | 40 um | 16 of 2.5 um |
| b3 | 8 | 0 to 2 | 80 um | 16 of 5 um |

The bottom plates of one bit are joined on met3 and reach their switch through a met2 and met3 strap at the switch's row. The top plates are joined by a met4 bar along each row, which merges with the spine. Beside every switch sit its two pull-downs, each with its own substrate tap and on the ground line, and its two holds in an n-well column on each side. The mid-rail line and the hold wells' supply run up that column to the resistors.

### Ports

| Port | Layer | Place |
|---|---|---|
| outp, outn | met5 | top of each spine |
| vdd | met2 | top edge, centre |
| vss | met1 | substrate rings |
| tail | met3 | bottom edge, leads from both ends of the pair down through the band |
| vi | met2 | centre, below the varactors |
| vp | met3 | centre, below the varactors |
| b0 to b3 | met1 | each switch's gate strap |

## Wiring capacitance

The figures below come from the extracted tank of `signoff run signoff/tank.toml` on 191ed5d (Magic, capacitance only, nominal rules). They are the capacitance of every extracted wiring element on each output, whatever its far end.

| Far end | outp (fF) | outn (fF) |
|---|---|---|
| vss | 45.0 | 45.4 |
| tail | 41.3 | 41.0 |
| bank bottom plates | 38.2 | 38.2 |
| the other output | 27.8 | 27.8 |
| vi | 10.3 | 12.7 |
| vp | 2.4 | 2.5 |
| vdd, mid, b0 to b3, the other side's acc node | 1.8 | 1.9 |
| total to the tank's other nets | 166.9 | 169.5 |
| own acc node (accp, accn) | 171.8 | 173.0 |

The tank's own wiring fell from 179.0 and 180.6 fF on the previous drawing to 166.9 and 169.5 fF, mostly because the smaller inversion varactor couples less to vi (21.2 fF before). The vi line's lower edge lies 1.0 um from the outn drain band, which gives outn 2.4 fF more to vi than outp.

Over all nets the extraction holds 1059.2 fF of wiring (signoff's `vco_tank.wiring_fF`), against 470.7 fF before. Most of the rise is met4 over each capm, which Magic's rules count as met4 to met3 overlap (84 aF/um2) although the capm lies between the two and the MIM's own model already holds its capacitance. That is about 147 fF from each output to its acc node, which the netlist adds to the coupling MIMs' 3.64 pF, and 75 fF from abias to vss. Each acc node also carries 39 fF to vss, mostly its bottom plates, and 13.6 fF to vi.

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

The pair, the varactors, the accumulation pair and every bank unit join the spine at their own height. We take each load's share of the tank's current as its share of the capacitance (the pair and the varactors from their gate area at a toxe of 4.148 nm, the accumulation pair from its gate area in series with its coupling MIMs, a unit at its 31.2 fF), and weigh each resistor by the square of the share it carries. A strap fed at one point and loaded evenly along its length counts a third of its resistance. The accumulation branch holds the bridge, the coupling MIMs' via3, both plates, the met3 sheet and the gate bar's cuts. Neither varactor's vi side is counted. The lumped resistance between the coil port and the tank is largest with the bank open (code 0), where all of the current comes from the bottom of the spine.

The parts below are those of the drawing with 12 fingers of each varactor a side (191ed5d).

| Part (outp side) | Nominal, code 0 | Nominal, code 15 | High, code 0 |
|---|---|---|---|
| spine | 0.046 Ohm | 0.033 Ohm | 0.057 Ohm |
| pair branch (drain band, vias) | 0.036 Ohm | 0.017 Ohm | 0.052 Ohm |
| varactor branch (small and inversion) | 0.006 Ohm | 0.003 Ohm | 0.012 Ohm |
| accumulation branch | 0.008 Ohm | 0.004 Ohm | 0.012 Ohm |
| bank branches | | 0.012 Ohm | |
| total | 0.095 Ohm | 0.068 Ohm | 0.133 Ohm |

We use the largest value over the 16 codes. The drawing with 11 fingers of each varactor a side gives 0.098 Ohm for `rspinep` and 0.097 Ohm for `rspinen` at nominal resistance, and 0.138 and 0.136 Ohm with the high-resistance values (`$PYTHON_EXE layout/spine_resistance.py build/gds/vco_tank.gds`, with `--corner high` for the second pair, on baad429), against 0.095 and 0.094, and 0.133 and 0.132 Ohm, with 12 fingers. The shorter varactor rows leave the pair a larger share of the tank's current, while the pair's own loss is unchanged. The previous drawing, with the inversion varactor alone, gave 0.093 and 0.092 Ohm, and 0.130 and 0.128 Ohm. The spine's met5 was widened from 18 um to 23.5 um over each half, which took about 0.010 Ohm off the spine's part. The first drawing of the accumulation branch gave 0.438 Ohm in all at code 0 (note on the accumulation branch's resistance).

The top level (`cells/tomvara.spice`) holds the high values, 0.138 and 0.136 Ohm, at every corner, so one value covers the worst sheet resistance.

## Tuning on the previous drawing

The figures in this section were run on the previous drawing, with a large varactor of 32 fingers a side in place of the complementary pair (13259f3 and earlier). The complementary pair has not been through these runs.

The table gives the oscillator's locked rows on the extracted tank with the coil, tail, bias cell, first divider and loop filter cells around it, and with that drawing's spine resistors (0.093 and 0.092 Ohm at tt and fast, 0.130 and 0.128 Ohm at slow). The frequencies come from `tomvara.oscillator.survey` over the 16 codes with vi at mid-rail and 0.2 V either side and vp at mid-rail, and the gm ratio from `tomvara.oscillator.conductance_ratios`, each at its corner's header from `tomvara/corners.py`.

| Corner | tuning_low (GHz) | tuning_high (GHz) | band_overlap (MHz) | gm ratio | Mean step (MHz) |
|---|---|---|---|---|---|
| tt | 3.748 | 4.257 | 124.1 | 4.78 | 23.5 |
| slow | 3.617 | 4.255 | 134.3 | 3.18 | 30.6 |
| fast | 3.790 | 4.189 | 95.9 | 6.54 | 18.4 |

The fast corner sets both ends of the margin, because its varactor range is the narrowest (123 MHz across code 0 against 157 MHz at tt). Its tuning_high is 89 MHz above the specification's 4.1 GHz and its tuning_low 110 MHz below 3.9 GHz. The least gm ratio is at code 15 and 3.5 GHz at every corner, where the closed switches add most of their loss.

## Sign-off

`make extract && signoff run signoff/tank.toml` on baad429 (11 fingers of each varactor a side, the 33-finger tail) gives SIGNOFF PASS: its DRC check finds no error, and LVS matches every device and all 11 ports. LVS merges each chain's units in series on both sides. Its `tank` bench reads the top level's spine resistors, 0.138 and 0.136 Ohm at every corner.

| Corner | tank_gm_margin | 12 fingers a side, 32-finger tail (191ed5d) | Previous drawing |
|---|---|---|---|
| tt | 4.630 | 4.528 | 4.557 |
| slow | 3.221 | 3.147 | 3.141 |
| fast | 6.163 | 6.030 | 6.091 |

The other columns are the same command on 191ed5d and on 13259f3. The margin at slow is against the specification's 3, and the tail's 33rd finger gives most of the rise at slow. Note that the tail's DC current collects in the tail band and its two met3 leads, which now run 38 um down to the bottom edge, and that no electromigration rule is checked here.

The layout fault `tests/faults/bank_switch_fingers_swapped.patch` exchanges the finger counts of the switches of bits 1 and 2 in the script. It was made again for the script's moved lines and plants the same change. The cell still draws and passes DRC, and LVS catches it.
