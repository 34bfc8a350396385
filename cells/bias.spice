.subckt bias vdd vss en ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref

* ENABLE
* minimum inverter: en is static
XMen_b_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XMen_b_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONSTANT-GM CORE
* gm of the unit NMOS is 1/Rs with the 4:1 pair, so it tracks the resistor and not the mobility.
* gm/ID 10 at L 2: 10 uA unit, 100 uS
XMcore_n1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=2 nf=2
+ ad=1.131 as=1.131 pd=8.38 ps=8.38
* four units of Mcore_n1 for the 4:1 ratio
XMcore_n2 pcore nbias source_rs vss sky130_fd_pr__nfet_01v8 w=15.6 l=2 nf=8
+ ad=4.524 as=4.524 pd=31.78 ps=31.78
* gm/ID 10 at L 1: four 2.5 uA fingers, 10 uA
XMcore_p1 nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
* diode of the core mirror, same as Mcore_p1
XMcore_p2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58

* START-UP
* kick pulls pcore low only while nbias sits at vss.
* long and weak: about 1 uA, loses to Mstart_sense
XMstart_pull kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* sinks 15 uA at the core's nbias, so kick falls to near vss
XMstart_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 0.5: off by decades once kick is low
XMstart_kick pcore kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* SHUTDOWN
* holds the core mirror off while en is low
XMshut_core pcore en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds nbias at vss
XMshut_nbias nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the V/R mirror off
XMshut_regulator regulate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeps the start-up off
XMshut_kick kick en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 250 Ohm against 100 kOhm: 0.25 % of the set point
XMshut_divider divider_foot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONSTANT-GM OUTPUTS
* Every PMOS finger is 2.25 um at L 1 and carries 2.5 uA at gm/ID 10.
* 40 fingers: 100 uA
XMdiv1 ib_div1 pcore vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=40
+ ad=26.1 as=26.1 pd=180.58 ps=180.58
* 30 fingers: 75 uA
XMdiv2 ib_div2 pcore vdd vdd sky130_fd_pr__pfet_01v8 w=67.5 l=1 nf=30
+ ad=19.575 as=19.575 pd=135.58 ps=135.58
* 20 fingers: 50 uA
XMc2c1 ib_c2c1 pcore vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=20
+ ad=13.05 as=13.05 pd=90.58 ps=90.58
* 20 fingers: 50 uA
XMc2c2 ib_c2c2 pcore vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=20
+ ad=13.05 as=13.05 pd=90.58 ps=90.58
* 8 fingers: 20 uA
XMdet ib_det pcore vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 nf=8
+ ad=5.22 as=5.22 pd=36.58 ps=36.58
* 4 fingers: 10 uA
XMmon ib_mon pcore vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58

* OSCILLATOR SUPPLY REFERENCE
* 8 fingers: 20 uA for the regulator's error amplifier
XMldo ib_ldo pcore vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 nf=8
+ ad=5.22 as=5.22 pd=36.58 ps=36.58

* BANDGAP CORE
* The amplifier holds bg_a_top and bg_b_top equal, so the 12.3 kOhm resistor
* carries the 8:1 PNP pair's delta Vbe and each branch a PTAT 4.9 uA. bg_a_top
* is Vbe plus 6.4 times delta Vbe, about 1.17 V.
* Low-Vt PMOS, because the standard device needs 1.3 V of |Vgs| at ss and -40 C
* and would leave the amplifier no headroom at 1.71 V. L 4 for matching and
* output resistance.
XMbg_a bg_a_top bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=4 nf=2
+ ad=5.22 as=5.22 pd=36.58 ps=36.58
* matches Mbg_a
XMbg_b bg_b_top bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=4 nf=2
+ ad=5.22 as=5.22 pd=36.58 ps=36.58
* 78.6 kOhm: 6.4 times the PTAT resistor, for a flat bg_a_top
XRbg_lift_a bg_a_top bg_a vss sky130_fd_pr__res_high_po w=0.35 l=78
* matches Rbg_lift_a
XRbg_lift_b bg_b_top bg_b vss sky130_fd_pr__res_high_po w=0.35 l=78
* 12.3 kOhm: 60 mV of delta Vbe at 4.9 uA
XRbg_ptat bg_b bg_c vss sky130_fd_pr__res_high_po w=0.35 l=11.4
* one unit at 4.9 uA, Vbe 0.79 V at 27 C
XQbg_a vss vss bg_a sky130_fd_pr__pnp_05v5_W0p68L0p68
* eight units: ln 8 of Vt across Rbg_ptat
XQbg_b1 vss vss bg_c sky130_fd_pr__pnp_05v5_W0p68L0p68
XQbg_b2 vss vss bg_c sky130_fd_pr__pnp_05v5_W0p68L0p68
XQbg_b3 vss vss bg_c sky130_fd_pr__pnp_05v5_W0p68L0p68
XQbg_b4 vss vss bg_c sky130_fd_pr__pnp_05v5_W0p68L0p68
XQbg_b5 vss vss bg_c sky130_fd_pr__pnp_05v5_W0p68L0p68
XQbg_b6 vss vss bg_c sky130_fd_pr__pnp_05v5_W0p68L0p68
XQbg_b7 vss vss bg_c sky130_fd_pr__pnp_05v5_W0p68L0p68
XQbg_b8 vss vss bg_c sky130_fd_pr__pnp_05v5_W0p68L0p68

