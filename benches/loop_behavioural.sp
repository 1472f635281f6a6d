clkgen behavioural closed loop at N = 25

* loop parameters
.param icp=12.8u
.param r=20k
.param c1=42p
.param c2=2.1p
.param kvco=460meg
.param f0=1000meg
.param v0=0.9
.param n=25
.param phase0=2n

* start and run
.param fref=40meg
.param vstart=0.9
.param fmin=250meg
.param fmax=1.3g
.param tdiv0=5n
.param tstop=2.5u
* The detector sees each edge at the next time point, so tmax sets its timing resolution.
.param tmax=5p
.param settle_window=150p

.csparam icp={icp}
.csparam r={r}
.csparam c1={c1}
.csparam c2={c2}
.csparam kvco={kvco}
.csparam n={n}
.csparam fref={fref}
.csparam tref0={tdiv0+phase0}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam settle_window={settle_window}

.option method=trap

* reference
vref ref 0 pulse(0 1 {tdiv0+phase0-25p} 50p 50p {0.5/fref-50p} {1/fref})

* detector with reset delay
.model clock_adc adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model pump_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model high d_pullup(load=0)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.model reset_gate d_and(rise_delay=300p fall_delay=5p)

aref [ref] [ref_d] clock_adc
adiv [div] [div_d] clock_adc
aone one high
aup one ref_d NULL reset up_d NULL flop
adn one div_d NULL reset dn_d NULL flop
areset [up_d dn_d] reset reset_gate
aupa [up_d] [up] pump_dac
adna [dn_d] [dn] pump_dac

* pump and filter
bcp 0 vctrl i={icp}*(v(up)-v(dn))
rf vctrl zero {r}
cf1 zero 0 {c1} ic={vstart}
cf2 vctrl 0 {c2} ic={vstart}

* oscillator phase in cycles
bfreq freq 0 v=min(max({f0}+{kvco}*(v(vctrl)-{v0}), {fmin}), {fmax})
bphase 0 phase i=1e-12*v(freq)
cphase phase 0 1p ic={n-(f0+kvco*(vstart-v0))*tdiv0}

* divider from the phase
* The phase node is never wrapped. The sine takes it modulo n, and the node is linear, so
* its 2500 V at the end of the run costs no accuracy.
bdiv div 0 v=0.5+0.5*tanh(100*sin(2*pi*v(phase)/{n}))

.control
set num_threads=1
set norefvalue
tran 1n $&tstop 0 $&tmax uic
rusage time
set tran_plot = $curplot

* control voltage for plots
linearize v(vctrl) v(zero) v(freq)
wrdata loop_behavioural_vctrl.dat v(vctrl) v(zero) v(freq)
setplot $tran_plot

* textbook loop figures
let cs = c1*c2/(c1+c2)
let freqs = 10k*10^(vector(1201)/200)
let s = j(2*pi*freqs)
let z = (1+s*r*c1)/(s*(c1+c2)*(1+s*r*cs))
* includes half a reference period of sampling delay
let gain = icp*kvco*z/(s*n)*exp(-s/(2*fref))
let mag_open = mag(gain)
let mag_closed = mag(gain/(1+gain))
let k = 0
let fc = -1
let bw = -1
while k < 1200
  if fc < 0
    if mag_open[k+1] < 1
      let x = ln(mag_open[k])/(ln(mag_open[k])-ln(mag_open[k+1]))
      let fc = freqs[k]*(freqs[k+1]/freqs[k])^x
      let pm = 180+180/pi*cph(gain[k]+x*(gain[k+1]-gain[k]))
    end
  end
  if bw < 0
    if mag_closed[k+1] < 1/sqrt(2)
      let x = (mag_closed[k]-1/sqrt(2))/(mag_closed[k]-mag_closed[k+1])
      let bw = freqs[k]*(freqs[k+1]/freqs[k])^x
    end
  end
  let k = k+1
end
if fc < 0
  echo error: no crossover found
  quit 1
end
if bw < 0
  echo error: no closed-loop bandwidth found
  quit 1
end
let fc_mhz = fc/1e6
let bw_mhz = bw/1e6
echo fc_mhz = $&fc_mhz
echo bw_mhz = $&bw_mhz
echo pm_deg = $&pm

* phase error at every reference edge, positive when the divider lags
let cycles = floor((tstop-tref0-0.5/fref)*fref)+1
let error = vector(cycles)*0
let edge = vector(cycles)*0
let k = 0
while k < cycles
  let t_from = tref0+(k-0.5)/fref
  let tr = -1
  let delay = 1
  meas tran tr when v(ref)=0.5 rise=1 td=$&t_from > /dev/null
  meas tran delay trig v(ref) val=0.5 rise=1 td=$&t_from targ v(div) val=0.5 rise=1 td=$&t_from > /dev/null
  if tr < 0
    echo error: reference edge $&k not found
    quit 1
  end
  if delay > tstop
    echo error: divider edge $&k not found
    quit 1
  end
  let edge[k] = tr
  let error[k] = delay
  let k = k+1
end

* phase error for plots
setplot new
let edge = {$tran_plot}.edge
let error_ps = {$tran_plot}.error*1e12
setscale edge
wrdata loop_behavioural_error.dat error_ps
setplot $tran_plot

* worst of the last 20 cycles and settling
let worst = 0
let k = cycles-20
while k < cycles
  if abs(error[k]) > worst
    let worst = abs(error[k])
  end
  let k = k+1
end
let t_from = edge[cycles-21]
let t_to = edge[cycles-1]
let vctrl_end = -1
meas tran vctrl_end avg v(vctrl) from=$&t_from to=$&t_to > /dev/null
if vctrl_end < 0
  echo error: no control voltage over the last cycles
  quit 1
end
let phase_error_ps = worst*1e12
echo phase_error_ps = $&phase_error_ps
echo vctrl_final = $&vctrl_end

let last_out = -1
let k = 0
while k < cycles
  if abs(error[k]) > settle_window
    let last_out = k
  end
  let k = k+1
end
if last_out > cycles-2
  echo error: phase error outside the settling window at the last reference edge
  quit 1
end
let settle_us = edge[last_out+1]*1e6
echo settle_us = $&settle_us
quit 0
.endc
.end
