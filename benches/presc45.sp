* presc45: divide by 4 and by 5 at 1.3 GHz into the counters' clock pins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/presc45.spice
.include build/scount.spice
.include build/pcount.spice
.param vdd=1.8
.param fin=1.3g
.csparam tin={1/fin}
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}

* ring-like input, 80 ps edges through a kit inverter pair, and the ring's route
vclk clk_src 0 pulse(0 {vdd} {0.25/fin} 80p 80p {0.5/fin-80p} {1/fin})
xdrv1p clkb clk_src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1n clkb clk_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2n clk clkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk clk 0 22f

* modulus control, set for each run
vmc mc 0 0

xpresc clk mc pout vdd 0 presc45

* the divider's load on pout: both counters running at P = 5, S = 2, and the route
vp2 p[2] 0 0
vp1 p[1] 0 {vdd}
vp0 p[0] 0 {vdd}
vs1 s[1] 0 {vdd}
vs0 s[0] 0 0
vrst rst 0 0
xscount pout load s[1] s[0] mc_free vdd 0 scount
xpcount pout rst p[2] p[1] p[0] div load vdd 0 pcount
cw_pout pout 0 11f
cw_mc mc_free 0 5f
cw_div div 0 12f

.option method=trap
.control
set num_threads=1
set noaskquit
let half = 0.5*vdd_cs
let tstep = tin/50
let tsettle = 16*tin
let good = 0
foreach n 4 5
  let ratio = $n
  let vmc_level = (ratio - 4)*vdd_cs
  alter vmc dc = $&vmc_level

  * four output periods to settle, then six measured
  let tstop = tsettle + 7*ratio*tin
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
  let k = 1
  let tlast = -1
  let worst = 0
  while k <= 7
    let tedge = -1
    meas tran tedge when v(pout)=$&half rise=$&k td=$&tsettle
    if tedge < 0
      let okn = 0
    else
      if tlast > 0
        let err = abs((tedge - tlast)/tin - ratio)
        if err > worst
          let worst = err
        end
        if err > 0.25
          let okn = 0
        end
      end
    end
    let tlast = tedge
    let k = k + 1
  end

  echo "ok_div$n = $&okn"
  echo "period_err_div$n = $&worst"
  let good = good + okn
end
echo "ratios_ok = $&good"
quit 0
.endc
.end
