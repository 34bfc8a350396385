.subckt vco_tail vdd vss ib tail en
* MIRROR
* The tail's own flicker sets most of the jitter, so both devices are 1 um long,
* with 462 um2 of tail gate at an overdrive of 0.23 V. The tail's drain swings down
* to 0.98 V at slow against a Vdsat of 0.25 V, and to 1.12 V at fast (Vdsat 0.18 V).
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 8 at L 1: 104 uA at 7.4 uA/um
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 w=462 l=1 nf=33 ad=133.98 as=133.98 pd=943.14 ps=943.14 $ 33 reference fingers, 3.4 mA, the pair's margin at slow

* ENABLE
xpass ib en filtered vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ wide, adds little to the bypass path
* LVT pair, because the gate's 0.8 V leaves an NMOS little drive at slow and cold
xpassp ib enb filtered vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xclamp gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate at vss while disabled
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 50 fF
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives about 50 fF

* GATE FILTER
* The frequency moves about 25 MHz per 10 % of tail current at tt, so the
* reference's flicker and the filter's own thermal noise are cut at 12.5 kHz,
* far below the loop's 2 MHz, and the loop takes out what is left. The cap
* also holds the gate against the start-up kick through the tail's gate-drain
* capacitance.
xfilter filtered gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=400 $ 1.26 MOhm at tt
xhold1 gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
* 2.8 pF, because the tail's own 2.5 pF of gate completes the 10.3 pF of a 12.5 kHz pole
xhold2 gate vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* FAST CHARGE
* The filter's time constant is 12.7 us, so it is bypassed for about the first
* microsecond after en rises. The gate sits near 0.8 V, which an NMOS alone
* passes poorly at slow and cold, so the bypass has an LVT NMOS and an LVT PMOS path.
xdelay en late vss sky130_fd_pr__res_xhigh_po w=0.69 l=200 $ 630 kOhm at tt
xdelaycap late vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 0.9 us to the inverter's threshold at tt
* empties the timer while disabled, so a quick re-enable gets the whole bypass
xdelayreset late enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatep lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the bypass gates
xlaten lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only the bypass gates
xbypassn1 filtered en bypassn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 30 ns with the diode
xbypassn2 bypassn lateb gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* shortest LVT PMOS, carries the charge where the NMOS path is weak
xbypassp1 filtered enb bypassp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypassp2 bypassp late gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vco_tail
