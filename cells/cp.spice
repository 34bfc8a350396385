.subckt cp vdd vss up upb dn dnb out ib en

* MIRRORS
* Ratios come from repeated unit devices: the kit's Vth correction and
* binning follow the total width, so one wide device does not scale exactly.
* gm/ID 8 at L 1: 40 uA unit, Vdsat near 0.2 V
XMbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* one unit: 40 uA into the PMOS diode
XMcopy bias_p ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* gm/ID 10 at L 1: Vsg 1.18 V keeps 0.4 V compliance at 1.71 V
XMdiode diode_top bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
* The diode is taken across a replica of the on switch, so the reference PMOS
* sees about the Vsd of the eight source units below a conducting switch.
* one eighth of a 16 um switch at L 0.15, on its own n-well like the switches
XMreplica bias_p vss diode_top diode_top sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight PMOS units: 320 uA, gm/gds 300 keeps the current flat over vp
XMsource1 source_up bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
XMsource2 source_up bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
XMsource3 source_up bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
XMsource4 source_up bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
XMsource5 source_up bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
XMsource6 source_up bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
XMsource7 source_up bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
XMsource8 source_up bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
* eight NMOS units: 320 uA
XMsink1 sink_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMsink2 sink_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMsink3 sink_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMsink4 sink_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMsink5 sink_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMsink6 sink_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMsink7 sink_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMsink8 sink_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18

* STEERING SWITCHES
* The switch pair of each side sits on the output's level, 0.25 to 0.95 V. The
* PMOS pair has its own n-well on source_up and the NMOS pair is low-Vt. With the
* well on vdd the up switch barely conducted at ss, 1.71 V and -40 C. Even on its
* own well it needs source_up about 0.27 V above a 0.6 V output at tt (0.42 V at
* ss, 1.71 V, -40 C), which the sources' compliance still covers.
* L 0.15, 8 um: a smaller channel charge into the output; 440 Ohm, 0.14 V at 320 uA
XMup_out out gate_up_out source_up source_up sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches the output switch, so source_up holds its voltage
XMup_dummy dummy gate_up_dummy source_up source_up sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* L 0.15, 4 um low-Vt: 140 Ohm on at 320 uA, 45 mV of the 0.4 V compliance
XMdn_out out gate_dn_out sink_dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches the output switch
XMdn_dummy dummy gate_dn_dummy sink_dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLE AND SWITCH DRIVERS
* A gap with both switches of a side open strands the source's current on the
* steering node, and that charge lands in whichever switch opens next. The up
* gates therefore move quickly towards on and more slowly towards off. The dn
* gates move equally fast both ways, because the low-Vt pair conducts from a gate
* near 1 V at the lower outputs, and a slow edge there made the dn charge follow
* the output by about 2 fC/V. The sizes balance the two sides over the corners
* and the crossings, not at tt alone.
* minimum inverter: en is static
XMenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter: en is static
XMenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up: the output switch turns off slowly; 1 um moved the static offset 19 ps at ss, 1.71 V and -40 C
XMnand_up_pa gate_up_out up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* enable leg
XMnand_up_pb gate_up_out en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pair, 8 um: the output switch turns on quickly; 4 um lost the up side 0.2 to 0.4 fC at the lower outputs
XMnand_up_na gate_up_out up nand_up vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* enable leg, bottom of the stack
XMnand_up_nb nand_up en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* series PMOS pair: at 8 um the dummy turns off within the output's turn-on
XMnor_up_pa nor_up upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* enable leg
XMnor_up_pb gate_up_dummy enb nor_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* strong pull-down: the dummy switch turns on quickly
XMnor_up_na gate_up_dummy upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the dummy switch on while en is low
XMnor_up_nb gate_up_dummy enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* series PMOS pair, 16 um: the output switch turns on quickly
XMnor_dn_pa nor_dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* enable leg
XMnor_dn_pb gate_dn_out enb nor_dn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4 um pull-down: the output switch turns off as quickly as it turns on
XMnor_dn_na gate_dn_out dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the output switch off while en is low
XMnor_dn_nb gate_dn_out enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* strong pull-up: the dummy switch turns on quickly
XMnand_dn_pa gate_dn_dummy dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the dummy switch on while en is low
XMnand_dn_pb gate_dn_dummy en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* series pair, 8 um: the dummy switch turns off as quickly as it turns on
XMnand_dn_na gate_dn_dummy dn nand_dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* enable leg, bottom of the stack
XMnand_dn_nb nand_dn en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* DUMMY BUFFER
* The steering nodes carry about 45 fF, so any voltage step between the
* dummy and the output on a switch edge leaves charge in the filter: 1 mV
* costs about 1 ps of static offset in the 24 uA pump. A two-stage follower
* holds the dummy at the output, and its currents scale with ib, so one
* cell serves both pumps. Its input pair is PMOS so that it follows vi down to
* 0.25 V. The NMOS pair it replaced lost its tail below 0.5 V and let the dummy
* sit 3.8 mV below the output at 0.3 V and 95 mV below at 0.2 V (ss, 1.71 V, -40 C).
* one unit: ib, half in each side of the pair
XMbuffer_tail buffer_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
* low-Vt on its own n-well: a low Vsg leaves the tail headroom at 1.0 V in and 1.71 V
XMbuffer_feedback buffer_mirror dummy buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* matches the feedback device; narrow, so its Vsg clears the mirror's Vgs at 0.25 V in when hot
XMbuffer_input buffer_gate out buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* low-Vt and wide for a low Vgs at the proportional pump's ib
XMbuffer_diode buffer_mirror buffer_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* matches the diode
XMbuffer_load buffer_gate buffer_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* four diodes wide for 2 ib at the mirror's Vgs
XMbuffer_drive dummy buffer_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=16
+ ad=18.56 as=18.56 pd=128.58 ps=128.58
* two units: 2 ib; the drive sinks whatever the up source brings beyond the sink
XMbuffer_source1 dummy bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
XMbuffer_source2 dummy bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4
+ ad=10.44 as=10.44 pd=72.58 ps=72.58
* 1 pF Miller MIM: a 20 mV step overshoots by less than 0.2 mV at either pump's ib
XCcompensation dummy buffer_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF MIM: holds the dummy node through a steering edge
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends cp
