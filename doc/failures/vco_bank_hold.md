# Bank switches held at vdd while open

The first bank held each open switch's source and drain at vdd through a weak PMOS. The tank swing couples through the unit MIM capacitors onto those nodes, so with the gate at 0 V the switch's gate oxide saw vdd plus most of the single-ended swing. At tt an early tank measured 2.49 V of stress at code 0, and 2.38 V after its capacitors were resized, far above the specification's 1.95 V stretch limit.

We now hold the open switch at mid-rail from a 100 kOhm xhigh_po divider inside vco_tank. The coupled swing stays between about 0.3 V and 1.5 V, which keeps the junctions reverse biased and the switch off, and the worst device in the tank is now a closed switch or a varactor at about vdd. The next run, with the mid-rail hold and the capacitors trimmed slightly, measured 1.68 V at code 0 at tt.
