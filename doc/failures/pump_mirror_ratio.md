# Pump mirror ratio from one wide device

The first pump had its x8 sources as single fingered devices (NMOS w=42.4 nf=8 against a w=5.3 diode, PMOS w=288 nf=32 against w=36 nf=4). With a 40 uA input, `make cp` at tt gave 308 uA up and 322 to 331 uA down. Moving the diode to nf=2 with the same finger width made it worse, 405 uA down.

The cause is in the kit's model wrapper: the Vth shift and the bin are chosen from the total width, and a one-finger device differs from a multi-finger one of the same finger width by about 4 %. A wide device is therefore not eight copies of the unit.

We now build every pump ratio from repeated instances of one unit device (NMOS w=5.3 l=1 nf=2, PMOS w=36 l=1 nf=4). The down current then follows its diode to within the output conductance, and the up/dn mismatch at vdd/2 fell to 2.8 % (`make cp`, tt). The rest of that gap is described in the note on the up current.
