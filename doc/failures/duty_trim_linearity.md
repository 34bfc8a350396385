# Driver trim: uneven steps with one-sided loads

The first trim hung each bit's capacitor on node a through an nfet alone, so a bit high slowed the rise of a and a fixed load of the same kind on node b cancelled bit 4 at code 16. At tt (`make clk_drv`) the step grew from 0.30 % at code 0 to 0.46 % at code 31 and the MSB step was 1.0 %. The total load on a changed with the code, so the edge of a, and with it the weight of every bit, moved with the code.

We moved the array to node b and gave each bit an nfet and a pfet sharing one gate, so the capacitor is always connected and only the edge that it slows changes. The steps became even along the code (0.20 to 0.25 % at tt before the final scaling), and the fixed load on b was no longer needed because code 16 balances by itself.

Larger bits still weigh a little more than their size, so bits 2 to 4 are drawn at 3.75, 6.7 and 13.3 units rather than 4, 8 and 16.
