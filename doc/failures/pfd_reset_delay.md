# Reset pulse longer than planned

The first reset path was the NOR of both flop states, an inverter at L = 0.3 um and a driver. It gave a 225 ps minimum pulse at tt (`make pfd`), well above the 150 ps that the noise budget assumes.

We set the delay inverter back to minimum length, cut the NOR's PMOS pair to 2 um so it loads the flop states less, and widened the state pull-ups to 3 um. The pulse is now 174 ps at tt. We kept the two delay inverters, so that the shortest pulse still turns the pump switches fully on at the fast corner.

The bench itself failed at first with "Timestep too small" at 3 ps offsets at the slow and fast corners: two source edges 3 ps apart with a 2 ps step ceiling. A 5 ps ceiling with abstol 1e-10 and vntol 1e-5 runs at every corner.
