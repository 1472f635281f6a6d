* div_held: pout counted while div_rst is high, from a 1 GHz input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/presc45.spice
.include build/scount.spice
.include build/pcount.spice
.include build/pfd.spice
.include spice/divider.spice
.param vdd=1.8
.param fin=1g
.param trel=1
.param trise=2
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

* ratio word, set for each case
vp2 p[2] 0 {vdd}
vp1 p[1] 0 {vdd}
vp0 p[0] 0 0
vs1 s[1] 0 0
vs0 s[0] 0 0

* reset high, falling at trel and rising again at trise. With both far past the run's end it
* stays high throughout.
vrst rst 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {trise} 0 {trise+100p} {vdd})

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
let good = 0

* held from the start at P = 6, five prescaler periods to settle, then eight counted
foreach s 0 1 2 3
  * destroy all takes the current plot with it, so each case makes its values in const
  setplot const
  destroy all
  let smod = $s
  let w1 = floor(smod/2)*vdd_cs
  let w0 = (smod - 2*floor(smod/2))*vdd_cs
  alterparam trel = 1
  alterparam trise = 2
  reset
  alter vp2 dc = $&vdd_cs
  alter vp1 dc = $&vdd_cs
  alter vp0 dc = 0
  alter vs1 dc = $&w1
  alter vs0 dc = $&w0

  let tset = 20*tin
  let tstop = tset + 50*tin
  tran $&tstep $&tstop
  let tend = time[length(time)-1]
  if tend < 0.999*tstop
    echo "error: transient stopped at $&tend"
    quit 1
  end

  let okn = 1
  let worst = 4
  let k = 1
  let tlast = -1
  while k <= 9
    let tedge = -1
    meas tran tedge when v(pout)=$&half rise=$&k td=$&tset
    if tedge < 0
      let okn = 0
      let worst = 0
    else
      if tlast > 0
        let period = (tedge - tlast)/tin
        if abs(period - 4) > abs(worst - 4)
          let worst = period
        end
      end
    end
    let tlast = tedge
    let k = k + 1
  end
  if abs(worst - 4) > 0.25
    let okn = 0
  end
  echo "period_s$s = $&worst"
  let good = good + okn
end

* released after 24 input cycles and run for four div periods, then held again. Two pout
* periods after the rise are left to settle and the next eight are counted.
foreach n 25 19
  setplot const
  destroy all
  let ratio = $n
  let pmod = floor(ratio/4)
  let smod = ratio - 4*pmod
  let v2 = floor(pmod/4)*vdd_cs
  let v1 = (floor(pmod/2) - 2*floor(pmod/4))*vdd_cs
  let v0 = (pmod - 2*floor(pmod/2))*vdd_cs
  let w1 = floor(smod/2)*vdd_cs
  let w0 = (smod - 2*floor(smod/2))*vdd_cs
  let t1 = 24*tin
  let t2 = t1 + (4*ratio + 0.4)*tin
  alterparam trel = $&t1
  alterparam trise = $&t2
  reset
  alter vp2 dc = $&v2
  alter vp1 dc = $&v1
  alter vp0 dc = $&v0
  alter vs1 dc = $&w1
  alter vs0 dc = $&w0

  let tstop = t2 + 62*tin
  tran $&tstep $&tstop
  let tend = time[length(time)-1]
  if tend < 0.999*tstop
    echo "error: transient stopped at $&tend"
    quit 1
  end

  * the released run must divide by N before the hold means anything
  let okn = 1
  let tdiv2 = -1
  let tdiv3 = -1
  meas tran tdiv2 when v(div)=$&half rise=2 td=$&t1
  meas tran tdiv3 when v(div)=$&half rise=3 td=$&t1
  let released = 0
  if tdiv2 > 0
    if tdiv3 > 0
      if tdiv3 < t2
        let released = (tdiv3 - tdiv2)/tin
      end
    end
  end
  if abs(released - ratio) > 0.25
    let okn = 0
  end
  echo "released_n$n = $&released"

  let worst = 4
  let k = 3
  let tlast = -1
  while k <= 11
    let tedge = -1
    meas tran tedge when v(pout)=$&half rise=$&k td=$&t2
    if tedge < 0
      let okn = 0
      let worst = 0
    else
      if tlast > 0
        let period = (tedge - tlast)/tin
        if abs(period - 4) > abs(worst - 4)
          let worst = period
        end
      end
    end
    let tlast = tedge
    let k = k + 1
  end
  if abs(worst - 4) > 0.25
    let okn = 0
  end
  echo "period_n$n = $&worst"
  let good = good + okn
end
echo "held_ok = $&good"
quit 0
.endc
.end
