cml2cmos on the first divider's 2 GHz outputs, into the forwarded-clock driver
.include header.spice
.include cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vcm cm 0 {vdd}
vss vss 0 0

* OSCILLATOR OUTPUTS
vsp sp cm sin(0 0.6 4e9)
vsn sn cm sin(0 -0.6 4e9)
xrsp sp inp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn sn inn vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* BIAS MIRRORS
iref1 pd1 0 100u
xpd1 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpm1 ib1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref2 pd2 0 75u
xpd2 pd2 pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpm2 ib2 pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref3 pd3 0 50u
xpd3 pd3 pd3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpm3 ib3 pd3 vdut vdut sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DIVIDERS AHEAD
xdiv1 vdd vss inp inn ip in qp qn ib1 cml_div2
xdiv2 vdd vss ip in ip2 in2 qp2 qn2 ib2 cml_div2

* CONVERTER AND THE DRIVER'S FIRST STAGE
xdut vdut vss qp qn out ib3 cml2cmos
xdp drv out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn drv out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A simulator start sits both latches on their metastable point, which noise
* would break on silicon.
.ic v(qp)=1.7 v(qn)=1.2 v(ip)=1.7 v(in)=1.2 v(qp2)=1.7 v(qn2)=1.2 v(ip2)=1.7 v(in2)=1.2
.option method=trap

.control
set num_threads=1
tran 5p 14n
let half = v(vdd)[0]/2
let din = v(qp)-v(qn)
let trise = 0
let tfall = 0
let tnext = 0
let tin = 0
meas tran trise when v(out)=$&half rise=12
meas tran tfall when v(out)=$&half fall=1 td=$&trise
meas tran tnext when v(out)=$&half rise=13
let tstart = tnext - 0.45n
meas tran tin when din=0 rise=1 td=$&tstart
meas tran idut avg i(vdut) from=6n to=14n
if trise > 0 & tfall > trise & tnext > tfall & tin > 0 & tin < tnext
  let duty_pct = 100*(tfall-trise)/(tnext-trise)
  let delay_ps = (tnext-tin)*1e12
  let current_ua = -idut*1e6
  echo "duty_pct = $&duty_pct"
  echo "delay_ps = $&delay_ps"
  echo "current_ua = $&current_ua"
end
.endc
.end
