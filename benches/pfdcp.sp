pfdcp: static phase error of detector and pump at both ends of the control window, lowest and highest trimmed pump code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/pfd.spice
.include build/cp.spice
.include build/lf.spice
.include build/vset.spice
.param vdd=1.8

.option method=trap klu reltol=1e-4
.csparam vdd_value={vdd}

vvdd vdd 0 {vdd}

* reference and divider clocks through source resistance
vref ref_src 0 pulse(0 {vdd} 10n 80p 80p 12.42n 25n)
rref ref_src ref 300
vdiv div_src 0 pulse(0 {vdd} 10n 80p 80p 12.42n 25n)
rdiv div_src div 300

* preset select and detector enable from the logic
vsel_lo lo_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rsel_lo lo_src sel_lo 1k
vsel_hi hi_src 0 pwl(0 0 4n 0 4.1n 0)
rsel_hi hi_src sel_hi 1k
rsel_mid sel_mid 0 1k
ven en_src 0 pwl(0 0 4n 0 4.1n {vdd})
ren en_src en 1k

* bias with its other consumers as diode loads
xbias vdd ib_cp ib_vco ib_amp ib_buf vdd 0 bias
xload_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump code from the register, set for each code below
vc3 icp[3] 0 0
vc2 icp[2] 0 0
vc1 icp[1] 0 0
vc0 icp[0] 0 0

* detector, pump, filter and preset ladder
xpfd ref div en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp[3] icp[2] icp[1] icp[0] ib_cp ib_amp vctrl vdd 0 cp
xlf vctrl zero vdd 0 lf
xvset sel_lo sel_mid sel_hi vctrl zero vdd 0 vset

.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set num_threads=1
set numdgt=10
let high_level = vdd_value
let half = vdd_value/2

* the ladder's switches add about 0.3 pF to vctrl, so c1 and c2 misweigh the two nodes while they
* relax from the release. The charge of cycles 2 to 5 is fitted as a constant plus a multiple of
* the change in vctrl - zero, and the constant is taken (within 0.1 ps of ten settled cycles at tt).
let step = 0.25n
let first_read = 22.5n
let cycle = 25n
let tstop = 172.5n

* reltol 1e-4 and a 50 ps step, since with the default the charge moved by up to 5 ps of offset
* from run to run as the steps fell differently on the pulse edges
let tmax = 50p

* secant search on the offset, stopped at a step under 2 ps
let tolerance = 2e-12

* only the measured nodes are kept
save v(up) v(dn) v(vctrl) v(zero)

