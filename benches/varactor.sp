Varactor C-V and bank steps at the tank's DC level
.include header.spice
.include cells.spice

* SOLVER
* KLU rather than the sparse solver, whose 4 GHz solution at slow moved a few
* codes by 12 fF depending on which other instances the deck held.
.option klu

* TANK AT ITS DC LEVEL
* Every tank node sits at vosc, as the coil's centre tap holds it, and the
* pair's sources go to vosc too, so the pair is off and only its capacitance
* stays. The varactors' wells are the tank nodes. Each instance takes one
* point: a control level or a bank code.
vdd vdd 0 {vdd}
vvosc vosc 0 1.42
vhigh high 0 {vdd}
vlow low 0 0
vrest rest 0 {0.331*1.42}
vcentre centre 0 {0.4225*1.42}

* C-V SEEN FROM EACH CONTROL
* Each control at the window's edges, 0.25 V and 0.95 V, and at its own rest
* point, the other control at rest. 1 V AC on the control alone, the bank open.
vpslow pslow 0 dc 0.25 ac 1
xsmalllow vosc 0 vosc vosc pslow centre low low low low vosc vco_tank
vpllow pllow 0 dc 0.25 ac 1
xlargelow vosc 0 vosc vosc rest pllow low low low low vosc vco_tank
vpsmid psmid 0 dc {0.331*1.42} ac 1
xsmallmid vosc 0 vosc vosc psmid centre low low low low vosc vco_tank
vplmid plmid 0 dc {0.4225*1.42} ac 1
xlargemid vosc 0 vosc vosc rest plmid low low low low vosc vco_tank
vpshigh pshigh 0 dc 0.95 ac 1
xsmallhigh vosc 0 vosc vosc pshigh centre low low low low vosc vco_tank
vplhigh plhigh 0 dc 0.95 ac 1
xlargehigh vosc 0 vosc vosc rest plhigh low low low low vosc vco_tank

