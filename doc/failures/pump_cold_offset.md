# Static phase offset at cold and low supply

The settling run held a flat -28 ps at a cold crossing, against the 25 ps hold limit. The loop settles where the integral pump's charge per cycle nets to zero, so we read that offset directly with `tomvara.pumps.characterise`, which runs the bias cell, the PFD, both pumps and both filters with the top level's loads and searches for the zero of the integral charge (vi at vdd/2). At ss, 1.71 V and -40 C the zero sat at -30.8 ps, and at tt with 1.71 V and -40 C at -19.8 ps. Every hot case and every 1.8 V or 1.89 V case stayed within 10.2 ps.

## Cause

Each side's switch pair sits at the output's level, near vdd/2. With their well on vdd, the PMOS switches carry a body bias of about vdd/2, and at cold and low supply their threshold nearly equals the gate drive the output level leaves them. At ss, 1.71 V and -40 C the up switch needed its source 0.27 V above vi to carry 24 uA (0.11 V at tt), and it conducted only in the last few tens of millivolts of its gate's fall. The NMOS pair has the same fault at the other rail. At tt it conducts only with its gate near vdd, so the dn dummy turned off about 70 ps before the dn output switch turned on, and the sink's current was stranded on sink_dn for that time.

The drivers hid this at tt. The up switch's turn-on was delayed on purpose so that its charge cancelled a constant charge of about +0.9 fC. That delay is a time, which neither tracks the switches' thresholds over corners nor scales with a constant charge. At the cold crossing the slope of the charge against offset was 20.6 uA on the up side and 27.6 uA on the dn side, with +2.4 fC at zero offset.

## Fix

- The PMOS switch pair and the reference replica are on their own n-well, tied to source_up, so their threshold no longer carries the body bias.
- The NMOS switch pair is low-Vt (`nfet_01v8_lvt`).
- The deliberate delay is gone. The drivers were re-sized so that the gaps and overlaps of the two sides balance over all the cases below, and not at tt alone: up output pull-down 4 um, up dummy pull-up 8 um, dn output pull-up 16 um and pull-down 1 um, dn dummy pull-up 8 um and pull-down 2 um, up output pull-up 2 um.

Two other steps were tried and dropped. Moving the wells alone, with the old drivers, left both sides overlapping for tens of picoseconds and put the zero at +42 ps at tt. A 1 um up output pull-up centred tt (+4.9 ps) but took ss, 1.71 V, -40 C to -21.2 ps, because that weak PMOS slows far more at the cold slow corner than the edges it is meant to match.

## Results

Zero-charge offsets of the integral pump (the static phase error) and of the proportional pump, from `tomvara.pumps.characterise` on the schematic with the corner's header (`corners.header_text(name, vdd=, temp=)` for the tt rows). A positive offset means fb lags ref.

| Case | Before, integral | After, integral | Before, proportional | After, proportional |
|---|---|---|---|---|
| tt | -4.6 ps | +14.2 ps | +28.7 ps | +31.0 ps |
| slow (ss, 1.71 V, 125 C) | -0.7 ps | +13.8 ps | +38.2 ps | +40.2 ps |
| fast (ff, 1.89 V, -40 C) | -3.3 ps | +11.5 ps | +18.1 ps | +20.1 ps |
| ss, 1.71 V, -40 C | -30.8 ps | -1.4 ps | +39.5 ps | +41.6 ps |
| ff, 1.71 V, 125 C | +2.4 ps | +4.7 ps | +22.7 ps | +22.3 ps |
| ss, 1.71 V, 125 C, res and cap low | +4.5 ps | +16.0 ps | +39.3 ps | +42.0 ps |
| ff, 1.89 V, -40 C, res and cap high | -6.5 ps | +11.2 ps | +15.5 ps | +18.3 ps |
| tt, 1.71 V, -40 C | -19.8 ps | +6.8 ps | +32.9 ps | +34.9 ps |
| tt, 1.71 V, 125 C | +1.2 ps | +9.1 ps | +30.7 ps | +31.5 ps |
| tt, 1.89 V, -40 C | -10.2 ps | +9.1 ps | +24.4 ps | +27.3 ps |
| tt, 1.89 V, 125 C | +1.9 ps | +3.3 ps | +25.4 ps | +25.0 ps |

The settling run at ss, 1.71 V and -40 C (`TOMVARA_CORNER=slow_cold python3 benches/loop.py`, after the fix) now holds -7.3 ps on average and 7.8 ps at worst over its last 32 cycles, against the flat -28 ps seen before. Those two figures were read from the run's own waveform file, because the bench stopped after its transient on a singular-matrix warning at the bias cell's tail set point. The after column was run with `lf_int` at 40 pF.

The worst static offset fell from 30.8 ps to 16.0 ps and its spread over the cases from 35 ps to 17 ps. Every case is now inside the 25 ps hold limit. The specification's 10 ps stretch figure is still missed at five cases, tt among them, where the offset grew from 4.6 ps to 14.2 ps.

## Open points

- The spread left is mostly the integral charge at zero offset, -1.6 to -2.0 fC at most corners and near zero at ss, 1.71 V, -40 C. A switch pair whose turn-on and turn-off do not depend on the driver's slew, such as a delay matched between the up and dn paths, would be the next step towards the stretch figure.
- Mismatch moves the integral pump's zero far more than the corners do. The ten samples of the pump bench give -1.3 to +29.6 ps at tt, -10.7 to +44.3 ps at slow and +0.5 to +21.7 ps at fast, so the nominal margin to the 25 ps hold limit does not cover every part. On four samples at tt with equal seeds (`tomvara.pumps.locate_zero` on a mismatch header with `.option seed=3, 4, 7, 9`), the zero spread over 19 ps with the old cell and over 31 ps with the new one. Four samples cannot settle it, but the new switches may have raised the mismatch spread.
- The PMOS switch pair's own n-well sits on source_up, so its junction to the substrate now loads the steering node. The kit's pfet model does not include that junction, and the netlist does not add it yet, so the steering node's capacitance and its charge-sharing term are somewhat underestimated in every figure above.
- The proportional pump still reaches zero charge 15 to 40 ps from the integral pump. The pump notes (section Settling run and the linear loop) give what that does to the settling run.
