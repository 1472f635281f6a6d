* clkgen closed loop on transistors, N = 25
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

* The loop bench replaces these with the calibrated band and pump code and the preset for
* 1000 MHz, or the middle tap for its frequency step. The values here are the ones it found at
* the typical corner.
.param b3=1 b2=1 b1=1 b0=0
.param c3=0 c2=1 c1=1 c0=1
.param vpreset=0.8049
.param trst=150n tpfd=149n tstop=1.8u start_error=1n
.csparam vdd_cs={vdd} tstop_cs={tstop} trst_cs={trst} start_error_cs={start_error}

vdd vdd 0 {vdd}

* reference and bypass clocks through their source resistance
* the reference is placed once the divider's first edge after release is known
vref ref_src 0 pulse(0 {vdd} 1 100p 100p 12.4n 25n)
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

* The operating point has bias_en and en high and por low, as the sequence leaves them from the
* ring check on, so the floor filter starts settled. The detector and the divider follow.
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vpor por 0 0
vrst div_rst 0 pwl(0 {vdd} {trst} {vdd} {trst+0.1n} 0)
vpfden pfd_en 0 pwl(0 0 {tpfd} 0 {tpfd+0.1n} {vdd})

xtop ref_clk bypass_clk por sel_byp bias_en en pfd_en sel_lo sel_mid sel_hi
+ band[3] band[2] band[1] band[0] icp[3] icp[2] icp[1] icp[0]
+ p[2] p[1] p[0] s[1] s[0] div_rst pw_clr
+ clk_out on_byp div_clk pout pw_long vctrl vdd 0 clkgen_analog

* output load
cload clk_out 0 200f

* The ring's last stage is held at mid-supply in the operating point, so that the ring starts at once
* and the tied plates of its off bank start near their running level. From the parked state each
* plate started about 0.45 V below it and the ring drifted 0.15% after release. Enabling the ring inside
* the run kicked vctrl.
.ic v(vctrl)={vpreset} v(xtop.zero)={vpreset} v(xtop.xvco.n3)={0.5*vdd}
.option method=trap klu
.save v(ref_clk) v(div_clk) v(vctrl) v(clk_out) v(xtop.up) v(xtop.dn) v(xtop.xvco.ibf) i(vdd)
.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set noaskquit
let half = 0.5*vdd_cs

* divider's first rising edge after release; div_clk starts high and falls during the reset
stop when v(div_clk) < $&half
tran 20p $&tstop_cs
delete all
stop when v(div_clk) > $&half
resume
delete all
let last = length(time) - 1
let before = last - 1
let edge = time[before] + (half - v(div_clk)[before])*(time[last] - time[before])/(v(div_clk)[last] - v(div_clk)[before])
echo "divider_first_edge $&edge"

* reference ramp from half an edge early, so that it crosses start_error after the divider
* The ramp must begin after the stop point, up to one 20 ps step past the edge, or the source
* jumps part of the way and the edge lands late. start_error must therefore exceed 70 ps.
let ref_start = edge + start_error_cs - 50p
alter @vref[pulse] = [ 0 $&vdd_cs $&ref_start 100p 100p 12.4n 25n ]
resume
write loop.raw v(ref_clk) v(div_clk) v(vctrl) v(clk_out) v(xtop.up) v(xtop.dn) v(xtop.xvco.ibf) i(vdd)
quit 0
.endc
.end
