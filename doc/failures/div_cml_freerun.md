# CML divider: free-running with a dead input

With both clock gates biased at the same level, `cml_div2` oscillates by itself when its input is dead. In a scratch run of the first cut with 16 um hold pairs, the first divider free-ran at 2.46 GHz (tt) and 2.14 GHz (slow). That is inside the range a live 4 GHz oscillator gives, so a counter after it cannot tell a stopped tank from a running one.

We biased the two clock gates apart so that a dead input leaves the master holding and the slave open, which is a static state. Small offsets did not do it. Because the 10 um clock transistors run at a large overdrive, 80 mV and 145 mV of offset only split the tail current about 60/40, and the divider still free-ran, at 0.87 GHz (tt) and 1.32 GHz (slow) with 145 mV.

A 215 mV offset (2.15 kOhm in series with ib) looked static at tt and fast, but at slow the master held only 0.3 V of difference against its own tracking pair and flipped after about 20 ns, a very slow free run that `make CORNER=slow cml_div2` could not time. The offset is now 300 mV at 100 uA and 225 mV at 75 uA, from a 3 kOhm xhigh_po, and the resistor below it was cut to 2 kOhm so that the ib node stays near 1.40 V at slow.

With that, `make cml_div2` prints `self_osc_ghz = 0` at tt, slow and fast. The offset costs sensitivity. The lowest amplitude per side that still divides at 4.5 GHz rose from 150 mV to 250 mV at tt and slow (200 mV at fast), against the 0.3 V the oscillator must deliver. The bias cell's PMOS mirror must stay saturated with about 0.3 V across it at 1.71 V.
