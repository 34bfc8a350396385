.subckt clk_drv vdd vss in out t0 t1 t2 t3 t4

* INVERTER CHAIN
* Drive figures are id_per_um of the gm/ID table at |Vgs| = vdd and L 0.15, where gm/ID is
* about 1: nfet 450 uA/um, pfet 150 uA/um.
XMP1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 1 at L 0.15: 0.6 mA, input near 6 fF for the CML-to-CMOS converter
XMN1 a in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 1 at L 0.15: 0.9 mA, half the pfet width
* gm/ID 1 at L 0.15: 1.5 mA into stage 3 and its trim legs, 68 um of gate
XMP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 b a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 1 at L 0.15: 2.3 mA, half the pfet width
* gm/ID 1 at L 0.15: 1.9 mA fixed pull-up, about half the pull-up at code 16
XMP3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=1.885 pd=13.58 ps=13.58
* gm/ID 1 at L 0.15: 4.2 mA fixed pull-down, about two thirds of it at code 16; with XMP3 it
* puts code 16 where the codes found over the vertices centre on 15, and two fingers keep it
* out of the 5 to 7 um bin that stops the fast corner
XMN3 c b vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=0.15 nf=2 ad=1.363 as=1.363 pd=9.98 ps=9.98
* gm/ID 1 at L 0.15: 11 mA, 200 fF rises in about 30 ps (20 to 80 %)
XMP4 out c vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=10.44 pd=75.48 ps=75.48
XMN4 out c vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ gm/ID 1 at L 0.15: 13.5 mA, fall a little faster than the rise

* DUTY TRIM LEGS ON STAGE 3
* Each bit adds a pull-up leg to stage 3 while low and a pull-down leg while high, both
* driven from b, so a higher code makes c fall sooner and rise later and gives a higher duty.
* The legs change the stage's drive and hang no charge on a node through a switch, whose
* threshold would move code 16 with supply and temperature. Each switch sits between c and
* its leg's driver: on the rail side it would leave the node between them floating while
* off, and b's edge kicks that node below ground. Steps grow toward both ends of the code,
* where a leg adds to the least drive.
XMI0P un0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, buffers the trim line
XMI0N un0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMU0P u0 un0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the switch gates against the 2 GHz kick from c
XMU0N u0 un0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet width
* gm/ID 1 at L 0.15: unit pull-up leg, 1.05 um for about 0.6 % a code at tt
XMLP0 hp0 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* twice the leg's driver, so the switch takes little of the leg's drive
XMKP0 c u0 hp0 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* minimum width: unit pull-down leg, near the pull-up leg's current in series with its switch
XMLN0 hn0 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN0 c u0 hn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the leg's driver
XMI1P un1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI1N un1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMU1P u1 un1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMU1N u1 un1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet width
XMLP1 hp1 b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 2 units
XMKP1 c u1 hp1 vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 2 units
XMLN1 hn1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 units
XMKN1 c u1 hn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 units
XMI2P un2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI2N un2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMU2P u2 un2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMU2N u2 un2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet width
XMLP2 hp2 b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 4 units
XMKP2 c u2 hp2 vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 4 units
XMLN2 hn2 b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units
XMKN2 c u2 hn2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units
XMI3P un3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI3N un3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMU3P u3 un3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x minimum: 8 units of switch gate
XMU3N u3 un3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet width
XMLP3 hp3 b vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 8 units
XMKP3 c u3 hp3 vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=3 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 8 units
XMLN3 hn3 b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 units
XMKN3 c u3 hn3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 units
XMI4P un4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI4N un4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMU4P u4 un4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 4 x minimum: 16 units of switch gate
XMU4N u4 un4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half the pfet width
XMLP4 hp4 b vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=3 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 16 units
XMKP4 c u4 hp4 vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 nf=5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 units
XMLN4 hn4 b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 16 units, two fingers out of the 5 to 7 um bin
XMKN4 c u4 hn4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 16 units, two fingers
.ends clk_drv
