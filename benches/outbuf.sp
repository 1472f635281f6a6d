outbuf: clock mux hand-over, output duty and stopped ring
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/tspc_dff.spice
.include build/tg_latch.spice
.include build/outbuf.spice
.param vdd=1.8

.option method=trap klu
.param tvco=1n tbyp=100.37n duty=0.5 park_low=0 park_high=1
.param tpor=250n ts1=330n ts2=710n ts3=1060n ts4=1450n

vvdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vgnd vss 0 0

* ring and bypass clocks through source resistance
vvco vco_src 0 pulse({vdd*park_low} {vdd*park_high} 0.3n 60p 60p {duty*tvco-60p} {tvco})
rvco vco_src in_vco 300
vbyp byp_src 0 pulse(0 {vdd} 1.7n 80p 80p {0.5*tbyp-80p} {tbyp})
rbyp byp_src in_byp 300

* select and power-on reset from the logic
vsel sel_src 0 pwl(0 {vdd} {ts1} {vdd} {ts1+100p} 0 {ts2} 0 {ts2+100p} {vdd} {ts3} {vdd} {ts3+100p} 0 {ts4} 0 {ts4+100p} {vdd})
rsel sel_src sel_byp 1k
vpor por_src 0 pwl(0 {vdd} {tpor} {vdd} {tpor+100p} 0)
rpor por_src por 1k

x1 in_vco in_byp sel_byp por out on_byp vdd vss outbuf

* clk_out load and a logic input on on_byp
cload out 0 200f
xload_p on_byp_n on_byp vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n on_byp_n on_byp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* storage nodes start wrong, with the ring side on and the bypass side off
.ic v(x1.xvco_sync.a)=0 v(x1.xvco_sync.b)={vdd} v(x1.vco_sync_qb)=0
.ic v(x1.xvco_en.a)=0 v(x1.xvco_en.b)={vdd} v(x1.vco_en_qb)=0
.ic v(x1.byp_sync_m)=0 v(x1.byp_sync_n)={vdd} v(x1.byp_en_m)=0 v(x1.byp_en_n)={vdd}
.ic v(x1.byp_hold_m)=0 v(x1.byp_hold_n)={vdd}

.control
set num_threads=1
set failed = 0
set worst_ratio = 1e3
set worst_delay = 0
set worst_duty = 0
set power = -1
set stopped = 1

