# Static phase offset of the integral pump

The closed loop held fb about 25 ps behind ref at tt (`TOMVARA_CORNER=tt python3 benches/loop.py`). In lock the integral pump must carry zero net charge per cycle, and at 24 uA one picosecond is only 0.024 fC, so femtocoulomb errors of the pump set the offset. We measure it with `make CORNER=X static_offset`, which drives the real PFD from 150 ps edges into both pumps, their filters and the bias cell, and finds the ref-to-fb offset at which each pump's charge per cycle is zero. It does so with vi at vdd/2 and 0.1 V below and above.

## Cause

The dominant term was charge sharing with the dummy node. The steering nodes (source_up, sink_dn) carry about 45 fF together, and they must move by the dummy-to-output difference on every switch edge. The dummy sat on a resistive divider at vdd/2 while vi settles wherever the band needs it. Copies of the deck with vi moved gave the following integral offsets at tt with the first cell.

| vi | Integral offset |
|---|---|
| vdd/2 | -4.3 ps |
| vdd/2 + 16 mV (the loop's lock point) | +12 ps |
| vdd/2 + 50 mV | +62 ps |

That is about 1 ps per mV. The up/dn mismatch at 24 uA (-1.2 % at vdd/2, about 0.05 fC over the reset pulse) is small beside it.

With the dummy held at the output, two smaller terms remained. The channel charge of the 16 um PMOS and 8 um NMOS switches follows vi (about +10 fC/V), and a constant charge near +0.9 fC came from the steering crossover. The PMOS switches conduct only when their gate is within about 0.1 V of vss, and the NMOS switches only near vdd, so gates that cross at mid-rail leave both paths of a side open for tens of picoseconds. At 24 uA the PMOS steering node then needs more than the reset pulse to recover, and part of the stranded charge drains into the dummy.

## Fix

- A two-stage follower (NMOS pair, PMOS mirror, PMOS drive, Miller MIM) holds the dummy at the output within 0.2 mV. Its currents are taken from ib, so one cell serves both pumps. The resistive divider on the dummy is gone.
- The switches are halved (PMOS 8 um, NMOS 4 um at L 0.15), which cuts the vi dependence about threefold.
- The switch drivers turn every switch on quickly and off slowly (make before break), and the up switch's turn-on is delayed slightly so that the up and dn paths cancel at 24 uA.

## Results

The figures come from `make CORNER=X static_offset` with the present cells and the kit's ngspice settings.

| Corner | vdd/2 - 0.1 V | vdd/2 | vdd/2 + 0.1 V | Proportional at vdd/2 |
|---|---|---|---|---|
| tt | -10.1 ps | -4.4 ps | -8.8 ps | +24.7 ps |
| slow | -4.8 ps | -1.2 ps | -7.3 ps | +35.9 ps |
| fast | -9.5 ps | -3.6 ps | -7.7 ps | +15.3 ps |

The settling run (`TOMVARA_CORNER=tt python3 benches/loop.py`) now ends with a hold error of 7.9 ps at tt. It reads the phase at the PFD's buffered clocks, because the PFD's input inverters are about 14 ps slower on the bench's 150 ps ref ramp than on the sharper fb edge of the behavioural divider, and that difference belongs to the bench's sources rather than to the loop.

## Open points

- The constant charge is offset by a time skew, which does not track it over corners or supply. At tt the offset reaches 10.1 ps with vi 0.1 V low, just outside the 10 ps stretch figure.
- The proportional pump now reaches zero charge 15 to 40 ps away from the integral pump. In lock it therefore carries about 10 fC a cycle, which leaves roughly 20 mV of ripple on vp. By the budget's scaling this estimates a reference spur near -55 dBc, against -70 dBc with the first cell. This passes the -42 dBc limit but is worse than before.
- A steering node with less capacitance, or a PMOS switch with more gate drive, would remove the constant charge at its cause.

## Later change

The delayed up turn-on did not hold over corners and supply. At ss, 1.71 V and -40 C the integral offset reached -30.8 ps, and the switch pairs and their drivers were changed again. The note on the static phase offset at cold and low supply has the cause and the new figures.
