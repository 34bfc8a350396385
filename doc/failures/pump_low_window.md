# Pump static offset in the lower output window

Both pumps use the `cp` cell. Since the oscillator moved onto the 1.42 V vosc supply, the integral pump's output vi works in a window of 0.25 to 0.95 V about a centre of 0.60 V, and the proportional pump's output vp rests at 0.55 V. The cell had been balanced with both outputs near 0.9 V. At the new levels `make static_offset CORNER=X` put the integral pump's zero-charge offset at -30.8 ps at tt, -16.0 ps at slow and -36.1 ps at fast with vi at 0.60 V. Across vi it rose by about 100 ps/V at tt and 140 ps/V at slow. The loop settles where the integral pump's charge nets to zero, so this offset is the static phase error, which `lock_corners` holds to 25 ps and the stretch row `static_phase_error` to 10 ps.

## Cause

The dummy follower was the first suspect, because its NMOS input pair had been sized for 0.85 V in. It was not the cause at 0.60 V. On a copy of the cell with the follower replaced by an ideal source that holds the dummy at the output, the static offset deck at tt gave -30.2 ps against -30.8 ps. The follower did fail lower in the window. With the cell alone at an ib of 3 uA, the output forced and both inputs idle, the dummy sat 2.8 mV below the output at 0.25 V at tt, 8.4 mV below at ss, 1.71 V and -40 C, and 95 mV below at 0.2 V there.

The offset came from the dn side. We put sense sources on the two output switches in a copy of the cell and ran one zero-offset transient of the static offset deck for each vi at tt.

| vi | Up switch charge | Dn switch charge | Net |
|---|---|---|---|
| 0.5 V | 3.63 fC | 2.66 fC | +0.97 fC |
| 0.6 V | 3.63 fC | 2.81 fC | +0.82 fC |
| 0.7 V | 3.59 fC | 3.06 fC | +0.54 fC |
| 0.9 V | 3.28 fC | 3.77 fC | -0.49 fC |

The up charge barely moves, while the dn charge follows the output by about 2 fC/V over 0.5 to 0.7 V. The low-Vt dn pair has its source on the output's level, so with the output at 0.6 V it conducts from a gate near 1.0 V rather than 1.3 V. Both dn gates were driven to turn off slowly (a 1 um output pull-down and a 2 um series dummy pull-down), and the waveforms show the output switch still conducting beside the dummy some 100 ps after each pulse. The share of the sink's current and of the channel charge that each switch passes during those slow edges depends on where along the edge the threshold falls, and so on vi.

The up switch has moved too. Even on its own n-well the PMOS needs source_up about 0.27 V above a 0.6 V output at tt and 0.42 V at ss, 1.71 V and -40 C, so it conducts only near the bottom of its gate's fall.

## Fix

- Both dn gates now move equally fast either way. The output switch's pull-down (`XMnor_dn_na`, `XMnor_dn_nb`) went from 1 to 4 um and the dummy's series pull-down (`XMnand_dn_na`, `XMnand_dn_nb`) from 2 to 8 um. In the split above the dn charge at tt became 3.86, 3.98 and 4.04 fC at 0.5, 0.6 and 0.7 V, a slope of 0.9 fC/V.
- The up output switch's series pull-down (`XMnand_up_na`, `XMnand_up_nb`) went from 4 to 8 um, so the PMOS reaches conduction sooner. With the new dn drivers this added 0.2 to 0.4 fC a cycle to the up side at tt, slow and ss, 1.71 V, -40 C, and nothing at fast. It centres the zero.
- The dummy follower has a low-Vt PMOS input pair on its own n-well, a wide low-Vt NMOS mirror, and an NMOS drive against two PMOS source units. The tail is one PMOS unit on bias_p (ib), so the drive is exactly four diodes wide for its 2 ib. An excess of the up source over the sink, as at 0.25 V where the sink is weak, is now taken by the drive and not by a fixed sink. The cell draws ib/2 more than before, 22 uA in the proportional pump and 1.5 uA in the integral pump. A 20 mV step on the output overshoots by less than 0.2 mV at either pump's ib at tt, fast and ss, 1.71 V, -40 C.

Some steps were tried and dropped.

- A standard-Vt dn pair with the old drivers left +0.51 fC at zero offset and 0.60 V at tt, and steepened the slope.
- Fast edges on the up side as well (a 6 um up output pull-up) took 0.65 fC off the up side at tt.
- A standard-Vt PMOS pair in the follower, with the old ib/2 tail, was 4.2 mV off at 0.95 V at ss, 1.71 V and -40 C, where its tail leaves saturation.

The follower's error, dummy less output, was read with the cell alone at an ib of 3 uA as above.

| Case | 0.25 V, old | 0.25 V, new | 0.5 to 0.7 V, old | 0.5 to 0.7 V, new | 0.95 V, old | 0.95 V, new |
|---|---|---|---|---|---|---|
| tt | -2.77 mV | +0.89 mV | -0.46 to +0.17 mV | -0.04 to +0.27 mV | +0.11 mV | -0.41 mV |
| slow | -1.83 mV | +1.22 mV | +0.02 to +0.32 mV | +0.03 to +0.36 mV | +0.27 mV | -0.33 mV |
| fast | -4.57 mV | +0.85 mV | -0.92 to +0.10 mV | -0.05 to +0.28 mV | +0.05 mV | -0.43 mV |
| ss_1v71_cold | -8.42 mV | +0.59 mV | -1.30 to +0.03 mV | -0.19 to +0.12 mV | +0.04 mV | -0.23 mV |
| ff_1v71_hot | -1.68 mV | +3.32 mV | +0.23 to +0.40 mV | +0.04 to +0.45 mV | +0.30 mV | -0.40 mV |

