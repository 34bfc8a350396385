* Tomvara top level
.subckt tomvara vdd vss ref en vco_en cp_en preset chop b0 b1 b2 b3 t0 t1 t2 t3 t4
+ fclk ref_half fb_half vi_hi vi_lo duty_hi

* BIAS
xbias vdd vss en ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref bias

* OSCILLATOR SUPPLY
* The regulator feeds the coil's centre tap, the tank's bank references and
* switch drivers, and the loop filters' references, so the varactors' wells,
* gates and the bank's switches all sit on vosc (design review Q1, Q2).
xldo vdd vss en ib_ldo vref vosc ldo

* OSCILLATOR
xcoil vdd vss coilp coiln vosc coil
* Spine metal of vco_tank from the coil port down to the pair, met4 and met5 in
* parallel. The tank's extraction holds capacitance only, so the spine's series
* resistance is kept here as plain resistors, which stand for metal and not for
* a resistor device. The values are the drawn spines' largest over the codes at
* the kit's high sheet and via resistance (tank layout note), so one value
* covers every corner.
rspinep coilp outp 0.138
rspinen coiln outn 0.136
xbank vosc vss b0 b1 b2 b3 g0 g1 g2 g3 bank_drv
xtank vosc vss outp outn vp vi g0 g1 g2 g3 tail vco_tank
xtail vdd vss ib_tail tail vco_en vco_tail

* FEEDBACK DIVIDERS
* the first divider taps the spine at the coil port
xdiv1 vdd vss coilp coiln d1p d1n d1qp d1qn ib_div1 cml_div2
xdiv2 vdd vss d1p d1n d2p d2n d2qp d2qn ib_div2 cml_div2
xc2c1 vdd vss d2qp d2qn c1g ib_c2c1 cml2cmos
xdiv8 vdd vss c1g fb tspc_div8

* PHASE DETECTOR AND PUMPS
xpfd vdd vss ref fb up upb dn dnb pfd
xcpp vdd vss up upb dn dnb vp ib_cpp cp_en cp
xcpi vdd vss up upb dn dnb vi ib_cpi cp_en cp
xlfp vosc vss vp lf_prop
xlfi vosc vss vi preset lf_int
xmon vdd vss vosc vi ib_mon vi_hi vi_lo vi_mon

* LOGIC CLOCKS
xhref vdd vss ref ref_half tspc_half
xhfb vdd vss fb fb_half tspc_half

* FORWARDED CLOCK
xc2c2 vdd vss d1qp d1qn c2g ib_c2c2 cml2cmos
xdrv vdd vss c2g fclk t0 t1 t2 t3 t4 clk_drv
xdet vdd vss fclk chop ib_det duty_hi duty_det

* WIRE ESTIMATES
* Lumped metal-2/3 capacitance of the long routes at about 0.1 fF/um. outp and
* outn have none, because the drawn tank's extraction carries their wiring.
cw_d1qp d1qp vss 20f
cw_d1qn d1qn vss 20f
cw_c2g c2g vss 15f
cw_fb fb vss 25f
cw_ref ref vss 30f
cw_vp vp vss 20f
cw_vi vi vss 30f
cw_fclk fclk vss 40f
.ends tomvara
