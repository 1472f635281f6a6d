* pulse-swallow divider, N = 4P + S with P = 4 to 6 and S = 0 to 3

.subckt divider clk rst p[2] p[1] p[0] s[1] s[0] div pout vdd vss
xpresc clk mc pout vdd vss presc45
xscount pout load s_held[1] s_held[0] mc vdd vss scount
xpcount pout rst p[2] p[1] p[0] div load vdd vss pcount

* ratio hold
* pcount's reset keeps load high, so scount reloads at every pout edge while rst is high. It is
* given s and not rst, which keeps mc low and the prescaler at 4 for the counts made in reset.
* The word follows rst's fall within 0.21 ns at slow, before pcount leaves reset, so no release loses S.

* s is static, so the project's smallest inverter serves
xhold_inv1p s_n[1] s[1] vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_inv1n s_n[1] s[1] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_inv0p s_n[0] s[0] vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_inv0n s_n[0] s[0] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum NOR2s, because only rst's fall is timed and 0.84 series pull-ups meet it
xhold_nor1pa hold_mid[1] rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_nor1pb s_held[1] s_n[1] hold_mid[1] vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_nor1na s_held[1] rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_nor1nb s_held[1] s_n[1] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_nor0pa hold_mid[0] rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_nor0pb s_held[0] s_n[0] hold_mid[0] vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_nor0na s_held[0] rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_nor0nb s_held[0] s_n[0] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* route estimates, 1 fF a fanout plus 0.2 fF/um
cw_pout pout vss 11f
cw_mc mc vss 5f
cw_load load vss 5f
cw_held1 s_held[1] vss 3f
cw_held0 s_held[0] vss 3f
.ends
