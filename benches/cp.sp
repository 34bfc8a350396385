Charge pump currents, mismatch and leakage
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Ireference mirror 0 44u
XMmirror_diode mirror mirror bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMmirror_out ib mirror bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
Vbench bench_vdd 0 {vdd}

* CONTROLS
* Static levels come from sources behind 50 Ohm of poly.
Vup up_source 0 0
Vupb upb_source 0 {vdd}
Vdn dn_source 0 0
Vdnb dnb_source 0 {vdd}
Ven en_source 0 {vdd}
XRup up_source up sky130_fd_pr__res_generic_po w=1 l=1
XRupb upb_source upb sky130_fd_pr__res_generic_po w=1 l=1
XRdn dn_source dn sky130_fd_pr__res_generic_po w=1 l=1
XRdnb dnb_source dnb sky130_fd_pr__res_generic_po w=1 l=1
XRen en_source en sky130_fd_pr__res_generic_po w=1 l=1

* PUMP AND FORCED OUTPUT
Xpump vdd 0 up upb dn dnb out ib en cp
Vout out 0 0.6

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let supply = op1.supply
* ends and centre of vi's window
let levels = vector(3)
let levels[0] = 0.25
let levels[1] = 0.6
let levels[2] = 0.95
let up_ua = 0 * levels
let dn_ua = 0 * levels
let off_na = 0 * levels
let k = 0

while k < 3
  let level = const.levels[const.k]
  alter vout dc = $&level
  alter ven dc = $&const.supply

  * up asserted
  alter vup dc = $&const.supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&const.supply
  op
  let const.up_ua[const.k] = 1e6 * i(vout)

  * dn asserted
  alter vup dc = 0
  alter vupb dc = $&const.supply
  alter vdn dc = $&const.supply
  alter vdnb dc = 0
  op
  let const.dn_ua[const.k] = -1e6 * i(vout)

  * both asserted with the pump disabled
  alter vup dc = $&const.supply
  alter vupb dc = 0
  alter ven dc = 0
  op
  let const.off_na[const.k] = 1e9 * abs(i(vout))
  let const.k = const.k + 1
end

setplot const
let mismatch = 200 * (up_ua - dn_ua) / (up_ua + dn_ua)
let worst_mismatch = vecmax(abs(mismatch))
let worst_leakage = vecmax(off_na)
let value = up_ua[0]
echo "up_low_ua = $&value"
let value = dn_ua[0]
echo "dn_low_ua = $&value"
let value = mismatch[0]
echo "mismatch_low_pct = $&value"
let value = up_ua[1]
echo "up_mid_ua = $&value"
let value = dn_ua[1]
echo "dn_mid_ua = $&value"
let value = mismatch[1]
echo "mismatch_mid_pct = $&value"
let value = up_ua[2]
echo "up_high_ua = $&value"
let value = dn_ua[2]
echo "dn_high_ua = $&value"
let value = mismatch[2]
echo "mismatch_high_pct = $&value"
echo "mismatch_worst_pct = $&worst_mismatch"
echo "leakage_off_na = $&worst_leakage"
.endc
.end
