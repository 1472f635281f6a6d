* pump current and filter values for the loop bench and its model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/cp.spice
.include build/lf.spice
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
xcp up upb dn dnb icp[3] icp[2] icp[1] icp[0] ib_cp ib_amp out vdd 0 cp

* filter alone, 100 mV across its resistor
vfr fr 0 dc {0.5*vdd} ac 0
vfz fz 0 dc {0.5*vdd-0.1} ac 0
xlf fr fz vdd 0 lf

.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set noaskquit
let vdd = vdd_cs

* up and down current at every code into the middle of the window
let code = 0
while code < 16
  let v3 = floor(code/8)*vdd
  let v2 = (floor(code/4) - 2*floor(code/8))*vdd
  let v1 = (floor(code/2) - 2*floor(code/4))*vdd
  let v0 = (code - 2*floor(code/2))*vdd
  alter vc3 dc = v3
  alter vc2 dc = v2
  alter vc1 dc = v1
  alter vc0 dc = v0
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

* resistor from its DC current, each capacitor from the reactive current with the other node held
op
let r = 0.1/i(vfz)
echo "filter_r $&r"
destroy $curplot
alter vfz ac = 1
ac lin 1 1meg 1meg
let c1 = -imag(i(vfz))/(2*pi*1e6)
echo "filter_c1 $&c1"
destroy $curplot
alter vfz ac = 0
alter vfr ac = 1
ac lin 1 1meg 1meg
let c2 = -imag(i(vfr))/(2*pi*1e6)
echo "filter_c2 $&c2"
quit 0
.endc
.end
