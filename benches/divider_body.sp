.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/presc45.spice
.include build/scount.spice
.include build/pcount.spice
.include build/pfd.spice
.include spice/divider.spice
.param vdd=1.8
.csparam tin={1/fin}
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}

* ring-like input, 80 ps edges through a kit inverter pair
vclk clk_src 0 pulse(0 {vdd} {0.25/fin} 80p 80p {0.5/fin-80p} {1/fin})
xdrv1p clkb clk_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1n clkb clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2n clk clkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk clk 0 22f

* ratio word, set for each run, and the reset released after 24 input cycles
vp2 p[2] 0 {vdd}
vp1 p[1] 0 0
vp0 p[0] 0 0
vs1 s[1] 0 0
vs0 s[0] 0 0
vrst rst 0 pwl(0 {vdd} {24/fin} {vdd} {24/fin+100p} 0)

xdiv clk rst p[2] p[1] p[0] s[1] s[0] div pout vdd 0 divider

* loads: the phase detector on div, the trim counter's clock pin on pout
vref ref 0 0
ven en 0 {vdd}
xpfd ref div en up upb dn dnb vdd 0 pfd
cw_div div 0 12f
cw_pout pout 0 5f

.option method=trap klu
.control
set num_threads=1
set noaskquit
let half = 0.5*vdd_cs
let tstep = tin/50
let trel = 24*tin
let good = 0
foreach n 16 17 18 19 20 21 22 23 24 25
  let ratio = $n
  let pmod = floor(ratio/4)
  let smod = ratio - 4*pmod
  let v2 = floor(pmod/4)*vdd_cs
  let v1 = (floor(pmod/2) - 2*floor(pmod/4))*vdd_cs
  let v0 = (pmod - 2*floor(pmod/2))*vdd_cs
  let w1 = floor(smod/2)*vdd_cs
  let w0 = (smod - 2*floor(smod/2))*vdd_cs
  alter vp2 dc = $&v2
  alter vp1 dc = $&v1
  alter vp0 dc = $&v0
  alter vs1 dc = $&w1
  alter vs0 dc = $&w0

  * two output periods to settle, then five measured
  let tstop = trel + 8*ratio*tin
  destroy all
  tran $&tstep $&tstop
  let tend = time[length(time)-1]
  if tend < 0.999*tstop
    echo "error: transient stopped at $&tend"
    quit 1
  end
  let tck = -1
  meas tran tck trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=12
  if tck < 0
    echo "error: no input clock"
    quit 1
  end

  let okn = 1
  let k = 3
  let tlast = -1
  while k <= 8
    let tedge = -1
    meas tran tedge when v(div)=$&half rise=$&k td=$&trel
    if tedge < 0
      let okn = 0
    else
      if tlast > 0
        let err = abs((tedge - tlast)/tin - ratio)
        if err > 0.25
          let okn = 0
        end
      end
    end
    let tlast = tedge
    let k = k + 1
  end
  echo "ok_$n = $&okn"
  let good = good + okn
end
echo "ratios_ok = $&good"
quit 0
.endc
