# Driver trim: MIM unit capacitors spread too far over the corners

With nfet switches and MIM capacitors of about 1 um by 1 um, the trim range over codes 0 to 31 was 13.5 % at slow and 6.0 % at fast (`make CORNER=slow clk_drv`, `make CORNER=fast clk_drv`). The slow corner's largest step was 0.62 %, over the 0.4 % limit, while fast no longer covered +3 % above code 16.

The cause is the MIM model at this size. Its edge term and its area term both move with the cap corner, so a 1 um capacitor is about 30 % larger at cap high and 25 % smaller at cap low, and this adds to the drive spread instead of cancelling it. A MIM unit is also no smaller than about 2.6 fF, which was already more than one step needs on node a.

We replaced the capacitors with nfet gates at L 0.5. Their capacitance follows the oxide, which tracks the drive, and the ratio of the slow range to the fast one fell from 2.25 to 1.5. With the complementary switches of the final array the range is 7.4 to 8.1 % at every corner.
