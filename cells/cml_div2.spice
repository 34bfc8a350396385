.subckt cml_div2 vdd vss inp inn ip in qp qn ib

* BIAS
* The clock gates are biased about 300 mV apart, so a dead input leaves the
* master holding and the slave transparent. With balanced gates the latches
* free-run near 2.1 to 2.5 GHz, which would pass for a live oscillator.
xrof ib bhi vss sky130_fd_pr__res_xhigh_po w=5.73 l=8.4 $ 3 kOhm: 300 mV clock offset at ib 100 uA, 225 mV at 75 uA
xrlv bhi nb vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.64 $ 2 kOhm: the gates' mid-point 0.35 V above the tail gate keeps the tail saturated
xmd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.3 nf=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ gm/ID 8 at L 0.3: 2 units of the tail mirror
xrbp ckp bhi vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.9 $ 21 kOhm: 4 ns to settle the gates, 13x the gate reactance at 4 GHz
xrbn ckn ib vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.9 $ 21 kOhm: 4 ns to settle the gates, 13x the gate reactance at 4 GHz
xcbh bhi vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 70 fF: holds the clock bias against kickback
xcbl ib vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 70 fF: holds the clock bias against kickback

* INPUT COUPLING
xccp inp ckp sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF: 6x the clock gates, 0.86 of the swing passes
xccn inn ckn sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF: 6x the clock gates, 0.86 of the swing passes

* MASTER LATCH
xrmp vdd ip vss sky130_fd_pr__res_xhigh_po w=5.73 l=2 $ 0.74 kOhm: 0.65 V swing at 0.95 mA, 0.5 V at 0.71 mA
xrmn vdd in vss sky130_fd_pr__res_xhigh_po w=5.73 l=2 $ 0.74 kOhm: 0.65 V swing at 0.95 mA, 0.5 V at 0.71 mA
xm1 in qn mst vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 6 at L 0.15: small to keep the outputs light
xm2 ip qp mst vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 6 at L 0.15: small to keep the outputs light
xm3 in ip mhd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 9 at L 0.15: hold loop gain 3 with 0.74 kOhm
xm4 ip in mhd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 9 at L 0.15: hold loop gain 3 with 0.74 kOhm
xm5 mst ckp mtl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L 0.15 switch: two per input give the 20 um gate load
xm6 mhd ckn mtl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L 0.15 switch: two per input give the 20 um gate load
xm7 mtl nb vss vss sky130_fd_pr__nfet_01v8 w=41.8 l=0.3 nf=19 ad=12.12 as=12.12 pd=84.18 ps=84.18 $ gm/ID 8 at L 0.3: 9.5 x ib for the latch

* SLAVE LATCH
xrsp vdd qp vss sky130_fd_pr__res_xhigh_po w=5.73 l=2 $ 0.74 kOhm: 0.65 V swing at 0.95 mA, 0.5 V at 0.71 mA
xrsn vdd qn vss sky130_fd_pr__res_xhigh_po w=5.73 l=2 $ 0.74 kOhm: 0.65 V swing at 0.95 mA, 0.5 V at 0.71 mA
xs1 qn ip sst vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 6 at L 0.15: small to keep the outputs light
xs2 qp in sst vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 6 at L 0.15: small to keep the outputs light
xs3 qn qp shd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 9 at L 0.15: hold loop gain 3 with 0.74 kOhm
xs4 qp qn shd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 9 at L 0.15: hold loop gain 3 with 0.74 kOhm
xs5 sst ckn stl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L 0.15 switch: two per input give the 20 um gate load
xs6 shd ckp stl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L 0.15 switch: two per input give the 20 um gate load
xs7 stl nb vss vss sky130_fd_pr__nfet_01v8 w=41.8 l=0.3 nf=19 ad=12.12 as=12.12 pd=84.18 ps=84.18 $ gm/ID 8 at L 0.3: 9.5 x ib for the latch

.ends cml_div2
