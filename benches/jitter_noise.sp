* ring node noise at one bias point of the cycle
* The three ring nodes are held at the voltages that they pass through together at one phase of the
* cycle, and each node's noise current is read through its holding source. Per-device totals go to
* jitter_noise_B_N.txt for noise band B and node N, and each node's capacitance to the log.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/vco.spice
.include build/presc45.spice
.param vdd=1.8

.param vctrl_v=0.9 b3=1 b2=0 b1=0 b0=0
.param v1=0.3 v2=1.5 v3=0.9
.param f_0=1e4 f_1=1e5 f_2=1e6 f_3=1e7 f_node=1e9
.csparam f_0={f_0} f_1={f_1} f_2={f_2} f_3={f_3} f_node={f_node}

vdd vdd 0 {vdd}

* bench inputs, vctrl is the noise input
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vpor por 0 0
vvctrl vctrl 0 dc {vctrl_v} ac 1
vband3 band3 0 {b3*vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}

xbias bias_en vdd ib_vco vdd vdd vdd 0 bias
xvco vctrl band3 band2 band1 band0 bias_en en por ib_vco ring vdd 0 vco

* ring loads as in the sensitivity bench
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

* the operating point has bias_en high and por low, so the floor filter is settled and in the path
* ring nodes held at the bias point, with their currents read as 1 V/A
vhold1 xvco.n1 0 dc {v1}
vhold2 xvco.n2 0 dc {v2}
vhold3 xvco.n3 0 dc {v3}
hsense1 sense1 0 vhold1 1
hsense2 sense2 0 vhold2 1
hsense3 sense3 0 vhold3 1

.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set noaskquit
let omega = 2*pi*f_node

* node capacitance with the other nodes held
alter vvctrl acmag = 0
foreach node 1 2 3
  alter vhold1 acmag = 0
  alter vhold2 acmag = 0
  alter vhold3 acmag = 0
  alter vhold$node acmag = 1
  ac lin 1 $&f_node $&f_node
  let cnode = -imag(i(vhold$node))/omega
  echo "node_c $node $&cnode"
  destroy $curplot
end
alter vhold1 acmag = 0
alter vhold2 acmag = 0
alter vhold3 acmag = 0
alter vvctrl acmag = 1

* noise currents in each band
foreach node 1 2 3
  noise v(sense$node) vvctrl dec 5 $&f_0 $&f_1 1
  print all > jitter_noise_0_{$node}.txt
end
foreach node 1 2 3
  noise v(sense$node) vvctrl dec 5 $&f_1 $&f_2 1
  print all > jitter_noise_1_{$node}.txt
end
foreach node 1 2 3
  noise v(sense$node) vvctrl dec 5 $&f_2 $&f_3 1
  print all > jitter_noise_2_{$node}.txt
end
quit 0
.endc
.end
