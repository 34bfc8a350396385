.subckt duty_det vdd vss clk chop ib out

* AVERAGES
* Both filters have a 125 kOhm source and the same capacitor, so supply steps move
* them together. xhigh_po is about 3.15 kOhm per um of length at w 0.69.
XRCLK clk avg_clk vss sky130_fd_pr__res_xhigh_po w=0.69 l=39.5 $ 125 kOhm, with XCCLK a 25 ns average whose 2 GHz ripple is 9 mV peak to peak
XCCLK avg_clk vss sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 $ 190 fF, large beside the comparator's gates so that their kick stays at a few mV
XRTOP vdd avg_ref vss sky130_fd_pr__res_xhigh_po w=0.69 l=79 $ 250 kOhm, twice XRCLK so that the divider's source is also 125 kOhm
XRBOT avg_ref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=79 $ 250 kOhm, the same drawn size as XRTOP, 3.6 uA from vdd
XCREF avg_ref vss sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 $ 190 fF, matches XCCLK

* INPUT SWAP
XMCHP chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter for the switches' complement
XMCHN chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
* minimum width, carries only gate current, least charge kicked on a swap
XMSAN avg_clk chopb inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSAP avg_clk chop inp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet so that the gate's kicks cancel
XMSBN avg_ref chopb inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSAN
XMSBP avg_ref chop inn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMSAP
XMSCN avg_ref chop inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSAN
XMSCP avg_ref chopb inp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMSAP
XMSDN avg_clk chop inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSAN
XMSDP avg_clk chopb inn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMSAP

* COMPARATOR
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 10 at L 1.0: 20 uA at 4 uA/um, Vgs near 0.75 V
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 10 at L 1.0: 20 uA tail, Vdsat about 0.2 V
* A narrow pair keeps the charge that the tail's swing couples into the averages small.
* gm/ID 15 at L 0.5: 10 uA at 2.5 uA/um, tail left near 0.2 V at a 0.86 V common mode
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 o1 inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 15 at L 0.5: 150 uS, matches XM1
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 10 at L 0.5: 10 uA at 2.5 uA/um, Vsg near 1.15 V
XM4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 10 at L 0.5: mirror of XM3, first-stage gain near 70
* gm/ID 10 at L 0.5: twice XM4 for 20 uA at the same Vsg, no systematic offset
XM5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 o2 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 10 at L 1.0: 20 uA load, second-stage gain near 70

* LOGIC LEVELS
XMI1P o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, o3 high when inp is above inn
XMI1N o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMI2P o4 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI2N o4 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* POLARITY
XMXAN o3 chopb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate, passes o3 with chop low
XMXAP o3 chop m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum transmission gate
XMXBN o4 chop m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate, passes o4 with chop high
XMXBP o4 chopb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum transmission gate
XMI3P mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI3N mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* out is high when the duty of clk is above 50 %, with chop low or high.
XMI4P out mb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 1 at L 0.15: 0.3 mA into the logic's synchronizer and its wire
XMI4N out mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at L 0.15: 0.45 mA
.ends duty_det
