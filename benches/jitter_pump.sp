* pump current noise with up and down both on, as in the detector's reset pulse in lock
* The output is held at the lock voltage and its current read as 1 V/A. The spectrum goes to
* jitter_pump.txt as frequency and density.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/cp.spice
.param vdd=1.8

.param vctrl_v=0.9 c3=0 c2=1 c1=1 c0=1
.param f_low=1e3 f_high=1e8
.csparam f_low={f_low} f_high={f_high}

vdd vdd 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vc3 icp[3] 0 {c3*vdd}
vc2 icp[2] 0 {c2*vdd}
vc1 icp[1] 0 {c1*vdd}
vc0 icp[0] 0 {c0*vdd}
vout out 0 dc {vctrl_v} ac 1
hsense sense 0 vout 1

* the ring and buffer bias outputs sink from vdd here
xbias vdd ib_cp vdd ib_amp vdd vdd 0 bias
xcp up upb dn dnb icp[3] icp[2] icp[1] icp[0] ib_cp ib_amp out vdd 0 cp

.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set noaskquit
set wr_singlescale
noise v(sense) vout dec 10 $&f_low $&f_high
setplot noise1
wrdata jitter_pump.txt onoise_spectrum
quit 0
.endc
.end
