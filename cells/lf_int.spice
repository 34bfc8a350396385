.subckt lf_int vdd vss vi preset

* INTEGRATING CAPACITOR
* eight 50 um square MIMs: 5 pF each, Cint = 40 pF, twice the first cut with Ki
* so that the loop's zero stays where it was
XCint1 vi vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCint2 vi vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCint3 vi vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCint4 vi vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCint5 vi vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCint6 vi vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCint7 vi vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCint8 vi vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* PRESET TO MID-RAIL
* 20 kOhm xhigh_po pair: 10 kOhm Thevenin, 0.5 us to charge Cint as before it doubled
XRtop vdd middle vss sky130_fd_pr__res_xhigh_po w=0.69 l=6.35
* matches the upper half
XRbottom middle vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=6.35
* TRANSMISSION GATE
* L 0.5 for low leakage when open; 2 kOhm closed against 10 kOhm
XMgate_n vi preset middle vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS half of the gate, covers vi near vdd
XMgate_p vi preset_b middle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum inverter: preset is slow
XMpreset_b_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMpreset_b_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lf_int
