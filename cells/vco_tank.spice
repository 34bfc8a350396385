.subckt vco_tank vdd vss outp outn vp vi b0 b1 b2 b3 tail
* CROSS PAIR
xpairp outp outn tail vss sky130_fd_pr__nfet_01v8 w=295 l=0.22 nf=59
+ ad=85.55 as=85.55 pd=624.2 ps=624.2 $ gm/ID 17 at L 0.22: 27 mS at 1.6 mA, -G 3.2 times the extracted tank's loss at slow
xpairn outn outp tail vss sky130_fd_pr__nfet_01v8 w=295 l=0.22 nf=59
+ ad=85.55 as=85.55 pd=624.2 ps=624.2 $ gm/ID 17 at L 0.22: 27 mS at 1.6 mA, -G 3.2 times the extracted tank's loss at slow

* VARACTORS
* The wells sit on the tank (vosc DC) and the gates on the controls, vi about
* 0.82 V and vp about 0.95 V below the well, on the steep edge of inversion.
* Raising vi or vp weakens the inversion layer and lowers C, so the frequency
* rises with both.
xvarip outp vi outp outp sky130_fd_pr__pfet_01v8 w=49.5 l=0.5 nf=11
+ ad=14.355 as=14.355 pd=105.38 ps=105.38 $ inversion half of the integral varactor, gains C when hot at a fixed vi
xvarin outn vi outn outn sky130_fd_pr__pfet_01v8 w=49.5 l=0.5 nf=11
+ ad=14.355 as=14.355 pd=105.38 ps=105.38 $ inversion half of the integral varactor, gains C when hot at a fixed vi
xvarpp outp vp outp outp sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32 $ Kp about 50 MHz/V at the divider's rest point
xvarpn outn vp outn outn sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32 $ Kp about 50 MHz/V at the divider's rest point

* ACCUMULATION PAIR
* The other half of the integral varactor works on the accumulation edge, its
* well on vi and its gate held at abias, about 0.4 V above vi, through the
* coupling MIMs. At a fixed gate to well voltage this edge loses C when hot
* where the inversion edge gains it, so the two halves' drifts cancel. Raising
* vi lowers C here too.
xvarap vi accp vi vi sky130_fd_pr__pfet_01v8 w=49.5 l=0.5 nf=11
+ ad=14.355 as=14.355 pd=105.38 ps=105.38 $ as large as the inversion half, whose ratio to it sets how much drift cancels
xvaran vi accn vi vi sky130_fd_pr__pfet_01v8 w=49.5 l=0.5 nf=11
+ ad=14.355 as=14.355 pd=105.38 ps=105.38 $ as large as the inversion half, whose ratio to it sets how much drift cancels
* 3.6 pF a side, about 20 times the 11 fingers' 0.13 to 0.19 pF at their bias,
* so the device keeps about 95 % of its swing. The met3 bottom plates and their 40 fF to the substrate sit on the
* gate node, off the tank.
xcoupp0 outp accp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcoupp1 outp accp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcoupn0 outn accn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcoupn1 outn accn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Ten units of the mid divider's size from each gate to abias, 1.3 MOhm at tt
* in the kit's model: a pole at 32 kHz with the coupling MIMs, and under 1 uS
* on each tank node.
xchainp0 accp accp1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp1 accp1 accp2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp2 accp2 accp3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp3 accp3 accp4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp4 accp4 accp5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp5 accp5 accp6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp6 accp6 accp7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp7 accp7 accp8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp8 accp8 accp9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainp9 accp9 abias vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn0 accn accn1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn1 accn1 accn2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn2 accn2 accn3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn3 accn3 accn4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn4 accn4 accn5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn5 accn5 accn6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn6 accn6 accn7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn7 accn7 accn8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn8 accn8 accn9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xchainn9 accn9 abias vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
* abias at 5/7 of vosc, 1.01 V at 1.42 V, from 1.6 uA at tt
xdivhi0 vdd abias_hi vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xdivhi1 abias_hi abias vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xdivlo0 abias abias_lo1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xdivlo1 abias_lo1 abias_lo2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xdivlo2 abias_lo2 abias_lo3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xdivlo3 abias_lo3 abias_lo4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xdivlo4 abias_lo4 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xdecap vss abias sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, a pole at 0.5 MHz with the divider's 184 kOhm at tt

* BANK
* Each bit is a pair of unit MIM capacitors per weight with an NMOS switch
* between them. An open switch is held at half of vosc, the tank's supply
* port, so the swing coupled through the MIM keeps its gate oxide under vdd.
xmidhi vdd mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5 $ 100 kOhm a side, 7 uA from vosc
xmidlo mid vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5 $ 100 kOhm a side, 9 uA

* bit 0, 1 unit a side (16 fF across the tank when closed)
xcap0p0 outp a0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 3.8 um square, 31 fF: the open bank then leaves code 0 above 4.18 GHz at fast
xcap0n0 outn c0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xswitch0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4
+ ad=2.9 as=2.9 pd=22.32 ps=22.32 $ 10 um per unit at L 0.15: 78 Ohm closed, Q about 33 at 4 GHz, a small drain when open
xdown0a a0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, grounds the switch while it is closed
xhold0a a0 b0 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, biases the open switch without loading the tank
xdown0c c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, grounds the switch while it is closed
xhold0c c0 b0 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, biases the open switch without loading the tank

* bit 1, 2 units a side (31 fF across the tank when closed)
xcap1p0 outp a1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap1p1 outp a1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap1n0 outn c1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap1n1 outn c1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xswitch1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8
+ ad=5.8 as=5.8 pd=44.64 ps=44.64 $ 10 um per unit at L 0.15: 78 Ohm closed, Q about 33 at 4 GHz, a small drain when open
xdown1a a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, grounds the switch while it is closed
xhold1a a1 b1 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, biases the open switch without loading the tank
xdown1c c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, grounds the switch while it is closed
xhold1c c1 b1 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, biases the open switch without loading the tank

* bit 2, 4 units a side (62 fF across the tank when closed)
xcap2p0 outp a2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap2p1 outp a2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap2p2 outp a2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap2p3 outp a2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap2n0 outn c2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap2n1 outn c2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap2n2 outn c2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap2n3 outn c2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xswitch2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16
+ ad=11.6 as=11.6 pd=89.28 ps=89.28 $ 10 um per unit at L 0.15: 78 Ohm closed, Q about 33 at 4 GHz, a small drain when open
xdown2a a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, grounds the switch while it is closed
xhold2a a2 b2 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, biases the open switch without loading the tank
xdown2c c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, grounds the switch while it is closed
xhold2c c2 b2 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, biases the open switch without loading the tank

* bit 3, 8 units a side (125 fF across the tank when closed)
xcap3p0 outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3p1 outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3p2 outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3p3 outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3p4 outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3p5 outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3p6 outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3p7 outp a3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3n0 outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3n1 outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3n2 outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3n3 outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3n4 outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3n5 outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3n6 outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcap3n7 outn c3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xswitch3 a3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=23.2 as=23.2 pd=169.3 ps=169.3 $ 10 um per unit at L 0.15: 78 Ohm closed, Q about 33 at 4 GHz, a small drain when open
xdown3a a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, grounds the switch while it is closed
xhold3a a3 b3 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, biases the open switch without loading the tank
xdown3c c3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, grounds the switch while it is closed
xhold3c c3 b3 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, biases the open switch without loading the tank
.ends vco_tank
