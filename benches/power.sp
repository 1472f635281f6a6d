* clkgen power by block, closed loop on transistors at N = 25
* Run it as ngspice -D ngbehavior=hsa -b benches/power.sp (make power), because the benches' own
* init file sets hsa. Without it the kit reads differently and the ring runs 0.6% slow at the preset.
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

.param vdd=1.8

* band 12, pump code 12 and the 1000 MHz preset that the loop bench finds at the typical corner
* (development run on commit a35ec71)
.param b3=1 b2=1 b1=0 b0=0
.param c3=1 c2=1 c1=0 c0=0
.param vpreset=0.77363
.param trst=150n tpfd=149n tstop=1.2u start_error=1n
.param tref=25n cycles=20
.csparam vdd_cs={vdd} tstop_cs={tstop} start_error_cs={start_error} tref_cs={tref} cycles_cs={cycles}

* one supply a block
vdd_bias vdd_bias 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_lf vdd_lf 0 {vdd}
vdd_vset vdd_vset 0 {vdd}
vdd_pwd vdd_pwd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
vdd_divider vdd_divider 0 {vdd}
vdd_outbuf vdd_outbuf 0 {vdd}

* reference and bypass clocks through their source resistance
vref ref_src 0 pulse(0 {vdd} 1 100p 100p 12.4n 25n)
rref ref_src ref_clk 200
vbyp byp_src 0 pulse(0 {vdd} 3n 200p 200p 9.8n 20n)
rbyp byp_src bypass_clk 200

* control words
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

* enables as the loop deck sets them
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vpor por 0 0
vrst div_rst 0 pwl(0 {vdd} {trst} {vdd} {trst+0.1n} 0)
vpfden pfd_en 0 pwl(0 0 {tpfd} 0 {tpfd+0.1n} {vdd})

* analog core, as clkgen_analog wires it
xbias bias_en ib_cp ib_vco ib_amp ib_buf vdd_bias 0 bias

xpfd ref_clk div_clk pfd_en up upb dn dnb vdd_pfd 0 pfd
xcp up upb dn dnb icp[3] icp[2] icp[1] icp[0] ib_cp ib_amp vctrl vdd_cp 0 cp
xlf vctrl zero vdd_lf 0 lf
xvset sel_lo sel_mid sel_hi vctrl zero vdd_vset 0 vset
xpwd up dn pw_clr pw_long vdd_pwd 0 pwd

xvco vctrl band[3] band[2] band[1] band[0] bias_en en por ib_vco ring vdd_vco 0 vco
xdiv ring div_rst p[2] p[1] p[0] s[1] s[0] div_clk pout vdd_divider 0 divider
xout ring bypass_clk sel_byp por clk_out on_byp vdd_outbuf 0 outbuf

* route estimates
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_vctrl vctrl 0 42f
cw_zero zero 0 22f
cw_ring ring 0 22f
cw_div div_clk 0 12f
cw_pwlong pw_long 0 8f

* output load
cload clk_out 0 200f

.ic v(vctrl)={vpreset} v(zero)={vpreset} v(xvco.n3)={0.5*vdd}
.option method=trap klu
.save v(ref_clk) v(div_clk) i(vdd_bias) i(vdd_pfd) i(vdd_cp) i(vdd_lf) i(vdd_vset) i(vdd_pwd) i(vdd_vco) i(vdd_divider) i(vdd_outbuf)
.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set num_threads=1
set noaskquit
set norefvalue
let half = 0.5*vdd_cs

* reference placed as the loop deck places it, 1 ns after the divider's first edge after release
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
let ref_start = edge + start_error_cs - 50p
alter @vref[pulse] = [ 0 $&vdd_cs $&ref_start 100p 100p 12.4n 25n ]
resume

* window of the loop bench, the last whole reference cycles that end half a period before the stop
let window_end = -1
let window_start = -1
let final_edges = floor((tstop_cs - 0.5*tref_cs - ref_start)/tref_cs) + 1
let first_edge = final_edges - cycles_cs
meas tran window_end when v(ref_clk)=$&half rise=$&final_edges
meas tran window_start when v(ref_clk)=$&half rise=$&first_edge
if window_start le 0 or window_end le window_start
  echo "error: reference edges $&first_edge and $&final_edges not found"
  quit 1
end

* phase error at the window's last reference edge, to show that the loop is in lock
let divider_edge = -1
let search_start = window_end - 0.5*tref_cs
meas tran divider_edge when v(div_clk)=$&half rise=1 from=$&search_start > /dev/null
if divider_edge le search_start
  echo "error: no divider edge near the reference edge at $&window_end"
  quit 1
end
let phase_error_ps = 1e12*(divider_edge - window_end)
echo "final_phase_error_ps = $&phase_error_ps"

* a failed measure keeps its old value, so the start value marks it
let total = 0
foreach block bias pfd cp lf vset pwd vco divider outbuf
  let supply_current = 1e3
  meas tran supply_current avg i(vdd_{$block}) from=$&window_start to=$&window_end > /dev/null
  if supply_current ge 1e3
    echo "error: no supply current measured for $block"
    quit 1
  end
  let power_mw = 0 - 1e3*vdd_cs*supply_current
  let total = total + power_mw
  echo "power_{$block}_mw = $&power_mw"
end
echo "power_total_mw = $&total"
rusage time
quit 0
.endc
.end
