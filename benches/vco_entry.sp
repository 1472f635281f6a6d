vco_entry: shift of band 8 at 0.65 of vdd entered from the bands on either side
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

* Band 8 at 0.35 and then 0.65 of vdd, each stepped and timed as the vco bench does, for the
* time step of the entry runs. The vco bench sets the first run's step from band 7, so the target
* here can differ from its f_hi_08 in the sixth digit, which leaves the entry figures unchanged to
* the digits printed at tt and slow.
let entry_band = 8
let bit0 = entry_band - 2*floor(entry_band/2)
let bit1 = floor(entry_band/2) - 2*floor(entry_band/4)
let bit2 = floor(entry_band/4) - 2*floor(entry_band/8)
let bit3 = floor(entry_band/8)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
alterparam e0 = $&bit0
alterparam e1 = $&bit1
alterparam e2 = $&bit2
alterparam e3 = $&bit3
let settle = 8n
let fastest = 1.6e9
let lowest = 0.25e9
let retries = 0
let reruns = 0
let target = 0
let c = 0

* the entry runs' vectors are made here, in the constant plot, so that every run's plot sees them
compose entry_from values 8 9 7
let entry_mhz = vector(3)
let j = 0
while c < 2
  let fraction = 0.35 + 0.3*c
  alterparam frac = $&fraction
  reset
  let time_step = 1/(60*fastest)
  let run_time = settle + 12/lowest
  tran $&time_step $&run_time 0 $&time_step

  * ten cycles from the first rising edge after settling
  let vth = 0.5*v(vdd)[0]
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when v(clk_out)=$&vth rise=1 td=$&settle
  meas tran last_rise when v(clk_out)=$&vth rise=11 td=$&settle
  if last_rise < 0
    let reruns = reruns + 1
    if reruns > 4
      echo "error: fewer than ten cycles at clk_out in band $&entry_band"
      quit 1
    end
    let lowest = 0.5*lowest
    continue
  end
  let period = (last_rise - first_rise)/10
  if period < 50*time_step
    let retries = retries + 1
    if retries > 4
      echo "error: time step too coarse in band $&entry_band"
      quit 1
    end
    let fastest = 1.3/period
    continue
  end
  let fastest = 1.6/period
  let lowest = 1/period
  let target = 1e-6/period
  let c = c + 1
end

* Band 8 at 0.65 of vdd run alone, entered from band 9 and entered from band 7, each timed over
* ten cycles from 100 ns after the step, the settle that the band search allows. From band 7 the
* 8-unit plates are freed at the step, the largest charge that the ties must move.
let time_step = 1/(200e6*target)
let run_time = 120n + 14/(1e6*target)
while j < 3
  let band = entry_from[j]
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  tran $&time_step $&run_time 0 $&time_step
  let vth = 0.5*v(vdd)[0]
  let first_entry = -1
  let last_entry = -1
  meas tran first_entry when v(clk_out)=$&vth rise=1 td=120n
  meas tran last_entry when v(clk_out)=$&vth rise=11 td=120n
  if last_entry < 0
    echo "error: fewer than eleven rising edges at clk_out after band $&band entered band $&entry_band"
    quit 1
  end
  let entry_mhz[j] = 10e-6/(last_entry - first_entry)
  let j = j + 1
end
let from_above = 100*abs(entry_mhz[1] - entry_mhz[0])/entry_mhz[0]
let from_below = 100*abs(entry_mhz[2] - entry_mhz[0])/entry_mhz[0]
let band_entry = from_above
if from_below > from_above
  let band_entry = from_below
end
let entry_alone = entry_mhz[0]
echo "entry_target_mhz = $&target"
echo "entry_alone_mhz = $&entry_alone"
echo "entry_from_above_pct = $&from_above"
echo "entry_from_below_pct = $&from_below"
echo "band_entry_shift_pct = $&band_entry"
.endc
.end
