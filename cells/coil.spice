.subckt coil vdd vss outp outn ct
* 2.0 nH differential in two uncoupled 1.0 nH halves. The series resistance
* gives Q = 10 at 4 GHz, 2*pi*4e9*2e-9/10 = 5.03 ohm in all.
lp outp sp 1.0n
rp sp ct 2.513
ln outn sn 1.0n
rn sn ct 2.513

* shunt arms of the pi model
cp outp vss 10f
cn outn vss 10f
.ends coil
