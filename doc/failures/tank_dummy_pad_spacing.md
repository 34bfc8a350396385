# Dummy gate pads at a short pair length

With PAIR_L at 0.18 um the cross pair's dummy gate pads, 0.33 um of contacted poly centred on each dummy gate, came 0.205 um from the next gate. Both DRC decks reported poly.2 (0.21 um) at each end of the row. At 0.22 um the gap had been 0.225 um, so the fault showed only once the length was changed.

`draw_pair` now moves each pad outwards by whatever keeps 0.21 um to the next gate. That is 5 nm at 0.18 um and nothing at 0.22 um, so the drawing at the present length is unchanged. DRC and LVS were then clean at 0.18 um.
