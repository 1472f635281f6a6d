pwd: pulse-width detector threshold, fed by the phase detector and loaded by the pump
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/pfd.spice
.include build/cp.spice
.include build/lf.spice
.include build/vset.spice
.include build/pwd.spice
.param vdd=1.8
.option method=trap klu
.csparam vdd_value={vdd}

vvdd vdd 0 {vdd}

* reference and divider clocks through source resistance, set per run below
vref ref_src 0 pulse(0 {vdd} 12n 80p 80p 2.42n 5n)
rref ref_src ref 300
vdiv div_src 0 pulse(0 {vdd} 12.2n 80p 80p 2.42n 5.1n)
rdiv div_src div 300

* detector enable, middle tap and clear from the logic
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 1k
vmid mid_src 0 {vdd}
rmid mid_src sel_mid 1k
rsel_lo sel_lo 0 1k
rsel_hi sel_hi 0 1k
vclr clr_src 0 pulse(0 {vdd} 8n 100p 100p 1n 5n)
rclr clr_src clr 1k

* bias with its other consumers as diode loads
xbias vdd ib_cp ib_vco ib_amp ib_buf vdd 0 bias
xload_vco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector, pump at code 7 into the filter held at the middle tap, and the pulse-width detector
xpfd ref div en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb 0 vdd vdd vdd ib_cp ib_amp vctrl vdd 0 cp
xlf vctrl zero vdd 0 lf
xvset sel_lo sel_mid sel_hi vctrl zero vdd 0 vset
xpwd up dn clr pw_long vdd 0 pwd

* route estimates as in the analog core, and the logic's input
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_long pw_long 0 10f

.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set num_threads=1
set numdgt=6
let high_level = vdd_value
let half = vdd_value/2
set failed = 0

* Pulses of growing width come from a lagging clock whose period is longer by the step. A coarse
* run in 100 ps steps finds the threshold, and runs in 20 ps steps around it give the figure for
* up and for dn, with the time step held to 20 ps so that the measured widths step evenly.
* Every pulse is read 4.9 ns after its edge and cleared from 5 ns, so the clear ends 1.8 ns before
* the next pulse. A clear that overlaps a pulse hides the set of any pulse whose setb recovers
* before the clear ends.
let period = 8n
let first = 12n
let clear_delay = 5n
let first_clear = first - period + clear_delay
let tmax = 50p
let fine_max = 20p
let runs = 3
set coarse = 0
set sweep_ok = 1
let run = 0
while run < runs
  if run eq 0
    set side = up
    set direction = 1
    let step = 100p
    let start = 0.2n
    let cycles = 29
  else
    let step = 20p
    let start = $coarse - 60p
    let cycles = 12
    if run eq 1
      set side = up
      set direction = 1
    else
      set side = dn
      set direction = 2
    end
  end
  let lag_period = period + step
  let lag_first = first + start
  let high_time = period/2 - 80p
  if $direction eq 1
    alter @vref[pulse] = [ 0 $&high_level $&first 80p 80p $&high_time $&period ]
    alter @vdiv[pulse] = [ 0 $&high_level $&lag_first 80p 80p $&high_time $&lag_period ]
  else
    alter @vref[pulse] = [ 0 $&high_level $&lag_first 80p 80p $&high_time $&lag_period ]
    alter @vdiv[pulse] = [ 0 $&high_level $&first 80p 80p $&high_time $&period ]
  end
  alter @vclr[pulse] = [ 0 $&high_level $&first_clear 100p 100p 1n $&period ]
  let stop = first + cycles*period
  if run eq 0
    tran 20p $&stop 0 $&tmax
  else
    tran 20p $&stop 0 $&fine_max
  end

  * pw_long after each pulse, then the first pulse that sets it
  let index = -1
  let errors = 0
  let k = 0
  while k < cycles
    let sample = first + k*period + clear_delay - 0.1n
    meas tran level find v(pw_long) at=$&sample
    if level > half
      if index < 0
        let index = k
      end
    else
      if index >= 0
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  if index < 1
    echo no pulse of the $side run at step $&step sets pw_long after one that leaves it clear
    set failed = 1
    let run = runs
  else
    let before = first + index*period - 0.5n
    meas tran width_set trig v($side) val=$&half rise=1 td=$&before targ v($side) val=$&half fall=1 td=$&before
    let before = before - period
    meas tran width_clear trig v($side) val=$&half rise=1 td=$&before targ v($side) val=$&half fall=1 td=$&before
    if run eq 0
      let coarse_start = start + (index - 1)*step
      set coarse = "$&coarse_start"
    else
      let threshold = width_set*1e9
      let longest_clear = width_clear*1e9
      echo threshold_ns = $&threshold
      echo longest_clear_ns = $&longest_clear
    end
    echo sweep_errors = $&errors
    if errors > 0
      set sweep_ok = 0
    end
  end
  destroy all
  let run = run + 1
end
echo sweep_ok = $sweep_ok

* settled loop: 40 MHz with the divider edge 150 ps late, then 150 ps early, pw_long cleared once
set settled_ok = 1
set widest = 0
let settled_period = 25n
let settled_stop = first + 3*settled_period
foreach direction 1 2
  let late = first + 150p
  if $direction eq 1
    set side = up
    alter @vref[pulse] = [ 0 $&high_level $&first 80p 80p 12.42n $&settled_period ]
    alter @vdiv[pulse] = [ 0 $&high_level $&late 80p 80p 12.42n $&settled_period ]
  else
    set side = dn
    alter @vref[pulse] = [ 0 $&high_level $&late 80p 80p 12.42n $&settled_period ]
    alter @vdiv[pulse] = [ 0 $&high_level $&first 80p 80p 12.42n $&settled_period ]
  end
  alter @vclr[pulse] = [ 0 $&high_level $&first_clear 100p 100p 1n 1u ]
  tran 20p $&settled_stop 0 $&tmax
  meas tran width trig v($side) val=$&half rise=3 targ v($side) val=$&half fall=3
  meas tran highest max v(pw_long) from=$&first
  if width > $widest
    set widest = "$&width"
  end
  if highest > half
    set settled_ok = 0
  end
  destroy all
end
let widest_ns = $widest*1e9
echo settled_width_ns = $&widest_ns
echo settled_ok = $settled_ok

* loop 10 ns off: the first pulse sets pw_long, a clear resets it and the next pulse sets it again
let late = first + 10n
let long_period = 20n
let long_stop = first + 2*long_period
let clear_at = first + 12n
alter @vref[pulse] = [ 0 $&high_level $&first 80p 80p 9.92n $&long_period ]
alter @vdiv[pulse] = [ 0 $&high_level $&late 80p 80p 9.92n $&long_period ]
alter @vclr[pulse] = [ 0 $&high_level $&clear_at 100p 100p 1n 1u ]
tran 20p $&long_stop 0 $&tmax
let probe = first + 11.5n
meas tran after_first find v(pw_long) at=$&probe
let probe = first + 19.5n
meas tran after_clear find v(pw_long) at=$&probe
let probe = long_stop - 0.1n
meas tran after_second find v(pw_long) at=$&probe
let long_ok = (after_first gt half) & (after_clear lt half) & (after_second gt half)
echo long_ok = $&long_ok
let flags_ok = long_ok & ($settled_ok eq 1) & ($sweep_ok eq 1)
echo flags_ok = $&flags_ok

if $failed eq 1
  quit 1
end
quit 0
.endc
.end
