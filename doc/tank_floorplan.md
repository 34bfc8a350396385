# Tank floorplan and wiring estimate

The tank is placed symmetric about a vertical centre line, with outp on the left half and outn on the right. From the bottom up:

- the cross pair, one device a side, each 59 fingers of 5 um at a contacted pitch of 0.5 um (31 um by 12 um with its bars),
- the large varactor (32 fingers of 4.5 um, 27 um by 7 um in its n-well) and the small varactor (4 fingers of 4 um) of each side,
- the bank, 15 unit MIMs a side in a 3 by 5 grid at a 6.5 um pitch, with the four switches in binary groups in a column on the centre line between the two halves.

The coil's ports and the first divider's tap are at the top edge, so the cell is about 80 um wide and 66 um tall. Each side has one spine on met4 and met5 in parallel, 8 um wide and 60 um long, from the pair's drain bus past both varactors and up the bank to the coil port. The MIM top plates (capm, reached from met4) are on the spine, and the bottom plates (met3) go to the switches. The spine's series resistance is 0.10 Ohm a side at the tech file's 38 and 21 mOhm a square. A 4 um spine on met4 alone would have 0.57 Ohm, about a quarter of the coil's own 2.5 Ohm a side, and would take that much off the tank's Q.

## Capacitance a side

Values are the kit's nominal extraction values in the Magic tech file for sky130A (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, section `extract`, style `ngspice`, the nominal variant), typed in below. A plate counts its area and fringe to the substrate. A strip beside a neighbour of another net counts the sidewall value over the spacing plus the rule's offset.

| Layer | Area (aF/um2) | Fringe (aF/um) | Sidewall (aF um/um, offset um) |
|---|---|---|---|
| poly | 106.13 | 55.27 | |
| li1 | 36.99 | 40.70 | 25.5, 0.14 |
| met1 | 25.78 | 40.57 | 44, 0.25 |
| met2 | 17.5 | 37.76 | |
| met3 | 12.37 | 40.99 | |
| met4 | 8.42 | 36.68 | |
| met5 | 6.32 | 38.85 | |

| Segment | Layer | Size | C (fF) |
|---|---|---|---|
| pair drain strips beside the source strips | li1 | 30 x 5 um, 0.17 um wide, 0.33 um space | 16.3 |
| pair drain strips beside the source strips | met1 | 30 x 5 um, 0.23 um wide, 0.27 um space | 25.4 |
| pair drain bus | met2 | 31 x 1.5 um | 3.3 |
| gate bar of the opposite device | poly | 31 x 0.4 um | 4.8 |
| cross-coupling route | met3 | 35 x 2 um | 3.9 |
| spine, pair to bank and coil port | met4 | 60 x 8 um | 9.0 |
| spine, fringe of the strap above | met5 | 60 x 8 um | 5.3 |
| bank top-plate links | met4 | 17 x (1.5 x 1.5 um) | 4.1 |
| large varactor drain and source bus | met2 | 28 x 1.5 um | 3.0 |
| small varactor drain and source bus | met2 | 6 x 1.5 um | 0.7 |
| tap to the first divider | met3 | 30 x 1 um | 2.9 |
| total | | | 78.6 |

The top level's `cw_outp` and `cw_outn` carried 79 fF each until the tank was drawn, where the first estimate had 8 fF. The drawn tank's extraction replaced them (tank layout note), with 179 fF a side. The pair's finger wiring is about half of it, because every drain strip runs beside two source strips at the contacted pitch, so it couples to the tail node (an AC ground for the differential mode). With the kit's high-capacitance variant (hrhc) the same floorplan gives 89.2 fF.

Two parts of the layout are left out. The MIM bottom plates add about 1.2 fF each to the switch nodes, not to outp or outn. The varactors' n-wells (about 220 um2 a side) sit on outp and outn with a junction to the substrate that neither the device models nor the extraction rules hold, so the drawn tank will read somewhat lower in frequency than this estimate.
