Phase detector reset pulse, offset response and dead zone
.include header.spice
.include cells.spice
.option method=trap abstol=1e-10 vntol=1e-5
.param period=8n edge=150p

* SUPPLY
Vsupply vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}
Vvosc vosc 0 1.42

* REFERENCE AND FEEDBACK
* Both come from sources behind 50 Ohm of poly with 150 ps edges.
Vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vfb fb_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
XRref ref_source ref sky130_fd_pr__res_generic_po w=1 l=1
XRfb fb_source fb sky130_fd_pr__res_generic_po w=1 l=1

* PHASE DETECTOR
Xpfd vdd 0 ref fb up upb dn dnb pfd

* PUMP BIASES
Iproportional proportional_mirror 0 44u
XMproportional_diode proportional_mirror proportional_mirror bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMproportional_out ib_proportional proportional_mirror bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
Iintegral integral_mirror 0 3u
XMintegral_diode integral_mirror integral_mirror bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMintegral_out ib_integral integral_mirror bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMPS AND FILTERS
* The proportional pump's charge is read through a zero-volt sense source.
Xproportional vdd 0 up upb dn dnb vp_pump ib_proportional vdd cp
Vsense vp_pump vp 0
Xfilter_proportional vosc 0 vp lf_prop
Xintegral vdd 0 up upb dn dnb vi ib_integral vdd cp
Xfilter_integral vosc 0 vi 0 lf_int

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let offsets = vector(7)
let offsets[0] = 0
let offsets[1] = 100p
let offsets[2] = -100p
let offsets[3] = 10p
let offsets[4] = -10p
let offsets[5] = 3p
let offsets[6] = -3p
let up_ps = 0 * offsets
let dn_ps = 0 * offsets
let charge_fc = 0 * offsets
let valid = 0 * offsets
let k = 0

* one offset a run, ref leading fb for a positive offset
while k < 7
  let delay = 1n + const.offsets[const.k]
  alter @vfb[pulse] = [ 0 $&const.supply $&delay 150p 150p 3.85n 8n ]
  tran 1p 34n 0 5p
  let half = v(vdd)[0] / 2
  meas tran up_rise when v(up)=half rise=1 td=24.5n
  meas tran up_fall when v(up)=half fall=1 td=24.5n
  meas tran dn_rise when v(dn)=half rise=1 td=24.5n
  meas tran dn_fall when v(dn)=half fall=1 td=24.5n
  meas tran charge integ i(vsense) from=24.5n to=32.5n
  let const.up_ps[const.k] = 1e12 * (up_fall - up_rise)
  let const.dn_ps[const.k] = 1e12 * (dn_fall - dn_rise)
  let const.charge_fc[const.k] = 1e15 * charge
  let const.valid[const.k] = (up_rise gt 24.5n) & (dn_rise gt 24.5n) & (up_fall gt up_rise) & (dn_fall gt dn_rise)
  let const.k = const.k + 1
end

setplot const
if vecmin(valid) > 0
  let up_zero = up_ps[0]
  let dn_zero = dn_ps[0]
  let up_lead = up_ps[1]
  let dn_lead = dn_ps[1]
  let up_lag = up_ps[2]
  let dn_lag = dn_ps[2]
  let large_slope = (charge_fc[1] - charge_fc[2]) / 200
  let gain_10 = 100 * (charge_fc[3] - charge_fc[4]) / 20 / large_slope
  let gain_3 = 100 * (charge_fc[5] - charge_fc[6]) / 6 / large_slope
  let charge_zero = charge_fc[0]
  let static_offset = -charge_zero / large_slope
  echo "reset_pulse_up_ps = $&up_zero"
  echo "reset_pulse_dn_ps = $&dn_zero"
  echo "lead_100ps_up_ps = $&up_lead"
  echo "lead_100ps_dn_ps = $&dn_lead"
  echo "lag_100ps_up_ps = $&up_lag"
  echo "lag_100ps_dn_ps = $&dn_lag"
  echo "gain_10ps_pct = $&gain_10"
  echo "gain_3ps_pct = $&gain_3"
  echo "charge_zero_fc = $&charge_zero"
  echo "static_offset_ps = $&static_offset"
else
  echo "pfd bench: a pulse measure failed"
  print valid up_ps dn_ps
end
.endc
.end
