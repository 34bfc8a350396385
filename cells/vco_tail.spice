.subckt vco_tail vdd vss ib tail en
* reference diode and tail, 32 equal 4.2 um fingers
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.3 nf=1
+ ad=1.218 as=1.218 pd=8.98 ps=8.98
* gm/ID 8 at L 0.3: 100 uA at 24 uA/um, Vdsat about 0.2 V
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 w=134.4 l=0.3 nf=32
+ ad=38.98 as=38.98 pd=287.4 ps=287.4
* 32 fingers of the reference finger: 3.2 mA, leaves the pair 0.6 V of headroom

* enable
xpass ib en filtered vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
* about 1 kOhm against the filter's 58 kOhm
xclamp gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the tail gate at vss while disabled
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, drives only the clamp gate
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter, drives only the clamp gate

* GATE FILTER
* The frequency moves about 25 MHz per 10 % of tail current at tt, so the
* reference's noise is filtered before the tail, at 550 kHz. The cap also holds
* the gate against the start-up kick through the tail's gate-drain capacitance.
xfilter filtered gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=20
* 58 kOhm xhigh_po
xhold gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF MIM

* FAST CHARGE
* The filter alone takes about 2.5 us to bring the tail within 1 %, longer than
* the sequencer's oscillator wait, so it is bypassed for the first 0.24 us after en rises.
xdelay en late vss sky130_fd_pr__res_xhigh_po w=0.69 l=69
* 200 kOhm xhigh_po
xdelaycap late vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 2 pF MIM: 0.24 us to the inverter's threshold
xlatep lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, drives only the bypass gate
xlaten lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter, drives only the bypass gate
xbypass1 filtered en bypass vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 3 kOhm with the second: 15 ns with the 5 pF hold cap
xbypass2 bypass lateb gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* opens once late has risen
.ends vco_tail
