pfet gm/ID sweep, L = 0.3 um
.include /work/main/build/run/gmid/tt/header.spice
vdd vdd 0 1.8
vd d 0 0.9
vg g 0 0
xm d g vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.3 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
set num_threads=1
save v(g) i(vd) @m.xm.msky130_fd_pr__pfet_01v8[gm] @m.xm.msky130_fd_pr__pfet_01v8[gds] @m.xm.msky130_fd_pr__pfet_01v8[cgg]
dc vg 0 1.8 0.01
let vgs = 1.8 - v(g)
let id = -1 * -i(vd)
wrdata pfet_0.3.dat vgs id @m.xm.msky130_fd_pr__pfet_01v8[gm] @m.xm.msky130_fd_pr__pfet_01v8[gds] @m.xm.msky130_fd_pr__pfet_01v8[cgg]
.endc
.end
