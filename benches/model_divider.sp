model_divider: latency from the ring edge that ends a count to the divider's rising edge, at N = 16
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/presc45.spice
.include build/scount.spice
.include build/pcount.spice
.include build/pfd.spice
.include spice/divider.spice
.param vdd=1.8
.param fin=400meg
.csparam tin={1/fin}
.csparam vdd_cs={vdd}
.option method=trap klu

vdd vdd 0 {vdd}

* ring-like clock with real edges from two inverters
vclk clk_src 0 pulse(0 {vdd} {0.25/fin} 80p 80p {0.5/fin-80p} {1/fin})
xdrv1p clkb clk_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1n clkb clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2n clk clkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk clk 0 22f

* N = 16: P = 4, S = 0
vp2 p[2] 0 {vdd}
vp1 p[1] 0 0
vp0 p[0] 0 0
vs1 s[1] 0 0
vs0 s[0] 0 0
vrst rst 0 pwl(0 {vdd} {8/fin} {vdd} {8/fin+100p} 0)
xdiv clk rst p[2] p[1] p[0] s[1] s[0] div pout vdd 0 divider

* the detector as the divider's load
vref ref 0 0
ven en 0 {vdd}
xpfd ref div en up upb dn dnb vdd 0 pfd
cw_div div 0 12f
cw_pout pout 0 5f

.control
set num_threads=1
set noaskquit
let tstep = tin/50
let tstop = 60*tin
tran $&tstep $&tstop
let half = 0.5*vdd_cs

* the input edges before the second and third divider edges
let k = 2
while k < 4
  meas tran tdiv when v(div)=$&half rise=$&k
  let tin_edge = 0
  let n = 1
  while n < 60
    meas tran tclk when v(clk)=$&half rise=$&n
    if tclk > tdiv
      break
    end
    let tin_edge = tclk
    let n = n + 1
  end
  let latency = tdiv - tin_edge
  echo "divider_latency $&latency $&tin"
  let k = k + 1
end
quit 0
.endc
.end
