Loop filters: proportional divider and integral capacitor
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND PRESET
* preset is high for the first 4 us, driven through 50 Ohm of poly.
Vsupply vdd 0 {vdd}
Vvosc vosc 0 1.42
Vpreset preset_source 0 pwl(0 {vdd} 4u {vdd} 4.0002u 0)
XRpreset preset_source preset sky130_fd_pr__res_generic_po w=1 l=1

* FILTERS WITH VARACTOR LOADS
* The varactors are pfet_01v8 with drain, source and body tied, about 0.08 pF
* on vp and 0.65 pF on vi, with the tank nodes held at vosc.
Xproportional vosc 0 vp lf_prop
XMvaractor_p vosc vp vosc vosc sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
Iprobe_p 0 vp dc 0 ac 1
Xintegral vosc 0 vi preset lf_int
XMvaractor_i vosc vi vosc vosc sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
Iprobe_i 0 vi dc 0 ac 1
.ic v(vi)=0

* HOLD LEAKAGE
* A second integral filter with preset low, its vi forced to each edge of
* the monitor's window, 0.25 V and 0.95 V.
Xleak vosc 0 vi_forced 0 lf_int
Vforced vi_forced 0 0.25

.control
set num_threads=1
op
setplot const
let vosc_level = op1.v(vosc)
let rest = 1e3 * op1.v(vp)
let rest_error = rest - 331 * vosc_level
let leak_low = 1e12 * abs(op1.i(vforced))
let high_level = 0.95
let leak_high = 0
let r_kohm = 0
let cp_pf = 0
let rc_ns = 0
let cint_pf = 0
let preset_ns = -1
let preset_error = 0
alter vforced dc = $&high_level
op
let const.leak_high = 1e12 * abs(i(vforced))

* impedance at vp and vi
ac dec 20 10k 10g
let zp = abs(v(vp))
meas ac r_low find zp at=10k
let corner = r_low / sqrt(2)
meas ac pole when zp=corner fall=1
let const.r_kohm = 1e-3 * r_low
let const.cp_pf = 1e12 / (2 * pi * pole * r_low)
let const.rc_ns = 1e9 / (2 * pi * pole)
let zi = abs(v(vi))
meas ac z_int find zi at=1meg
let const.cint_pf = 1e12 / (2 * pi * 1meg * z_int)

* preset from vi = 0
tran 2n 4u 0 2n
meas tran final find v(vi) at=4u
let error = abs(v(vi) - final)
meas tran settle when error=2m fall=last
let const.preset_ns = 1e9 * settle
let const.preset_error = 1e3 * (final - 0.4225 * const.vosc_level)

setplot const
let worst_leak = leak_low
if leak_high gt leak_low
  let worst_leak = leak_high
end
echo "vp_rest_mv = $&rest"
echo "vp_rest_error_mv = $&rest_error"
echo "r_kohm = $&r_kohm"
echo "cp_pf = $&cp_pf"
echo "rc_ns = $&rc_ns"
echo "cint_pf = $&cint_pf"
if preset_ns gt 0
  echo "preset_settle_ns = $&preset_ns"
  echo "preset_error_mv = $&preset_error"
else
  echo "lf bench: vi did not settle under preset"
end
echo "hold_leakage_pa = $&worst_leak"
.endc
.end