* hand-overs at four phases of the bypass clock
* the bypass periods sit 0.37% off a multiple of the ring period, so every hand-over meets the ring at another phase.
foreach period_vco 1e-9 4e-9
  foreach period_byp 100.37e-9 10.037e-9
    let tb = $period_byp
    let t_por = 2.5*tb
    let t1 = 3.3*tb
    let t2 = 7.1*tb
    let t3 = 10.6*tb
    let t4 = 14.45*tb
    let t_stop = 18*tb
    let t_step = $period_vco/50
    alterparam tvco = $period_vco
    alterparam tbyp = $period_byp
    alterparam duty = 0.5
    alterparam park_low = 0
    alterparam park_high = 1
    alterparam tpor = $&t_por
    alterparam ts1 = $&t1
    alterparam ts2 = $&t2
    alterparam ts3 = $&t3
    alterparam ts4 = $&t4
    reset
    tran $&t_step $&t_stop 0 $&t_step

    let tv = $period_vco
    let tb = $period_byp
    let t1 = 3.3*tb
    let t_stop = 18*tb
    let half = mean(v(vdd))/2
    let ratio_case = 1e3

    * edges from two old periods before each toggle to a few new periods after the new enable
    foreach k 1 2 3 4
      let ts = t1
      let to_bypass = 0
      if $k eq 2
        let ts = 7.1*tb
        let to_bypass = 1
      end
      if $k eq 3
        let ts = 10.6*tb
      end
      if $k eq 4
        let ts = 14.45*tb
        let to_bypass = 1
      end
      let t_on = -100
      let t_off = -100
      if to_bypass eq 1
        meas tran t_on when v(x1.byp_en)=$&half rise=1 from=$&ts > /dev/null
        meas tran t_off when v(x1.vco_en)=$&half fall=1 from=$&ts > /dev/null
        let ws = ts - 2*tv
        let we = t_on + 2*tb
      else
        meas tran t_on when v(x1.vco_en)=$&half rise=1 from=$&ts > /dev/null
        meas tran t_off when v(x1.byp_en)=$&half fall=1 from=$&ts > /dev/null
        let ws = ts - 2*tb
        let we = t_on + 4*tv
      end
      if t_on lt ts or t_off lt ts or t_on lt t_off
        echo error: hand-over after $&ts did not finish in order, ring $period_vco, bypass $period_byp
        set failed = 1
      end

      * ring enable delay from the falling edge
      let t_fall = -100
      if to_bypass eq 1
        meas tran t_fall when v(in_vco)=$&half fall=last from=$&ts to=$&t_off > /dev/null
        let delay = t_off - t_fall
      else
        meas tran t_fall when v(in_vco)=$&half fall=last from=$&ts to=$&t_on > /dev/null
        let delay = t_on - t_fall
      end
      if t_fall lt 0
        echo error: no ring edge before the enable, ring $period_vco, bypass $period_byp
        set failed = 1
      end
      if delay gt $worst_delay
        set worst_delay = "$&delay"
      end

      * count the crossings first, so that no measure runs past the last one
      let we = min(we, t_stop - 0.01*tb)
      let above = v(out) gt half
      let n = length(above)
      let change = abs(above[1,n-1] - above[0,n-2])
      let inside = (time[0,n-2] gt ws)*(time[1,n-1] lt we)
      let crossings = mean(change*inside)*(n - 1)

      let last_edge = -1
      let last_side = 2
      let edges = 0
      let j = 1
      while j lt crossings + 0.5
        let tx = -100
        meas tran tx when v(out)=$&half cross=$&j from=$&ws > /dev/null
        if tx lt 0
          echo error: edge $&j after $&ws not found, ring $period_vco, bypass $period_byp
          set failed = 1
        end
        if tx ge ws and tx le we
          let ven = 0
          let vbe = 0
          meas tran ven find v(x1.vco_en) at=$&tx > /dev/null
          meas tran vbe find v(x1.byp_en) at=$&tx > /dev/null
          let side = last_side
          if ven gt half
            let side = 1
          end
          if vbe gt half
            let side = 2
          end
          if last_edge gt 0
            let bound = tv
            if side eq 2 or last_side eq 2
              let bound = tb
            end
            let ratio = (tx - last_edge)/bound
            if ratio lt $worst_ratio
              set worst_ratio = "$&ratio"
            end
            if ratio lt ratio_case
              let ratio_case = ratio
            end
          end
          let last_edge = tx
          let last_side = side
          let edges = edges + 1
        end
        let j = j + 1
      end
      if edges lt 6
        echo error: too few output edges after $&ts, ring $period_vco, bypass $period_byp
        set failed = 1
      end
    end
    echo case ring $period_vco bypass $period_byp shortest pulse ratio $&ratio_case
  end
end

