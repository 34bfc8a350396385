Oscillator at code 8 with both controls at mid-rail
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xcoil vdd 0 outp outn vdd coil
xtank vdd 0 outp outn vp vi b0 b1 b2 b3 tail vco_tank
xtail vdd 0 ib tail en vco_tail

* tail reference through a PMOS mirror
iref ref 0 100u
xdiode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirror ib ref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* first divider on the tank, 100 uA from its own mirror
xdiv vdd 0 outp outn divip divin divqp divqn ibdiv cml_div2
irefdiv refdiv 0 100u
xdiodediv refdiv refdiv vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xmirrordiv ibdiv refdiv vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* controls behind kit resistors and filter capacitors
vvi vidrive 0 {vdd/2}
xri vidrive vi 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1
xcint vi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vvp vpdrive 0 {vdd/2}
xrp vpdrive vp 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1
xcp vp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* code 8 and enable through inverters
vhigh high 0 {vdd}
vlow low 0 0
xinvenp en low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvenn en low 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3p b3 low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3n b3 low 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p b2 high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n b2 high 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p b1 high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1n b1 high 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0p b0 high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv0n b0 high 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start from a small differential offset, since the balanced operating point never leaves itself.
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}
.option method=trap

.control
set num_threads=1
op
let tail = @m.xtail.xtail.msky130_fd_pr__nfet_01v8[id]
let tail_ua = tail * 1e6
echo "tail_ua = $&tail_ua"

tran 4p 15n 0 4p
let diff = v(outp) - v(outn)
let start = 0
let stop = 0
meas tran start when diff=0 rise=30
meas tran stop when diff=0 rise=55
meas tran peak max diff from=7n to=15n
meas tran trough min diff from=7n to=15n
if stop > start
  let freq_ghz = 25 / (stop - start) / 1e9
  let amplitude_mv = (peak - trough) / 2 * 1e3
  echo "freq_ghz = $&freq_ghz"
  echo "amplitude_mv = $&amplitude_mv"
else
  echo "no oscillation"
end
.endc
.end
