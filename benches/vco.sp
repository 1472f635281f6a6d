vco: tuning range, band overlap, floor and clk_out duty
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/vco.spice
.include build/presc45.spice
.include build/tspc_dff.spice
.include build/tg_latch.spice
.include build/outbuf.spice
.param vdd=1.8

.option method=trap klu
.param frac=0.35 b0=0 b1=0 b2=0 b3=0
.param e0=0 e1=0 e2=0 e3=0 switch_time=20n

vvdd vdd 0 {vdd}
vgnd vss 0 0

* bench inputs
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vpor por 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vvctrl vctrl 0 {frac*vdd}

* the band steps from b to e at switch_time, and stays where e equals b
vband0 band0 0 pwl(0 {b0*vdd} {switch_time} {b0*vdd} {switch_time + 50p} {e0*vdd})
vband1 band1 0 pwl(0 {b1*vdd} {switch_time} {b1*vdd} {switch_time + 50p} {e1*vdd})
vband2 band2 0 pwl(0 {b2*vdd} {switch_time} {b2*vdd} {switch_time + 50p} {e2*vdd})
vband3 band3 0 pwl(0 {b3*vdd} {switch_time} {b3*vdd} {switch_time + 50p} {e3*vdd})

* the pump, amplifier and buffer bias outputs sink from vdd here
xbias bias_en vdd ib_vco vdd vdd vdd vss bias
xvco vctrl band3 band2 band1 band0 bias_en en por ib_vco ring vdd vss vco

* the top's loads on the ring output
xpresc ring vss div vdd vss presc45
xbuf ring vss vss vss clk_out on_byp vdd vss outbuf
cw_ring ring 0 22f
cload clk_out 0 200f

* The ring is enabled in the operating point and started by one node, because after a late enable
* it runs about 3% fast for the first 100 ns while its bias mirrors settle. bias_en is high there too,
* so the floor filter starts settled. por is high in the operating point and falls at 1 ns, as it
* falls after the ring check, so the filter is switched past whichever way ngspice finds that point.
.ic v(xvco.n1)=0

* outbuf starts with the ring selected, so no bypass clock or hand-over is needed
.ic v(xbuf.xvco_sync.a)=0 v(xbuf.xvco_sync.b)={vdd} v(xbuf.vco_sync_qb)=0
.ic v(xbuf.xvco_en.a)=0 v(xbuf.xvco_en.b)={vdd} v(xbuf.vco_en_qb)=0
.ic v(xbuf.byp_sync_m)=0 v(xbuf.byp_sync_n)={vdd} v(xbuf.byp_en_m)=0 v(xbuf.byp_en_n)={vdd}
.ic v(xbuf.byp_hold_m)=0 v(xbuf.byp_hold_n)={vdd}

.control
* the ss corner's bias cell fails ngspice's model check (xm26 Pclm) unless it is off before parsing
pre_set ng_nomodcheck
set num_threads=1

* only the measured nodes are kept
save v(clk_out) v(vdd)

* cases 0 to 31 are band c/2 at 0.35 and 0.65 of vdd, case 32 is band 0 at 0 V
let cases = 33
let low_end = vector(16)
let high_end = vector(16)
let duty_min = 100
let duty_max = 0
let settle = 8n
let fastest = 1.6e9
let lowest = 0.25e9
let retries = 0
let reruns = 0
let c = 0
while c < cases
  if c < 32
    let band = floor(c/2)
    let fraction = 0.35 + 0.3*(c - 2*band)
  else
    let band = 0
    let fraction = 0
  end
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alterparam frac = $&fraction
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam e0 = $&bit0
  alterparam e1 = $&bit1
  alterparam e2 = $&bit2
  alterparam e3 = $&bit3
  reset

  * step from the highest and length from the lowest frequency expected
  let time_step = 1/(60*fastest)
  let run_time = settle + 12/lowest
  tran $&time_step $&run_time 0 $&time_step

  * ten cycles from the first rising edge after settling
  let vth = 0.5*v(vdd)[0]
  let rises = vector(11)
  let falls = vector(10)
  let t = settle
  let missing = 0
  let i = 0
  while i < 11
    let edge = -1
    meas tran edge when v(clk_out)=$&vth rise=1 td=$&t
    if edge < 0
      let missing = 1
      break
    end
    let rises[i] = edge
    let t = edge
    if i < 10
      let edge = -1
      meas tran edge when v(clk_out)=$&vth fall=1 td=$&t
      if edge < 0
        let missing = 1
        break
      end
      let falls[i] = edge
      let t = edge
    end
    let i = i + 1
  end

  * a slower ring than expected is run again for longer, which leaves the early time points as they were
  if missing = 1
    let reruns = reruns + 1
    if reruns > 4
      echo "error: fewer than ten cycles at clk_out in case $&c"
      quit 1
    end
    let lowest = 0.5*lowest
    continue
  end
  let period = (rises[10] - rises[0])/10
  let high_time = 0
  let i = 0
  while i < 10
    let high_time = high_time + falls[i] - rises[i]
    let i = i + 1
  end
  let duty = 100*high_time/(rises[10] - rises[0])
  let f = 1e-6/period

  * a faster ring than expected is run again with a finer step
  if period < 50*time_step
    let retries = retries + 1
    if retries > 4
      echo "error: time step too coarse in case $&c"
      quit 1
    end
    let fastest = 1.3/period
    continue
  end

  if duty < duty_min
    let duty_min = duty
  end
  if duty > duty_max
    let duty_max = duty
  end
  if c < 32
    if fraction < 0.5
      let low_end[band] = f
      let fastest = 1.6e6*f
    else
      let high_end[band] = f
      let fastest = 1.2e6*f
    end

    * the ring is faster at the upper tap and in the next band
    let lowest = 1e6*low_end[band]
  else
    let floor_mhz = f
  end
  if c = 31
    let fastest = 1e6*low_end[0]
    let lowest = 0.8e6*low_end[0]
  end
  let c = c + 1
end

* overlap of each band with the next, as a share of the lower band
let overlap = 1e3
let k = 0
while k < 15
  let share = 100*(high_end[k] - low_end[k + 1])/(high_end[k] - low_end[k])
  if share < overlap
    let overlap = share
  end
  let k = k + 1
end

let k = 0
foreach index 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let lower = low_end[k]
  let upper = high_end[k]
  echo "f_lo_$index = $&lower"
  echo "f_hi_$index = $&upper"
  let k = k + 1
end
let fmin = low_end[0]
let fmax = high_end[15]
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
echo "floor_mhz = $&floor_mhz"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"

.endc
.end
