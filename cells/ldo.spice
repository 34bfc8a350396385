.subckt ldo vdd vss en ib vref vosc

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, en is static
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xgateoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the pass device off
xbiasoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes ib, so the tail turns off
xdriveoff drive enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate driver off

* BIAS
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 20 uA
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=66.3 ps=66.3 $ eight units: 160 uA, set by the OTA's thermal noise

* ERROR AMPLIFIER
* A symmetrical OTA, so the driver's gate can sit at its own Vgs at every corner
* whatever the inputs' common mode. fb pulls the driver down through the NMOS mirror.
* The turn mirror's Vgs is close to the driver's at full load, so both PMOS copies
* see one Vds and a move of vdd changes neither current more than the other.
xinfb left fb tail vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ weak inversion at 80 uA, gm near 1.6 mS; 160 um2 of gate for flicker
xinref right filtered tail vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ matches xinfb
xleft left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ 2 uA/um at L 2, gm/ID near 8 so the loads add little noise; LVT leaves the pair 0.4 V at ss and -40 C
xright right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ matches xleft
xleftcopy turn left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ matches xleft
xrightcopy drive right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ matches xright
xturn turn turn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ 160 um2 for flicker, Vgs near the driver's
xturncopy drive turn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ matches xturn

* LAG NETWORK
* Above the zero the amplifier's gain is its gm times the series resistor, which
* with the decoupling sets the crossover; below it the OTA's own output resistance
* gives the DC gain. The cap sits on vss like the driver's source.
xlagres drive lag vss sky130_fd_pr__res_high_po w=1 l=7.3 $ about 2.4 kOhm
xlagcap vss lag vss vss sky130_fd_pr__nfet_01v8_lvt w=1050 l=20 nf=105 $ LVT MOS cap, 21000 um2, about 170 pF, the zero near 400 kHz; LVT stays inverted at 0.5 V

* GATE DRIVER
* The pass device mirrors xsense twenty times, so its gate hangs from vdd
* through one diode's 1/gm and follows vdd at every frequency.
xdriver gate drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ 13 to 215 uA, oscillator off to full load
xsense gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=323 ps=323 $ one twentieth of the pass device, its gm puts the gate pole near 60 MHz

* PASS DEVICE
xpass vosc gate vdd vdd sky130_fd_pr__pfet_01v8 w=3200 l=0.35 nf=320 ad=928 as=928 pd=6458 ps=6458 $ 1.25 uA/um at 4 mA, ss and -40 C: gm/ID 13, gm/gds about 25 with 0.2 V across it

* FEEDBACK DIVIDER
* The benches break the loop at vloop, a 0 V source between vosc and the divider.
* vosc = vref (1 + 4/19), 1.420 V on the bandgap's 1.173 V at tt; the ratio is set
* by the count of equal units. Its 150 uA is the minimum load that keeps the loop
* stable with the oscillator off and empties the decoupling while en is low.
vloop vosc divider 0
xtop1 divider top1 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit, about 400 Ohm
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xtop4 top3 fb vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot1 fb bot1 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot2 bot1 bot2 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot3 bot2 bot3 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot4 bot3 bot4 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot5 bot4 bot5 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot6 bot5 bot6 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot7 bot6 bot7 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot8 bot7 bot8 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot9 bot8 bot9 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot10 bot9 bot10 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot11 bot10 bot11 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot12 bot11 bot12 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot13 bot12 bot13 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot14 bot13 bot14 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot15 bot14 bot15 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot16 bot15 bot16 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot17 bot16 bot17 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot18 bot17 bot18 vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit
xbot19 bot18 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.3 $ unit

* DECOUPLING
xdecouple vss vosc vss vss sky130_fd_pr__nfet_01v8 w=10700 l=10 nf=1070 $ MOS cap, 107000 um2, about 800 pF

* REFERENCE FILTER
xfilter vref filtered vss sky130_fd_pr__res_high_po w=0.35 l=700 $ about 650 kOhm, with 40 pF a pole near 6 kHz
xhold vss filtered vss vss sky130_fd_pr__nfet_01v8 w=250 l=20 nf=25 $ MOS cap, 5000 um2, about 40 pF

* FAST CHARGE
* The filter's time constant is about 26 us, so it is bypassed for about the
* first 26 us after en rises, which covers the bandgap's own start and settling
* (its 84 kOhm output charges the filter cap meanwhile). An NMOS passes 1.2 V
* poorly from 1.71 V, so the bypass has an LVT NMOS and an LVT PMOS path.
xdelay en late vss sky130_fd_pr__res_xhigh_po w=0.69 l=1200 $ 3.8 MOhm xhigh_po at tt
xdelaycap late vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF MIM, about 26 us to the inverter's threshold
xdelayreset late enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties the timer while disabled
xlatep lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xlaten lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xsharpp sharp lateb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, a sharp edge for the PMOS path
xsharpn sharp lateb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbypassn1 vref en bypassn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on while en is high and late low
xbypassn2 bypassn lateb filtered vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns off once late has risen
xbypassp1 vref enb bypassp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum LVT PMOS length, carries most of the charge
xbypassp2 bypassp sharp filtered vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns off once late has risen
.ends ldo
