.subckt cml2cmos vdd vss inp inn out ib

* BIAS
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 8 at L 0.3: one unit of the tail mirror

* AMPLIFIERS
* Two mirror-loaded pairs with swapped inputs give a rising and a falling
* output together, and the cross-coupled keepers below average their edges.
xta ta ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 8 at L 0.3: 5 x ib, 250 uA
xa1 ma inp ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 10 at L 0.15: 4 mS into the mirror
xa2 oa inn ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 10 at L 0.15: 4 mS into the mirror
xa3 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 6 at L 0.15: mirror pole above 10 GHz
xa4 oa ma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 6 at L 0.15: mirror pole above 10 GHz
xtb tb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 8 at L 0.3: 5 x ib, 250 uA
xb1 mb inn tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 10 at L 0.15: 4 mS into the mirror
xb2 ob inp tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 10 at L 0.15: 4 mS into the mirror
xb3 mb mb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 6 at L 0.15: mirror pole above 10 GHz
xb4 ob mb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 6 at L 0.15: mirror pole above 10 GHz

* FIRST INVERTERS AND KEEPERS
xia1 na oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p/n 4 puts the trip at the amplifier mid-swing, 1.0 V
xia2 na oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: light load on the amplifier
xib1 nb ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p/n 4 puts the trip at the amplifier mid-swing, 1.0 V
xib2 nb ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: light load on the amplifier
xka1 nb na vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the first inverter: averages the edges, never holds against it
xka2 nb na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the first nfet: averages the edges, never holds against it
xkb1 na nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the first inverter: averages the edges, never holds against it
xkb2 na nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the first nfet: averages the edges, never holds against it

* OUTPUT BUFFERS
* Side a ends in a dummy of the output stage so both sides carry equal loads.
xja1 pa na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2: drives the output stage
xja2 pa na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2: drives the output stage
xjb1 pb nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2: drives the output stage
xjb2 pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2: drives the output stage
xoa1 dummy pa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2: 20 ps edges into the driver's first stage
xoa2 dummy pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2: 20 ps edges into the driver's first stage
xob1 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2: 20 ps edges into the driver's first stage
xob2 out pb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2: 20 ps edges into the driver's first stage

.ends cml2cmos
