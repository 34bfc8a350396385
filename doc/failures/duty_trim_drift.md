# Driver trim: the centre of the trim array drifts with temperature

Over the vertices of the whole range the untrimmed duty at code 16 spans 43.80 % (ss, 1.71 V, -40 C) to 55.24 % (ff, 1.71 V, 125 C), while codes 0 to 31 cover only about 8 % at any one vertex. At ss, 1.71 V, -40 C even code 31 gives 47.73 %, below the specification's 48 %. The figures are clock runs of the `duty` bench at codes 16, 0 and 31 on the cells of 46d6e04, and the section "Range over the vertices" of the forwarded-clock duty bench notes holds the full searches.

The duty of each node at vdd/2 in the same runs at code 16 shows where the drift comes from. The converter moves by 4.6 %, and node b, which carries the trim array, moves by more than twice that:

| Corner | c2g (%) | a (%) | b (%) | c (%) | fclk (%) |
|---|---|---|---|---|---|
| ss, 1.71 V, -40 C | 46.53 | 50.72 | 40.33 | 54.31 | 43.80 |
| tt | 48.87 | 49.91 | 46.46 | 49.86 | 49.87 |
| ff, 1.71 V, 125 C | 51.16 | 48.99 | 51.47 | 46.40 | 55.24 |
| ss, 1.71 V, -40 C, array removed | 46.53 | 50.42 | 46.20 | 50.07 | 48.62 |
| ff, 1.71 V, 125 C, array removed | 51.16 | 48.99 | 51.80 | 47.08 | 54.53 |

At code 16 the nfet side of the array slows the rise of b through stage 2's pfet and the pfet side slows the fall through its nfet. The two halves cancel only while the pull-up and pull-down keep their tt ratio. At ss and -40 C the pfet is the weaker one and the array takes 4.8 % off the duty, and at ff and 125 C it adds 0.7 %. The array's range and this drift both scale with its capacitance, so widening the array alone does not help.

We tried these changes on copies of the driver (code 16 at the two extreme vertices):

| Change | ss, 1.71 V, -40 C (%) | ff, 1.71 V, 125 C (%) |
|---|---|---|
| none | 43.80 | 55.24 |
| array widths x1.7 | code 0 does not settle (29 %) | 54.15 |
| array widths x2 | code 0 does not switch | 53.71 |
| array x2.5, stage 2 x1.5 | 43.05, code 0 does not settle | 52.96 |
| 20 fF MOS load on a | 47.10 | 55.88 |
| 61 fF MOS load on c | 44.54 | 55.28 |
| 30 fF on a, XMN3 12 um | 47.50 | 53.68 |
| 30 fF on a, XMN3 12 um, XMN4 40 um | 46.00 | 52.04 |
| 40 fF on a, XMN3 12 um | 51.66, a short of both rails | 55.23 |
| stage 1 5/2.5 um, 45 fF on a, XMN3 12 um | 48.16 | 53.01 |

A load on node a drifts the other way, because a sits one inversion from b, and it cancels part of the array's drift for little power. With stage 1 at 5/2.5 um, 45 fF on a and XMN3 at 12 um the two vertices came within 4.9 %, but fast (ff, 1.89 V, -40 C) fell to 46.88 % and the step to 0.21 to 0.24 % a code, so the search would still end on code 31 there. None of the copies was kept, and the driver is unchanged.

The trim needs a structure whose centre does not follow the stage's pull-up to pull-down ratio. A second array on node a with the opposite bit polarity drifts against the one on b while its range adds to it. We repeated bits 2 to 4 on a at 0.4 of their width on b, each gate driven by its own minimum inverter after u, and narrowed XMN3 to 12 um to bring the centre down. Clock runs of the `duty` bench at codes 0, 16 and 31 gave:

| Corner | Code 0 (%) | Code 16 (%) | Code 31 (%) |
|---|---|---|---|
| tt | 42.30 | 49.86 | 55.87 |
| fast | 41.22 | 48.22 | 53.58 |
| `tt_1v89_cold` | 40.38 | 47.86 | 53.72 |
| ss, 1.71 V, -40 C | 37.5, not settled | 46.08 | 52.62 |
| ff, 1.71 V, 125 C | 47.32 | 54.74 | 60.80 |
| `slow_rc_low` | 47.11 | 55.19 | 62.06 |

The range grew from about 8 % to 12 to 15 %, and interpolated between those codes every one of these corners would end between codes 6 and 26. The full search ended on code 17 at tt (50.10 %) and on code 6 at ff, 1.71 V, 125 C (49.88 %). The copy was not kept, for two reasons:
- Bits 0 and 1 have no part on node a, so the code does not weigh evenly. The driver's block deck (`make clk_drv`) read a step of 1.45 % from code 15 to 16 at tt, against 0.31 % at most today. The array on a must carry all five bits in the same ratio, which needs a unit below the kit's minimum width at this scale.
- At ss, 1.71 V, -40 C code 0 did not settle to 0.02 % within a clock run, and the bench runs code 0 in both chop states for the polarity check.

