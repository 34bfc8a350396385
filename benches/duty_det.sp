Duty detector: decisions at 49 and 51 % in both chop states, offset, settling and supply current
.include header.spice
.include cells.spice

* LOGIC-LEVEL BUFFER
.subckt logic_buffer vdd vss in out
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends logic_buffer

* SUPPLIES
* The detector on the clock has its own source so that its current is read alone.
VSUP vdd 0 {vdd}
VDET vdet 0 {vdd}

* BIAS
* A PMOS mirror stands for the bias cell's output, one branch for each detector.
IREF ref 0 20u
XMPR ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA ib ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB ibdc ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK THROUGH THE DRIVER AT CODE 16
* The pulse width is set in the control section for each duty.
VCLK src 0 pulse(0 {vdd} 0 30p 30p 220p 500p)
XMPS1 mid src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS1 mid src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2 in mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS2 in mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRV vdd 0 in clk 0 0 0 0 vdd clk_drv
XLOAD clk 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* DETECTOR ON THE CLOCK
VCHOP chopin 0 dc 0
XCHOP vdd 0 chopin chop logic_buffer
XDET vdet 0 clk chop ib out duty_det
XMPL outload out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL outload out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DETECTOR ON A DC LEVEL FOR THE OFFSET SWEEP
* A level of d * vdd on clk stands for the average of a clock of duty d.
VLEVEL level 0 dc {vdd/2}
VCHOPDC chopdcin 0 dc 0
XCHOPDC vdd 0 chopdcin chopdc logic_buffer
XDETDC vdd 0 level chopdc ibdc outdc duty_det

.option method=trap

.control
set num_threads=1

* Every analysis opens a new plot, so numbers that must outlive one are kept as
* shell variables or in the const plot.
op
let value = v(vdd)
set supply = "$&value"
set ok = 1
setplot const
let duty_run = vector(4)
let out_run = vector(4)
let tau_run = vector(4)
let settle_run = vector(4)
let current_run = vector(4)

* OFFSET SWEEPS
* 401 steps of 0.005 % of duty from 49 to 51 %.
let lo = 0.49 * $supply
let hi = 0.51 * $supply
let step = 0.00005 * $supply
dc vlevel $&lo $&hi $&step
let vh = $supply / 2
let flip = 0
meas dc flip when v(outdc)=$&vh cross=1 > /dev/null
if flip <= 0
  set ok = 0
end
let offset = 100 * flip / $supply - 50
set offset0 = "$&offset"
alter vchopdc dc = $supply
dc vlevel $&lo $&hi $&step
let vh = $supply / 2
let flip = 0
meas dc flip when v(outdc)=$&vh cross=1 > /dev/null
if flip <= 0
  set ok = 0
end
let offset = 100 * flip / $supply - 50
set offset1 = "$&offset"

* PULSE WIDTH FOR EACH DUTY
* Two short runs map the source's duty to the duty at clk, so the long runs land
* near 49 and 51 %.
alter @vclk[pulse] = [ 0 $supply 0 30p 30p 215p 500p ]
tran 2p 30n
let vh = $supply / 2
let tr = 0
let tf = 0
let tn = 0
meas tran tr when v(clk)=$&vh td=28n rise=1 > /dev/null
meas tran tn when v(clk)=$&vh td=28n rise=2 > /dev/null
meas tran tf when v(clk)=$&vh td=$&tr fall=1 > /dev/null
if tr <= 28n | tn <= tr | tf <= tr
  set ok = 0
end
let duty = 100 * (tf - tr) / (tn - tr)
set duty_a = "$&duty"
alter @vclk[pulse] = [ 0 $supply 0 30p 30p 225p 500p ]
tran 2p 30n
let vh = $supply / 2
let tr = 0
let tf = 0
let tn = 0
meas tran tr when v(clk)=$&vh td=28n rise=1 > /dev/null
meas tran tn when v(clk)=$&vh td=28n rise=2 > /dev/null
meas tran tf when v(clk)=$&vh td=$&tr fall=1 > /dev/null
if tr <= 28n | tn <= tr | tf <= tr
  set ok = 0
end
let duty_b = 100 * (tf - tr) / (tn - tr)
let gain = (duty_b - $duty_a) / 2
let width = 215p + (49 - $duty_a) / gain * 5p
set width0 = "$&width"
set width1 = "$&width"
let width = 215p + (51 - $duty_a) / gain * 5p
set width2 = "$&width"
set width3 = "$&width"
set chop0 = 0
set chop1 = $supply
set chop2 = 0
set chop3 = $supply

