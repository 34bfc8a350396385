# Start-up margin of the cross pair at the slow corner

With the pair at W = 160 um, L = 0.15 um the gm bench gave a ratio of 3.01 at the slow corner (ss, 1.71 V, 125 C), against 3.63 at tt. The worst point is code 15 at 3.5 GHz, where the coil's loss is highest (2.56 mS) and the closed bank switches add 0.57 mS. At 1.6 mA a device, the pair sits near weak inversion at 125 C, so widening it gains little: W = 200 um gave 3.19 and W = 240 um gave 3.32.

The length sweep then showed that a longer pair at the same W/L gives both more margin and a lower phase-noise estimate. The drawn pair is W = 295 um, L = 0.22 um, which gives 3.65 at slow. The extra gate capacitance was taken out of the fixed MIM capacitor across the tank, which went from 214 fF to 57 fF.
