# Spine and pair straps with too much resistance

The first drawn tank had an 8 um spine on met4 and met5, drain bands of 1.1 um on met2 and met3 along the 61 um pair, and the pair's gate straps fed from one end of the row. `layout/spine_resistance.py` gave 0.22 Ohm a side at nominal resistance, twice the floorplan's 0.10 Ohm, and most of it in the drain bands, whose far end is 46 um from the spine. The gate straps (met1, 0.45 um wide) would have put about 6 Ohm in series with each device's gate, which the capacitance-only extraction never shows.

- Drain bands of 1.4 um with met4 on them as far as the other side's spine, and met5 widened to 18 um over each half, brought the figure to 0.11 Ohm at nominal and 0.16 Ohm with the high-resistance values.
- Gate contacts above the row for one device and below it for the other, with a met2 link from each gate strap to its drain band in every group, took the gate straps' resistance down to a fraction of an ohm.

We ran `benches/tank.py` at slow on the extracted tank, with the top level's spine resistors set to 0.161 Ohm and its outp and outn wire estimates taken out. It gave a gm ratio of 2.99 at slow (code 15, 3.5 GHz) against the specification's 3, and 3.04 with 0.110 Ohm. The rest of the loss at that point is the closed bank's switches.

The drain bands were later extended over their own nets' gate straps, with via1 along each strap in place of the met2 links, and the bank was re-centred with smaller units and switches (tank wiring capacitance note). The spine resistance fell to 0.093 Ohm at nominal and 0.130 Ohm with the high-resistance values, and the gm ratio on the extracted tank at slow rose to 3.18 with 0.130 Ohm (`tomvara.oscillator.conductance_ratios` at the slow corner's header).
