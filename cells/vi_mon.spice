.subckt vi_mon vdd vss vosc vi ib hi lo

* BIAS
* gm/ID 15 at L 1: 10 uA unit of every NMOS source
XMbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* one unit into the PMOS diode
XMbias_copy pbias ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* gm/ID 10 at L 1: 10 uA unit of every PMOS source
XMbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58

* UPPER COMPARATOR
* one unit: 10 uA tail
XMhigh_tail high_tail ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* gm/ID 15 at L 0.5: NMOS pair at 0.95 V
XMhigh_in high_diode vi high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches Mhigh_in
XMhigh_ref high_stage tap_high high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 10 at L 1: 5 uA load
XMhigh_diode high_diode high_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=2
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
* matches Mhigh_diode
XMhigh_load high_stage high_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=2
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
* two load units: 10 uA at balance, against the 10 uA sink
XMhigh_gain high_out high_stage vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
* one unit: 10 uA
XMhigh_sink high_out ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* minimum inverter
XMhigh_inv_n hi high_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMhigh_inv_p hi high_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter: drives the hysteresis switch
XMhigh_b_n hi_b hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMhigh_b_p hi_b hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOWER COMPARATOR
* The PMOS pair sits in its own n-well tied to its sources, which keeps the
* tail in saturation with the inputs at 0.25 V and a 1.71 V supply.
* one PMOS unit: 10 uA tail
XMlow_tail low_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
* gm/ID 15 at L 0.5: PMOS pair at 0.25 V
XMlow_in low_diode vi low_tail low_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches Mlow_in
XMlow_ref low_stage tap_low low_tail low_tail sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 14 at L 1: 5 uA load
XMlow_diode low_diode low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches Mlow_diode
XMlow_load low_stage low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* two load units: 10 uA at balance, against the 10 uA source
XMlow_gain_a low_out low_stage vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_gain_b low_out low_stage vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* one PMOS unit: 10 uA
XMlow_source low_out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
* minimum inverter
XMlow_b_n lo_b low_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMlow_b_p lo_b low_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter: drives the hysteresis switch
XMlow_inv_n lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMlow_inv_p lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* HYSTERESIS
* hi shorts Rhysteresis_high, which lowers tap_high by about 14 mV, and lo
* shorts Rhysteresis_low, which raises tap_low by about 14 mV.
* 12 um: the tap sits at 0.95 V, so the switch has under 1 V of Vsg against 10 kOhm
XMhyst_high tap_high hi_b hysteresis_high vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
* next to its own tap, so that its gate edge moves the tap the way the
* hysteresis does (failure note on the vi monitor's chatter)
* 0.45 to 1.1 kOhm at Vgs 1.2 to 1.35 V against 10 kOhm
XMhyst_low tap_low lo hysteresis_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIP DIVIDER
* The string hangs from vosc, the varactors' well, like Cint and the preset, so
* the window keeps its place below the well. Taps at 0.669 and 0.176 of vosc:
* 0.95 V and 0.25 V at 1.42 V, 0.35 V either side of the centre, under the
* tuning curve's fold above 1.0 V and over the pumps' sinks' compliance
* (varactor bias note).
* 119 kOhm xhigh_po: top of the 360 kOhm string, 3.9 uA
XRtop vosc tap_high vss sky130_fd_pr__res_xhigh_po w=0.69 l=37.78
* 10 kOhm xhigh_po: 3 % of the string for the hysteresis of hi
XRhysteresis_high tap_high hysteresis_high vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.17
* 157 kOhm xhigh_po: middle of the string
XRmiddle hysteresis_high hysteresis_low vss sky130_fd_pr__res_xhigh_po w=0.69 l=49.9
* 10 kOhm xhigh_po: 3 % of the string for the hysteresis of lo
XRhysteresis_low hysteresis_low tap_low vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.17
* 63 kOhm xhigh_po: bottom of the string
XRbottom tap_low vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.1

.ends vi_mon