* the trim picks codes 4 to 15 over the corners and ratios, and the zero moves with the pump
* current, so both ends are judged. Code 4 starts from code 15's zero and scaled slope.
* Over the mismatch samples at tt and slow the zero at window end 2 lay 20 to 45 ps after end 1 at
* code 15, so that search starts 30 ps after end 1, which saves a run where it lands within a few ps.
* Code 4's shift from code 15 changes sign between corners, so code 4 starts unshifted.
let window_shift = 30e-12
set failed = 0
set first_code = 1
foreach code 15 4
  let code_value = $code
  let v3 = floor(code_value/8)*high_level
  let v2 = (floor(code_value/4) - 2*floor(code_value/8))*high_level
  let v1 = (floor(code_value/2) - 2*floor(code_value/4))*high_level
  let v0 = (code_value - 2*floor(code_value/2))*high_level
  alter vc3 dc = v3
  alter vc2 dc = v2
  alter vc1 dc = v1
  alter vc0 dc = v0

  foreach window 1 2
    if $window eq 1
      alter @vsel_lo[pwl] = [ 0 $&high_level 4n $&high_level 4.1n 0 ]
      alter @vsel_hi[pwl] = [ 0 0 4n 0 4.1n 0 ]
    else
      alter @vsel_lo[pwl] = [ 0 0 4n 0 4.1n 0 ]
      alter @vsel_hi[pwl] = [ 0 $&high_level 4n $&high_level 4.1n 0 ]
    end

    * where the search starts, and with what slope
    set bracket = 0
    if $first_code eq 1
      if $window eq 1
        set bracket = 1
      else
        let shifted = ($zero_1) + window_shift
        set start = "$&shifted"
        set slope = $slope_1
      end
    else
      let scale = (code_value + 1)/($first_value + 1)
      if $window eq 1
        set start = $zero_1
        let scaled = ($slope_1)*scale
      else
        set start = $zero_2
        let scaled = ($slope_2)*scale
      end
      set slope = "$&scaled"
    end

    * secant search on the divider delay, at most five runs
    set found = 0
    let k = 0
    while k < 5
      if k eq 0
        if $bracket eq 1
          let offset = -200e-12
        else
          let offset = $start
        end
      else
        if k eq 1
          if $bracket eq 1
            let offset = 200e-12
          else
            let offset = $next
          end
        else
          let offset = $next
        end
      end
      let delay = 10n + offset
      set offset_now = "$&offset"
      alter @vdiv[pulse] = [ 0 $&high_level $&delay 80p 80p 12.42n 25n ]
      tran $&step $&tstop 0 $&tmax

      if $bracket eq 1
        if k eq 0
          meas tran reset_up trig v(up) val=$&half rise=5 targ v(up) val=$&half fall=5
        end
        if k eq 1
          meas tran reset_dn trig v(dn) val=$&half rise=5 targ v(dn) val=$&half fall=5
        end
      end

      * charge per cycle against the change of vctrl - zero, least squares over cycles 2 to 5
      linearize v(vctrl) v(zero)
      let sum_x = 0
      let sum_y = 0
      let sum_xx = 0
      let sum_xy = 0
      let j = 2
      while j < 6
        let index_a = floor((first_read + j*cycle)/step + 0.5)
        let index_b = floor((first_read + (j + 1)*cycle)/step + 0.5)
        let dv = v(vctrl)[index_b] - v(vctrl)[index_a]
        let dz = v(zero)[index_b] - v(zero)[index_a]
        let y = 2.1p*dv + 42p*dz
        let x = dv - dz
        let sum_x = sum_x + x
        let sum_y = sum_y + y
        let sum_xx = sum_xx + x*x
        let sum_xy = sum_xy + x*y
        let j = j + 1
      end
      let charge = (sum_y*sum_xx - sum_x*sum_xy)/(4*sum_xx - sum_x*sum_x)
      set charge_now = "$&charge"
      destroy all
      echo code $code window $window run $&k offset $offset_now charge $charge_now

      * slope from the last two runs, or the starting slope for a first run
      set judged = 1
      if k eq 0
        if $bracket eq 1
          set judged = 0
        end
      else
        let difference = ($charge_now) - ($charge_prev)
        if difference eq 0
          echo equal pump charge at two offsets at code $code window end $window
          set failed = 1
          set judged = 0
          let k = 5
        else
          let slope_now = difference/(($offset_now) - ($offset_prev))
          set slope = "$&slope_now"
        end
      end
      if $bracket eq 1
        if k eq 1
          let product = ($charge_prev)*($charge_now)
          if product > 0
            echo no zero of the pump charge between -200 and 200 ps at code $code window end 1
            set failed = 1
            set judged = 0
            let k = 5
          end
        end
      end

      if $judged eq 1
        let next_offset = ($offset_now) - ($charge_now)/($slope)
        set next = "$&next_offset"
        let moved = abs(next_offset - offset)
        if moved < tolerance
          set found = 1
          let k = 5
        end
      end
      set offset_prev = $offset_now
      set charge_prev = $charge_now
      let k = k + 1
    end

    if $found eq 0
      echo no convergence at code $code window end $window
      set failed = 1
    end
    if $failed eq 1
      quit 1
    end

    * last secant zero in ps, positive when the divider edge lags the reference
    let error = 1e12*($next)
    if $window eq 1
      set error_lo = "$&error"
    else
      set error_hi = "$&error"
    end
    if $first_code eq 1
      if $window eq 1
        set zero_1 = $next
        set slope_1 = $slope
      else
        set zero_2 = $next
        set slope_2 = $slope
      end
    end
  end

  let spe_lo = ($error_lo)
  let spe_hi = ($error_hi)
  let spe = abs(spe_lo)
  if abs(spe_hi) > spe
    let spe = abs(spe_hi)
  end
  echo code{$code}_spe_lo_ps = $&spe_lo
  echo code{$code}_spe_hi_ps = $&spe_hi
  echo spe_ps = $&spe
  set first_code = 0
  set first_value = $code
end

quit 0
.endc
.end