* BANK
* 0.5 V AC either side of the tank at every code, the switch gates from
* bank_drv as in the top level
vbp0 bp0 0 dc 1.42 ac 0.5
vbn0 bn0 0 dc 1.42 ac 0.5 180
xdrive0 vosc 0 low low low low gate0_0 gate0_1 gate0_2 gate0_3 bank_drv
xbank0 vosc 0 bp0 bn0 rest centre gate0_0 gate0_1 gate0_2 gate0_3 vosc vco_tank
vbp1 bp1 0 dc 1.42 ac 0.5
vbn1 bn1 0 dc 1.42 ac 0.5 180
xdrive1 vosc 0 high low low low gate1_0 gate1_1 gate1_2 gate1_3 bank_drv
xbank1 vosc 0 bp1 bn1 rest centre gate1_0 gate1_1 gate1_2 gate1_3 vosc vco_tank
vbp2 bp2 0 dc 1.42 ac 0.5
vbn2 bn2 0 dc 1.42 ac 0.5 180
xdrive2 vosc 0 low high low low gate2_0 gate2_1 gate2_2 gate2_3 bank_drv
xbank2 vosc 0 bp2 bn2 rest centre gate2_0 gate2_1 gate2_2 gate2_3 vosc vco_tank
vbp3 bp3 0 dc 1.42 ac 0.5
vbn3 bn3 0 dc 1.42 ac 0.5 180
xdrive3 vosc 0 high high low low gate3_0 gate3_1 gate3_2 gate3_3 bank_drv
xbank3 vosc 0 bp3 bn3 rest centre gate3_0 gate3_1 gate3_2 gate3_3 vosc vco_tank
vbp4 bp4 0 dc 1.42 ac 0.5
vbn4 bn4 0 dc 1.42 ac 0.5 180
xdrive4 vosc 0 low low high low gate4_0 gate4_1 gate4_2 gate4_3 bank_drv
xbank4 vosc 0 bp4 bn4 rest centre gate4_0 gate4_1 gate4_2 gate4_3 vosc vco_tank
vbp5 bp5 0 dc 1.42 ac 0.5
vbn5 bn5 0 dc 1.42 ac 0.5 180
xdrive5 vosc 0 high low high low gate5_0 gate5_1 gate5_2 gate5_3 bank_drv
xbank5 vosc 0 bp5 bn5 rest centre gate5_0 gate5_1 gate5_2 gate5_3 vosc vco_tank
vbp6 bp6 0 dc 1.42 ac 0.5
vbn6 bn6 0 dc 1.42 ac 0.5 180
xdrive6 vosc 0 low high high low gate6_0 gate6_1 gate6_2 gate6_3 bank_drv
xbank6 vosc 0 bp6 bn6 rest centre gate6_0 gate6_1 gate6_2 gate6_3 vosc vco_tank
vbp7 bp7 0 dc 1.42 ac 0.5
vbn7 bn7 0 dc 1.42 ac 0.5 180
xdrive7 vosc 0 high high high low gate7_0 gate7_1 gate7_2 gate7_3 bank_drv
xbank7 vosc 0 bp7 bn7 rest centre gate7_0 gate7_1 gate7_2 gate7_3 vosc vco_tank
vbp8 bp8 0 dc 1.42 ac 0.5
vbn8 bn8 0 dc 1.42 ac 0.5 180
xdrive8 vosc 0 low low low high gate8_0 gate8_1 gate8_2 gate8_3 bank_drv
xbank8 vosc 0 bp8 bn8 rest centre gate8_0 gate8_1 gate8_2 gate8_3 vosc vco_tank
vbp9 bp9 0 dc 1.42 ac 0.5
vbn9 bn9 0 dc 1.42 ac 0.5 180
xdrive9 vosc 0 high low low high gate9_0 gate9_1 gate9_2 gate9_3 bank_drv
xbank9 vosc 0 bp9 bn9 rest centre gate9_0 gate9_1 gate9_2 gate9_3 vosc vco_tank
vbp10 bp10 0 dc 1.42 ac 0.5
vbn10 bn10 0 dc 1.42 ac 0.5 180
xdrive10 vosc 0 low high low high gate10_0 gate10_1 gate10_2 gate10_3 bank_drv
xbank10 vosc 0 bp10 bn10 rest centre gate10_0 gate10_1 gate10_2 gate10_3 vosc vco_tank
vbp11 bp11 0 dc 1.42 ac 0.5
vbn11 bn11 0 dc 1.42 ac 0.5 180
xdrive11 vosc 0 high high low high gate11_0 gate11_1 gate11_2 gate11_3 bank_drv
xbank11 vosc 0 bp11 bn11 rest centre gate11_0 gate11_1 gate11_2 gate11_3 vosc vco_tank
vbp12 bp12 0 dc 1.42 ac 0.5
vbn12 bn12 0 dc 1.42 ac 0.5 180
xdrive12 vosc 0 low low high high gate12_0 gate12_1 gate12_2 gate12_3 bank_drv
xbank12 vosc 0 bp12 bn12 rest centre gate12_0 gate12_1 gate12_2 gate12_3 vosc vco_tank
vbp13 bp13 0 dc 1.42 ac 0.5
vbn13 bn13 0 dc 1.42 ac 0.5 180
xdrive13 vosc 0 high low high high gate13_0 gate13_1 gate13_2 gate13_3 bank_drv
xbank13 vosc 0 bp13 bn13 rest centre gate13_0 gate13_1 gate13_2 gate13_3 vosc vco_tank
vbp14 bp14 0 dc 1.42 ac 0.5
vbn14 bn14 0 dc 1.42 ac 0.5 180
xdrive14 vosc 0 low high high high gate14_0 gate14_1 gate14_2 gate14_3 bank_drv
xbank14 vosc 0 bp14 bn14 rest centre gate14_0 gate14_1 gate14_2 gate14_3 vosc vco_tank
vbp15 bp15 0 dc 1.42 ac 0.5
vbn15 bn15 0 dc 1.42 ac 0.5 180
xdrive15 vosc 0 high high high high gate15_0 gate15_1 gate15_2 gate15_3 bank_drv
xbank15 vosc 0 bp15 bn15 rest centre gate15_0 gate15_1 gate15_2 gate15_3 vosc vco_tank

