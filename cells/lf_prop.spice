.subckt lf_prop vosc vss vp

* RESISTOR TO THE REST POINT
* The divider hangs from vosc, the varactors' well, so vp's rest sits 0.95 V
* below the well whatever vdd does: 0.331 of vosc, 0.47 V at 1.42 V. There the
* small varactor's gain moves least from -40 to 125 C (within 13 % at tt, slow
* and fast), and the proportional pump's sink is within 7 % of its source.
* 51.4 kOhm xhigh_po: with the lower half R = 17.0 kOhm, the same material as
* the pump's V/R reference. The pump's charge near zero offset is about 1.4
* times its DC current, so R sits under the first cut's 20 kOhm, in the middle
* of the bandwidth's window over the corners and temperatures.
XRtop vosc vp vss sky130_fd_pr__res_xhigh_po w=0.69 l=16.31
* 25.4 kOhm xhigh_po: sets the rest point at 0.331 of vosc
XRbottom vp vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=8.07

* RIPPLE CAPACITOR
* Cp is 0.475 pF with the small varactor. We assume 0.08 pF for the varactor seen
* from vp until the tank reports its own figure, so the MIM is 0.395 pF.
* 13.9 um square MIM: 0.395 pF, R Cp = 8.1 ns with the varactor; on vosc like Cint
XCp vp vosc sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9

.ends lf_prop