The block deck read 3.75 mW at tt for this copy against 3.70 mW today, so the power is not the limit. Every such change must be run at fast and at the hot ff vertices, where the kit's small-width bins stop the simulator.

## Fix: trim legs on stage 3

The switched capacitors on node b are gone. Stage 3 keeps a fixed core (XMP3 13 um, XMN3 9.4 um) and gains five binary legs driven from b: a bit low adds a pull-up leg (a 1.05 x 2^k um pfet driver behind a switch twice as wide), a bit high a pull-down leg (a 0.42 x 2^k um nfet driver and switch). Each switch sits between c and its leg's driver. The code now sets the stage's drive ratio, and no charge is hung on a node through a switch whose threshold follows supply and temperature, so code 16 drifts only as an ordinary inverter does. The trim lines are buffered twice (un, then u) to hold the switch gates against the kick from c.

The duty bench (`TOMVARA_CORNER=... python3 benches/duty.py`, one core each, commit 1e37ccc with a 12 ns first run) gave:

| Corner | Untrimmed before (%) | Code before | Untrimmed after (%) | Code after | Trimmed after (%) |
|---|---|---|---|---|---|
| tt | 49.87 | 18 | 51.27 | 14 | 49.84 |
| slow (`ss_1v71_hot`) | 52.38 | 8 | 54.64 | 11 | 50.14 |
| fast (`ff_1v89_cold`) | 47.90 | 27 | 48.45 | 20 | 50.32 |
| `tt_1v71_cold` | 46.34 | 31 | 49.92 | 16 | 49.92 |
| `tt_1v71_hot` | 53.15 | 5 | 54.13 | 10 | 49.59 |
| `tt_1v89_cold` | 47.36 | 28 | 48.87 | 18 | 50.00 |
| `tt_1v89_hot` | 52.90 | 5 | 53.00 | 11 | 49.62 |
| `ss_1v71_cold`, `slow_cold` | 43.80 | bench fails | 49.81 | bench fails | |
| `ss_1v89_cold` | 46.62 | bench fails | 49.54 | 17 | 50.14 |
| `ss_1v89_hot` | 52.11 | 9 | 53.09 | 12 | 49.88 |
| `ff_1v71_cold` | 47.23 | 29 | 49.06 | 18 | 50.11 |
| `ff_1v71_hot`, `fast_hot` | 55.24 | 0 | 54.90 | 8 | 49.43 |
| `ff_1v89_hot` | 54.83 | 0 | 53.95 | 9 | 49.64 |
| `slow_rc_low` | 54.13 | 1 | 56.01 | 9 | 49.94 |
| `fast_rc_high` | 47.04 | 31 | 47.69 | 21 | 50.08 |

Every search ends between codes 8 and 21, with no polarity error. At `ss_1v71_cold` the bench still stopped on its restart check, which the failure note on the duty bench's first run mends; with a 16 ns first run it ends on code 17 (50.52 %). Eight mismatch samples a corner (`signoff sim signoff/tomvara.toml duty --samples 8`, same commit) ended on codes 14 to 17 at tt, 10 to 14 at slow and 19 to 23 at fast, trimmed 49.74 to 50.90 %. The driver's block deck (`make clk_drv`) reads 43.63, 54.31 and 66.90 % at codes 0, 16 and 31 at tt, steps of 0.61 to 1.16 % a code (0.42 to 0.80 % at fast, 0.78 to 1.56 % at slow), and 3.83 mW against 3.70 mW. The steps grow toward both ends of the code, where a leg adds to the least drive, and the carries at 7 to 8, 15 to 16 and 23 to 24 are 0.3 to 0.4 % above their neighbours at slow; every search still lands within 49.4 to 50.9 %. A sample costs about 15 % more CPU time, from the legs' transistors.

Tried on the way, code 16 at the extreme vertices:

| Change | Result |
|---|---|
| a second array on c with the opposite polarity, three times b's widths, beside b's | `ss_1v71_cold` 44.98 %, `ff_1v71_hot` 57.11 %: a spread of 12.1 % against 11.4 %, and code 0 did not settle at ss cold |
| the array on c alone, five to six times b's, XMN3 narrowed to centre it | the spread fell to 4.45 % at five times, but at six times fast gave 41.74 % against 53.26 % at `ff_1v71_hot`, because the charge through a switch follows vdd and Vt; at ss cold every code but 16 failed the settling check, and large switch gates behind minimum inverters took about 1 ns to settle |
| the legs with the switch on the rail side | the operating-point check refused it: the node between switch and driver floats while off, and b's edge kicked it to -0.32 V |
| centring by XMN3 or by a load on a | XMN3 moves the hot vertices about ten times more than the cold ones (+1.8 um: +1.4 to 1.6 % hot, +0.12 % cold); 20 fF of pfet gate on a moved fast and `ff_1v71_hot` by +2.8 % and ss cold by +4.7 % |
