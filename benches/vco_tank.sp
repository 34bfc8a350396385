Oscillator at code 8 with both controls at rest
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vvosc vosc 0 1.42
vtank ct vosc 0
xcoil vdd 0 outp outn ct coil
xbank vosc 0 b0 b1 b2 b3 g0 g1 g2 g3 bank_drv
xtank vosc 0 outp outn vp vi g0 g1 g2 g3 tail vco_tank
xtail vdd 0 ib_tail tail en vco_tail
cwirep outp 0 8f
cwiren outn 0 8f

* bias cell, its unused outputs into diode loads like their blocks
xbias vdd 0 en ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref bias
xloaddiv2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.3 nf=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xloadc2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadc2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadcpp ib_cpp ib_cpp 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2 ad=1.537 as=1.537 pd=11.18 ps=11.18
xloadcpi ib_cpi ib_cpi 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2 ad=1.537 as=1.537 pd=11.18 ps=11.18
xloaddet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=2 ad=1.537 as=1.537 pd=11.18 ps=11.18

* first divider on the tank, fed by the bias cell
xdiv vdd 0 outp outn divip divin divqp divqn ib_div1 cml_div2

* controls on the loop filters' own cells, preset open, at their rest points on vosc
xlfp vosc 0 vp lf_prop
xlfi vosc 0 vi low lf_int
vvi vidrive 0 {0.4225*1.42}
xri vidrive vi 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1
vvp vpdrive 0 {0.331*1.42}
xrp vpdrive vp 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1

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

* Start from the operating point with a differential charge across the tank, since the
* balanced point never leaves itself; 0.83 pC lands near the settled amplitude at tt and
* puts no DC current through the coil, as in the oscillator benches.
ikick outn outp pulse(0 27.67m 0 10p 10p 20p 1)
.option method=trap

.control
set num_threads=1
op
let tail = -i(vtank)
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
