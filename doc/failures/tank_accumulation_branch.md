# Accumulation branch through single cuts

The first drawing of the complementary varactor joined each accumulation gate bar to its met3 route through a 0.4 um stack at the row's outer end, with one via1 and one via2. The route was 3.3 um of met3 and the tank reached the coupling MIMs over the 3.4 um met4 band of the varactors. `layout/spine_resistance.py` gave 0.438 Ohm on outp at nominal resistance and code 0, against 0.093 Ohm on the previous drawing. Almost all of it came from the two cuts, 7.9 Ohm in series with a pair that carries a fifth of the tank's current with the bank open.

The fix came in three steps, each run through the same script:

- Met1 to met3 along the whole gate bar brought the figure to 0.110 Ohm.
- A taller stack under the bar (224 via1 and 132 via2 a side), a met3 sheet over the row from 9.1 um to 18.5 um high and a met4 bridge from the spine to the MIMs from 9.1 um to 19.7 um high took the branch from 0.28 Ohm to 0.19 Ohm.
- The spine's met5, widened from 18 um to 23.5 um over each half, took 0.010 Ohm off the spine's part.

The drawing now gives 0.095 Ohm at nominal and 0.133 Ohm with the high-resistance values (tank layout note, spine resistance).
