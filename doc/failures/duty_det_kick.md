# Duty detector: the comparator's pair disturbed the mid-rail average

The first detector used 250 kOhm sources, 86 fF capacitors and an input pair of w=10 um at L 0.5. Starting with the clock average at 0 V, as it does after power-up, the mid-rail average rose by 24 mV (1.3 % of duty) and took about 100 ns to return. The bench's settling to 0.1 % read 9.4 time constants at tt (`make duty_det`).

The pair's tail follows the higher input, so while the clock average climbs the tail moves by a few hundred millivolts and its gate-source capacitance pushes charge into the other average. With 10 um gates on 86 fF that charge was large.

We halved the sources to 125 kOhm, doubled the capacitors to 190 fF and narrowed the pair to w=4 um, keeping the 25 ns time constant. The mid-rail average now moves by a few millivolts and the difference of the two averages settles to 0.1 % in 7.0 time constants from a 0 V start.
