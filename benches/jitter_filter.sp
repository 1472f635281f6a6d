* loop filter noise at the control node, with the pump off
* A noiseless 1 Tohm resistor sets the filter's operating point at the lock voltage and loads it
* with nothing a pump in its off state would not. The spectrum goes to jitter_filter.txt.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/lf.spice
.param vdd=1.8

.param vctrl_v=0.9
.param f_low=1e3 f_high=1e8
.csparam f_low={f_low} f_high={f_high}

vdd vdd 0 {vdd}
vhold hold 0 dc {vctrl_v} ac 1
rhold hold vctrl 1e12 noisy=0

xlf vctrl zero vdd 0 lf

.control
set noaskquit
set wr_singlescale
noise v(vctrl) vhold dec 10 $&f_low $&f_high
setplot noise1
wrdata jitter_filter.txt onoise_spectrum
quit 0
.endc
.end
