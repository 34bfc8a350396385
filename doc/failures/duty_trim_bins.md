# Driver trim: a fingered switch stopped the fast corner

Bit 4's nfet switch drawn as w=6.4 nf=2 at L 0.15 simulated at tt and slow but stopped at fast with "u0 at current temperature is not positive" in model bin nshort_model.16 (W 5 to 7 um, L 0.15 to 0.18). A MOS capacitor of w=6.72 nf=4 at L 0.5 stopped the same way in bin 14.

We draw the trim switches as single fingers (w=6.4 and w=12.8) and keep the capacitor gates at nf=2, which simulate at all three corners. Any change of width or finger count in the trim array must be run at fast before it is kept.
