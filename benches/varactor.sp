Varactor C-V and bank steps at the tank's DC level
.include header.spice
.include cells.spice

* TANK AT ITS DC LEVEL
* Every tank node sits at vdd, as the coil's centre tap holds it, and the
* pair's sources go to vdd too, so the pair is off and only its capacitance
* stays. Each instance takes one point: a control level or a bank code.
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vmid mid 0 {vdd/2}

* C-V SEEN FROM EACH CONTROL
* mid-rail and 0.2 V either side, 1 V AC on the control alone
vpslow pslow 0 dc {vdd/2-0.2} ac 1
xsmalllow vdd 0 vdd vdd pslow mid low low low low vdd vco_tank
vpllow pllow 0 dc {vdd/2-0.2} ac 1
xlargelow vdd 0 vdd vdd mid pllow low low low low vdd vco_tank
vpsmid psmid 0 dc {vdd/2} ac 1
xsmallmid vdd 0 vdd vdd psmid mid low low low low vdd vco_tank
vplmid plmid 0 dc {vdd/2} ac 1
xlargemid vdd 0 vdd vdd mid plmid low low low low vdd vco_tank
vpshigh pshigh 0 dc {vdd/2+0.2} ac 1
xsmallhigh vdd 0 vdd vdd pshigh mid low low low low vdd vco_tank
vplhigh plhigh 0 dc {vdd/2+0.2} ac 1
xlargehigh vdd 0 vdd vdd mid plhigh low low low low vdd vco_tank

* BANK
* 0.5 V AC either side of the tank at every code
vbp0 bp0 0 dc {vdd} ac 0.5
vbn0 bn0 0 dc {vdd} ac 0.5 180
xbank0 vdd 0 bp0 bn0 mid mid low low low low vdd vco_tank
vbp1 bp1 0 dc {vdd} ac 0.5
vbn1 bn1 0 dc {vdd} ac 0.5 180
xbank1 vdd 0 bp1 bn1 mid mid high low low low vdd vco_tank
vbp2 bp2 0 dc {vdd} ac 0.5
vbn2 bn2 0 dc {vdd} ac 0.5 180
xbank2 vdd 0 bp2 bn2 mid mid low high low low vdd vco_tank
vbp3 bp3 0 dc {vdd} ac 0.5
vbn3 bn3 0 dc {vdd} ac 0.5 180
xbank3 vdd 0 bp3 bn3 mid mid high high low low vdd vco_tank
vbp4 bp4 0 dc {vdd} ac 0.5
vbn4 bn4 0 dc {vdd} ac 0.5 180
xbank4 vdd 0 bp4 bn4 mid mid low low high low vdd vco_tank
vbp5 bp5 0 dc {vdd} ac 0.5
vbn5 bn5 0 dc {vdd} ac 0.5 180
xbank5 vdd 0 bp5 bn5 mid mid high low high low vdd vco_tank
vbp6 bp6 0 dc {vdd} ac 0.5
vbn6 bn6 0 dc {vdd} ac 0.5 180
xbank6 vdd 0 bp6 bn6 mid mid low high high low vdd vco_tank
vbp7 bp7 0 dc {vdd} ac 0.5
vbn7 bn7 0 dc {vdd} ac 0.5 180
xbank7 vdd 0 bp7 bn7 mid mid high high high low vdd vco_tank
vbp8 bp8 0 dc {vdd} ac 0.5
vbn8 bn8 0 dc {vdd} ac 0.5 180
xbank8 vdd 0 bp8 bn8 mid mid low low low high vdd vco_tank
vbp9 bp9 0 dc {vdd} ac 0.5
vbn9 bn9 0 dc {vdd} ac 0.5 180
xbank9 vdd 0 bp9 bn9 mid mid high low low high vdd vco_tank
vbp10 bp10 0 dc {vdd} ac 0.5
vbn10 bn10 0 dc {vdd} ac 0.5 180
xbank10 vdd 0 bp10 bn10 mid mid low high low high vdd vco_tank
vbp11 bp11 0 dc {vdd} ac 0.5
vbn11 bn11 0 dc {vdd} ac 0.5 180
xbank11 vdd 0 bp11 bn11 mid mid high high low high vdd vco_tank
vbp12 bp12 0 dc {vdd} ac 0.5
vbn12 bn12 0 dc {vdd} ac 0.5 180
xbank12 vdd 0 bp12 bn12 mid mid low low high high vdd vco_tank
vbp13 bp13 0 dc {vdd} ac 0.5
vbn13 bn13 0 dc {vdd} ac 0.5 180
xbank13 vdd 0 bp13 bn13 mid mid high low high high vdd vco_tank
vbp14 bp14 0 dc {vdd} ac 0.5
vbn14 bn14 0 dc {vdd} ac 0.5 180
xbank14 vdd 0 bp14 bn14 mid mid low high high high vdd vco_tank
vbp15 bp15 0 dc {vdd} ac 0.5
vbn15 bn15 0 dc {vdd} ac 0.5 180
xbank15 vdd 0 bp15 bn15 mid mid high high high high vdd vco_tank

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