## Results

Zero-charge offsets from `make static_offset CORNER=X`, before (the cell of 904e625) and after. The integral pump is read with vi at 0.50, 0.60 and 0.70 V, and the proportional pump at vp's 0.55 V rest. A positive offset means fb lags ref. `fast` and `ff_1v89_cold` are the same process, supply, temperature and passives, so their rows agree.

| Case | Integral 0.50 V | Integral 0.60 V | Integral 0.70 V | Proportional |
|---|---|---|---|---|
| tt, before | -38.8 ps | -30.8 ps | -19.6 ps | +28.3 ps |
| tt, after | -2.7 ps | +1.3 ps | +3.8 ps | -5.6 ps |
| slow, before | -28.5 ps | -16.0 ps | +0.2 ps | +38.5 ps |
| slow, after | -1.3 ps | +5.2 ps | +9.2 ps | -9.5 ps |
| fast, before | -38.1 ps | -36.0 ps | -29.2 ps | +18.0 ps |
| fast, after | +5.3 ps | +6.1 ps | +6.3 ps | -8.2 ps |
| ss_1v71_cold, before | -44.5 ps | -33.7 ps | -14.5 ps | +41.8 ps |
| ss_1v71_cold, after | -16.2 ps | -9.0 ps | -8.0 ps | -3.1 ps |
| ss_1v89_hot, before | -32.9 ps | -25.0 ps | -13.7 ps | +33.0 ps |
| ss_1v89_hot, after | -3.1 ps | +3.6 ps | +9.3 ps | -9.7 ps |
| ff_1v71_hot, before | -22.6 ps | -15.0 ps | -6.3 ps | +18.8 ps |
| ff_1v71_hot, after | +0.4 ps | +3.5 ps | +4.8 ps | -15.1 ps |
| ff_1v89_cold, before | -38.1 ps | -36.0 ps | -29.2 ps | +18.0 ps |
| ff_1v89_cold, after | +5.3 ps | +6.1 ps | +6.3 ps | -8.2 ps |

The integral pump now stays within -2.7 to +9.2 ps over 0.5 to 0.7 V at tt, slow and fast, and within -16.2 to +9.3 ps at the four crossings. The proportional pump's zero moved from +18 to +42 ps to -3 to -15 ps, closer to the integral pump's.

The pump deck (`make cp CORNER=X`) now forces the output to 0.25, 0.60 and 0.95 V instead of 0.5 V, vdd/2 and vdd - 0.5 V, and reads the proportional pump's currents (44 uA ib). The mirrors and switches carry the same DC current as before, so every figure of the old cell at these levels agrees with the table within 0.3 uA and 0.11 %.

| Case | up_low_ua | dn_low_ua | mismatch_low_pct | mismatch_mid_pct | mismatch_high_pct | mismatch_worst_pct | leakage_off_na |
|---|---|---|---|---|---|---|---|
| tt | 340.5 | 286.5 | 17.24 | 0.85 | -2.25 | 17.24 | 0.0008 |
| slow | 340.4 | 241.5 | 33.98 | 2.55 | -1.28 | 33.98 | 0.0175 |
| fast | 342.1 | 306.9 | 10.87 | 0.59 | -2.64 | 10.87 | 0.0009 |
| ss_1v71_cold | 328.3 | 298.1 | 9.64 | -2.03 | -4.23 | 9.64 | 0.0009 |
| ss_1v89_hot | 349.2 | 248.8 | 33.59 | 3.92 | 0.04 | 33.59 | 0.0174 |
| ff_1v71_hot | 344.2 | 257.8 | 28.71 | 2.23 | -1.82 | 28.71 | 0.0257 |
| ff_1v89_cold | 342.1 | 306.9 | 10.87 | 0.59 | -2.64 | 10.87 | 0.0009 |

## Open points

- The edges of vi's window are worse at the cold crossing. A copy of the static offset deck with vi 0.35 V below and above the centre gave the offsets below. Figures past -30 ps are extrapolated from the deck's bracket of -30 to +30 ps. At 0.25 V the dn charge falls as the sinks reach the edge of saturation (a copy of the pump deck at an ib of 3 uA puts the integral pump's sink about 9 % under its source there at tt), and at 0.95 V and 1.71 V the dn pair has little gate drive left. A part that holds vi near a window edge at ss and -40 C would break the 25 ps hold limit.

| Case | 0.25 V, before | 0.25 V, after | 0.95 V, before | 0.95 V, after |
|---|---|---|---|---|
| tt | -38.8 ps | -44.3 ps | +15.9 ps | +1.4 ps |
| slow | -33.3 ps | -33.5 ps | +6.7 ps | -9.8 ps |
| fast | -24.0 ps | +0.2 ps | +10.3 ps | +2.3 ps |
| ss_1v71_cold | -6.9 ps | -77.9 ps | -18.1 ps | -34.6 ps |

- The proportional pump's sink is weak at 0.25 V, where the up/dn mismatch reads 9.6 to 34 %. `mismatch_worst_pct` is now set by that point at every case, against the architecture's 5 % that the crossings record applies. At 0.60 V the mismatch is -2.0 to +3.9 %. The sinks sit at the edge of saturation there, and the note on the pump's up/dn mismatch explains why wider or longer sinks upset the switch balance.
- The pump bench with the kit's mismatch samples, the settling run and `tomvara.pumps.characterise` were not rerun on the new cell, so the figures of the pump notes still describe the old one.
