* ring impulse sensitivity from small charge kicks into one ring node
* Every kick carries the same charge, and the kick period is a whole number of ring cycles plus a
* share of one, so successive kicks land at phases spread over the cycle. The ring node voltages are
* written to jitter_isf.raw for model/jitter.py, which reads each kick's lasting phase shift.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/vco.spice
.include build/presc45.spice
.param vdd=1.8

.param vctrl_v=0.9 b3=1 b2=0 b1=0 b0=0
.param node=1 kick_c=3e-15 period=1.25e-9 kicks=30 spacing=8 settle=15
.param edge=2p width=6p
.param kick_a={kick_c/(width + edge)}
.param kick_period={(spacing + 1/kicks)*period}
.param kick_start={settle*period}
.param tstep={period/200}
.param tstop={kick_start + kicks*kick_period + spacing*period}

vdd vdd 0 {vdd}

* bench inputs
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vpor por 0 0
vvctrl vctrl 0 {vctrl_v}
vband3 band3 0 {b3*vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}

* the pump, amplifier and buffer bias outputs sink from vdd here
xbias bias_en vdd ib_vco vdd vdd vdd 0 bias
xvco vctrl band3 band2 band1 band0 bias_en en por ib_vco ring vdd 0 vco

* ring loads as in the top: the prescaler, outbuf's clock inverter and gated pair with the ring
* selected, its input wire and the ring route
xpresc ring 0 div vdd 0 presc45
xmclkp vco_clk ring vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmclkn vco_clk ring 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
cw_clk vco_clk 0 8f
xmgatep vco_gated_n ring vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgateo vco_gated_n vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgaten vco_gated_n ring vco_gated_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgatee vco_gated_s vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_gated vco_gated_n 0 3f
cw_in ring 0 4f
cw_ring ring 0 22f

* kicks, only the selected node's source is non-zero
ikick1 0 xvco.n1 pulse(0 {(node == 1) ? kick_a : 0} {kick_start} {edge} {edge} {width} {kick_period} {kicks})
ikick2 0 xvco.n2 pulse(0 {(node == 2) ? kick_a : 0} {kick_start} {edge} {edge} {width} {kick_period} {kicks})
ikick3 0 xvco.n3 pulse(0 {(node == 3) ? kick_a : 0} {kick_start} {edge} {edge} {width} {kick_period} {kicks})

* started by one node from the operating point, where bias_en is high and the floor filter settled
.ic v(xvco.n1)=0
.option method=trap
.save v(xvco.n1) v(xvco.n2) v(xvco.n3)
.tran {tstep} {tstop} 0 {tstep}
.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
run
write jitter_isf.raw v(xvco.n1) v(xvco.n2) v(xvco.n3)
quit 0
.endc
.end
