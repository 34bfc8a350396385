# Adjacent codes barely overlapping at the slow corner

An earlier tank had 5.5 um unit MIM capacitors and a large varactor of W = 64 um. At tt the codes overlapped by at least 21 MHz, but at the slow corner the overlap fell to 5.4 MHz between codes 7 and 8. Two effects add up there. The varactor's slope falls by about 16 % at ss and 125 C because its inversion edge moves away from the bias point, and the most significant bit carries a few MHz of step error because the per-bit pull devices do not scale with the weight.

We shrank the unit capacitor to 5 um and widened the large varactor to W = 72 um. The bank step near 4 GHz is now about 47 MHz at tt and Ki about 220 MHz/V, and the least overlap is 27 MHz at slow (`TOMVARA_CORNER=slow python3 benches/vco.py`).
