# CML-to-CMOS: duty cycle low by 4.5 %

The first cut of `cml2cmos` used p/n 2 first inverters and keepers half their size. On the first divider's 2 GHz outputs it gave 45.4 % duty at tt, into the driver's first stage.

The mirror-loaded amplifiers swing from about 0.25 V to vdd, so their mid-swing is near 1.0 V, above the trip point of a p/n 2 inverter, and their rising edge is slower than their falling edge. The weak keepers could not pull the two sides' edges together.

We raised the first inverters to p/n 4, which moves their trip to about 1.0 V, and made the keepers as strong as the first inverters' nfets (p 2 um, n 1 um). `make cml2cmos` now prints 49.8 % at tt, 51.7 % at slow and 49.0 % at fast.
