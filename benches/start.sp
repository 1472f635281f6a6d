* clkgen start from power-on on transistors, manual mode, control logic co-simulated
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

* the manual start's ratio, band and pump code, which the testbench writes into the registers
.param ratio=25 band_code=14 pump_code=15
.param after=500n tstop=3u
.csparam vdd_cs={vdd} after_cs={after} tstop_cs={tstop}

vdd vdd 0 {vdd}

* reference and bypass clock through their source resistance, both running from time 0
vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rref ref_src ref_clk 200

* The bypass period is the reference period over the golden ratio (64.7 MHz), so that the bypass
* domain's handshakes meet the reference at no fixed phase.
vbyp byp_src 0 pulse(0 {vdd} 3n 200p 200p 7.525n 15.45n)
rbyp byp_src bypass_clk 200

* register values for the testbench, one bit a source
vr4 ratio4 0 {vdd*floor(ratio/16)}
vr3 ratio3 0 {vdd*(floor(ratio/8)-2*floor(ratio/16))}
vr2 ratio2 0 {vdd*(floor(ratio/4)-2*floor(ratio/8))}
vr1 ratio1 0 {vdd*(floor(ratio/2)-2*floor(ratio/4))}
vr0 ratio0 0 {vdd*(ratio-2*floor(ratio/2))}
vw3 bandw3 0 {vdd*floor(band_code/8)}
vw2 bandw2 0 {vdd*(floor(band_code/4)-2*floor(band_code/8))}
vw1 bandw1 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
vw0 bandw0 0 {vdd*(band_code-2*floor(band_code/2))}
vk3 icpw3 0 {vdd*floor(pump_code/8)}
vk2 icpw2 0 {vdd*(floor(pump_code/4)-2*floor(pump_code/8))}
vk1 icpw1 0 {vdd*(floor(pump_code/2)-2*floor(pump_code/4))}
vk0 icpw0 0 {vdd*(pump_code-2*floor(pump_code/2))}

* control logic
aadc [ref_clk div_clk pout bypass_clk on_byp pw_long ratio4 ratio3 ratio2 ratio1 ratio0
+ bandw3 bandw2 bandw1 bandw0 icpw3 icpw2 icpw1 icpw0]
+ [d_ref d_div d_pout d_byp d_on_byp d_pw_long d_r4 d_r3 d_r2 d_r1 d_r0
+ d_w3 d_w2 d_w1 d_w0 d_k3 d_k2 d_k1 d_k0] to_logic
alogic [d_ref d_div d_pout d_byp d_on_byp d_pw_long d_r4 d_r3 d_r2 d_r1 d_r0
+ d_w3 d_w2 d_w1 d_w0 d_k3 d_k2 d_k1 d_k0]
+ [d_sel_byp d_pfd_en d_div_rst d_pw_clr d_en d_bias_en d_por d_lo d_mid d_hi
+ d_b3 d_b2 d_b1 d_b0 d_c3 d_c2 d_c1 d_c0 d_p2 d_p1 d_p0 d_s1 d_s0
+ d_ended d_ring_ok d_cal_error d_lock d_fault] ctrl_logic
adac [d_sel_byp d_pfd_en d_div_rst d_pw_clr d_en d_bias_en d_por d_lo d_mid d_hi
+ d_b3 d_b2 d_b1 d_b0 d_c3 d_c2 d_c1 d_c0 d_p2 d_p1 d_p0 d_s1 d_s0
+ d_ended d_ring_ok d_cal_error d_lock d_fault]
+ [sel_byp_drive pfd_en_drive div_rst_drive pw_clr_drive en_drive bias_en_drive por_drive
+ sel_lo_drive sel_mid_drive sel_hi_drive band3_drive band2_drive band1_drive band0_drive
+ icp3_drive icp2_drive icp1_drive icp0_drive p2_drive p1_drive p0_drive s1_drive s0_drive
+ ended ring_ok cal_error lock fault] from_logic

* 50 ps for an input buffer and 0.5 ns for the synthesised logic's clock to output
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model ctrl_logic d_cosim(simulation="ivlng" sim_args=["start_ctrl.vvp"] delay=0.5n)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

rsel_byp sel_byp_drive sel_byp 1k
rpfd_en pfd_en_drive pfd_en 1k
rdiv_rst div_rst_drive div_rst 1k
rpw_clr pw_clr_drive pw_clr 1k
ren en_drive en 1k
rbias_en bias_en_drive bias_en 1k
rpor por_drive por 1k
rsel_lo sel_lo_drive sel_lo 1k
rsel_mid sel_mid_drive sel_mid 1k
rsel_hi sel_hi_drive sel_hi 1k
rband3 band3_drive band3 1k
rband2 band2_drive band2 1k
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
ricp3 icp3_drive icp3 1k
ricp2 icp2_drive icp2 1k
ricp1 icp1_drive icp1 1k
ricp0 icp0_drive icp0 1k
rp2 p2_drive p2 1k
rp1 p1_drive p1 1k
rp0 p0_drive p0 1k
rs1 s1_drive s1 1k
rs0 s0_drive s0 1k
rended ended 0 100k
rring_ok ring_ok 0 100k
rcal_error cal_error 0 100k
rlock lock 0 100k
rfault fault 0 100k

xtop ref_clk bypass_clk por sel_byp bias_en en pfd_en sel_lo sel_mid sel_hi
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0
+ p2 p1 p0 s1 s0 div_rst pw_clr
+ clk_out on_byp div_clk pout pw_long vctrl vdd 0 clkgen_analog

* output load
cload clk_out 0 200f

* noinit keeps the operating point's node list, which names cal_error, out of the log that the
* bench scans for errors
.option method=trap klu noinit
.save v(ref_clk) v(div_clk) v(pout) v(vctrl) v(clk_out) v(on_byp) v(sel_byp) v(pfd_en) v(div_rst)
+ v(bias_en) v(en) v(por) v(sel_mid) v(ended) v(ring_ok) v(cal_error) v(lock) v(fault)
+ v(xtop.ring) v(xtop.xdiv.mc) i(vdd)
.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set noaskquit
set num_threads=1

* ngspice lowers trtol from 7 to 1 for XSPICE devices, so the ring and loop decks' step control is kept
set xtrtol=7
let half = 0.5*vdd_cs

shell iverilog -g2012 -s start_top -o start_ctrl.vvp tb/start_top.sv rtl/*.sv
if $shellstatus > 0
  echo "error: the control logic did not compile"
  quit 1
end

* until the ring check ends, then on for a while
stop when v(ended) > $&half
tran 20p $&tstop_cs
let last = length(time) - 1
let end_time = time[last]
if v(ended)[last] > half
  echo "check_end_seen $&end_time"
  let stop_time = end_time + after_cs
  delete all
  stop when time > $&stop_time
  resume
else
  echo "check_end_seen none"
end
write start.raw v(ref_clk) v(div_clk) v(pout) v(vctrl) v(clk_out) v(on_byp) v(sel_byp) v(pfd_en) v(div_rst) v(bias_en) v(en) v(por) v(sel_mid) v(ended) v(ring_ok) v(cal_error) v(lock) v(fault) v(xtop.ring) v(xtop.xdiv.mc) i(vdd)
quit 0
.endc
.end
