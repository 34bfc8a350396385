Bias currents and start-up
.include header.spice
.include cells.spice
.option method=gear

* SUPPLY AND ENABLE
* en rises at 200 ns through 50 Ohm of poly with a 200 ps edge.
Vsupply vdd 0 {vdd}
Vvosc vosc 0 1.42
Ven en_source 0 pwl(0 0 200n 0 200.2n {vdd})
XRen en_source en sky130_fd_pr__res_generic_po w=1 l=1

* BIAS CELL
Xbias vdd 0 en tail_sense div1_sense div2_sense c2c1_sense c2c2_sense cpp_sense cpi_sense det_sense mon_sense ldo_sense vref bias

* SENSE SOURCES
Vtail tail_sense ib_tail 0
Vdiv1 div1_sense ib_div1 0
Vdiv2 div2_sense ib_div2 0
Vc2c1 c2c1_sense ib_c2c1 0
Vc2c2 c2c2_sense ib_c2c2 0
Vcpp cpp_sense ib_cpp 0
Vcpi cpi_sense ib_cpi 0
Vdet det_sense ib_det 0
Vmon mon_sense ib_mon 0
Vldo ldo_sense ib_ldo 0

* LOADS
* The oscillator tail drains through 400 Ohm of poly, near the tank's common node.
Xtail vdd 0 ib_tail tail en vco_tail
XRtail vdd tail sky130_fd_pr__res_generic_po w=1 l=8
Xdiv1 vdd 0 vdd vdd div1_ip div1_in div1_qp div1_qn ib_div1 cml_div2
Xdiv2 vdd 0 vdd vdd div2_ip div2_in div2_qp div2_qn ib_div2 cml_div2
Xc2c1 vdd 0 vdd vdd c2c1_out ib_c2c1 cml2cmos
Xc2c2 vdd 0 vdd vdd c2c2_out ib_c2c2 cml2cmos
Xcpp vdd 0 0 vdd 0 vdd vp ib_cpp en cp
Xcpi vdd 0 0 vdd 0 vdd vi ib_cpi en cp
Xfilter_proportional vosc 0 vp lf_prop
Xfilter_integral vosc 0 vi 0 lf_int
Xmonitor vdd 0 vosc vi ib_mon vi_hi vi_lo vi_mon
* The detector's input is a diode at L 0.5 until its cell is in the library.
XMdetector ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* The regulator's amplifier tail is a diode like the detector's until its cell is in the library.
XMregulator_amp ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
* Gear, not trap: with trap the loads' steps collapsed after en rose at three
* ff points whatever the largest step (the second divider's xhigh_po loads ran
* away to kV on the kit model's negative root, or the integral pump stalled).
* The deck reads settled currents, so trap's accuracy buys nothing here.
tran 1n 3u 0 1n

* currents with en low, then settled
let off = abs(i(vtail)) + abs(i(vdiv1)) + abs(i(vdiv2)) + abs(i(vc2c1)) + abs(i(vc2c2))
+ + abs(i(vcpp)) + abs(i(vcpi)) + abs(i(vdet)) + abs(i(vmon))
meas tran off_na find off at=190n
let off_na = 1e9 * off_na
foreach source tail div1 div2 c2c1 c2c2 cpp cpi det mon ldo
  meas tran settled_$source find i(v$source) at=3u
end
let tail_ua = 1e6 * settled_tail
let div1_ua = 1e6 * settled_div1
let div2_ua = 1e6 * settled_div2
let c2c1_ua = 1e6 * settled_c2c1
let c2c2_ua = 1e6 * settled_c2c2
let cpp_ua = 1e6 * settled_cpp
let cpi_ua = 1e6 * settled_cpi
let det_ua = 1e6 * settled_det
let mon_ua = 1e6 * settled_mon
let ldo_ua = 1e6 * settled_ldo
meas tran vref_settled find v(vref) at=3u

* start-up: last time any output is more than 2 % from its settled value
let error_tail = abs(i(vtail) / settled_tail - 1)
let error_cpp = abs(i(vcpp) / settled_cpp - 1)
let error_cpi = abs(i(vcpi) / settled_cpi - 1)
let error = error_tail
let error = error_cpp * (error_cpp gt error) + error * (error_cpp le error)
let error = error_cpi * (error_cpi gt error) + error * (error_cpi le error)
meas tran settle_time when error=0.02 fall=last
let startup_ns = 1e9 * (settle_time - 200n)
let supply_ma = -1e3 * i(vsupply)
meas tran bias_supply find supply_ma at=3u

echo "ib_tail_ua = $&tail_ua"
echo "ib_div1_ua = $&div1_ua"
echo "ib_div2_ua = $&div2_ua"
echo "ib_c2c1_ua = $&c2c1_ua"
echo "ib_c2c2_ua = $&c2c2_ua"
echo "ib_cpp_ua = $&cpp_ua"
echo "ib_cpi_ua = $&cpi_ua"
echo "ib_det_ua = $&det_ua"
echo "ib_mon_ua = $&mon_ua"
echo "disabled_na = $&off_na"
echo "startup_ns = $&startup_ns"
echo "ib_ldo_ua = $&ldo_ua"
echo "vref_v = $&vref_settled"

* vref over the supply range at the corner's temperature, then at both temperature ends.
* Each point is an operating point with en held high by Ven's dc value.
meas tran supply_nominal find v(vdd) at=3u
set nominal = "$&supply_nominal"
setplot const
let supply = vector(2)
let supply[0] = 1.71
let supply[1] = 1.89
let reference = vector(2)
let index = 0
while index < 2
  let level = supply[index]
  alter vsupply dc = $&level
  alter ven dc = $&level
  op
  let const.reference[const.index] = v(vref)
  setplot const
  let index = index + 1
end
let line_mv = 1e3 * abs(reference[1] - reference[0])
echo "vref_line_mv = $&line_mv"
alter vsupply dc = $nominal
alter ven dc = $nominal
option temp = -40
op
let cold = v(vref)
echo "vref_cold_v = $&cold"
option temp = 125
op
let hot = v(vref)
echo "vref_hot_v = $&hot"
.endc
.end
