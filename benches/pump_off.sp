Pumps disabled during the band search
.include header.spice
.include cells.spice
.option method=trap abstol=1e-10 vntol=1e-5

* SUPPLY
Vsupply vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}
Vvosc vosc 0 1.42

* REFERENCE AND FEEDBACK
* ref at 125 MHz, fb at 3975 MHz / 32 as from an oscillator 25 MHz low,
* both from sources behind 50 Ohm of poly with 150 ps edges.
Vref ref_source 0 pulse(0 {vdd} 1n 150p 150p 3.85n 8n)
Vfb fb_source 0 pulse(0 {vdd} 1n 150p 150p {4.02516n-150p} 8.05031n)
XRref ref_source ref sky130_fd_pr__res_generic_po w=1 l=1
XRfb fb_source fb sky130_fd_pr__res_generic_po w=1 l=1

* PHASE DETECTOR, PUMPS AND FILTERS
* Both pumps are disabled and preset is low, so vi floats on Cint.
Xpfd vdd 0 ref fb up upb dn dnb pfd
Ven en 0 0
Vpreset preset 0 0
Xproportional vdd 0 up upb dn dnb vp ib_proportional en cp
Xintegral vdd 0 up upb dn dnb vi ib_integral en cp
Xfilter_proportional vosc 0 vp lf_prop
Xfilter_integral vosc 0 vi preset lf_int
.ic v(vi)={0.4225*1.42}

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

.control
set num_threads=1
tran 10p 8001n 0 50p
let vp_move = 1e3 * vecmax(abs(v(vp) - v(vp)[0]))
let vi_move = 1e3 * vecmax(abs(v(vi) - v(vi)[0]))
meas tran up_pulses integ v(up) from=1n to=8001n
let up_duty_pct = 100 * up_pulses / 8000n / v(vdd)[0]
echo "vp_move_mv = $&vp_move"
echo "vi_move_mv = $&vi_move"
echo "up_duty_pct = $&up_duty_pct"
.endc
.end