* DECISIONS AND SETTLING
* Each run starts from the operating point with clk low, so the clock average charges
* from 0 V, the largest step the detector can see. The difference of the two averages
* is read in windows of four periods so that the 2 GHz ripple drops out.
set run = 0
repeat 4
  if $run = 0
    set width = $width0
    set chop = $chop0
  end
  if $run = 1
    set width = $width1
    set chop = $chop1
  end
  if $run = 2
    set width = $width2
    set chop = $chop2
  end
  if $run = 3
    set width = $width3
    set chop = $chop3
  end
  alter vchop dc = $chop
  alter @vclk[pulse] = [ 0 $supply 0 30p 30p $width 500p ]
  tran 5p 320n

  let vh = $supply / 2
  let tr = 0
  let tf = 0
  let tn = 0
  meas tran tr when v(clk)=$&vh td=318n rise=1 > /dev/null
  meas tran tn when v(clk)=$&vh td=318n rise=2 > /dev/null
  meas tran tf when v(clk)=$&vh td=$&tr fall=1 > /dev/null
  let final_out = -1
  meas tran final_out find v(out) at=319.9n > /dev/null
  let final_avg = 0
  meas tran final_avg avg v(xdet.avg_clk) from=310n to=320n > /dev/null
  let diff = v(xdet.avg_clk) - v(xdet.avg_ref)
  let final_diff = 10
  meas tran final_diff avg diff from=310n to=320n > /dev/null
  let current = 0
  meas tran current avg i(vdet) from=310n to=320n > /dev/null
  if tr <= 318n | tn <= tr | tf <= tr | final_out < 0 | final_avg <= 0 | final_diff > 1 | current >= 0
    set ok = 0
  end

  let band = 0.001 * $supply
  let last = 0
  let tau = 0
  let window = 0
  while window < 160
    let start = window * 2n
    let stop = start + 2n
    let mean = 0
    meas tran mean avg diff from=$&start to=$&stop > /dev/null
    if abs(mean - final_diff) > band
      let last = stop
    end
    if tau = 0 & abs(mean - final_diff) < 0.368 * abs(diff[0] - final_diff)
      let tau = stop - 1n
    end
    let window = window + 1
  end
  if tau <= 0 | last <= 0
    set ok = 0
  end

  let duty = 100 * (tf - tr) / (tn - tr)
  let settle = last / tau
  let microamps = -current * 1e6
  set duty = "$&duty"
  set high = 0
  if final_out > vh
    set high = 1
  end
  set tau = "$&tau"
  set settle = "$&settle"
  set microamps = "$&microamps"
  setplot const
  let duty_run[$run] = $duty
  let out_run[$run] = $high
  let tau_run[$run] = $tau
  let settle_run[$run] = $settle
  let current_run[$run] = $microamps
  let next = $run + 1
  set run = "$&next"
end

setplot const
if $ok = 1
  let duty_low = (duty_run[0] + duty_run[1]) / 2
  let duty_high = (duty_run[2] + duty_run[3]) / 2
  let out_low_chop0 = out_run[0]
  let out_low_chop1 = out_run[1]
  let out_high_chop0 = out_run[2]
  let out_high_chop1 = out_run[3]
  let offset0 = $offset0
  let offset1 = $offset1
  let offset_mean = (offset0 + offset1) / 2
  let tau_ns = vecmax(tau_run) * 1e9
  let settle_tau = vecmax(settle_run)
  let supply_ua = vecmax(current_run)
  echo "duty_low_pct = $&duty_low"
  echo "duty_high_pct = $&duty_high"
  echo "out_low_chop0 = $&out_low_chop0"
  echo "out_low_chop1 = $&out_low_chop1"
  echo "out_high_chop0 = $&out_high_chop0"
  echo "out_high_chop1 = $&out_high_chop1"
  echo "offset_chop0_pct = $&offset0"
  echo "offset_chop1_pct = $&offset1"
  echo "offset_pct = $&offset_mean"
  echo "tau_ns = $&tau_ns"
  echo "settle_tau = $&settle_tau"
  echo "supply_ua = $&supply_ua"
else
  echo "duty_det bench: a measurement failed, no figures printed"
end
.endc
.end
