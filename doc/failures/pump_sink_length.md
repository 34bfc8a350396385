# Pump up/dn mismatch at the crossings

The pump's block deck (`make cp`) reads the up and dn currents with the output forced to 0.5 V, vdd/2 and vdd - 0.5 V. With the NMOS units at w=5.3 l=1 the worst mismatch was 5.86 % at slow_cold, 5.04 % at slow and slow_rc_low and 5.18 % at fast and fast_rc_high, against the 5 % of the architecture's budget. Four vertices were worse still (6.23 % at ss, 1.89 V, 125 C and 6.07 % at ff, 1.71 V, -40 C).

## Cause

A DC sweep of the output at tt with dn asserted showed the sinks' current falling from 345 uA at 0.9 V to 332 uA at 0.5 V, while their drain (sink_dn) fell from 0.71 V to 0.41 V. The sinks were in saturation there, so the loss is their output conductance at L 1, measured against a diode that sits at 0.84 V. The up side falls at the other end of the range, where the PMOS sources near the edge of saturation (333 uA at vdd - 0.5 V). Both errors add with opposite signs at the two ends, so the mismatch swung from +6.2 % to -6.1 % over the vertices. Widening the NMOS units at L 1 (w=10.6) lowered Vdsat but moved no corner by more than 0.2 %.

## Fix

Every NMOS unit of the cell (the input diode, the copy into the PMOS diode, the eight sinks and the two buffer sinks) is now w=10.6 l=2 nf=4, the same W/L at twice the length, and the buffer's tail went from L 2 to L 4 so it still carries about ib/2 (21.5 uA at tt). The sinks' current now moves from 339.8 uA at 0.5 V to 349.1 uA at vdd - 0.5 V at tt.

| Case | Worst mismatch, L 1 | Worst mismatch, L 2 |
|---|---|---|
| tt | 4.51 % | 3.82 % |
| slow | 5.04 % | 4.19 % |
| fast | 5.18 % | 4.26 % |
| slow_cold | 5.86 % | 4.77 % |
| fast_hot | 4.44 % | 3.91 % |
| slow_rc_low | 5.04 % | 4.19 % |
| fast_rc_high | 5.18 % | 4.26 % |
| tt_1v71_cold, tt_1v71_hot | 5.83, 4.63 % | 4.56, 3.95 % |
| tt_1v89_cold, tt_1v89_hot | 4.78, 6.02 % | 3.98, 3.55 % |
| ss_1v71_cold, ss_1v71_hot | 5.86, 5.04 % | 4.77, 4.19 % |
| ss_1v89_cold, ss_1v89_hot | 4.46, 6.23 % | 3.77, 3.57 % |
| ff_1v71_cold, ff_1v71_hot | 6.07, 4.44 % | 4.64, 3.91 % |
| ff_1v89_cold, ff_1v89_hot | 5.18, 5.99 % | 4.26, 3.59 % |

The figures are `mismatch_worst_pct` of the block deck at each corner, on the cells of 70fb0d5 and with the new cell. The worst case left is slow_cold, where the up side's fall at vdd - 0.5 V gives -4.77 % with only 0.23 % to spare. The next step there would be the PMOS sources' compliance, not the sinks.

The NMOS units take four times their former gate area, which adds capacitance on ib and on sink_dn. The loop figures moved with it (the pump notes give the bench runs).
