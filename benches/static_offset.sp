Static phase offset of the integral and proportional pumps
.include header.spice
.include cells.spice
.option method=trap abstol=1e-10 vntol=1e-5
.param period=8n edge=150p

* SUPPLY
Vsupply vdd 0 {vdd}
Vvosc vosc 0 1.42

* REFERENCE AND FEEDBACK
* Both come from sources behind 50 Ohm of poly with 150 ps edges.
Vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vfb fb_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
XRref ref_source ref sky130_fd_pr__res_generic_po w=1 l=1
XRfb fb_source fb sky130_fd_pr__res_generic_po w=1 l=1

* BIAS
Xbias vdd 0 vdd ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref bias
XMtail_load ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMdiv1_load ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMdiv2_load ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMc2c1_load ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMc2c2_load ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMdet_load ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18
XMmon_load ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2
+ ad=1.537 as=1.537 pd=11.18 ps=11.18

* PHASE DETECTOR, PUMPS AND FILTERS
* Each pump's charge is read through a zero-volt sense source. vi starts at
* Vstart's level and the 28 pF holds it there within a millivolt over the run.
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xproportional vdd 0 up upb dn dnb vp_pump ib_cpp vdd cp
Vsense_proportional vp_pump vp 0
Xfilter_proportional vosc 0 vp lf_prop
Xintegral vdd 0 up upb dn dnb vi_pump ib_cpi vdd cp
Vsense_integral vi_pump vi 0
Xfilter_integral vosc 0 vi 0 lf_int

* START OF VI
* A switch holds vi on Vstart until 0.5 ns, before the first edge. An .ic
* would not do, since the block runner writes it as a number that alterparam
* can no longer move.
Vstart start 0 {0.4225*1.42}
Vstart_gate start_gate 0 pwl(0 1 0.5n 1 0.51n 0)
Sstart vi start start_gate 0 start_switch
.model start_switch sw vt=0.5 ron=10 roff=1e12

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let centre = 0.4225 * op1.v(vosc)
let shifts = vector(3)
let shifts[0] = 0
let shifts[1] = -0.1
let shifts[2] = 0.1
let offsets = vector(3)
let offsets[0] = -30p
let offsets[1] = 0
let offsets[2] = 30p
let integral_fc = vector(9)
let proportional_fc = vector(9)
let valid = 0 * vector(9)
let zero_integral = vector(3)
let zero_proportional = vector(3)
let j = 0
let index = 0

* vi at its centre, then 0.1 V below and above
while j < 3
  let level = const.centre + const.shifts[const.j]
  alter vstart dc = $&level
  let k = 0
  while k < 3
    let const.index = 3 * const.j + const.k
    let delay = 1n + const.offsets[const.k]
    alter @vfb[pulse] = [ 0 $&const.supply $&delay 150p 150p 3.85n 8n ]
    tran 1p 46n 0 5p

    * two cycles after four to settle, from quiet to quiet
    meas tran integral integ i(vsense_integral) from=29n to=45n
    meas tran proportional integ i(vsense_proportional) from=29n to=45n
    let const.integral_fc[const.index] = 0.5e15 * integral
    let const.proportional_fc[const.index] = 0.5e15 * proportional
    let const.valid[const.index] = (abs(integral) lt 1e-12) & (abs(proportional) lt 1e-12)
    let const.k = const.k + 1
  end
  setplot const

  * zero of each charge, linear within the bracketing pair of offsets
  let q = integral_fc[3 * j] + 0 * offsets
  let q[1] = integral_fc[3 * j + 1]
  let q[2] = integral_fc[3 * j + 2]
  if q[1] * q[2] < 0
    let zero_integral[j] = offsets[1] - q[1] * (offsets[2] - offsets[1]) / (q[2] - q[1])
  else
    let zero_integral[j] = offsets[1] - q[1] * (offsets[1] - offsets[0]) / (q[1] - q[0])
  end
  let q[0] = proportional_fc[3 * j]
  let q[1] = proportional_fc[3 * j + 1]
  let q[2] = proportional_fc[3 * j + 2]
  if q[1] * q[2] < 0
    let zero_proportional[j] = offsets[1] - q[1] * (offsets[2] - offsets[1]) / (q[2] - q[1])
  else
    let zero_proportional[j] = offsets[1] - q[1] * (offsets[1] - offsets[0]) / (q[1] - q[0])
  end
  let j = j + 1
end

setplot const
if vecmin(valid) > 0
  let charge_integral_zero = integral_fc[1]
  let charge_proportional_zero = proportional_fc[1]
  let offset_integral = 1e12 * zero_integral[0]
  let offset_proportional = 1e12 * zero_proportional[0]
  let offset_integral_low = 1e12 * zero_integral[1]
  let offset_integral_high = 1e12 * zero_integral[2]
  echo "charge_int_zero_fc = $&charge_integral_zero"
  echo "charge_prop_zero_fc = $&charge_proportional_zero"
  echo "static_offset_int_ps = $&offset_integral"
  echo "static_offset_prop_ps = $&offset_proportional"
  echo "static_offset_int_vi_low_ps = $&offset_integral_low"
  echo "static_offset_int_vi_high_ps = $&offset_integral_high"
else
  echo "static offset bench: a charge measure failed"
  print integral_fc proportional_fc
end
.endc
.end
