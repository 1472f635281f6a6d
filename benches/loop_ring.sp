* ring frequency for the loop bench, in one run of the whole analog core with the detector disabled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/pfd.spice
.include build/cp.spice
.include build/lf.spice
.include build/vset.spice
.include build/vco.spice
.include build/presc45.spice
.include build/scount.spice
.include build/pcount.spice
.include build/tspc_dff.spice
.include build/tg_latch.spice
.include build/outbuf.spice
.include build/pwd.spice
.include spice/divider.spice
.include spice/clkgen_analog.spice

.param vdd=1.8
.param tstop=200n

vdd vdd 0 {vdd}

* The loop bench replaces these with steps through the bands or taps, one a window.
vb3 band[3] 0 {vdd}
vb2 band[2] 0 {vdd}
vb1 band[1] 0 0
vb0 band[0] 0 {vdd}
vctrl vctrl 0 {0.5*vdd}

* closed-loop settings, detector off
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vpfden pfd_en 0 0
vrst div_rst 0 {vdd}
vc3 icp[3] 0 0
vc2 icp[2] 0 {vdd}
vc1 icp[1] 0 {vdd}
vc0 icp[0] 0 {vdd}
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
vpor por 0 0
vref ref_clk 0 0
vbyp bypass_clk 0 0

xtop ref_clk bypass_clk por sel_byp bias_en en pfd_en sel_lo sel_mid sel_hi
+ band[3] band[2] band[1] band[0] icp[3] icp[2] icp[1] icp[0]
+ p[2] p[1] p[0] s[1] s[0] div_rst pw_clr
+ clk_out on_byp div_clk pout pw_long vctrl vdd 0 clkgen_analog
cload clk_out 0 200f

* ring started from mid-supply as in the closed loop
.ic v(xtop.xvco.n3)={0.5*vdd}
.option method=trap klu
.save v(xtop.ring) v(vctrl)
.tran 20p {tstop}
.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
run
write ring.raw v(xtop.ring) v(vctrl)
quit 0
.endc
.end
