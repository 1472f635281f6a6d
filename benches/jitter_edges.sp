* divider and detector edges at one output frequency, for the jitter that they add
* One reference edge falls between two divider edges, so that up rises from the reference and dn
* from the divider in separate windows.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/presc45.spice
.include build/scount.spice
.include build/pcount.spice
.include build/pfd.spice
.include spice/divider.spice
.param vdd=1.8
.param fin=1000meg tref=70n tstop=100n
.param p2=1 p1=1 p0=0 s1=0 s0=1
.csparam tin={1/fin} tstop={tstop}
.option method=trap

vdd vdd 0 {vdd}

* ring-like clock with real edges from two inverters
vclk clk_src 0 pulse(0 {vdd} {0.25/fin} 80p 80p {0.5/fin-80p} {1/fin})
xdrv1p clkb clk_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1n clkb clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2n clk clkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk clk 0 22f

* ratio, N = 25 here
vp2 p[2] 0 {p2*vdd}
vp1 p[1] 0 {p1*vdd}
vp0 p[0] 0 {p0*vdd}
vs1 s[1] 0 {s1*vdd}
vs0 s[0] 0 {s0*vdd}
vrst rst 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
xdiv clk rst p[2] p[1] p[0] s[1] s[0] div pout vdd 0 divider

* detector, the reference through the logic's buffer resistance
vref ref_src 0 pwl(0 0 {tref} 0 {tref+80p} {vdd})
rref ref_src ref 300
ven en 0 {vdd}
xpfd ref div en up upb dn dnb vdd 0 pfd
cw_div div 0 12f
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f

.control
set noaskquit
save all
let tstep = tin/50
tran $&tstep $&tstop
write jitter_edges.raw all
quit 0
.endc
.end
