Forwarded-clock driver: duty over the trim codes, edges and power into 200 fF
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
* The driver has its own source so that its power is read alone.
VSUP vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* 2 GHZ SOURCE
* Two inverters of the CML-to-CMOS converter's output size give the driver real edges.
VCLK src 0 pulse(0 {vdd} 0 30p 30p 220p 500p)
XMPS1 mid src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS1 mid src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2 in mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS2 in mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM CODE COUNTER
* Bit k toggles every 2^k slots of 4 ns, so slot n holds code n.
VB0 p0 0 pulse(0 {vdd} 3.95n 50p 50p 3.95n 8n)
VB1 p1 0 pulse(0 {vdd} 7.95n 50p 50p 7.95n 16n)
VB2 p2 0 pulse(0 {vdd} 15.95n 50p 50p 15.95n 32n)
VB3 p3 0 pulse(0 {vdd} 31.95n 50p 50p 31.95n 64n)
VB4 p4 0 pulse(0 {vdd} 63.95n 50p 50p 63.95n 128n)
XBUF0 vdd 0 p0 t0 logic_buffer
XBUF1 vdd 0 p1 t1 logic_buffer
XBUF2 vdd 0 p2 t2 logic_buffer
XBUF3 vdd 0 p3 t3 logic_buffer
XBUF4 vdd 0 p4 t4 logic_buffer

* DRIVER AND PAD LOAD
XDRV vdrv 0 in out t0 t1 t2 t3 t4 clk_drv
XLOAD out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.option method=trap
.tran 2p 128n

.control
set num_threads=1
run

let supply = v(vdd)[0]
let vh = supply / 2
let v20 = 0.2 * supply
let v80 = 0.8 * supply
let slot = 4n
let duty = vector(32)
let ok = 1

* DUTY AT EVERY CODE
* One cycle is read 3 ns into each slot, when the switched nodes have settled.
let code = 0
while code < 32
  let start = code * slot + 3n
  let tr = 0
  let tf = 0
  let tn = 0
  meas tran tr when v(out)=$&vh td=$&start rise=1 > /dev/null
  meas tran tn when v(out)=$&vh td=$&start rise=2 > /dev/null
  meas tran tf when v(out)=$&vh td=$&tr fall=1 > /dev/null
  if tr <= start | tn <= tr | tf <= tr
    let ok = 0
  end
  let duty[code] = 100 * (tf - tr) / (tn - tr)
  let code = code + 1
end

* STEPS
let steps = duty[1,31] - duty[0,30]
let step_max = vecmax(abs(steps))
let step_min = vecmin(steps)
let step_mid = duty[16] - duty[15]

* EDGES AND POWER AT CODE 16
let start = 16 * slot + 3n
let r20 = 0
let r80 = 0
let f80 = 0
let f20 = 0
let t1 = 0
let t5 = 0
let ir = 0
let in_next = 0
let in_fall = 0
meas tran r20 when v(out)=$&v20 td=$&start rise=1 > /dev/null
meas tran r80 when v(out)=$&v80 td=$&r20 rise=1 > /dev/null
meas tran f80 when v(out)=$&v80 td=$&r80 fall=1 > /dev/null
meas tran f20 when v(out)=$&v20 td=$&f80 fall=1 > /dev/null
meas tran ir when v(in)=$&vh td=$&start rise=1 > /dev/null
meas tran in_next when v(in)=$&vh td=$&start rise=2 > /dev/null
meas tran in_fall when v(in)=$&vh td=$&ir fall=1 > /dev/null
meas tran t1 when v(out)=$&vh td=$&start rise=1 > /dev/null
meas tran t5 when v(out)=$&vh td=$&start rise=3 > /dev/null
let current = 0
meas tran current avg i(vdrv) from=$&t1 to=$&t5 > /dev/null
if r20 <= start | r80 <= r20 | f80 <= r80 | f20 <= f80 | ir <= start | in_next <= ir | in_fall <= ir | t5 <= t1 | current >= 0
  let ok = 0
end

if ok = 1
  let duty_code0 = duty[0]
  let duty_code16 = duty[16]
  let duty_code31 = duty[31]
  let duty_in = 100 * (in_fall - ir) / (in_next - ir)
  let step = step_mid
  let rise = (r80 - r20) * 1e12
  let fall = (f20 - f80) * 1e12
  let power = -current * supply * 1e3
  echo "duty_in_pct = $&duty_in"
  echo "duty_code0_pct = $&duty_code0"
  echo "duty_code16_pct = $&duty_code16"
  echo "duty_code31_pct = $&duty_code31"
  echo "step_mid_pct = $&step"
  echo "step_max_pct = $&step_max"
  echo "step_min_pct = $&step_min"
  echo "rise_ps = $&rise"
  echo "fall_ps = $&fall"
  echo "power_mw = $&power"
else
  echo "clk_drv bench: a measurement failed, no figures printed"
end

* TRANSFER CURVE FOR THE LOG
let code = 0
while code < 32
  let value = duty[code]
  echo "code $&code duty $&value"
  let code = code + 1
end
.endc
.end
