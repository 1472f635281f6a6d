model_pfd: the detector's reset pulse and the pump's current ripple, with reference and divider edges together
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/pfd.spice
.include build/cp.spice
.param vdd=1.8
.csparam vdd_cs={vdd}
.option method=trap klu

vvdd vdd 0 {vdd}

* both clocks from one timing through 300 ohm, as from the logic's buffers
vref ref_src 0 pulse(0 {vdd} 5n 80p 80p 12.42n 25n)
rref ref_src ref 300
vdiv div_src 0 pulse(0 {vdd} 5n 80p 80p 12.42n 25n)
rdiv div_src div 300
ven en 0 {vdd}

* bias with its other consumers as diode loads
xbias vdd ib_cp ib_vco ib_amp ib_buf vdd 0 bias
xload_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector into the pump at code 7, held in the middle of the window
xpfd ref div en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb 0 vdd vdd vdd ib_cp ib_amp out vdd 0 cp
vout out 0 {0.5*vdd}
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f

.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set num_threads=1
set noaskquit
tran 5p 80n
write model_pfd.raw v(up) v(dn) i(vout)
let half = 0.5*vdd_cs
meas tran up_rise when v(up)=$&half rise=1 td=50n
meas tran up_fall when v(up)=$&half fall=1 td=50n
meas tran dn_rise when v(dn)=$&half rise=1 td=50n
meas tran dn_fall when v(dn)=$&half fall=1 td=50n
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
echo "pfd_reset $&up_width $&dn_width"
quit 0
.endc
.end
