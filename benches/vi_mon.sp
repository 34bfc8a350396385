Integral voltage monitor trip points
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}
Vvosc vosc 0 1.42
Ireference mirror 0 10u
XMmirror_diode mirror mirror bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
XMmirror_out ib mirror bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=4
+ ad=2.61 as=2.61 pd=18.58 ps=18.58

* INTEGRAL VOLTAGE RAMP
* 0.05 V to 1.25 V and back at 60 mV/us, slow against the comparators' delay.
* The ends clear both trips on vosc with room for the hysteresis.
Vramp ramp 0 pwl(0 0.05 20u 1.25 40u 0.05)
XRramp ramp vi sky130_fd_pr__res_generic_po w=1 l=1
XCvi vi 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* MONITOR AND SYNCHRONIZER INPUTS
Xmonitor vdd 0 vosc vi ib hi lo vi_mon
XMhi_load_n hi_sync hi 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhi_load_p hi_sync hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlo_load_n lo_sync lo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlo_load_p lo_sync lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
tran 5n 40u 0 5n
let half = v(vdd)[0] / 2
meas tran high_on when v(hi)=half rise=1
meas tran high_off when v(hi)=half fall=1
meas tran low_off when v(lo)=half fall=1
meas tran low_on when v(lo)=half rise=1
meas tran high_rising find v(vi) at=high_on
meas tran high_falling find v(vi) at=high_off
meas tran low_rising find v(vi) at=low_off
meas tran low_falling find v(vi) at=low_on
if (high_on lt 20u) & (high_off gt 20u) & (low_off lt 20u) & (low_on gt 20u)
  let trip_high = 1e3 * high_rising
  let release_high = 1e3 * high_falling
  let trip_low = 1e3 * low_falling
  let release_low = 1e3 * low_rising
  let hysteresis_high = trip_high - release_high
  let hysteresis_low = release_low - trip_low
  echo "trip_high_mv = $&trip_high"
  echo "release_high_mv = $&release_high"
  echo "trip_low_mv = $&trip_low"
  echo "release_low_mv = $&release_low"
  echo "hysteresis_high_mv = $&hysteresis_high"
  echo "hysteresis_low_mv = $&hysteresis_low"
else
  echo "vi_mon bench: a flag did not toggle in its ramp"
end
.endc
.end
