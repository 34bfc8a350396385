.subckt clk_drv vdd vss in out t0 t1 t2 t3 t4

* INVERTER CHAIN
* Drive figures are id_per_um of the gm/ID table at |Vgs| = vdd and L 0.15, where gm/ID is
* about 1: nfet 450 uA/um, pfet 150 uA/um.
XMP1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 1 at L 0.15: 0.6 mA, input near 6 fF for the CML-to-CMOS converter
XMN1 a in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 1 at L 0.15: 0.9 mA, half the pfet width
XMP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/ID 1 at L 0.15: 1.5 mA into stage 3 and the trim array, about 80 fF
XMN2 b a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/ID 1 at L 0.15: 2.3 mA, half the pfet width
XMP3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=4.06 pd=29.16 ps=29.16
* gm/ID 1 at L 0.15: 4.2 mA into the 100 fF gate of stage 4
XMN3 c b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 1 at L 0.15: 7.2 mA, width set so that code 16 gives 50 % behind the CML-to-CMOS converter at tt
XMP4 out c vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
* gm/ID 1 at L 0.15: 11 mA, 200 fF rises in about 30 ps (20 to 80 %)
XMN4 out c vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
* gm/ID 1 at L 0.15: 13.5 mA, fall a little faster than the rise

* DUTY TRIM ON NODE B
* Each bit hangs one capacitor on b through an nfet and a pfet that share a gate, so exactly
* one of them conducts. Through the nfet the capacitor charges only to about vdd - Vt and
* mostly slows the rise of b; through the pfet it discharges only to about Vt and mostly
* slows the fall. The load on b stays the same at every code, which keeps the steps even,
* and each step tracks the drive over the corners. A bit high selects the pfet, slowing the
* fall of out, so a higher code gives a higher duty. Code 16 is near zero correction.
XMI0P u0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter, buffers the trim line from the 2 GHz kick of the switch gates
XMI0N u0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
XMS0N b u0 s0 vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
* gm/ID 1 at L 0.15: unit switch, one unit is a step of about 0.25 % at tt
XMS0P b u0 s0 vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
* gm/ID 1 at L 0.15: twice the nfet for the same on-resistance
XMC0 vss s0 vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
* Cgg 6.1 fF/um2 at L 0.5: 1.5 fF unit, a MOS gate tracks the drive where MIM does not
XMI1P u1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
XMI1N u1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
XMS1N b u1 s1 vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
* gm/ID 1 at L 0.15: two units
XMS1P b u1 s1 vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
* gm/ID 1 at L 0.15: two units
XMC1 vss s1 vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.5 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
* Cgg 6.1 fF/um2 at L 0.5: two units, 2.9 fF
XMI2P u2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
XMI2N u2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
XMS2N b u2 s2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* gm/ID 1 at L 0.15: 3.75 units, larger bits weigh a little more than their size
XMS2P b u2 s2 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* gm/ID 1 at L 0.15: 3.75 units
XMC2 vss s2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
* Cgg 6.1 fF/um2 at L 0.5: 3.75 units, 5.5 fF
XMI3P u3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
XMI3N u3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
XMS3N b u3 s3 vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* gm/ID 1 at L 0.15: 6.7 units
XMS3P b u3 s3 vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
* gm/ID 1 at L 0.15: 6.7 units
XMC3 vss s3 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* Cgg 6.1 fF/um2 at L 0.5: 6.7 units, 9.8 fF
XMI4P u4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
XMI4N u4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width
XMS4N b u4 s4 vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
* gm/ID 1 at L 0.15: 13.3 units, set between MSB steps of 0.13 % (slow) and 0.34 % (tt)
XMS4P b u4 s4 vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
* gm/ID 1 at L 0.15: 13.3 units
XMC4 vss s4 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 nf=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
* Cgg 6.1 fF/um2 at L 0.5: 13.3 units, 19.5 fF
.ends clk_drv