* VREF OUTPUT
* A replica of the a branch outside the loop. Its PMOS sees the same drain
* voltage as Mbg_a at every supply, so their output conductances cancel, and
* vref's own resistance is 84 kOhm instead of about 0.7 MOhm at bg_a_top.
* Only gates may hang on vref, because any DC load moves it by 84 mV per uA.
XMbg_out vref bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=4 nf=2
+ ad=5.22 as=5.22 pd=36.58 ps=36.58
* matches Rbg_lift_a
XRbg_out vref bg_d vss sky130_fd_pr__res_high_po w=0.35 l=78
* matches Qbg_a
XQbg_out vss vss bg_d sky130_fd_pr__pnp_05v5_W0p68L0p68

* BANDGAP AMPLIFIER
* one core unit: 10 uA tail
XMbg_amp_tail bg_amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=2 nf=2
+ ad=1.131 as=1.131 pd=8.38 ps=8.38
* L 2 for gain: vref's line sensitivity is the amplifier's offset change times 7
XMbg_amp_plus bg_amp_diode bg_b_top bg_amp_tail vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 nf=2
+ ad=3.074 as=3.074 pd=21.78 ps=21.78
* matches Mbg_amp_plus
XMbg_amp_minus bg_gate bg_a_top bg_amp_tail vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 nf=2
+ ad=3.074 as=3.074 pd=21.78 ps=21.78
* same device and current as Mbg_a, so the diode sits at bg_gate
XMbg_amp_diode bg_amp_diode bg_amp_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=4 nf=2
+ ad=5.22 as=5.22 pd=36.58 ps=36.58
* matches Mbg_amp_diode
XMbg_amp_load bg_gate bg_amp_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=4 nf=2
+ ad=5.22 as=5.22 pd=36.58 ps=36.58
* 1 pF MIM to vdd: dominant pole, overdamped at tt, slow and fast
XCbg_compensation bg_gate vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* BANDGAP START-UP
* bg_kick pulls bg_gate down only while bg_a_top sits near vss.
* long and weak: about 1 uA, loses to Mbg_start_sense
XMbg_start_pull bg_kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* strong once bg_a_top is up, so bg_kick falls to near vss
XMbg_start_sense bg_kick bg_a_top vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 2: weak, so bg_gate is not dragged far below its working point before
* the amplifier's tail current is up
XMbg_start_kick bg_gate bg_kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* holds the bandgap off while en is low
XMbg_shut bg_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeps the start-up off
XMbg_shut_kick bg_kick en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* V/R REFERENCE FOR THE PUMPS
* The set point is vdd/2 across an xhigh_po resistor, so Ip times the filter's
* xhigh_po R follows only the supply.
* one core unit: 10 uA tail
XMamp_tail amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=2 nf=2
+ ad=1.131 as=1.131 pd=8.38 ps=8.38
* gm/ID 18 at L 1: 5 uA, input on the diode side
XMamp_sense amp_diode resistor_top amp_tail vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* matches Mamp_sense
XMamp_set regulate set_point amp_tail vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* gm/ID 10 at L 1: 5 uA load
XMamp_diode amp_diode amp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=2
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
* matches Mamp_diode
XMamp_load regulate amp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=2
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
* V/R units: ten 0.9 um fingers at L 1, gm/ID 10 at 10 uA; two units through Rset
XMregulator1 resistor_top regulate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=10
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
XMregulator2 resistor_top regulate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=10
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
* four V/R units of eleven fingers: 44 uA, for Kp on the extracted tank
XMcpp1 ib_cpp regulate vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=1 nf=11
+ ad=2.871 as=2.871 pd=20.38 ps=20.38
XMcpp2 ib_cpp regulate vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=1 nf=11
+ ad=2.871 as=2.871 pd=20.38 ps=20.38
XMcpp3 ib_cpp regulate vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=1 nf=11
+ ad=2.871 as=2.871 pd=20.38 ps=20.38
XMcpp4 ib_cpp regulate vdd vdd sky130_fd_pr__pfet_01v8 w=9.9 l=1 nf=11
+ ad=2.871 as=2.871 pd=20.38 ps=20.38

