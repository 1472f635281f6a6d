vco: tuning range, band overlap, floor and clk_out duty
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/bias.spice
.include build/vco.spice
.include build/presc45.spice
.include build/tspc_dff.spice
.include build/tg_latch.spice
.include build/outbuf.spice
.param vdd=1.8

.option method=trap
.param frac=0.35 b0=0 b1=0 b2=0 b3=0

vvdd vdd 0 {vdd}
vgnd vss 0 0

* bench inputs
vbias_en bias_en 0 {vdd}
ven en 0 {vdd}
vvctrl vctrl 0 {frac*vdd}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}

* the pump, amplifier and buffer bias outputs sink from vdd here
xbias bias_en vdd ib_vco vdd vdd vdd vss bias
xvco vctrl band3 band2 band1 band0 en ib_vco ring vdd vss vco

* real loads on the ring output
xpresc ring vss div vdd vss presc45
xbuf ring vss vss vss clk_out on_byp vdd vss outbuf
cload clk_out 0 200f

* The ring is enabled in the operating point and started by one node, because after a late enable
* it runs about 3% fast for the first 100 ns while its bias mirrors settle.
.ic v(xvco.n1)=0

* outbuf starts with the ring selected, so no bypass clock or hand-over is needed
.ic v(xbuf.xvco_sync.a)=0 v(xbuf.xvco_sync.b)={vdd} v(xbuf.vco_sync_qb)=0
.ic v(xbuf.xvco_en.a)=0 v(xbuf.xvco_en.b)={vdd} v(xbuf.vco_en_qb)=0
.ic v(xbuf.byp_sync_m)=0 v(xbuf.byp_sync_n)={vdd} v(xbuf.byp_en_m)=0 v(xbuf.byp_en_n)={vdd}
.ic v(xbuf.byp_hold_m)=0 v(xbuf.byp_hold_n)={vdd}

.control
set num_threads=1

* cases 0 to 31 are band c/2 at 0.35 and 0.65 of vdd, case 32 is band 0 at 0 V
let ncase = 33
let flo = vector(16)
let fhi = vector(16)
let duty_min = 100
let duty_max = 0
let tset = 8n
let fup = 1.6e9
let fdown = 0.2e9
let retries = 0
let c = 0
while c < ncase
  if c < 32
    let band = floor(c/2)
    let fr = 0.35 + 0.3*(c - 2*band)
  else
    let band = 0
    let fr = 0
  end
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alterparam frac = $&fr
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset

  * step from the highest and length from the lowest frequency expected
  let tmax = 1/(60*fup)
  let tstop = tset + 13/fdown
  tran $&tmax $&tstop 0 $&tmax

  * ten cycles from the first rising edge after settling
  let vth = 0.5*v(vdd)[0]
  let tr = vector(11)
  let tf = vector(10)
  let t = tset
  let i = 0
  while i < 11
    let tx = -1
    meas tran tx when v(clk_out)=$&vth rise=1 td=$&t
    if tx < 0
      echo "error: no rising edge at clk_out in case $&c"
      quit 1
    end
    let tr[i] = tx
    let t = tx
    if i < 10
      let tx = -1
      meas tran tx when v(clk_out)=$&vth fall=1 td=$&t
      if tx < 0
        echo "error: no falling edge at clk_out in case $&c"
        quit 1
      end
      let tf[i] = tx
      let t = tx
    end
    let i = i + 1
  end
  let period = (tr[10] - tr[0])/10
  let high = 0
  let i = 0
  while i < 10
    let high = high + tf[i] - tr[i]
    let i = i + 1
  end
  let duty = 100*high/(tr[10] - tr[0])
  let f = 1e-6/period

  * a faster ring than expected is run again with a finer step
  if period < 50*tmax
    let retries = retries + 1
    if retries > 4
      echo "error: time step too coarse in case $&c"
      quit 1
    end
    let fup = 1.3/period
    continue
  end

  if duty < duty_min
    let duty_min = duty
  end
  if duty > duty_max
    let duty_max = duty
  end
  if c < 32
    if fr < 0.5
      let flo[band] = f
      let fup = 1.6e6*f
      let fdown = 0.9e6*f
    else
      let fhi[band] = f
      let fup = 1.2e6*f
      let fdown = 0.5e6*f
    end
  else
    let floor_mhz = f
  end
  if c = 31
    let fup = 1e6*flo[0]
    let fdown = 0.5e6*flo[0]
  end
  let c = c + 1
end

* overlap of each band with the next, as a share of the lower band
let overlap = 1e3
let k = 0
while k < 15
  let share = 100*(fhi[k] - flo[k + 1])/(fhi[k] - flo[k])
  if share < overlap
    let overlap = share
  end
  let k = k + 1
end

let k = 0
foreach nn 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let fl = flo[k]
  let fh = fhi[k]
  echo "f_lo_$nn = $&fl"
  echo "f_hi_$nn = $&fh"
  let k = k + 1
end
let fmin = flo[0]
let fmax = fhi[15]
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
echo "floor_mhz = $&floor_mhz"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
.endc
.end
