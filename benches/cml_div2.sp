cml_div2 at 4 GHz into the second divider and the forwarded-clock converter
.include header.spice
.include cells.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vvosc vosc 0 1.42

* OSCILLATOR OUTPUTS
* The tank's common mode is vosc. Each side sits behind about 100 Ohm of kit poly.
vsp sp vosc dc 0 ac 1 sin(0 0.6 4e9)
vsn sn vosc dc 0 sin(0 -0.6 4e9)
xrsp sp inp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn sn inn vss sky130_fd_pr__res_high_po w=5.73 l=0.5
vss vss 0 0

* BIAS MIRRORS
iref1 pd1 0 100u
xpd1 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpm1 ib1 pd1 vdut vdut sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref2 pd2 0 75u
xpd2 pd2 pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpm2 ib2 pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref3 pd3 0 50u
xpd3 pd3 pd3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpm3 ib3 pd3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpm4 ib4 pd3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DIVIDER AND ITS LOADS
xdut vdut vss inp inn ip in qp qn ib1 cml_div2
xnext vdd vss ip in ip2 in2 qp2 qn2 ib2 cml_div2
xfwd vdd vss qp qn fwd ib3 cml2cmos
xfb vdd vss qp2 qn2 clk ib4 cml2cmos
xdp drv fwd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn drv fwd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp tin clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn tin clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* A simulator start sits both latches on their metastable point, which noise
* would break on silicon.
.ic v(qp)=1.7 v(qn)=1.2 v(ip)=1.7 v(in)=1.2 v(qp2)=1.7 v(qn2)=1.2 v(ip2)=1.7 v(in2)=1.2
.option method=trap

.control
set num_threads=1

* INPUT CAPACITANCE
ac lin 1 4e9 4e9
let cin_ff = 1e15*imag(-i(vsp)/v(inp))/(2*pi*4e9)
echo "cin_ff = $&cin_ff"

* NOMINAL
tran 5p 12n
let dout = v(qp)-v(qn)
meas tran swing pp v(qp) from=6n to=12n
meas tran cm avg v(qp) from=6n to=12n
meas tran idut avg i(vdut) from=6n to=12n
let tout = 0
meas tran tout trig dout val=0 rise=6 targ dout val=0 rise=16
if tout > 0
  let out_ghz = 10/tout/1e9
  let out_swing_mv = swing*1000
  let out_cm_mv = cm*1000
  let current_ua = -idut*1e6
  echo "out_ghz = $&out_ghz"
  echo "out_swing_mv = $&out_swing_mv"
  echo "out_cm_mv = $&out_cm_mv"
  echo "current_ua = $&current_ua"
end

* DEAD INPUT
alter @vsp[sin] = [ 0 0 4e9 ]
alter @vsn[sin] = [ 0 0 4e9 ]
tran 10p 20n
let dout = v(qp)-v(qn)
meas tran idle pp dout from=10n to=20n
if idle < 0.1
  let self_osc_ghz = 0
  echo "self_osc_ghz = $&self_osc_ghz"
else
  let tosc = 0
  meas tran tosc trig dout val=0 rise=3 targ dout val=0 rise=8
  if tosc > 0
    let self_osc_ghz = 5/tosc/1e9
    echo "self_osc_ghz = $&self_osc_ghz"
  end
end

* SENSITIVITY
* Amplitude per side steps down until the divider first misses f/2 or its
* output swing falls under 0.3 V differential.
foreach fin 4.5e9 3.5e9
  set lowest = 0
  set passing = 1
  foreach amp 0.6 0.5 0.4 0.3 0.25 0.2 0.15 0.1 0.05
    if $passing > 0
      alter @vsp[sin] = [ 0 $amp $fin ]
      alter @vsn[sin] = [ 0 -$amp $fin ]
      tran 4p 10n
      let dout = v(qp)-v(qn)
      let tout = 0
      let span = 0
      meas tran span pp dout from=5n to=10n
      meas tran tout trig dout val=0 rise=4 targ dout val=0 rise=14
      let expect = 20/$fin
      if tout > 0 & abs(tout/expect - 1) < 0.005 & span > 0.3
        set lowest = $amp
      else
        set passing = 0
      end
    end
  end
  let lowest_mv = $lowest*1000
  if lowest_mv > 0 & $fin > 4e9
    echo "min_amp_4g5_mv = $&lowest_mv"
  end
  if lowest_mv > 0 & $fin < 4e9
    echo "min_amp_3g5_mv = $&lowest_mv"
  end
end
.endc
.end
