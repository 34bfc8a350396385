.subckt pfd vdd vss ref fb up upb dn dnb

* INPUT BUFFERS
* The fb path copies the ref buffer so both inputs see the same delay.
* minimum-length input inverter, 4 fF on the pad net
XMref_in_n ref_inverted ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS for a mid-rail trip
XMref_in_p ref_inverted ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives both flop clock gates, about 10 fF
XMref_out_n clock_ref ref_inverted vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS
XMref_out_p clock_ref ref_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the ref input inverter
XMfb_in_n fb_inverted fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the ref input inverter
XMfb_in_p fb_inverted fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the ref clock driver
XMfb_out_n clock_fb fb_inverted vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the ref clock driver
XMfb_out_p clock_fb fb_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* UP FLOP
* weak precharge, loses to the reset pull-down
XMup_precharge set_up clock_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* overpowers the precharge when reset lands in the clock's low phase
XMup_reset set_up reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um: restores state_up high on reset within 40 ps
XMup_pull state_up set_up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* evaluate on the rising clock
XMup_clock state_up clock_ref stack_up vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pair, 2 um each for a 20 ps fall
XMup_enable stack_up set_up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* DN FLOP
* copy of the up flop
XMdn_precharge set_dn clock_fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the up flop
XMdn_reset set_dn reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the up flop
XMdn_pull state_dn set_dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* copy of the up flop
XMdn_clock state_dn clock_fb stack_dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the up flop
XMdn_enable stack_dn set_dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET PATH
* state_up and state_dn are low while up and dn are asserted, so a NOR makes the AND.
* series PMOS pair, four times the NMOS: small load on the flop states
XMnor_pa nor_mid state_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* series PMOS pair
XMnor_pb reset_early state_dn nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down
XMnor_na reset_early state_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-down
XMnor_nb reset_early state_dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter: sets the reset delay with the NOR
XMdelay1_n reset_delay1 reset_early vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMdelay1_p reset_delay1 reset_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives both reset pull-downs
XMdelay2_n reset reset_delay1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives both reset pull-downs
XMdelay2_p reset reset_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT DRIVERS
* The complement passes an always-on transmission gate in place of one
* inverter, so up and upb cross within a few picoseconds.
* small: keeps state_up's load light
XMup_q_n up_q state_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS
XMup_q_p up_q state_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* first of two true-path inverters
XMup_a_n up_inverted up_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS
XMup_a_p up_inverted up_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives two pump inputs, about 20 fF
XMup_n up up_inverted vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS
XMup_p up up_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate in the complement path, one inverter delay
XMup_pass_n up_passed vdd up_q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate, PMOS half
XMup_pass_p up_passed vss up_q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives two pump inputs, about 20 fF
XMupb_n upb up_passed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS
XMupb_p upb up_passed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the up drivers
XMdn_q_n dn_q state_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the up drivers
XMdn_q_p dn_q state_dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the up drivers
XMdn_a_n dn_inverted dn_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the up drivers
XMdn_a_p dn_inverted dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the up drivers
XMdn_n dn dn_inverted vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the up drivers
XMdn_p dn dn_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the up drivers
XMdn_pass_n dn_passed vdd dn_q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the up drivers
XMdn_pass_p dn_passed vss dn_q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the up drivers
XMdnb_n dnb dn_passed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the up drivers
XMdnb_p dnb dn_passed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pfd
