* clkgen analog core: every block below the control logic
* The control words (band, pump code, ratio, taps, enables) are ports here, because the control logic
* drives them from rtl/ once it is co-simulated. Wire loads are the estimates of 1 fF a fanout plus
* 0.2 fF/um of route until the blocks are drawn.

.subckt clkgen_analog ref_clk bypass_clk por sel_byp bias_en en pfd_en sel_lo sel_mid sel_hi
+ band[3] band[2] band[1] band[0] icp[3] icp[2] icp[1] icp[0]
+ p[2] p[1] p[0] s[1] s[0] div_rst pw_clr
+ clk_out on_byp div_clk pout pw_long vctrl vdd vss

xbias bias_en ib_cp ib_vco ib_amp ib_buf vdd vss bias

xpfd ref_clk div_clk pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp[3] icp[2] icp[1] icp[0] ib_cp ib_amp vctrl vdd vss cp
xlf vctrl zero vdd vss lf
xvset sel_lo sel_mid sel_hi vctrl zero vdd vss vset
xpwd up dn pw_clr pw_long vdd vss pwd

xvco vctrl band[3] band[2] band[1] band[0] bias_en en por ib_vco ring vdd vss vco
xdiv ring div_rst p[2] p[1] p[0] s[1] s[0] div_clk pout vdd vss divider
xout ring bypass_clk sel_byp por clk_out on_byp vdd vss outbuf

* route estimates
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
cw_vctrl vctrl vss 42f
cw_zero zero vss 22f
cw_ring ring vss 22f
cw_div div_clk vss 12f
cw_pwlong pw_long vss 8f

* the bias outputs carry their 100 um route estimates inside the bias cell, so none is added here.
* ib_buf is spare, because outbuf takes no bias, and its mirror only pulls the open net to vss.
.ends
