.subckt vco_tail vdd vss ib tail en
* reference diode and tail, 32 equal 4.2 um fingers
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.3 nf=1
+ ad=1.218 as=1.218 pd=8.98 ps=8.98
* gm/ID 8 at L 0.3: 100 uA at 24 uA/um, Vdsat about 0.2 V
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 w=134.4 l=0.3 nf=32
+ ad=38.98 as=38.98 pd=287.4 ps=287.4
* 32 fingers of the reference finger: 3.2 mA, leaves the pair 0.6 V of headroom

* enable
xpass ib en gate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
* about 1 kOhm, so the tail gate recovers from the start-up kick within 1 ns
xclamp gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the tail gate at vss while disabled
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, drives only the clamp gate
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter, drives only the clamp gate
.ends vco_tail
