# Bias ratios with small devices

Two kit traps cost a first cut of the bias cell and the vi monitor.

- The integral pump's 3 uA came from three 0.9 um PMOS fingers mirrored from a 20-finger reference. It delivered 3.70 uA at tt, 23 % high, because a small PMOS does not scale with width in this kit (3 x nf=1 and one nf=3 device both came out 20 % high). We now make 3 uA with a 10:3 NMOS mirror of repeated 1 uA units fed by one V/R unit, and turn it round with a matched PMOS pair. It reads 3.11 uA at tt (`make bias`).
- NMOS devices at L = 1 um with a total width of 3 to 5 um fall in a bin whose Dsub goes negative, and ngspice stops on the fatal parameter check. This hit the vi monitor's 3.2 um bias units and the bias amplifier's 4 um pair. We use 5.3 um units there, as in the pumps.
