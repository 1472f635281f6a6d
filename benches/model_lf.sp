model_lf: the filter's R, C1 and C2 at the corner, read from the lf cell in the middle of the window
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/lf.spice
.param vdd=1.8
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}
vctrl vctrl 0 dc {0.5*vdd} ac 0
vzero zero 0 dc {0.5*vdd - 0.05} ac 0
xlf vctrl zero vdd 0 lf

.control
set num_threads=1
set noaskquit
op
let r = 0.05/i(vzero)
echo "lf_r $&r"
destroy $curplot

* with the other node at ac ground the imaginary current gives each capacitor
alter vctrl ac = 1
ac lin 1 1meg 1meg
let c2 = imag(-i(vctrl))/(2*pi*1e6)
echo "lf_c2 $&c2"
destroy $curplot
alter vctrl ac = 0
alter vzero ac = 1
ac lin 1 1meg 1meg
let c1 = imag(-i(vzero))/(2*pi*1e6)
echo "lf_c1 $&c1"
quit 0
.endc
.end