* INTEGRAL PUMP BIAS
* A small PMOS does not scale with its width in this kit (3 uA from a 0.9 um
* finger came out 20 % high), so 3 uA is made by a 10:3 NMOS mirror of one
* V/R unit and turned around by a matched PMOS pair.
* one V/R unit: 10 uA into the divider mirror
XMcpi_feed cpi_divide regulate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=10
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
* ten 1 uA units at L 1, deep in weak inversion for a ratio set by count
XMcpi_diode1 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode2 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode3 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode4 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode5 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode6 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode7 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode8 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode9 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_diode10 cpi_divide cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* three units: 3 uA
XMcpi_sink1 cpi_turn cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_sink2 cpi_turn cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMcpi_sink3 cpi_turn cpi_divide vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* gm/ID 12 at L 1: 3 uA diode, copied 1:1 to ib_cpi
XMcpi_turn cpi_turn cpi_turn vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=2
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
* matches Mcpi_turn
XMcpi ib_cpi cpi_turn vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=2
+ ad=1.305 as=1.305 pd=9.58 ps=9.58

* TAIL REFERENCE
* The oscillator's frequency follows its tail current through the amplitude, so
* the tail is the bandgap across a res_high_po resistor rather than the
* constant-gm current, which rises 75 % from -40 to 125 C, or a fraction of vdd,
* which pushes the oscillator. The resistor's +0.5e-3/K leaves the tail 8 %
* lower at 125 C than at -40 C. Keep that fall: with the tail held flat the
* band's top at tt and 125 C fell under 4.1 GHz at the search's preset.

* TAIL AMPLIFIER
* one core unit: 10 uA tail
XMtail_amp_tail tail_amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=2 nf=2
+ ad=1.131 as=1.131 pd=8.38 ps=8.38
* gm/ID 18 at L 1: 5 uA, input on the diode side
XMtail_sense tail_amp_diode tail_top tail_amp_tail vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* matches Mtail_sense
XMtail_set tail_regulate vref tail_amp_tail vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
* gm/ID 10 at L 1: 5 uA load
XMtail_diode tail_amp_diode tail_amp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=2
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
* matches Mtail_diode
XMtail_load tail_regulate tail_amp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=2
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
* tail units: ten 1.35 um fingers at L 1.5, gm/ID 10 at 10 uA; two units through Rtail.
* The reference units sit 0.35 V closer to vdd than the tail's, so at L 1 the
* tail fell 2.5 %/V of vdd and pushed the oscillator 13.5 MHz/V at fast; L 1.5
* brings that to -1.2 MHz/V at fast and 5.2 at tt (vco bench, regulated feed).
XMtail_ref1 tail_top tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail_ref2 tail_top tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
* ten tail units: 104 uA into the tail's reference diode at tt, 3.4 mA in the tail
XMtail1 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail2 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail3 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail4 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail5 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail6 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail7 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail8 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail9 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
XMtail10 ib_tail tail_regulate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 nf=10
+ ad=3.915 as=3.915 pd=27.88 ps=27.88
* holds the tail units off while en is low
XMtail_shut tail_regulate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 57 kOhm res_high_po: 20.8 uA at the bandgap's 1.173 V
XRtail tail_top vss vss sky130_fd_pr__res_high_po w=0.35 l=56.4
* 3 pF MIM to vdd: dominant pole of the tail loop
XCtail_compensation tail_regulate vdd sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* RESISTORS AND COMPENSATION
* 9.2 kOhm xhigh_po: 10 uA in the core with the kit's nf handling (ngbehavior hsa)
XRs source_rs vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.85
* 45 kOhm xhigh_po: 20 uA at vdd/2, the filter resistor's own material
XRset resistor_top vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=14.27
* 100 kOhm pair: vdd/2 set point for 9 uA. res_high_po, because with the foot
* switch off two xhigh_po bodies leave set_point without a DC path in ngspice
* (singular matrix at the start of source stepping).
XRdivider_top vdd set_point vss sky130_fd_pr__res_high_po w=0.35 l=99
* matches the upper half
XRdivider_bottom set_point divider_foot vss sky130_fd_pr__res_high_po w=0.35 l=99
* 3 pF MIM to vdd: dominant pole of the V/R loop, 70 degrees with the pole at resistor_top
XCcompensation regulate vdd sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

.ends bias
