# Up current low against the down current

With exact unit ratios the up current was still 3 to 4 % below the down current at vdd/2 (`make cp`, tt). The PMOS reference diode sits at Vsd = Vsg, about 1.18 V, while the eight source units only see about 0.8 V below the conducting switch. At L = 1 um that difference costs about 1.5 %, and the NMOS copy feeding the diode loses another 1 % at its lower Vds.

We now take the diode connection across a PMOS replica of the on switch (one eighth of its width, gate at vss). The reference then runs at about the Vsd of the sources, and the worst mismatch over 0.5 V to vdd - 0.5 V dropped from 4.3 % to 2.7 % at tt. The remaining slope comes from the NMOS sink's output conductance, which no cascode can fix within the 0.4 V compliance.
