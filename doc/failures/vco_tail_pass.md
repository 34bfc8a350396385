# Frequency drift from the tail enable switch

With a 2 um enable switch between the reference diode and the tail gate, the measured frequency kept rising through the 15 ns transient (slow corner, code 0: 4306, 4318 and 4323 MHz over three 4 ns windows). When the oscillation starts, the tail node jumps by about 0.2 V and kicks the tail gate through the tail device's gate-drain capacitance. The gate then recovers through the switch and the reference diode with a time constant of a few nanoseconds, and the amplitude and the varactors' average capacitance follow it.

A first guess, the bank's mid-rail hold network, was ruled out by making it five times stiffer with no change. Widening the enable switch to 8 um (about 1 kOhm) brought the recovery under 1 ns, and the same windows now read 4324, 4326 and 4326 MHz, so the bench measures from 7 ns onwards.
