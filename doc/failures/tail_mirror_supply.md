# Tail reference pushing the oscillator once the tank was on vosc

## Failure
With the tank, its bank drivers and the filters on `vosc`, the `vco` bench's supply pushing through the regulator was 8.98, 5.92 and 13.45 MHz/V at tt, slow and fast, and 13.94 MHz/V at fast with `vosc` held by an ideal source, against the specification's 10 MHz/V.

## Cause
On copies of the oscillator deck at fast with single blocks fed from a fixed 1.8 V while vdd moved, holding the bias cell's supply took the ideal figure to 2.8 MHz/V, holding the first divider's took it to 11.3, and holding vco_tail's or the bench drivers' changed nothing. The tail fell from 3.953 to 3.936 mA between 1.71 and 1.89 V. In the bias cell the tail mirror's reference units drive `XRtail` at `vref` (1.17 V) and its output units vco_tail's diode near 0.83 V, so at L 1 the reference units sit nearer the edge of saturation at 1.71 V and gain more current with vdd than the output units. The tail amplifier's own offset moved `tail_top` by 2 mV over the range as well.

## Fix
The twelve mirror units are 13.5 um at L 1.5 instead of 9 um at L 1. The regulated figure became 5.19, 3.44 and -1.24 MHz/V at tt, slow and fast on a copy of the cells, and 5.35, 4.26 and 1.24 MHz/V in the CI run on b41ead0. L 2 overshot to -15.9 MHz/V at fast (bias cell note, section Tail reference).
