# Pump up/dn mismatch at the crossings

The pump's block deck (`make cp`) reads the up and dn currents with the output forced to 0.5 V, vdd/2 and vdd - 0.5 V. With the NMOS units at w=5.3 l=1 the worst mismatch is 5.86 % at slow_cold, 5.04 % at slow and slow_rc_low and 5.18 % at fast and fast_rc_high, against the 5 % of the architecture's budget. Four vertices are worse still (6.23 % at ss, 1.89 V, 125 C and 6.07 % at ff, 1.71 V, -40 C).

## Cause

A DC sweep of the output at tt with dn asserted shows the sinks' current falling from 345 uA at 0.9 V to 332 uA at 0.5 V, while their drain (sink_dn) falls from 0.71 V to 0.41 V. The sinks are in saturation there, so the loss is their output conductance at L 1, measured against a diode that sits at 0.84 V. The up side falls at the other end of the range, where the PMOS sources near the edge of saturation (333 uA at vdd - 0.5 V). The two errors have opposite signs at the two ends, so the mismatch swings from +6.2 % to -6.1 % over the vertices.

## Attempts

- Every NMOS unit at w=10.6 l=1 nf=4 (lower Vdsat): no corner moved by more than 0.2 %.
- Every NMOS unit at w=5.3 l=2 (half the W/L): 6.69 % at slow, worse than before, because the sinks leave saturation at 0.5 V.
- Every NMOS unit at w=10.6 l=2 nf=4 (the same W/L at twice the length), the buffer's tail at L 4 so that it still carries ib/2: the block deck held 5 % everywhere, 4.77 % at worst (slow_cold).

| Case | Worst mismatch, L 1 | Worst mismatch, w=10.6 l=2 |
|---|---|---|
| tt, slow, fast | 4.51, 5.04, 5.18 % | 3.82, 4.19, 4.26 % |
| slow_cold, fast_hot | 5.86, 4.44 % | 4.77, 3.91 % |
| slow_rc_low, fast_rc_high | 5.04, 5.18 % | 4.19, 4.26 % |
| tt_1v71_cold, tt_1v71_hot | 5.83, 4.63 % | 4.56, 3.95 % |
| tt_1v89_cold, tt_1v89_hot | 4.78, 6.02 % | 3.98, 3.55 % |
| ss_1v71_cold, ss_1v71_hot | 5.86, 5.04 % | 4.77, 4.19 % |
| ss_1v89_cold, ss_1v89_hot | 4.46, 6.23 % | 3.77, 3.57 % |
| ff_1v71_cold, ff_1v71_hot | 6.07, 4.44 % | 4.64, 3.91 % |
| ff_1v89_cold, ff_1v89_hot | 5.18, 5.99 % | 4.26, 3.59 % |

The last attempt doubles the sinks' drain area, and the drivers' balance of gaps and overlaps (the failure note on the static phase offset at cold and low supply) no longer held. The static offset deck (`make CORNER=slow_cold static_offset`) moved the integral pump's zero from -1.8 to -14.3 ps at vdd/2 and from -18.5 to -33.0 ps with vi 0.1 V higher, past the 25 ps hold limit. At slow_rc_low it moved from 15.6 to 13.6 ps. The pump bench lost 1.7 dB of spur at tt and 2.4 dB at slow, and 4.1 dB on mismatch seed 1 at tt. We kept the L 1 cell.

## Where it stands

The cell still misses the 5 % budget at the corners and vertices above. The pump notes show the spur and static phase error rows with the pump skewed by about 7 % at mid-rail in either direction. A fix of the mismatch must come with a new balance of the switch drivers over the corners, or with sinks whose drain capacitance does not grow, such as a cascode on the existing units.
