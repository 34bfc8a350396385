# CML divider: second stage stuck at its balance point

The first cut of `cml_div2` had 8 um hold pairs and 0.5 kOhm xhigh_po loads. The first divider divided 4 GHz, but the second one, at 75 uA of ib (0.71 mA a latch), sat with both outputs at 1.62 V and never toggled at 2 GHz.

Two things were behind it:
- The hold loop gain was only about 1.2, and the 10 um clock pair carries 47 uA/um, so a 0.24 V clock amplitude at the gates steers the tail only partly. A latch that is half open and half holding cannot regenerate a stored bit against its own tracking pair.
- ngspice starts both latches at their metastable point, and with a perfectly balanced input nothing in a noiseless run pushes them off it.

We doubled the hold pairs to 16 um and raised the loads to 0.74 kOhm, which gives a hold loop gain near 3 and 0.65 V of swing per side at 0.95 mA. Every deck that holds a CML divider now sets `.ic` on the latch outputs, since noise would do the same on silicon.