.control
set num_threads=1
ac lin 1 100meg 100meg
let small_low = -imag(i(vpslow)) / (2 * pi * 100e6) * 1e15
let large_low = -imag(i(vpllow)) / (2 * pi * 100e6) * 1e15
echo "c_small_ff_low = $&small_low"
echo "c_large_ff_low = $&large_low"
let small_mid = -imag(i(vpsmid)) / (2 * pi * 100e6) * 1e15
let large_mid = -imag(i(vplmid)) / (2 * pi * 100e6) * 1e15
echo "c_small_ff_mid = $&small_mid"
echo "c_large_ff_mid = $&large_mid"
let small_high = -imag(i(vpshigh)) / (2 * pi * 100e6) * 1e15
let large_high = -imag(i(vplhigh)) / (2 * pi * 100e6) * 1e15
echo "c_small_ff_high = $&small_high"
echo "c_large_ff_high = $&large_high"

* differential capacitance at 4 GHz from Im(Y) across the tank
ac lin 1 4g 4g
let c0 = imag(i(vbn0) - i(vbp0)) / 2 / (2 * pi * 4e9) * 1e15
let c1 = imag(i(vbn1) - i(vbp1)) / 2 / (2 * pi * 4e9) * 1e15
let c2 = imag(i(vbn2) - i(vbp2)) / 2 / (2 * pi * 4e9) * 1e15
let c3 = imag(i(vbn3) - i(vbp3)) / 2 / (2 * pi * 4e9) * 1e15
let c4 = imag(i(vbn4) - i(vbp4)) / 2 / (2 * pi * 4e9) * 1e15
let c5 = imag(i(vbn5) - i(vbp5)) / 2 / (2 * pi * 4e9) * 1e15
let c6 = imag(i(vbn6) - i(vbp6)) / 2 / (2 * pi * 4e9) * 1e15
let c7 = imag(i(vbn7) - i(vbp7)) / 2 / (2 * pi * 4e9) * 1e15
let c8 = imag(i(vbn8) - i(vbp8)) / 2 / (2 * pi * 4e9) * 1e15
let c9 = imag(i(vbn9) - i(vbp9)) / 2 / (2 * pi * 4e9) * 1e15
let c10 = imag(i(vbn10) - i(vbp10)) / 2 / (2 * pi * 4e9) * 1e15
let c11 = imag(i(vbn11) - i(vbp11)) / 2 / (2 * pi * 4e9) * 1e15
let c12 = imag(i(vbn12) - i(vbp12)) / 2 / (2 * pi * 4e9) * 1e15
let c13 = imag(i(vbn13) - i(vbp13)) / 2 / (2 * pi * 4e9) * 1e15
let c14 = imag(i(vbn14) - i(vbp14)) / 2 / (2 * pi * 4e9) * 1e15
let c15 = imag(i(vbn15) - i(vbp15)) / 2 / (2 * pi * 4e9) * 1e15
let steps = vector(15)
let steps[0] = c1 - c0
let steps[1] = c2 - c1
let steps[2] = c3 - c2
let steps[3] = c4 - c3
let steps[4] = c5 - c4
let steps[5] = c6 - c5
let steps[6] = c7 - c6
let steps[7] = c8 - c7
let steps[8] = c9 - c8
let steps[9] = c10 - c9
let steps[10] = c11 - c10
let steps[11] = c12 - c11
let steps[12] = c13 - c12
let steps[13] = c14 - c13
let steps[14] = c15 - c14
let step_min = minimum(steps)
let step_max = maximum(steps)
echo "bank_code0_ff = $&c0"
echo "bank_code15_ff = $&c15"
echo "bank_step_min_ff = $&step_min"
echo "bank_step_max_ff = $&step_max"
.endc
.end
