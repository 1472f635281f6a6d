model_pump: up and down current of every pump code into the middle of the window, and the leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/cp.spice
.param vdd=1.8
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vc3 icp[3] 0 0
vc2 icp[2] 0 0
vc1 icp[1] 0 0
vc0 icp[0] 0 0
vout out 0 {0.5*vdd}

xbias vdd ib_cp ib_vco ib_amp ib_buf vdd 0 bias
xload_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp up upb dn dnb icp[3] icp[2] icp[1] icp[0] ib_cp ib_amp out vdd 0 cp

.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set num_threads=1
set noaskquit
let vdd = vdd_cs
let code = 0
while code < 16
  alter vc3 dc = floor(code/8)*vdd
  alter vc2 dc = (floor(code/4) - 2*floor(code/8))*vdd
  alter vc1 dc = (floor(code/2) - 2*floor(code/4))*vdd
  alter vc0 dc = (code - 2*floor(code/2))*vdd

  alter vup dc = vdd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = vdd
  op
  let iup = i(vout)
  echo "pump_up $&code $&iup"
  destroy $curplot

  alter vup dc = 0
  alter vupb dc = vdd
  alter vdn dc = vdd
  alter vdnb dc = 0
  op
  let idn = -i(vout)
  echo "pump_down $&code $&idn"
  destroy $curplot
  let code = code + 1
end

* both switches off at the top code, current out of the node counted positive
alter vdn dc = 0
alter vdnb dc = vdd
op
let ileak = -i(vout)
echo "pump_leak $&ileak"
quit 0
.endc
.end
