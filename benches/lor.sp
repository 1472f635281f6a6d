* clkgen loss of reference on transistors, N = 25, control logic co-simulated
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

* The lor bench replaces these with the corner's band, pump code and preset for 1000 MHz. The
* values here are the loop deck's at the typical corner.
.param b3=1 b2=1 b1=1 b0=0
.param c3=0 c2=1 c1=1 c0=1
.param vpreset=0.8049
.param thand=149n locked_cycles=8 tbyp=15.45n settle_cycles=6 tstop=1.2u
.param ref_return=0 return_delay=61.3n
.csparam vdd_cs={vdd} thand_cs={thand} locked_cs={locked_cycles} tbyp_cs={tbyp}
.csparam settle_cs={settle_cycles} tstop_cs={tstop} return_cs={ref_return} return_delay_cs={return_delay}

vdd vdd 0 {vdd}

* reference through its source resistance, placed on the divider's first edge after release and
* stopped low after locked_cycles pulses
vref ref_src 0 pulse(0 {vdd} 1 100p 100p 12.4n 25n)
rref ref_src ref_clk 200

* The bypass period is the reference period over the golden ratio (64.7 MHz), so no short run of
* bypass periods matches a run of reference or ring periods, and the select meets the bypass clock
* at a phase that the deck does not pick.
vbyp byp_src 0 pulse(0 {vdd} 3n 200p 200p {0.5*tbyp-200p} {tbyp})
rbyp byp_src bypass_clk 200

* Static words that the operating point must see. A bridge drives low until the co-simulation's
* first step, so these come from sources, and the logic's own values are checked against them.
vb3 band3 0 {b3*vdd}
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vc3 icp3 0 {c3*vdd}
vc2 icp2 0 {c2*vdd}
vc1 icp1 0 {c1*vdd}
vc0 icp0 0 {c0*vdd}
vp2 p2 0 {vdd}
vp1 p1 0 {vdd}
vp0 p0 0 0
vs1 s1 0 0
vs0 s0 0 {vdd}
vlo sel_lo 0 0
vmid sel_mid 0 0
vhi sel_hi 0 0
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vpor por 0 0
vhand handover 0 pwl(0 0 {thand} 0 {thand+100p} {vdd})

* control logic
aadc [ref_clk div_clk pout bypass_clk on_byp pw_long handover en bias_en por sel_lo sel_mid sel_hi
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 p2 p1 p0 s1 s0]
+ [d_ref d_div d_pout d_byp d_on_byp d_pw_long d_handover d_en d_bias_en d_por d_lo d_mid d_hi
+ d_b3 d_b2 d_b1 d_b0 d_c3 d_c2 d_c1 d_c0 d_p2 d_p1 d_p0 d_s1 d_s0] to_logic
alogic [d_ref d_div d_pout d_byp d_on_byp d_pw_long d_handover d_en d_bias_en d_por d_lo d_mid d_hi
+ d_b3 d_b2 d_b1 d_b0 d_c3 d_c2 d_c1 d_c0 d_p2 d_p1 d_p0 d_s1 d_s0]
+ [d_sel_byp d_pfd_en d_div_rst d_pw_clr d_lor d_lock d_handed d_fault] ctrl_logic
adac [d_sel_byp d_pfd_en d_div_rst d_pw_clr d_lor d_lock d_handed d_fault]
+ [sel_byp_drive pfd_en_drive div_rst_drive pw_clr_drive lor lock handed fault] from_logic

* 50 ps for an input buffer and 0.5 ns for the synthesised logic's clock to output
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model ctrl_logic d_cosim(simulation="ivlng" sim_args=["lor_ctrl.vvp"] delay=0.5n)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

rsel_byp sel_byp_drive sel_byp 1k
rpfd_en pfd_en_drive pfd_en 1k
rdiv_rst div_rst_drive div_rst 1k
rpw_clr pw_clr_drive pw_clr 1k
rlor lor 0 100k
rlock lock 0 100k
rhanded handed 0 100k
rfault fault 0 100k

xtop ref_clk bypass_clk por sel_byp bias_en en pfd_en sel_lo sel_mid sel_hi
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0
+ p2 p1 p0 s1 s0 div_rst pw_clr
+ clk_out on_byp div_clk pout pw_long vctrl vdd 0 clkgen_analog

* output load
cload clk_out 0 200f

* started as the loop deck starts, with the ring's last stage at mid-supply
.ic v(vctrl)={vpreset} v(xtop.zero)={vpreset} v(xtop.xvco.n3)={0.5*vdd}
.option method=trap klu
.save v(ref_clk) v(div_clk) v(vctrl) v(clk_out) v(on_byp) v(sel_byp) v(pfd_en) v(lor) v(lock)
+ v(pw_clr) v(pw_long) v(handed) v(fault) v(bypass_clk) v(xtop.ring) v(xtop.xout.vco_en) v(xtop.xout.byp_en) v(xtop.up)
+ v(xtop.dn) i(vdd)
.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set noaskquit
set num_threads=1

* ngspice lowers trtol from 7 to 1 for XSPICE devices, and the ring then ran 0.5% below the
* frequency that the preset run measured at tt, so the step control of the ring and loop decks is kept
set xtrtol=7
let half = 0.5*vdd_cs

shell iverilog -g2012 -s lor_top -o lor_ctrl.vvp tb/lor_top.sv rtl/*.sv
if $shellstatus > 0
  echo "error: the control logic did not compile"
  quit 1
end

* divider's first rising edge after the hand-over releases it
stop when time > $&thand_cs
tran 20p $&tstop_cs
delete all
stop when v(div_clk) < $&half
resume
delete all
stop when v(div_clk) > $&half
resume
delete all
let last = length(time) - 1
let before = last - 1
let edge = time[before] + (half - v(div_clk)[before])*(time[last] - time[before])/(v(div_clk)[last] - v(div_clk)[before])
echo "divider_first_edge $&edge"

* reference in phase with the divider for locked_cycles pulses
let ref_start = edge - 50p
alter @vref[pulse] = [ 0 $&vdd_cs $&ref_start 100p 100p 12.4n 25n $&locked_cs ]
stop when v(lor) > $&half
resume
delete all
let lor_time = time[length(time) - 1]
echo "lor_seen $&lor_time"

* the reference comes back at a phase of its own
if return_cs > 0.5
  let back = lor_time + return_delay_cs
  alter @vref[pulse] = [ 0 $&vdd_cs $&back 100p 100p 12.4n 25n 1000 ]
  echo "reference_back $&back"
end

* a few bypass cycles once the mux confirms the bypass clock
stop when v(on_byp) > $&half
resume
delete all
let on_byp_time = time[length(time) - 1]
echo "on_byp_seen $&on_byp_time"
let end_time = on_byp_time + settle_cs*tbyp_cs
stop when time > $&end_time
resume
write lor.raw v(ref_clk) v(div_clk) v(vctrl) v(clk_out) v(on_byp) v(sel_byp) v(pfd_en) v(lor) v(lock) v(pw_clr) v(pw_long) v(handed) v(fault) v(bypass_clk) v(xtop.ring) v(xtop.xout.vco_en) v(xtop.xout.byp_en) v(xtop.up) v(xtop.dn) i(vdd)
quit 0
.endc
.end
