.subckt lf_prop vdd vss vp

* RESISTOR TO MID-RAIL
* 40 kOhm xhigh_po: the pair gives R = 20 kOhm, the same material as the pump's V/R reference
XRtop vdd vp vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.7
* matches the upper half, so the rest point is vdd/2
XRbottom vp vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.7

* RIPPLE CAPACITOR
* Cp is 0.475 pF with the small varactor. We assume 0.08 pF for the varactor seen
* from vp until the tank reports its own figure, so the MIM is 0.395 pF.
* 13.9 um square MIM: 0.395 pF, R Cp = 9.5 ns with the varactor
XCp vp vss sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9

.ends lf_prop
