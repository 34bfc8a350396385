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
