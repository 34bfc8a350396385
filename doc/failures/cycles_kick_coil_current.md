# Whole transistor deck: the start-up kick drove DC current through the coil

The `cycles` bench started the oscillator with `.ic` of vdd +-50 mV on outp and outn. ngspice enforces an `.ic` in the operating point as well, so the 100 mV across the tank's two nodes drove about 19 mA of DC through the coil's 5 Ohm before the transient began. The tank then started from that stored current at nearly its full swing, and every node tied to the tank (tail, first divider) began from an operating point that the circuit cannot reach by itself.

The deck now has no `.ic` on the tank's nodes. A differential current pulse of 2 mA for 50 ps between outp and outn, 10 ps into the run, puts 100 fC on the tank instead. The operating point is the circuit's own, and the tank reaches its full swing (1.13 V differential at tt) within 2 ns, well inside the warm-up.

The `.ic` lines on the CML latches and on vi stay. They touch no inductor, so they move no DC current through a coil.
