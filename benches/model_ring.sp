model_ring: tuning curve of every band, one control voltage after another in one transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/vco.spice
.include build/presc45.spice
.include build/tspc_dff.spice
.include build/tg_latch.spice
.include build/outbuf.spice
.param vdd=1.8

* Bands first to first + bands - 1 in turn, vctrl stepping from low to high in even bands and back in odd ones, so that
* vctrl never steps by more than one point and a band change leaves it where it was.
.param points=9 low=0.30 high=0.70 first=0 bands=16 tstart=20n twin=14n
.param tstop={tstart + bands*points*twin}
.option method=trap klu

vvdd vdd 0 {vdd}
vgnd vss 0 0
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vpor por 0 0

bindex index 0 v = max(0, min(bands*points - 1, floor((time - tstart)/twin)))
bcount count 0 v = floor(v(index)/points)
bband band 0 v = first + v(count)
bpos pos 0 v = (v(index) - points*v(count)) * (1 - 2*(v(count) - 2*floor(v(count)/2)))
+ + (points - 1)*(v(count) - 2*floor(v(count)/2))
bvctrl vctrl_src 0 v = {vdd}*({low} + ({high} - {low})*v(pos)/({points} - 1))
bband0 band0_src 0 v = {vdd}*(v(band) - 2*floor(v(band)/2))
bband1 band1_src 0 v = {vdd}*(floor(v(band)/2) - 2*floor(v(band)/4))
bband2 band2_src 0 v = {vdd}*(floor(v(band)/4) - 2*floor(v(band)/8))
bband3 band3_src 0 v = {vdd}*floor(v(band)/8)

* 20 ps edges on the stepped inputs
rvctrl vctrl_src vctrl 1k
cvctrl vctrl 0 20f
rband0 band0_src band0 1k
cband0 band0 0 20f
rband1 band1_src band1 1k
cband1 band1 0 20f
rband2 band2_src band2 1k
cband2 band2 0 20f
rband3 band3_src band3 1k
cband3 band3 0 20f

* the pump, amplifier and buffer bias outputs sink from vdd here
xbias bias_en vdd ib_vco vdd vdd vdd vss bias
xvco vctrl band3 band2 band1 band0 bias_en en por ib_vco ring vdd vss vco

* the top's loads on the ring output
xpresc ring vss div vdd vss presc45
xbuf ring vss vss vss clk_out on_byp vdd vss outbuf
cload clk_out 0 200f
cw_ring ring 0 22f

* started from the operating point with the last stage at mid-supply, where bias_en is high, the
* floor filter settled and the tied bank plates near their running level, with por low and outbuf
* on the ring
.ic v(xvco.n3)={0.5*vdd}
.ic v(xbuf.xvco_sync.a)=0 v(xbuf.xvco_sync.b)={vdd} v(xbuf.vco_sync_qb)=0
.ic v(xbuf.xvco_en.a)=0 v(xbuf.xvco_en.b)={vdd} v(xbuf.vco_en_qb)=0
.ic v(xbuf.byp_sync_m)=0 v(xbuf.byp_sync_n)={vdd} v(xbuf.byp_en_m)=0 v(xbuf.byp_en_n)={vdd}
.ic v(xbuf.byp_hold_m)=0 v(xbuf.byp_hold_n)={vdd}

.tran 20p {tstop}
.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set num_threads=1
run
write model_ring.raw v(ring) v(vctrl) v(index)
quit 0
.endc
.end
