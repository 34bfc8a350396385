.subckt lf_int vosc vss vi preset

* INTEGRATING CAPACITOR
* seven 44.7 um square MIMs: 4 pF each, Cint = 28 pF. The complementary varactor
* has about 0.7 of the inversion pair's Ki, so Cint follows it down to keep the
* loop's zero where it was. Cint hangs from vosc, the varactors' well, so vi
* holds its distance below the well and vosc's noise moves gate and well
* together (varactor bias note).
XCint1 vi vosc sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCint2 vi vosc sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCint3 vi vosc sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCint4 vi vosc sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCint5 vi vosc sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCint6 vi vosc sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCint7 vi vosc sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* PRESET TO THE CENTRE
* 0.4225 of vosc: 0.60 V at 1.42 V, 0.82 V below the well, in the middle of the
* monitor's window. 23.7 and 17.3 kOhm xhigh_po: 10 kOhm Thevenin, 0.3 us to charge Cint
XRtop vosc middle vss sky130_fd_pr__res_xhigh_po w=0.69 l=7.51
* sets the centre at 0.4225 of vosc
XRbottom middle vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.50
* TRANSMISSION GATE
* L 0.5 for low leakage when open; 2 kOhm closed against 10 kOhm
XMgate_n vi preset middle vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS half of the gate, its well on vosc, the highest level it passes
XMgate_p vi preset_b middle vosc sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum inverter on vosc: preset is slow, and a high preset above vosc holds the PMOS off
XMpreset_b_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMpreset_b_p preset_b preset vosc vosc sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lf_int