* output duty against ring input duty
foreach case 1 2 3 4
  set period_vco = 1e-9
  set duty_source = 0.5
  if $case eq 1
    set duty_source = 0.48
  end
  if $case eq 3
    set duty_source = 0.52
  end
  if $case eq 4
    set period_vco = 4e-9
  end
  let t_stop = 50n + 12*$period_vco
  let t_step = $period_vco/100
  alterparam tvco = $period_vco
  alterparam tbyp = 10.037n
  alterparam duty = $duty_source
  alterparam park_low = 0
  alterparam park_high = 1
  alterparam tpor = 10n
  alterparam ts1 = 0.2n
  alterparam ts2 = 1
  alterparam ts3 = 2
  alterparam ts4 = 3
  reset
  tran $&t_step $&t_stop 0 $&t_step

  let t_start = 50n
  let t_stop = 50n + 12*$period_vco
  let half = mean(v(vdd))/2
  let duty_in = 0
  let duty_out = 0
  let first = 1
  foreach node in_vco out
    let r_first = -1
    let r_last = -1
    meas tran r_first when v($node)=$&half rise=1 from=$&t_start > /dev/null
    meas tran r_last when v($node)=$&half rise=9 from=$&t_start > /dev/null
    if r_first lt 0 or r_last le r_first
      echo error: no period on $node
      set failed = 1
    end
    let high = 0
    let k = 1
    while k le 8
      let r = -1
      let f = -1
      meas tran r when v($node)=$&half rise=$&k from=$&t_start > /dev/null
      meas tran f when v($node)=$&half fall=1 from=$&r > /dev/null
      if r lt 0 or f lt r
        echo error: no edge on $node
        set failed = 1
      end
      let high = high + f - r
      let k = k + 1
    end
    if first eq 1
      let duty_in = high/(r_last - r_first)
    else
      let duty_out = high/(r_last - r_first)
    end
    let first = 0
  end
  let err = 100*abs(duty_out - duty_in)
  echo case ring $period_vco input duty $&duty_in output duty $&duty_out
  if err gt $worst_duty
    set worst_duty = "$&err"
  end

  if $case eq 2
    let supply_current = 1
    let p_start = t_stop - 2*10.037n
    meas tran supply_current avg i(vvdd) from=$&p_start to=$&t_stop > /dev/null
    if supply_current ge 0
      echo error: no supply current
      set failed = 1
    end
    let power_value = -1e3*supply_current*2*half
    set power = "$&power_value"
  end
end

* stopped ring with por held, in_vco parked high then low
foreach level 1 0
  alterparam tvco = 1n
  alterparam tbyp = 10.037n
  alterparam duty = 0.5
  alterparam park_low = $level
  alterparam park_high = $level
  alterparam tpor = 1
  alterparam ts1 = 0.2n
  alterparam ts2 = 1
  alterparam ts3 = 2
  alterparam ts4 = 3
  reset
  tran 0.1n 2u 0 0.1n

  let tb = 10.037n
  let t_stop = 2u
  let half = mean(v(vdd))/2

  * the bypass source is high from 1.78 ns into each of its periods
  let k = 1
  while k le 5
    let t_high = (floor((t_stop - 1.7n)/tb) - k + 0.3)*tb + 1.7n
    let t_low = t_high + 0.5*tb
    let level_high = -100
    let level_low = -100
    meas tran level_high find v(out) at=$&t_high > /dev/null
    meas tran level_low find v(out) at=$&t_low > /dev/null
    if level_high lt -50 or level_low lt -50
      echo error: output not found
      set failed = 1
    end
    if level_high lt 1.6*half or level_low gt 0.4*half
      set stopped = 0
    end
    let k = k + 1
  end
  let level_on_byp = -100
  let level_byp_en = -100
  let level_vco_en = -100
  meas tran level_on_byp find v(on_byp) at=$&t_stop > /dev/null
  meas tran level_byp_en find v(x1.byp_en) at=$&t_stop > /dev/null
  meas tran level_vco_en find v(x1.vco_en) at=$&t_stop > /dev/null
  if level_on_byp lt -50 or level_byp_en lt -50 or level_vco_en lt -50
    echo error: state not found
    set failed = 1
  end
  if level_on_byp lt 1.6*half or level_byp_en lt 1.6*half or level_vco_en gt 0.4*half
    set stopped = 0
  end
  echo case parked $level on_byp $&level_on_byp out high $&level_high out low $&level_low
end

if $failed eq 1
  echo error: a measurement failed
  quit 1
end
let delay_value = 1e12*$worst_delay
echo min_pulse_ratio = $worst_ratio
echo duty_err_pct = $worst_duty
echo stopped_ok = $stopped
echo enable_delay_ps = $&delay_value
echo power_mw = $power
quit 0
.endc
.end
