# Via4 over the bank's MIM contacts

The first drawn tank failed LVS with the middle column of units on each side unconnected at their top plates. The spine's via4 array ran over the whole spine, so it sat on the units' via3, and Magic does not stack a via4 on a MIM contact. It reads the overlap as one or the other, and the top plate lost its via3.

We now keep the spine's via4 to the gaps between the bank's rows and to the stretches below and above the bank (`draw_spines` in `layout/vco_tank.py`). LVS then matched.
