* clkgen closed loop on transistors, N = 25
* The loop bench script writes loop_params.spice beside this deck: band and pump bits from the
* calibration, the control voltage preset for 1000 MHz, the first reference edge and the stop time.
.include loop_params.spice
.include spice/divider.spice
.include spice/clkgen_analog.spice

vdd vdd 0 {vdd}

* reference and bypass clocks through their source resistance
vref ref_src 0 pulse(0 {vdd} {tref0} 100p 100p 12.4n 25n)
rref ref_src ref_clk 200
vbyp byp_src 0 pulse(0 {vdd} 3n 200p 200p 9.8n 20n)
rbyp byp_src bypass_clk 200

* control words, static during the run
vb3 band[3] 0 {b3*vdd}
vb2 band[2] 0 {b2*vdd}
vb1 band[1] 0 {b1*vdd}
vb0 band[0] 0 {b0*vdd}
vc3 icp[3] 0 {c3*vdd}
vc2 icp[2] 0 {c2*vdd}
vc1 icp[1] 0 {c1*vdd}
vc0 icp[0] 0 {c0*vdd}
vp2 p[2] 0 {vdd}
vp1 p[1] 0 {vdd}
vp0 p[0] 0 0
vs1 s[1] 0 0
vs0 s[0] 0 {vdd}
vlo sel_lo 0 0
vmid sel_mid 0 0
vhi sel_hi 0 0
vselbyp sel_byp 0 0
vpwclr pw_clr 0 0

* start-up: bias settled in the operating point, ring enabled, divider released, then the detector
vbias_en bias_en 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vpor por 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vrst div_rst 0 pwl(0 {vdd} {trst} {vdd} {trst+0.1n} 0)
vpfden pfd_en 0 pwl(0 0 {tpfd} 0 {tpfd+0.1n} {vdd})

xtop ref_clk bypass_clk por sel_byp bias_en en pfd_en sel_lo sel_mid sel_hi
+ band[3] band[2] band[1] band[0] icp[3] icp[2] icp[1] icp[0]
+ p[2] p[1] p[0] s[1] s[0] div_rst pw_clr
+ clk_out on_byp div_clk pout pw_long vctrl vdd 0 clkgen_analog

* output load
cload clk_out 0 200f

.ic v(vctrl)={vpreset} v(xtop.zero)={vpreset}
.option method=trap
.save v(ref_clk) v(div_clk) v(vctrl) v(clk_out) i(vdd)
.tran 20p {tstop}
.control
run
write loop.raw v(ref_clk) v(div_clk) v(vctrl) v(clk_out) i(vdd)
quit 0
.endc
.end
