tspc_half at 125 MHz through a kit inverter pair, into four logic-sized inverters
.include header.spice
.include cells.spice
.param period=8n

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vss vss 0 0

* CLOCK
* Edges of a fifth of the period, squared up by two inverters like the
* converter's output stage.
vs s 0 pulse(0 {vdd} 0 {period/5} {period/5} {period*0.3} {period})
xrs s s1 vss sky130_fd_pr__res_high_po w=1.41 l=1
xb1p c1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1n c1 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p clk c1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2n clk c1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FLOP AND THE LOGIC'S CLOCK PINS
xdut vdut vss clk out tspc_half
xl1p l1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1n l1 out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xl2p l2 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n l2 out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xl3p l3 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3n l3 out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xl4p l4 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4n l4 out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.option method=trap

.control
set num_threads=1

* NOMINAL, 125 MHZ
tran 80p 80n
let half = v(vdd)[0]/2
let tout = 0
let tclk = 0
meas tran tout trig v(out) val=$&half rise=2 targ v(out) val=$&half rise=4
meas tran idut avg i(vdut) from=16n to=80n
meas tran tedge when v(out)=$&half rise=3
let tstart = tedge - 7.9n
meas tran tclk when v(clk)=$&half rise=1 td=$&tstart
if tout > 0 & tclk > 0 & tclk < tedge
  let ratio = tout/16n
  let current_ua = -idut*1e6
  let delay_ps = (tedge-tclk)*1e12
  echo "ratio = $&ratio"
  echo "current_ua = $&current_ua"
  echo "delay_ps = $&delay_ps"
end

* TOP FREQUENCY
set top = 0
set passing = 1
foreach freq 0.25 0.5 1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8 9 10
  if $passing > 0
    let per = 1e-9/$freq
    let tstep = per/50
    let tstop = 16*per
    alterparam period = $&per
    reset
    tran $&tstep $&tstop
    let half = v(vdd)[0]/2
    let tout = 0
    meas tran tout trig v(out) val=$&half rise=2 targ v(out) val=$&half rise=5
    if tout > 0 & abs(tout*$freq/6n - 1) < 0.002
      set top = $freq
    else
      set passing = 0
    end
  end
end
let fmax_ghz = $top
if fmax_ghz > 0
  echo "fmax_ghz = $&fmax_ghz"
end
.endc
.end
