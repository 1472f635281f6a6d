Design failures
===============

Each entry gives what failed, its cause and the fix. The runs named are development runs at the corner given, made while each block was designed.

Closed loop and loop bench
--------------------------

Divider released after two prescaler cycles divided by 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first closed loop at the typical corner released the divider 19 ns after the ring was enabled, while the ring was still starting. The program counter was left in the illegal pair of states of its Johnson counter (see the divider's notes), the divider divided by 8 and the loop drove vctrl to 0.18 V. Besides the program counter's own fix, the loop bench now holds the divider in reset for 150 ns with the ring running, as the start-up sequencer will.

Pump vectors lost with their plot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump measurement in the loop bench printed no currents. Its control block assigned the current to a vector after each operating point and then destroyed that plot, which took the vector with it. Each current is now printed before its plot is destroyed.

Preset frequency 3% low in the closed loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ring measurement timed six cycles a few nanoseconds after the ring was enabled, with one short run for each band and tap. The ring starts about 3% fast and settles over the next 100 ns, so at the preset voltage the closed loop's ring ran at 966 MHz against 999 MHz in the measurement. The loop started 30 MHz off, and the phase error peaked at 5.9 ns and decayed through the filter zero's 0.84 us time constant, still 600 ps after 2.5 us. The loop bench now measures the ring inside the whole analog core with the detector disabled, the bands from 60 ns and the taps from 150 ns after enabling it, and the closed loop releases the divider and detector 150 ns after the ring is enabled. The bias cell has its own enable at the top level, so it is settled before the ring starts, as the start-up sequencer will do.

First divider edge expected N cycles after reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference's first edge was placed N ring cycles after the divider's release, but the divider gives its first edge about one prescaler cycle after release. The starting phase error came out at 3.3 ns where 2.5 ns was meant. That latency depends on the prescaler's phase when the divider is released, and a later run at the same corner saw 5.7 ns and a starting error of only 0.86 ns. The reference is now placed 2 ns after the latest first edge (1.5 ns plus one and a half prescaler cycles), so the starting error lies between 2 and 8 ns, and the loop bench fails when the measured starting error is under 2 ns.

Starting error set by the prescaler's phase at release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reference placed 2 ns after the divider's latest possible first edge, the starting error lay anywhere from 2 to 8 ns, as the prescaler's phase at release decided. At the slow corner a run that started 8.1 ns off was still 317 ps off over the last 20 cycles of 2.5 us, because the tail through the filter zero is slow there (R·C1 = 1.13 us), and the typical corner passed only because its run had started 3.9 ns off. The loop bench now makes a short run from the same start with no reference, up to 20 ns after release, finds the divider's first edge in it and places the reference 1 ns after that edge in the closed-loop run. The two runs start from the same state, so the edge repeats, and the starting error came out at −1002.7 ps at the typical, slow and fast corners. In the fast run the first edge came 1.06 ns after release and in the slow run 1.4 ns, within 0.4 ns of the detector's enable at 151 ns, so the detector is now enabled 1 ns before the divider is released.

Tuning measure window too short for the slow bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ring measurement counted ten cycles in a 30 ns run, which the slowest bands (below 400 MHz) did not complete, so their frequency was missing. Each band and tap is now given 20 ns, of which the last 16 ns are timed, at least four whole cycles of band 0.

Loop bench's tuning curve measured too soon after enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To save time the loop bench's ring runs were cut from a 150 ns settle and 30 ns steps to a 60 ns settle and 20 ns steps, since from enable the ring comes within 500 ppm of its frequency at 150 to 200 ns by 45 ns at tt, slow and fast. The band and pump code stayed the same at tt, slow and fast and ΔC moved by one count at fast, but at slow the taps read about 400 ppm low, the preset rose by 1.2 mV and model_error_pct rose from 13.6 to 17.3%, close to its 20% limit, because the closed loop runs on a ring that has settled for 150 ns before release. The taps, which give the preset and the model's curve, now start at 150 ns again, and only the band search starts at 60 ns. The preset is then within 0.07 mV of the earlier one at every corner, and model_error_pct at slow is 14.0%.

Longer time step spoiled the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To shorten the closed loop's run, its transient step was raised from 20 to 50 ps. The run took 27% less CPU, but the phase error at tt grew from 10 to 181 ps and model_error_pct to 55%, because the detector's 300 ps pulses were no longer resolved and the pump's charge came out wrong. The step stays at 20 ps, and the run was shortened instead by dropping the separate release run (it now stops at the divider's first edge and places the reference then) and by the KLU solver, which gave the same figures.

Preset near the lower tap
~~~~~~~~~~~~~~~~~~~~~~~~~

With the logic's own search the loop bench at tt took band 14, whose 1000 MHz point lies near the 0.35 tap. The quadratic through the measured taps missed 1000 MHz there by about 3 MHz, so the loop overshot to +472 ps, charged C1 through the filter zero and ended at 134.6 ps with a 1.1 us settle. The preset is now read from the model's own curve through the taps, which gave 21.0 ps on the same ring.

Tied bank plates after a parked start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first ring with tied bank plates the loop bench started the ring with one stage held low, so the off plates began about 0.45 V below their running level. The ring ran about 0.2% fast and settled over 0.8 us, and the slow loop tracked that drift to 218.9 ps and 21.4% against the model. The operating point now holds the ring's last stage at mid-supply, and the slow loop gave 39.5 ps and 15.6%, then 55.6 ps and 4.3% with the later ties.

vctrl pulled down when the ring was enabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench enabled the ring 1 ns into each run. The ring's first current pulled vctrl down 12.6 mV, and 1.3 mV was left at release at tt. bias_en and en are now high and por low in the operating point, and the droop is under 0.02 mV at every corner.

Bench CPU read from wall time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.ci/run took each run folder's wall time as its CPU time, which held while every run was one single-threaded ngspice. Once the model and loop benches ran three at a time it undercounted them (146.1 against 158.6 CPU-minutes in the run at a4a367a). A command bench's own printed cpu_s, the CPU of all its ngspice runs, is now taken where it prints one.

Deck runs report no CPU time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice's rusage totaltime was meant to give each deck run its own CPU time, but under load its "Total analysis time" doubled for two runs sharing one core, so it is wall time, and rusage cputime prints nothing in batch mode. The command benches now count each ngspice run's CPU from its process (model/spice.py) and add their own, while a deck run keeps its wall time as an upper bound, marked as such, and .ci/run prints time(1) for the whole of make test beside the sum.

Power deck off lock in plain ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the power deck at tt, started from the loop deck's band 14, pump code 7 and 0.8049 V, was still 337 ps off at about 1.18 us and 148 ps off at 1.73 us. vctrl settled at 0.8126 V after an overshoot to +804 ps, and the rest of the error decayed through the filter zero. The benches' runs read the kit with ngbehavior set to hsa (model/spice.py's init file), and a plain ngspice run without it put the ring at 994.8 MHz against 1000.8 MHz at the same band and vctrl. make power now passes -D ngbehavior=hsa, and the loop then ended 43 ps off at 1.18 us. On the ring with its floor from the beta multiplier (commit 2f3dc7d) the deck gave 4.39 mW for the analog core, 2.65 mW of it in the ring. Its run on commit a35ec71 took 6.0 CPU-minutes.

Model bench stopped at a crossing by its drift runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 1.71 V and 125 C (make crossings on commit 0cb4a0b, stopped before it finished) the model bench measured the ring, the loop and the calibration, and then failed in its drift runs, which repeat the used bands at the same process and supply at -40 C and 27 C. At ff, 1.71 V and -40 C bands 0 to 8 ran less than one whole cycle in the 9 ns window at the 0.35 tap (read from the run's raw file), so the bench wrote no corner file and the lor bench could not start there. A ring that stops at another temperature now leaves the drift figures out with the reason, which the bench prints and writes into the corner file under "missing". At the sign-off corners, where those runs give window ends, nothing changes. The ring's stop at ff, 1.71 V and -40 C went with the move of its floor to the vdd/R reference (commit 046a4e1): in make crossings on commit e8f45a6 the model bench gave window ends at -40, 27 and 125 C at all four crossings, and a drift held of 104 C at ff, 1.71 V and 125 C.

Ring oscillator
---------------

V-I converter out of saturation at the top of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first V-I converter sank its current straight from the starving PMOS diode (vbp). At 280 uA that diode needed 1.55 V of source-gate voltage, because the kit's pfet_01v8 at L = 0.3 um takes about 1.2 V at 10 uA/um and 1.45 V at 30 uA/um. That left vbp at 0.25 V, below the V-I source node, and the control voltage had almost no effect. The V-I converter now has its own PMOS diode (vpi) at about 4 uA/um, which is mirrored into the NMOS diode vbn, and vbp is copied from vbn.

Ring frequency insensitive to the starving current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every ring device at L = 0.3 um, the frequency moved by only 4% over the control window while the starving current rose by 60%. The inverter devices, driven by slow ring edges, limited the edge rate rather than the starving devices. The inverter devices are now at L = 0.15 um and wider (8 um NMOS, 20 um PMOS), and only the starving devices keep L = 0.3 um for flicker noise.

clk_out held low in the testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bypass clock stopped, outbuf stays in its DC state and never selects the ring, so clk_out did not toggle at the typical and slow corners. The testbench now sets the mux flip-flops to the ring-selected state with .ic, in the same way as the outbuf testbench does.

clk_out duty falling with frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1.41 GHz the duty at clk_out was 48.0% at the typical corner and 47.8% at the fast corner, although the ring node itself was at 49%. The small squarer output stage (2 um and 4 um) gave a slow rising edge into the outbuf input, and the resulting skew of about 7 ps is a larger share of the period at high frequency. The squarer now uses 1.5/3 um and 4/8.2 um inverters, which puts the vco output at 50 to 51.5% and clk_out close to 50%.

Band 0 too fast at the fast corner with the real loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With stand-in loads band 0 at 0.35 of vdd ran at 614 MHz at the fast corner, and with the real prescaler and outbuf it rose to 636 MHz, 0.6% under the 640 MHz limit. At the fast and hot crossing at 1.71 V it was 762 MHz, because the bias current rises to 29 uA there. The bank unit was raised from 2.2 um to 2.7 um square, which gives 415 MHz at the fast corner and 596 MHz at the fast and hot crossing.

Static current with the ring disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With en low the cell still drew 1.15 uA at the typical corner, rising with vdd at about 90 mV a decade. Only n3 was parked, so n1 and n2 floated near mid-supply and the dummy squarer inverters conducted. n1 is now parked high and n2 low as well. The ib_vco diode also passed the 20 uA of the bias cell whenever the bias stayed enabled, so it now has an NMOS enable switch, which follows bias_en since the floor filter was added. An NMOS is used because the diode node sits near 0.6 V, where a PMOS switch hardly conducts. The disabled cell draws 2 nA at the typical corner and 35 nA at the slow corner.

Band overlap at the slow corner down to 15.3%
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the enable switch was added to the ib_vco diode, the floor current rose slightly and band 15 at 0.35 of vdd moved up to 1023 MHz at the slow corner, leaving only 15.3% of band 14 in overlap. The top bands are narrow there (1.15:1) because the floor current dominates. The V-I resistor was shortened from 10 um to 8.5 um for more gain, and the fixed MIM was raised from 5.0 um to 5.2 um square to keep band 15 near 1.15 GHz. The slow corner now has 26% overlap.

Slow and cold crossing below range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow process, 1.71 V and -40 C, band 15 at 0.65 of vdd reaches only 831 MHz and the floor falls to 167 MHz. The bias current is 14.2 uA there instead of 20.6 uA, and the NMOS threshold rises, so the V-I converter carries almost nothing at the low end of the window. With an ideal 20.6 uA sink in place of the bias cell the same case gives 963 MHz for band 15 and 231 MHz for band 0 at 0.35 of vdd, so the ring itself also slows at low temperature. The slow corner at 125 C already holds band 15 at 1.14 GHz, close to the 1.25 GHz that the divider is designed for, so the range cannot simply be shifted up. The case was closed later by taking the floor from the vdd/R reference ("Ring stopped at the slow and cold crossing" below).

Bias noise dominates the jitter estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first jitter estimate at the slow corner gave 160 ps rms at 1000 MHz and 154 ps at 640 MHz, against 15 ps. The ring's own devices gave only 7.8 and 6.9 ps, but the noise shared by every stage, referred to vctrl, was about 1.2 uV/√Hz white with a flicker part above it. A .noise of vbn and vbp referred to vctrl gave the same, 1.75 uV/√Hz at 1 MHz and 1.14 uV/√Hz at 10 MHz. Its largest sources are the 5 uA beta-multiplier core of the bias cell (its nfet diode first) and the vbn and vbp mirrors, which the ib_vco and floor mirrors carry into the ring's starving current. The floor line is now filtered at 5 kHz and the ring's mirrors are longer, as the next entry says.

Lumped tie resistor loaded the bank plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single 1 MOhm res_high_po from each off plate to mid-supply put 19 fF on the plate, because the kit's model places half of a resistor's capacitance at each end, and band 15 at tt fell from 1364 to 839 MHz. Each tie is drawn as 16 segments in series, and the ties cost about 0.9% of band 15 at tt and 1.4% at slow.

Long mirror diodes starved the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With xmnn and xmnp at 33/1 in place of 10/0.3, vbn sat 57 mV lower than with the short diode, and band 15 at tt fell from 1364 to 1091 MHz. At 21.5/1 and 21/1 the starving currents are within 5% of the landed ring's over the control window.

Mid-supply divider drew current while idle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first mid-supply divider for the plate ties was switched off at its foot, so with bias_en low its upper resistor fed the ties into the closed bank switches, 8.5 uA at tt. A PMOS header now turns it off, and the disabled cell draws 2.8 nA at tt.

Band entered from below not settled in 100 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1 MOhm on every plate the band-entry shift at slow (band 8 at 0.65 of vdd, entered from band 7) was 0.198% with the ties on one mid-supply from 2 x 100 kOhm, 0.338% with the ties switched per bit from 2 x 500 kOhm, and 0.216% with 2 x 20 kOhm, against 0.1%. Ties behind closed switches pulled the shared mid-supply to 0.62 V at band 8, the 8-unit plate needs about 165 ns through 1 MOhm, and a high-value divider cannot give the charge that a freed plate needs. The ties are now scaled with their plates (1 MOhm on the unit plate down to 125 kOhm on the 8-unit plate), switched per bit, and fed from 0.4 of vdd by a 30 over 20 kOhm divider (34 uA at tt), because a freed plate starts at vss. The shift is 0.032% at slow.

Bench vectors lost between runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench's first band-entry section made its vectors after a run had finished, so they belonged to that run's plot and were gone after the next reset, and overlap and floor were lost with them. They are now made before the first run.

Mirror flicker after the floor filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three attempts were recorded on the jitter bench at the slow corner, each at the worst band and code that the search and trim can reach. On the landed ring the estimate was 133.0 ps at 640 MHz with the trim constant at 33 (153.0 ps at 26). With the floor line filtered at 5 kHz and xmnn and xmnp at 21.5/1 and 21/1 it fell to 18.2 ps (21.8 ps at a trim constant of 26, so the raised pump current stays). The shared part was then 59% xmnn and 26% xmnp, mostly flicker. At 36/2 and 35/2 it fell to 13.8 ps, and at 51.5/3 and 50/3 to 13.4 ps. Neither fell as far as the 1/(W·L) scaling of flicker promised (about 11 ps at L = 2), and at L = 3 xmnn still makes 41% of the shared noise, with the floor mirror xmpf and the vbp diode xmdp next. The 2 um mirrors are kept, because at 3 um the fast corner's duty_high rose to 52.6% against 53% and vbn took 9 ns, not 7, to settle after a step at slow. A longer xmdp could not be brought back to the landed current by its width, since the PMOS threshold changes with length between 0.3 and 0.6 um.

Ring stopped at the slow and cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In make crossings on commit 4a95337 the vco bench stopped at ss, 1.71 V and −40 C with no clk_out edge at band 0 and 0.35 of vdd. The ring had not stopped. A development ring deck on the same cells ran it at 134 MHz there (band 15 at 0.65 of vdd at 718 MHz), and the bench's first window, sized for at least 200 MHz, held fewer than eleven rising edges.

The floor was a tenfold copy of ib_vco, which the bias cell took from its beta-multiplier core. Operating points of the bias and vco cells gave the currents below (vctrl at 0 V for the floor).

.. list-table::
   :header-rows: 1

   * - Condition
     - ib_vco, beta multiplier (uA)
     - Floor (uA)
     - V-I current at 0.35 / 0.65 of vdd (uA)
     - vdd/R reference, ib_cp (uA)
   * - tt
     - 20.5
     - 176
     - 11.4 / 114
     - 6.63
   * - slow
     - 20.9
     - 183
     - 12.7 / 91
     - 5.25
   * - fast
     - 20.8
     - 174
     - 12.0 / 145
     - 8.37
   * - ss, 1.71 V, −40 C
     - 14.2
     - 115
     - 2.1 / 83
     - 5.74
   * - ff, 1.71 V, 125 C
     - 29.1
     - 252
     - 18.9 / 121
     - 6.89

The core's current falls 32% from 125 to −40 C at ss as its mobility rises, and the floor mirror loses another 5% of its gain because ibg falls to 0.42 V. In the cold the V-I converter's threshold leaves it 2.1 uA at 0.35 of vdd, so the bottom of every band is the floor alone. The ring is also slower for its current there. With an ideal 20.5 uA sink in place of ib_vco (analysis deck only) band 0 ran at 202 MHz with vctrl at 0 V, and 28 uA gave 277 MHz with band 15 at 1051 MHz at 0.65 of vdd. Doubling the widths of the vbp diode and the starving PMOS raised the ring by 3 to 7% at ss, −40 C and by 5 to 9% at fast, so the ring's own headroom is not the lever.

The floor sets ring_floor and range_high at the slow and cold crossing, and range_low at fast and at the fast and hot crossing, so its source must hold a ratio across them. From the ideal-sink runs the floor needs about 25 uA of ib_vco at ss, 1.71 V and −40 C for 250 MHz, and must stay under about 36 uA at fast and 30 uA at ff, 1.71 V and 125 C for 640 MHz. Between the two crossings that is a ratio of about 0.83. The beta-multiplier copy gives 0.49, and the vdd/R reference 0.83 with its drain at vdd and 1.0 with its drain on ibg, whose lower voltage at ss and −40 C favours the cold crossing. A gate-source voltage across a resistor would track the ring better (0.80 between ss, −40 C and fast, against 0.69 for vdd/R), but its two stacked gate-source voltages and the PMOS diode that mirrors it do not fit in 1.71 V at ss and −40 C, where the PMOS diode alone needs 1.3 V. In a trial netlist the loop's drain node sat at the rail at tt, fast and that crossing.

Attempt 1 (commit 046a4e1) takes ib_vco from the vdd/R reference. M14 in the bias cell mirrors gu, the gate of the reference's output devices, in place of ng, with four units of W 3.75 L 4. It gives ib_vco of 28.5 uA at tt, 23.4 uA at slow, 34.8 uA at fast, 27.2 uA at ss, 1.71 V, −40 C and 27.0 uA at ff, 1.71 V, 125 C. At ss, 1.71 V and −40 C ib_vco sits at 0.32 V, the lowest drain voltage that M14 sees at any of these points. The faster ring then moved clk_out's duty, which the next entry covers, and mps2 was widened in the same commit. The vco bench met every row at the three corners and both crossings, as the table gives (`signoff sim signoff/clkgen.toml vco` with `--corner tt`, `--corner slow`, `--corner fast`, `--corner slow --at temp=-40` and `--corner fast --at vdd=1.71 --at temp=125`, schematic with the extracted prescaler). The CPU time is the user time of each command by time(1).

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - ss, 1.71 V, −40 C
     - ff, 1.71 V, 125 C
   * - range_low (MHz, at most 640)
     - 435.0
     - 329.2
     - 611.3
     - 271.5
     - 587.2
   * - range_high (MHz, at least 1000)
     - 1558.8
     - 1179.2
     - 2203.0
     - 1036.5
     - 1843.2
   * - band_overlap (%, at least 15)
     - 47.2
     - 32.2
     - 58.6
     - 48.1
     - 36.1
   * - ring_floor (MHz, at least 250)
     - 418.6
     - 313.9
     - 589.6
     - 269.3
     - 554.2
   * - duty_low / duty_high (%, 47 to 53)
     - 50.06 / 51.15
     - 49.76 / 50.59
     - 49.15 / 50.68
     - 50.20 / 51.51
     - 49.51 / 50.50
   * - band_entry_shift (%, at most 0.1)
     - 0.017
     - 0.025
     - 0.026
     - 0.050
     - 0.014
   * - CPU time of the bench (s)
     - 246
     - 205
     - 332
     - 223
     - 269

On the landed cells (commit 9572155) the same bench took 260 s at tt and 269 s at fast. The fast run grew because band 15 now reaches 2.2 GHz and the bench's time step follows the fastest band.

The ring's move shifts the loop, so the model bench was run at tt, slow and fast and its three corner files copied into model/corners/, the two steps of make corners taken one corner at a time on two cores, and the loop bench was run at slow (`signoff sim signoff/clkgen.toml loop --corner slow`), all on commit 046a4e1. The model met every row it prints at the three corners (least bandwidth 1.313 MHz and least phase margin 62.2 degrees, at slow). The slow loop picked band 14 and pump code 15, held at its top, and met lock_corners at 78.5 ps and model_agreement at 3.9%, against 52.5 ps and 5.1% on the earlier ring. Attempts 2 and 3 were not needed.

clk_out duty at the top of the fast bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 1.71 V and 125 C the vco bench read duty_low at 46.81% against 47% in make crossings on commit 4a95337. The duty at clk_out falls with frequency, because outbuf's rising edge is slower than its falling edge by about 9 ps, and the squarer loses a little more. A development ring deck on those cells gave 48.7% at band 0 and 47.6% at band 15 (1873 MHz) there. With the floor from the vdd/R reference band 15 reached 2.19 GHz at the fast corner, where clk_out fell to 46.6% with the vco output at 48.6%. The squarer's output pull-up mps2 was widened from 8.2 to 9.8 um in attempt 1, so that out rises a few picoseconds earlier. That point then gave 49.6% and band 0 with vctrl at 0 V 50.8%. At 12 um band 15 reached 52.8%, and a stronger mns1 (with the dummy squarers' NMOS) moved every band alike (53.6% at band 15 and 52.3% at band 0), so only the pull-up was changed. The bench's figures are in the table of the entry above.

Divider
-------

Program counter divides by three at 100 MHz, fast corner and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 100 MHz input the counters are clocked at 25 MHz, so each clock phase lasts 20 ns. At the fast corner and 125 C the clocked pull-up PMOS of a TSPC first stage leaked enough to charge its floating low node to 0.7 V during the high phase. The evaluating NMOS of the second stage then conducted, the state flip-flop of pcount sampled the wrong value and the counter skipped a state, so P = 4 gave a period of 12 input cycles. The clocked PMOS of every counter first stage and every counter precharge PMOS were lengthened to 0.5 um to cut the leakage.

Swallow counter drops its one-cycle mc pulse at fast corner, 125 C and 1.71 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 100 MHz, fast corner, 125 C and 1.71 V the ratios with S = 1 (17, 21 and 25) were counted as 16, 20 and 24. The first-stage node of the scount flip-flop that holds mc had sampled low, and while clk was high the load signal fell and turned on the loadb transistor of its pull-down chain. The inner node of that chain had been charged through the same transistor in an earlier cycle, and it shared its charge onto the floating node, which rose to 0.46 V. The second stage then partly discharged, so mc fell within the first half of its 40 ns cycle, before the prescaler sampled it. In every counter pull-down chain the input that changes while clk is high now sits at the rail and the static or slower input next to the node, so no inner node can charge the node after sampling. The clocked pull-up and precharge PMOS were also stacked in pairs to cut their leakage over a 20 ns clock phase.

Program counter locked in the illegal pair of states at P = 6
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the closed loop at the typical corner the divider was released from rst after about two prescaler cycles, while the ring was still starting, and pcount then divided by 2 in place of 6, so the divider divided by 8 in place of 25. At P = 6 the counter is a plain three-bit Johnson counter, and states 010 and 101 form a second loop that never passes through state 000, so load was never asserted. Started in 010 or 101 by .ic on its state nodes and clocked at 325 MHz, the counter stayed in that loop for all 30 cycles simulated at the typical corner. The b term of the a input is now gated by p1ab = !(p[1] & a) in place of !p[1], so at P = 6 flip-flop a loads !c & !(b & !a). This leaves the legal sequence unchanged and sends 010 to 001 and 101 to 010, so every state joins the count within three clock edges. At P = 4 and 5 p1ab is held high by p[1], and the counter behaves as before. The gate takes the place of the p[1] inverter, so the stacks of flip-flop a keep their depth. Started in each illegal state at P = 4, 5 and 6, the counter joined the count within three clock edges at the typical, slow and fast corners and at the fast corner at 125 C, and div then rose every P clock edges.

Tap contacts without local interconnect overlap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first prescaler layout had 16 li.5 errors (development run of `signoff run signoff/presc45.toml`) in Magic's full rules, at the ends of the substrate and well tap strips under the rails. The strips' local interconnect covered their contacts exactly, with none of the 0.08 um overlap that the rule asks for at the ends. The strips' local interconnect now runs 0.08 um past their last contacts at both ends, and DRC is clean in Magic and in the kit's KLayout deck.

Bias, pump and filter
---------------------

Disabled bias drew 45 to 60 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference amplifier's output was pulled to ground while the ladder tap sat at vdd, so the input pair conducted from its load diode into the grounded output. The ladder switch was moved to the top of the ladder, which lets the tap fall to 0 V when en is low, and the load diode is pulled to vdd. The disabled cell now draws 1.5 nA at tt and 30 nA at the slow corner.

Bias start-up stuck at a quarter of its current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the fast corner (-40 C) the sense transistor could not pull the start-up node below the pull-up, so the kick device kept pg and ng shorted and the core settled at 1.5 uA instead of 5 uA. The pull-up is now two 20 um long PMOS in series, the sense device is four core units, and the start-up node is precharged high while disabled with the kick path gated by en. ib_vco reaches 1% of its final value 53 to 66 ns after en at tt, slow and fast, and 151 ns at the slow corner at -40 C.

PMOS longer than 20 um not accepted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pfet_01v8 with L = 40 um stopped ngspice with "could not find a valid modelname". The weak pull-up uses two L = 20 um devices in series.

Reference loop with 24 degrees of phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 100 kOhm string of res_high_po carries enough parasitic capacitance to put a pole near 20 MHz at its drain node, and the grounded compensation capacitor gave a 49 MHz crossover. The capacitor now spans the pass device in series with a nulling resistor, and the amplifier pair is degenerated. Phase margin is 79 degrees at a 5 to 10 MHz crossover at all three corners.

Replica offset dominated the static phase error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the source arrays connected directly to the steering pairs, about 30 fF sat on each steering node, and every millivolt between the replica and the output cost about 2 ps. Five mismatch samples reached -60 ps with aligned 300 ps pulses. Shared cascodes now isolate the arrays from the steering nodes, and the reference diodes are cascoded the same way. The sensitivity is now about 0.7 ps/mV and the same five samples stay within 23 ps.

Replica amplifier offset of -55 mV at the top of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the input pairs were enlarged, the narrow PMOS loads of the NMOS half dropped the drains below the pair's saturation limit near 1.2 V. The loads were widened to W = 8 um, and the offset is back within 9 mV over the window.

Code 0 mismatch of 8% at the fast process, 125 C and 1.71 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fifteen disabled units leaked through their minimum-length source switches. The switches and their dummies were lengthened to 0.3 um, which brings the mismatch to 0.3%.

Code 15 mismatch of 5% at the slow process and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shared cascodes were too narrow for 16 units at high threshold, so the UP array left saturation. Doubling their width brings the mismatch to 1.5%.

Static phase error of 60 ps at the top of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector and pump testbench gave 12.9 and 59.9 ps at tt at the low and high window ends. A pump into a held node, driven by the detector at zero phase offset, gave the same 13 and 68 ps, and so did the detector's recorded outputs replayed into the pump from ideal sources. With 50 ps ideal complementary pulses the pump alone gave 1.4 and 7.7 ps. The cause is the skew between the detector's complementary outputs. At the end of a pulse upb and dnb switch about 18 ps before up and dn (upb is low for 302 ps while dn is high for 321 ps at tt). The up output switch followed upb and the dn output switch followed dn, so the two pairs saw opposite skews, and at the end of each pulse the PMOS pair broke before it made while the NMOS pair made before it broke. The up current was then held on the steering node and released into the replica. Replaying upb and dnb as exact complements of up and dn lowered the error to 8 and 27 ps. A candidate places local drivers in the pump. The up pair is driven from up and upb through one inverter each, with fast rise and slow fall. The dn pair is driven from dn and dnb through two inverters each, with fast fall and slow rise in the last stage. Both pairs therefore follow the same detector edges, and each pair breaks before it makes by a similar skew. The steering switches are narrowed from 2 to 1 um to reduce their channel charge. Into a held node, before the wire loads of the driver outputs were added, the candidate gave -5 and 8 ps at the slow corner and -14 and -6 ps at the fast corner. Its static up and down currents differ by at most 2% at codes 0 and 15 at tt, slow, fast, the slow process at -40 C and the fast process at 125 C (1.9% at code 0 at the slow process and -40 C). The candidate is not yet in the cell, because its charge against phase offset is not monotonic at the testbench's 20 ps maximum step. Jumps of about 0.17 fC per cycle (about 13 ps) stopped the testbench's search at the high window end without convergence at tt. With a 5 ps step the same held-node sweep is monotonic and crosses zero near -15 ps. Lengthening the driver devices to 0.4 um slowed the edges enough for a monotonic curve at 20 ps, but it moved the balance to about 3 fC per cycle of excess up charge, so the driver skew must be set again for that length.

Bias route loads counted twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top level added 21 to 31 fF of route on ib_cp, ib_amp and ib_vco, while the bias cell already carries its 21 fF estimate for 100 um of route on each output. The loop and model benches ran with about twice the estimated load on those lines. The top level's three capacitors are removed, so the estimate stands once, in the cell that every block bench also holds.

Phase detector and preset ladder
--------------------------------

Reset delay collapsed at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reset delay was a starved inverter whose starving device had its gate at 2/7 of vdd, near threshold, so that its current rose when hot and made up for the slower gates at the slow corner. It gave 337, 358 and 308 ps at tt, slow and fast, but at ss, 1.71 V and -40 C the device was nearly off and the up and dn pulses stretched to 14 ns. The starving current now comes mainly from a mirror of a resistor-fed diode, with the near-threshold device in parallel. The pulse is 466 ps at ss and -40 C and 293 ps at ff, 1.71 V and 125 C.

Reset delay spread with a plain mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the mirror alone the up and dn pulses were 278, 328 and 232 ps at tt, slow and fast, a spread of 1.41 against the 1.6 that 250 to 400 ps allows, with the fast corner under 250 ps. The near-threshold device in parallel brings the spread to 1.28 (320, 357 and 278 ps into 6 fF loads).

Reset pulse stretched at ss, 1.71 V and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the mirror and the near-threshold device the reset pulse (pfdcp's reset_up and reset_dn, without mismatch) was 302 to 309 ps at tt, 330 to 335 ps at slow and 266 to 271 ps at fast, but 450 to 456 ps at ss, 1.71 V and -40 C, against the 250 to 400 ps planned for every corner. When M66 turned on, s1 shared its charge with the drains of the two wide starving devices on net8 and fell at once to about 0.43 V. Both nodes then discharged at under 1 mV/ps, and r rose only as the NAND's PMOS M69 gained overdrive. At ss and -40 C that took 253 ps from s1 to r, against 152 ps at slow. The supply decides most of it: the same cold ss case at 1.89 V gave 342 ps, and ff at -40 C and 1.71 V gave 336 ps.

The longer pulse cost no row there. pfdcp gave 52.8 ps of static phase error without mismatch, the settled pulse (456 ps plus 150 ps of phase error) stayed far below the 2.11 ns threshold that the pwd bench measured at the same crossing (make crossings on commit 4a95337), and the ripple that sets the reference spur grows about in proportion to the pulse (about 2.7 dB against the 44 dB of margin at slow).

Three changes were tried on the pfdcp circuit in one transient with the divider 200 ps ahead, timing the up pulse as pfdcp's reset_up does (within 1.3 ps of it). They were run at tt, slow, fast and the crossings of supply and temperature, and the first and third also with the passives against the transistors:

1. M69 widened from 1.68 to 3.36 and 5.04 um. The cold ss case fell to 368 and 357 ps, but fast fell to 209 and 196 ps, so the ratio of the longest to the shortest pulse rose from 1.69 to 1.76 and 1.82, where 250 to 400 ps allows 1.6.
2. 5, 10 and 20 fF added on net8, so that s1 drops lower at once. The pulse spanned 244 to 414 ps, 231 to 388 ps and 214 to 354 ps, a ratio of 1.70, 1.68 and 1.66.
3. A mirror at L = 0.15 um (diode M75 W 1 um, starving device M67 W 5 to 10 um) with no near-threshold device, so that net8 stays small and s1 ramps through the NAND's threshold, and a gate capacitor on s1 to set the delay. With M67 at 9 um and an NMOS gate of 1 by 0.7 um the pulse spanned 258 to 391 ps. A MIM capacitor of about the same value gave 251 to 411 ps, because its high corner falls on the slow and cold crossing.

The third is in the cell, with the NMOS gate (M68) and without the vn ladder. pfdcp through `signoff sim` without mismatch gives 259 to 391 ps over the three sign-off corners and the four crossings, and over the 10 mismatch samples at tt the static phase error rose from 100.9 to 112.2 ps (datasheet, "Static phase error").

The new delay lengthens the reset pulse by about 15 ps at tt. Before it, the worst static phase error without mismatch at tt was 64.5 ps (code 4 at the 0.65 tap, development run on commit 9f4886d), and over the 10 mismatch samples of the sign-off run at commit bf1c46a it was 101.0, 116.0 and 83.6 ps at tt, slow and fast. The 112.2 ps at tt came from `signoff sim -j 2 signoff/clkgen.toml pfdcp --corner tt` on commit 0cb4a0b, which did not run the slow and fast corners with mismatch. The same commit's runs without mismatch (`signoff sim benches/crossings.toml pfdcp --corner CORNER --samples 0`) gave the reset pulses and static phase errors below at the crossings, which make crossings on commit e8f45a6 later gave within 1 ps.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reset pulse, up / dn (ps)
     - Static phase error, worst (ps)
   * - ss, 1.71 V, −40 C, passives high
     - 384 / 391
     - 52.8
   * - ff, 1.71 V, 125 C, passives low
     - 294 / 298
     - 60.4
   * - ss, 1.71 V, 125 C, passives low
     - 334 / 338
     - 77.1
   * - ff, 1.89 V, −40 C, passives high
     - 286 / 291
     - 60.7

Preset taps pulled inward by the header and footer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 7, 3, 3, 7 unit ladder the high tap sat at 0.637 of vdd, because the header PMOS had about twice the footer's resistance. The header is now 160 um wide and the outer unit at each end is 0.6 um long instead of 1 um. The taps are within 3 mV of 0.35 and 0.65 of vdd at every corner.

Preset source resistance at the middle tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 10 and 20 um switches the middle tap had 1.8 kOhm of source resistance, because a transmission gate is weakest at mid rail, and a step from the low to the high tap was still 12 mV short after 300 ns at the slow corner. The switches are now 64 and 128 um wide at 0.3 um length. The worst source resistance is now 1.09 kOhm (middle tap, slow corner) and the step settles within 1 mV of the tap in 300 ns.

Preset switches leaked at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every select low the gated ladder floats up to about 1.62 V through the leakage of its wide header, and at the slow corner the off switches then passed 8.6 nA into each of vctrl and zero. That is about 34 ps of static phase error at 12.8 uA. The detector and pump testbench cannot show it, because the ladder needs microseconds to drift after a preset. The switches are now 0.3 um long, and the leakage is 0.85 nA into each node.

Pump charge depends on the maximum time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 250 ps maximum step the detector and pump testbench gave 54 and 85 ps at the slow corner, and with 100 ps the charge per cycle changed by 6.3 fC/ns of phase instead of 10.4 fC/ns. At 40, 25 and 20 ps the slope and the zero agree within a few ps, so the testbench uses 20 ps.

Pump charge still settling in the first cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the detector is enabled, the charge per cycle at zero phase error moves from -2 fC to about -0.25 fC over ten cycles at the slow corner, so a reading over cycles 2 to 6 moved the zero by tens of ps with the step and the bracket. The charge is now read over cycles 10 to 16.

Output mux and buffer
---------------------

Short gap when the output returns to the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ring-side select waiting only for the two bypass flip-flops to clear, the low time between the last bypass pulse and the first ring pulse was about two ring periods. The hand-over testbench gave a shortest pulse of 0.215 of the bypass period (ring 1 GHz, bypass 100 MHz, tt). The bypass enable is now also taken on the rising edge of in_byp (byp_hold), and the ring side waits until that copy is off too. The gap now lasts at least the low phase of the bypass clock (0.71 of its period at tt, 100 MHz), and the shortest pulse left in the hand-over runs is an ordinary ring pulse.

Stored ring enable after a long stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A variant with the por clear removed from the TSPC outputs was run through the stopped-ring case at the slow corner. With in_vco parked high and the storage nodes started at "ring on", the output stuck high and on_byp stayed low (stopped_ok = 0). Each TSPC output is a NOR with por, so por holds the ring enable off through a static path whatever the dynamic node holds, and the same case passes at every corner.

Low levels read as missing in the testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first testbench used -1 as the "not found" value of a level measurement and tested for a negative result. A low enable settles a few microvolts below 0 V, so completed hand-overs were reported as missing. The sentinel is now -100 and the test is against -50.

Measure windows in the hand-over testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Output edges were first found by stepping a measure's crossing count until it failed, which printed an ngspice error in every run. The crossings are now counted from the sampled waveform before the measures run. A measure with a start time can also return a crossing a few picoseconds before that time, because it takes a crossing whose later sample lies inside the window, so such an edge is skipped rather than reported as missing.

Behavioural loop
----------------

Phase-error table written against the transient scale
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first behavioural loop deck ended with a segmentation fault in ngspice 45, after all of its figures had been printed. The per-cycle vectors (100 values) were written with wrdata while the transient plot was current, so wrdata paired them with the 250,000-point time scale, wrote about 1 MB of garbage and then crashed. The table is now built in a new plot whose scale is set with setscale to the edge times.

Edge times rounded to a picosecond
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first phase-error trace held only whole picoseconds. A control-block meas of the WHEN kind returns the time to seven significant digits, which is 1 ps at 2.5 us. The error is now measured as a TRIG/TARG difference between the reference and divider edges, which keeps full precision and its sign.

Detector resolution set by the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 10 ps maximum step the deck gave 63 ps over the last 20 cycles and settled at 1.507 us. At 1, 2 and 5 ps it gave 58 to 59 ps and 1.482 us. The adc_bridge in front of each flip-flop passes an edge only at the next analog time point, so the step quantises the detector's timing. The step is now 5 ps, which costs 3.5 s of CPU for the whole run.

Halved pump current does not settle within 2.5 us
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Icp at 6.4 uA (closed-loop bandwidth 0.59 MHz, below the specification's 0.8 MHz floor) the phase error over the last 20 cycles of a 2.5 us run was 282 ps. The loop did lock. In a 5 us run it stayed within 150 ps from 2.41 us and ended at 16 ps. The 2 ns starting error decays through the slow real pole near the filter zero (0.33 MHz at nominal values), so the settling run has little spare time at low bandwidth.

Pulse-width detector
--------------------

Threshold sweep measured the short output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pwd bench chose the leading clock with ``if $side eq up``. ngspice read ``up`` as a vector name, so the test was always false, and the up sweep drove the divider ahead of the reference while timing v(up), which then only carried the detector's reset pulse. Every width came out near 0.3 ns. The bench now selects the direction with a numeric variable and keeps the output's name for the measurements alone.

Latch set at power-up
~~~~~~~~~~~~~~~~~~~~~

The NAND latch came out of the operating point with pw_long high, and the first clear of the sweep came after the first pulse, so the first cycle read as set and the sweep looked as if it fell back below the threshold. The bench now clears the latch before the first reference edge. The logic must likewise clear pw_long before it first reads it.

Detector flag never cleared by the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pwd cell holds pw_long in a latch until pw_clr, but ctrl had no pw_clr output, the loop and lor benches tied the analog core's pw_clr low, and ctrl read pw_long's level and counted a toggle on its rising edge. After one long pulse in acquisition pw_long would have stayed high, and ctrl would have found no lock window free of it. The logic bench's analog model made pw_long a pulse that ended with the detector pulse, so it could not show this. ctrl now drives pw_clr from the second of two ref_clk flip-flops that sample pw_long, so the latch is cleared about two reference cycles after it is set and each long pulse spoils one lock window; the toggle is gone. The logic bench's model now holds pw_long until pw_clr, and its case long_pulse_while_locked fails unless one long pulse drops lock and lock comes back (89 cases at commit 828b7bf, failures 0). The lor bench drives the core's pw_clr from ctrl; at tt on commit 828b7bf plus its lor wiring it met lor_detect (7 cycles) and lor_handover (0.487), with no long pulse after the hand-over. The flow on the same logic gave 0.1558 ns of setup slack, 0.0851 ns of hold slack and no violation. The loop bench and the power deck have no control logic and still tie pw_clr low.

Threshold read through an overlapping clear
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pwd bench's clear ran from 1.0 to 2.2 ns after each reference edge of the threshold sweep, so it overlapped the pulse under test, and a pulse showed as setting pw_long only if setb was still low when the clear ended. The printed threshold could not read much below 1.3 to 1.5 ns: 1.52 ns at fast, where a development deck with one clear before a single pulse set pw_long with a 1.08 ns pulse and not with 0.88 ns. The sweep now runs at an 8 ns period, reads pw_long 4.9 ns after each edge and clears from 5 ns, 1.8 ns before the next pulse, with the fine runs held to a 20 ps time step. On commit f7b0812 (`signoff sim signoff/clkgen.toml pwd --corner CORNER`) the bench gives 1.50 ns at tt and 1.03 ns at fast, where it gave 1.54 and 1.52 ns before.

Measurement code
----------------

ASCII raw file cut inside its last number
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A copy of an ASCII raw file with its last three bytes removed was read as complete. The cut left a shorter number that still parsed, and the count of values was whole. The reader now also requires the value table to end in white space, as ngspice writes it, and reports such a file as truncated.

Pump balance test lost the DN corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump balance tests missed the known ramp by tens of picoseconds. The test resampled the DN waveform onto the time points of UP, which cut the corners of every DN pulse. Both pulses are now interpolated onto the union of their time points, so the mid-swing crossings stay exact.

Pairing window not covered by the tests
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A copy of measure.py that paired divider edges within a whole reference period, in place of half a period, still passed the tests. The only case with unpaired reference edges had its nearest divider edge more than a whole period away. The divider edges in that case now lead by 3 ns, so a reference edge without its own divider edge finds one 22 ns away, which must be rejected.

Control logic
-------------

The first cut of rtl/ctrl.sv had only passed its reset test. Run in the cocotb testbench around a development stand-in of the loop model with typical figures, it failed 17 of the 19 cases that the testbench then had. The causes below were found by reading the code against each failing case, and each was then fixed. The case that covers each one is named.

Divider held during the band search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

div_rst was released only with the detector, so div_clk did not toggle while the band search counted it, and no automatic calibration reached lock. The divider now also runs from the first band settle to the last band decision, and is held again for the two trim counts at /4 (lock_at_corner).

Middle tap held with the detector released
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sel_mid stayed high in the lock windows, so the ladder held vctrl and the zero node while the pump ran. The testbench now fails any tap selected while pfd_en is high, which caught it in manual mode. sel_mid falls when the detector is released.

Ring stopped while a restart waited for the bypass clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A start while locked moved the sequencer to its bypass step, where en was cleared at once, so the ring stopped while the output was still on it. The ratio, the middle tap and the band also changed before on_byp. While the sequencer waits for on_byp (after a start or a disable), en, bias_en, the taps, band, icp, p and s now hold. The ratio is taken only when the wait ends (ratio_change_while_locked, and the monitors of every case).

por raised by a reset while the output was on the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

por was ~ring_on | ~ring_ok, and rst_n cleared ring_ok at once, so a reset forced the mux's flip-flops while the ring still drove clk_out. por now uses a copy of ring_ok that, like en and the ring's controls, is cleared only by the ring reset, which follows on_byp or 8 bypass cycles (stop_while_on_ring).

False loss of reference during the band search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After a restart at a new ratio lor was raised during the band search and stayed latched, so the loop never locked again. Away from lock div_clk can run near half the reference, where it samples the reference toggle at the same level every time and sees no change. The detector's count and synchroniser are now held in reset until the detector and pump are released, since lor is meant for a locked loop. A reference lost during calibration stops the sequencer, which runs on ref_clk, and STATUS shows it through the reference-present bit (ratio_change_while_locked).

Reference-present bit dropping with a 100 MHz bypass clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divide-by-8 of ref_clk changes every 100 ns, but the bit was cleared after 8 bypass cycles without a change, which is 80 ns at 100 MHz. With that window the bit fell in 60 of 300 bypass cycles. The window is now 16 bypass cycles (reference_present_bit at 10 and 100 MHz).

Band 0 never chosen
~~~~~~~~~~~~~~~~~~~

The search starts at band 8 and moves by 4, 2 and 1, so its last count is at an odd band, and band 0 was never reached. A ratio that only band 0 reaches ended in cal_error. When the last count at band 1 is still fast, band 0 is now taken, and the trim counts check it like any other band (only_band_zero_reaches).

Other changes made with these
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain code's division took a number of cycles that depended on its result. It now takes 17 cycles every time, so the sequence has a fixed length that the loop model can use. A failed ring check or trim check now stops the sequence and the ring, where it used to go on to the lock windows with the lock flag blocked. The pulse-width flag was sampled on ref_clk only, so a pulse of a few nanoseconds could fall between two samples. Each rising edge of pw_long now also flips a toggle that ref_clk samples.

Restart from a running ring stuck in the bias step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After a loss of reference, with the reference back at two of six phases, a start stayed in the bias step for 1186 cycles. The bypass step turned the bias off and left in the same reference cycle, so the bias was low for one reference cycle, shorter than a bypass cycle, and the bypass-clocked ring stop, which clears only once it sees the bias off, held bias_en low for good. The bypass step now also waits for the synchronised ring stop to clear (reference_lost_and_back).

sel_byp dropped by a start that cleared bypass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found while writing the bring-up code. After a lock reached with CTRL bypass set, the ring selection stands behind the forced bypass. A write that cleared bypass together with a start dropped sel_byp for one reference cycle, because the bypass request crossed into ref_clk through two flip-flops and the start, which clears the selection, through three. A raised bypass request is now held in the bus domain until the start's acknowledgment has come back, by which time the selection is cleared (bypass_cleared_with_start, which failed at all five write phases before the change).

Bypass request raised by every start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of that fix held the bypass request high whenever a start was in flight, also with bypass clear. A start while locked then raised sel_byp a reference cycle before it cleared lock, and ratio_change_while_locked failed. Only a request that is already raised is now held.

RATIO write lost after the reset release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reset synchronisers in place the lor bench at tt failed its hand-over check, because the logic had locked at N = 20 where the deck holds N = 25. The testbench wrote RATIO on the first bus_clk edge after power_on_n rose, while the bus domain was still held by its synchroniser, so the write was dropped and RATIO kept its reset value. The testbench now waits two bus_clk edges after the release, and the datasheet gives the first edge at which a write is taken. With the wait in place the lor bench at tt on commit cb9f0ce (`signoff sim signoff/clkgen.toml lor --corner tt`, 228 CPU-seconds) gave the same tt figures as the sign-off run at commit 25b8333.

Stop step after reset longer than the model's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reset synchronisers in place, power_up found the stop step after a power-on reset at 38.96 reference cycles against the 31 of model/sequence.py, because the bypass domain is now released on its second edge, 200 ns at 10 MHz. The model's stop step after a reset counts these two bypass cycles and is now 39 cycles. The release of the detector and pump moved with it from 417 to 425 reference cycles after the release of reset.

Start dropped behind a late enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Found while holding the bypass request. The bring-up code writes enable and start in one CTRL write from a disabled state. Both crossed into ref_clk through two flip-flops, and the start was taken only if the synchronised enable was already high when the start toggle arrived. When the enable's first flip-flop resolved a cycle after the toggle's, the start was dropped although its acknowledgment reached the bus, and the bring-up code would have ended in start_timeout. Icarus has no metastability, so the logic bench did not show it. The start word now carries the enable bit of the write, and the start is taken on that bit. A disable that reaches ref_clk before or with the start sends the taken start on to the stop step, and the register model does the same (start_with_late_enable, which failed at all five write phases before the change, and start_cancelled_with_reference_absent). With rtl/ctrl.sv of commit 898aabe the logic bench failed both cases, 6 of its 89.

Testbenches
-----------

Pump charge jumping with the time steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector and pump testbench found the zero of the net pump charge by false position, with the default reltol and a 20 ps maximum step. Six runs at tt (mismatch sample 2) with the divider delayed by 6 to 16 ps in 2 ps steps gave charges that scattered about their fitted line by up to 5 ps of offset, so the local slope between neighbouring runs was wrong by up to a factor of 2 and the search ended anywhere within a few picoseconds. The scatter comes from where the time steps fall on the pulse edges. With reltol = 1e-4 the same runs stayed within 0.4 ps of their line at a 50 ps maximum step, and the testbench now uses that setting.

Filter charge read before the filter settles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same testbench weighs vctrl and zero with the nominal C2 and C1, but the ladder's switches add about 0.3 pF to vctrl. After the preset is released, vctrl and zero relax with a 46 ns time constant, and the charge per cycle read in that time is off by an amount that does not depend on the divider delay, about 0.4 fC (30 ps) in the third cycle. It was first avoided by reading only after ten cycles, in runs of 445 ns. The testbench now fits each cycle's charge as a constant plus a multiple of the change in vctrl minus zero over cycles 2 to 5, which agreed with ten settled cycles within 0.1 ps at tt and needs runs of 172.5 ns.

Own temperature in a deck
~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of the detector and pump testbench that runs alone carried .temp 27 besides its .lib and .param lines. signoff keeps a deck's .temp, so the slow samples ran at 27 C, and signoff failed them for that reason. The decks now carry no .temp, since ngspice runs at 27 C by default.

Divider testbench on every core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run alone in ngspice, the 1.3 GHz divider testbench took 368 CPU-seconds in 189 s, because plain ngspice uses several threads where signoff's start-up file sets one. The shared body now sets num_threads=1 itself.

Control logic implementation
----------------------------

Trim counter missed setup at 330 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In development runs of the flow bench on commits b7a6054 and after, the first routed control logic missed setup at the slow corner by 0.268 ns on the trim counter, clocked by pout at 330 MHz. The counter's next count went through the whole 10-bit increment, the compare that holds it at all ones and the load of the window's first edge, about 2.5 ns of logic after a 0.89 ns clock-to-output, against a 3.03 ns period with the 5% derate. Letting the repair change cell footprints made it worse (−0.349 ns), and swapping the adder for a faster one after placement left −0.126 ns. A hold flag taken a count early left the increment itself at −0.079 ns. The counter's upper six bits now step on a registered flag that the lower four bits are all ones, so the two increments run side by side, and the routed slack is +0.119 ns at the slow corner in the sign-off run at commit 25b8333. That run gave 0.179 ns of hold slack with 1501 cells, before the reset synchronisers. In a development run on commit 7c72637, before ctrl drove pw_clr, the slacks were 0.155 and 0.128 ns with 1524 cells. There the worst setup path was still the trim counter's increment at 330 MHz, the worst hold path was the removal check of the pout domain's release at the trim counter, and the same release met recovery with 2.11 ns to spare at the slow corner. A count through all 1023 values and the hold at all ones were checked against a plain counter in Icarus, and the logic bench still gives no failures.

Reset release untimed
~~~~~~~~~~~~~~~~~~~~~

Found while writing the flow. rst_n and power_on_n reached the asynchronous clears of every clock domain directly, so the constraints could only leave their release untimed, and a release near a clock edge could leave part of a domain's flip-flops cleared and part running. Each domain now has a reset synchroniser of its own clock, and the release from it is timed as recovery and removal.

Flow settings the platform overrides
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The platform sets MATCH_CELL_FOOTPRINT after the design's configuration is read, so setting it in flow/config.mk had no effect until it was exported with override. That trial made the slack worse, and the setting is not used. In the OpenROAD installed here report_units rejects redirection (STA-0564) and report_worst_slack takes no corner, so the flow's figure hook writes the time unit itself and reports each corner with report_checks.

Jitter edge deck stopped under KLU
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the transient decks were moved to the KLU solver to shorten CI, the jitter decks were moved too. The edge deck also carries the .noise runs of the divider and detector paths, which ngspice refuses under KLU, so the jitter bench failed in the CI run at commit 7c1454b. The jitter decks are back on the default solver, and the jitter bench at slow gave 13.78 ps again.

The lor bench imported the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With benches/ ahead of the project root on the import path, benches/model.py stood in for the model package, and the lor bench failed to import the measurement code. The bench now puts the root first and imports the loop bench's helpers through its own folder only.

Bring-up code and register model
--------------------------------

Register model finished calibration early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first register-level model ended the calibration two polls before the RTL. Its reads and writes each took a whole bus cycle, where the cocotb bench reads 1 ns after a falling edge and its waits end on a rising edge, and it took the held stop of a running ring as 12 reference cycles, where the RTL takes 19 because ring_stop is raised and cleared through further flip-flops. Both are now timed as the RTL times them, and the model ends every step on the RTL's STATUS.

Reference-present bit back one poll late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the reference returned, the model raised ref_present one poll after the RTL. ref_present follows bit 2 of a count of falling reference edges, which freezes with the reference, so the delay after a return depends on where the count stopped. The model now keeps that count.

Bring-up case at a band boundary
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the ring's floor moved to the vdd/R reference, the bring-up case lock_tt_16 failed on the RTL (tests/test_bringup.py, corner files of commit e8f45a6): the RTL locked after 9 polls and the register model (model/control.py) after 12, against a tolerance of 1 poll. A trace of the model's lock windows showed long detector pulses up to cycle 61 after release and lock at the window ending at cycle 144, and the RTL's log showed band 5 and pump code 11 where the model took band 6 and code 10. The model rounds every count of the band search down, and the RTL's counts, taken from the bench's edges, came out one edge higher at the boundary between bands 5 and 6 for N = 16. Both are outcomes that the model bench lists at tt for N = 16. A model of the pw_long synchronizer's two cycles was tried first and changed nothing, and was taken out again. The register model now takes a given band and pump code in place of its rounded-down ones, and refuses one that the counts cannot reach (model/control.py, tests/test_control.py). Where a case calibrates once and the RTL took another outcome, the cocotb bench runs the model again from the RTL's; lock_tt_16 then locked after 9 polls on both, and all 9 cases passed (tests/test_bringup.py on the corner files of commit e8f45a6). On the earlier ring, in a development run on commit 6f7cd66, every case had given the same outcome on both, the model had ended every step on the RTL's STATUS, and cooled_past_window had recalibrated from band 11 to band 14.

Loss-of-reference bench
-----------------------

Step tolerance lowered by the co-simulation's bridges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first lor bench at tt (development run on commit bbb400c) the locked loop walked to a phase error of −69 ps over its six cycles before the reference stopped. ngspice lowers trtol from 7 to 1 once a circuit holds XSPICE devices, and with the tighter step the ring ran at 995.5 MHz at the preset that the ring run, at trtol 7, had measured for 1000 MHz. The lor deck sets xtrtol to 7, which keeps the step control of the loop decks, and the phase error at the stop fell to 13 ps and the CPU time at tt from 277 to 197 s.

Loop model
----------

Reference spur from DC pump currents alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model bench took the spur from the pump's up and down currents at each code, measured at DC, as rectangular pulses at the locked phase. At the typical corner that gave −149 dBc, because the up and down pulses nearly cancel and the DC currents leave out the switching transients. The bench now takes the pump current's component at 40 MHz from a transient of the detector and pump with coincident edges, with the mean charge of the period put back as a pulse at the reference edge, where the loop's static phase error places it. The spur is −77.5, −80.1 and −74.8 dBc at tt, slow and fast from that run.

Noise totals read as powers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reading of the per-device noise totals of .noise added them linearly and found them three times the output total. ngspice prints these integrated totals as rms values, so they add in squares. The jitter code now squares each total and fails when the devices' powers do not add up to the output total within 1%.

Ring curves split over side-by-side runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench's ring run (every band at nine control voltages, 2 us in all) is its longest, so it was split into three runs of five or six bands, side by side. At the slow corner the lock voltages moved by up to 9 mV, the pump code of N = 16 and 17 fell from 11 to 10 and the jitter estimate rose from 151.2 to 155.7 ps. A band's frequency depends on what the ring ran before it. In the loop bench's ring deck at tt the frequency drifts by a few hundred ppm over the first 200 ns, and from 20 to 40 ns after a step from band 15 at 0.35 of vdd to band 13 at 0.50 it ran 0.4% below its frequency at 150 to 200 ns after enable. The ring stays one run, and the pump, filter, detector, divider and pulse-width runs go beside it. With that, every figure at slow but the CPU time was the same as in the sequential run.

Edge noise counted stack nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first estimate of the divider's edge noise gave 24.8 ps rms, from a few nodes inside transistor stacks (1.2 fF, crossing mid-supply at 0.8 to 1.3 V/ns) that gave up to 13.5 ps each. Such a node drives no gate, so its crossing times nothing. Only nodes that drive a gate are counted now, found by reading the cell netlists, and the divider's edge came to 1.5 ps. The reading first took the last word of a device line as its cell, which for the kit's quoted ad and as expressions was a piece of the expression, so hardly any node was found to drive a gate. Quoted and braced expressions are dropped before the line is split.

Edge bench too short at N = 16
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 640 MHz and N = 16 the edge bench ended at 90 ns before the divider edge that follows the reference edge, so dn never rose in it and the estimate stopped. The run is 100 ns long, and a divider edge falls within every 25 ns.

Band search tie at the top of a window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the model of the landed ring at the slow corner, N = 25 can read 30 at band 14 and 34 at band 15, both two counts from 32, and the search keeps the earlier trial on a tie. Band 14 then locks near its 0.65 tap (1001.7 MHz there) and holds only 1 C of cooling after calibration, against about 28 C at band 15. No row covers drift, and the fix, a finer band count or a tie rule towards the band whose window centre is nearer, is not made yet.

Trim code held at its top at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim constant raised from 26 to 33 for the jitter, the rule asks for code + 1 of 15.75 to 17.2 at N = 21 to 25 at the slow corner, and the divider caps it at 16, so those ratios run a little below the trimmed bandwidth. The least bandwidth at slow, 1.26 MHz on the landed ring, comes from that cap and is still above 0.8 MHz.

Taps read just after a band change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The jitter bench's first tap run measured each band's 0.35 and 0.65 taps as the first window after a band change. On the untied plates of the landed ring band 10 read 496.9 MHz at 0.35 of vdd in place of 562.8 MHz, the trim picked codes 8 and 9 in place of 13 and 14, and the estimate read 190 ps. Each band's run now starts and ends one step beyond the taps, and the taps agree with the nine-point curves within 0.1%.

Noise totals matched in quadratic time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

read_noise_totals compared every device name with every other, about 40 CPU-seconds a band and 3 CPU-minutes of the jitter bench's first run. Names are now matched through a lookup of their prefixes, with the same results.

One noise fit across the floor filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the ring with the floor filter the estimate first read 40.7 ps, because one fit of white plus 1/f noise from 1 kHz to 1 MHz put the filtered bias core, which falls as 1/f³ above 5 kHz, 25 dB above the simulated total between 100 kHz and 1 MHz. The ring's noise runs now cover the three decades from 10 kHz to 10 MHz, each fitted on its own and blended between band centres.

Model ring curves split over three runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To shorten the model bench, its ring curves were run as three parts side by side (bands 0 to 5, 6 to 10 and 11 to 15), which took 2.5 minutes of wall time at slow in place of about 6. Started from the parked ring, the first band of each part read up to 0.22% off the single run. With the last stage started at mid-supply, bands 0 to 10 agreed within 0.03%, but bands 11 to 15 still read 0.09 to 0.19% off, and the count difference of five ratios moved by one. The cause was not found, so the curves stay one run.

Jitter bench repeated the model bench's runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The jitter estimate first ran in a bench of its own, which measured its own ring, pump, filter, detector and divider (131.1 CPU-seconds) and ran each noise decade at each bias point as a run of its own (108 runs, 168.0 CPU-seconds), loading the circuit and solving the same operating point and node capacitances three times. It gave 13.78 and 13.73 ps at 640 and 1000 MHz (`signoff sim signoff/clkgen.toml jitter --corner slow` on commit 9572155). The estimate now runs in the model bench at the slow corner on that bench's own measurements, and the three decades run in one deck, whose noise totals were byte-identical to the separate runs' at one bias point of band 10.

In the first such run (`signoff sim signoff/clkgen.toml model --corner slow` on commit 0282ae7, on the ring whose floor still came from the beta multiplier) the model bench took 690.8 CPU-seconds, against 318.5 without the estimate on commit 9572155. The ring kicks took 294.6 CPU-seconds in 9 runs, the ring noise 74.5 in 36, the detector and divider edges 29.9 in 6 and the pump and filter noise 2.2 in 8. The estimate was 13.91 and 13.80 ps at 640 MHz (band 10, code 12) and 1000 MHz (band 15, code 13, the worst of four reachable outcomes). Of it the ring's own devices gave 5.6 and 6.3 ps, the shared devices 12.4 and 12.0, the filter resistor 1.9 and 1.8, the pump 1.8 and 1.8, the detector 0.34 and 0.33 and the divider 0.55 and 0.52. The shared part at 640 MHz was 48% xmnn, 20% xmnp, 12% xmpf and 9% xmdp.

The jitter bench's ring model held only the three calibration taps of each band. The model bench's nine-point curves put band 10's lock voltage at 0.881 V in place of 0.883 V, with a local gain of 280 in place of 266 MHz/V, while the taps of the two ring runs agree within 0.05%. Judged again with three-tap loops on that run's own noise and sensitivity files (a script outside the project, no new simulation), the totals were 13.77 and 13.71 ps, so the loops, not the run structure, moved them by 0.9% and 0.5%.

Integration
-----------

Ring deck naming the flat flip-flop nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once outbuf's TSPC flip-flops became cells of their own (tspc_dff), the model bench's ring deck stopped with ".ic syntax error", because its initial conditions still named the flat nodes (xbuf.vco_sync_a) that now lie inside the flip-flop instance (xbuf.xvco_sync.a). The deck now names the hierarchical nodes, as the vco and outbuf decks do.

Fault patch written against the old filter schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted filter-capacitor fault was written against cells/lf.sch before it was redrawn, so in the first full sign-off run the patch failed to apply and the faults check ended in an error rather than a catch. The patch was made again against the redrawn schematic.

CI over its 30-minute aim
~~~~~~~~~~~~~~~~~~~~~~~~~

`.ci/run` takes 30 to 40 minutes on 8 cores, over the 30-minute aim, and 180 to 217 CPU-minutes by time(1). Most of it is the closed loop and the model. In the sign-off run at commit 388e5d7 the loop bench took 800, 742 and 887 CPU-seconds at tt, slow and fast, 8 to 10 CPU-minutes of each in one closed-loop ngspice run, and the model bench took 370, 900 and 409 CPU-seconds, the slow one with the jitter estimate. In the sign-off run at commit 8c5c985 the logic bench took 101.7 CPU-seconds and the flow 367.8 CPU-seconds on two threads. No cut of the closed-loop run that keeps it to its settled end has been found. The attempts made and the time of each clean run are listed in signoff/pending (ci_time), which keeps the item open.

Ring rework, not used yet
-------------------------

The ring was reworked for the second design review's findings 18 to 21, with the floor fed from the vdd/R reference and an amplifier-forced V-I converter. The runs named are development runs of the reworked vco cell with the bias cell, or of the loop bench on it, at the corner given. The reworked cell is not in the landed design: on it the loop at the slow corner misses lock_corners (153.3 ps) and model_agreement (25.8%), which the landed ring meets, and its loop runs take 16 to 20 CPU-minutes a corner, which CI cannot afford yet.

Gain trim reads no difference between the taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first reworked ring the loop bench at tt stopped in its tap-step ring run with "trim count difference 0 is not positive". The ring had not stopped. The V-I amplifier's output was held at 0 V while the ring was disabled, and after en it rose at 1.6 mV/ns (a 1.3 uA tail into a 0.8 pF compensation capacitor), while the floor line, precharged to 0 V, took 150 ns to settle. The gm stage stayed off for the whole 300 ns run, so the converter gave no current and band 13 ran at its floor (822 MHz at tt) at every tap. The converter and the floor line now run while en is low, and en switches only the floor and copy currents into vbn. The amplifier has a 10 uA tail and 0.65 pF, and its diode, pass and copy devices are equal at L = 0.5, so the pole at their gates stays far above the amplifier's crossing. The ring now starts at its settled frequency, a step of vctrl from 0.35 to 0.65 of vdd settles to 5% in 12.4 ns at tt, a return from 0.3 V (below the converter's knee) to 0.9 V in 21 ns, and the ring restarts at its settled frequency after en is toggled (1172 against 1170 MHz, band 13).

Amplifier could not force the top of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first amplifier-forced V-I converter drove the pass PMOS straight from the amplifier. At 0.65 of vdd the amplifier's output could not go below its tail node, so the resistor's top stalled at 1.11 V (tt) and 1.01 V (ss, -40 C). An NMOS stage driving a PMOS diode now sets the pass gate.

Plain vctrl/R cannot meet both corner rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Ivi = vctrl/R and no offset, band 0 reached 654 MHz at the fast corner while the floor at the slow corner fell to 232 MHz. A current of about 0.27·vdd/R is now subtracted, so the converter gives (vctrl - 0.27·vdd)/R and nothing below that.

Ring bench figures not printed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the reworked vco deck, variables set with let after a tran belonged to that run's plot and were gone at the next one, so floor_mhz and the pushing figures came out empty. They are now created before the first tran.

Cold rows ran the ring at -40 C on every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rows with at = {temp = -40} on the vco bench made the bench run at -40 C at every corner. They now read a bench entry of their own on the same deck.

Settle switch with its body on vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filtered floor line first had a switch across its resistor for the first 0.3 us after en, because the 0.4 us that the sequence gives the bias is far shorter than the filter's 32 us time constant. The first switch was a 2 um PMOS with its body on vdd. The body effect held it nearly off, and at the slow corner the filtered line had reached only 0.12 V of its 0.75 V when the window closed. It was replaced by a 40 um PMOS in its own well in parallel with a 10 um NMOS, with the line held at 0 V while the ring was disabled, and later by the switch described below.

Filtered noise read as white
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The jitter code first fitted every device's noise to white plus 1/f over 1 kHz to 1 MHz. A source behind a 5 kHz pole is neither, so the fit gave the filter's resistor 520 nV/√Hz of white noise that in fact falls off above the pole. The shared noise is now taken band by band in half decades up to 20 MHz.

Operating point failed in the cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench's transient operating point at tt and -40 C, and later at ss, 1.71 V and -40 C, failed gmin and source stepping and hung. The bench holds n1 and the output mux's latches by .ic, and a plain operating point without those converged. Trials on the netlist showed that a 5 uA bleed on the diode node vpi and a 21 uA amplifier tail each made the ss, -40 C case fail, while a 10 uA tail without a bleed converges there (by dynamic gmin stepping) and at tt, -40 C (by true gmin stepping). At 0.35 of vdd in the cold the amplifier's input pair is in weak inversion and its tail in triode (14 mV across it), which leaves the operating point poorly conditioned. The converging sizes are kept, and the margin is thin.

Filter switch opened inside the measurements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch across the floor filter's resistor first opened about 0.19 us after en. Its charge on the 8 pF line moved the ring 0.7% (1083.5 to 1076 MHz at band 13, 0.5·vdd, tt), inside the loop bench's tap and closed-loop runs, and the step would decay only with the filter's 32 us. The switch is now closed whenever en is low and opens at en, before anything is counted, and it is one 1 um NMOS, so its charge step on ibf is under 0.1 mV.

Slow loop started from a wrong preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the faster converter the loop bench locked at tt, but at the slow corner it missed lock (415 ps) and model_agreement (95%). The converter took 18 ns to settle at the slow corner after the tap run's first step, so the 0.425 tap read low (948.6 and 963.8 MHz in the two halves of its window), the fitted curve put the preset voltage where the ring ran fast, and the phase error first grew to -1179 ps and then decayed with the filter zero's 1.13 us. A wider gm stage (16 um) and 0.65 pF make the step settle in 16 ns with 10% overshoot, so the window's mean is close to the settled frequency. The slow loop then locked at 112.7 ps with model_error_pct at 20.8% (band 15, vbn mirrors 21 um wide). With the 19 um mirrors of the present design it picks band 14 and ends at 153.3 ps and 25.8%, which the bank drift below accounts for.

Bank nodes pump up at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner the ring at a fixed vctrl rises by about 2 MHz in the first 1.8 us after en at band 15 (998.2 to 1000.2 MHz at 0.8 V). With a bank switch off, the MIM's lower plate swings to -0.64 V, the off NMOS conducts on each negative peak, and the node's mean rises from 0.18 to 0.5 V over 1 us, which changes the switch's junction capacitance. A PMOS pull-up to vdd (10 um long) stopped the drift but held the node above vdd, where the pull-up's junction clamps, and cost 20% of band 15. An NMOS keeper from the ring node (10 um long) loaded the ring with its gate capacitance, and band 15 fell to 533 MHz. A 1 MOhm res_xhigh_po from each lower plate to vr held the plates near vctrl and the ring within 0.06% after 0.2 us, but cost 8.6% of band 15 (973 against 1065 MHz at 0.8 V, slow), more than the cold crossing's margin. The drift is not fixed. It shifts the slow corner's closed loop from the model by up to about 260 ps.

Quieter mirrors that moved the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For the jitter row the ring's bias mirrors were first lengthened together, diode and starving devices alike, with W scaled to keep W/L. At L = 0.6 and L = 1 band 13 at 0.5·vdd ran at 1508 and 1950 MHz against 1084 MHz at tt, because the starving devices' larger drains change the stages' switching. A separate long diode chain for vbp lost the correlation between the NMOS and PMOS currents and gave more noise at the ring nodes (about 1620 against 1100 nV/√Hz referred to vctrl at one bias point). Only the vbn diode and its vbn-to-vbp mirror are now 1 um long. Their width was set by band 15 at ss, 1.71 V and -40 C, where 21 um gave 976 MHz and 19 um gives 1032 MHz.

Schematics
----------

Decks alone at the ss corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A deck run alone in plain ngspice with the ss models stopped on the kit's model check of the bias cell's xm26 (L 20, W 0.42), whose Pclm comes out below zero. signoff's runs and the Python benches switch the check off in their start-up file. Each deck that holds the bias cell starts its control block with pre_set ng_nomodcheck, which ngspice carries out before it parses the circuit, so the vco deck with its .lib line set to ss runs alone. The eight decks without the bias cell (the divider, prescaler, filter, output buffer and behavioural loop decks) do without it. The seven of them that hold kit devices were run to an operating point at ss with no model-check error, and the behavioural loop deck holds none.

Global supply from the stock symbols
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

xschem's stock vdd and gnd symbols make the net global and put .GLOBAL vdd in a cell's netlist, which would join every cell's supply by name. Each such instance in the redrawn cells carries global=false.

Child cell symbols not found
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When outbuf first used the tspc_dff and tg_latch symbols, xschem run from the project root marked them missing. The Makefile now adds cells/ to XSCHEM_LIBRARY_PATH, and each symbol's spice_sym_def keeps the child subcircuit out of outbuf's netlist, so no subcircuit is defined twice when signoff joins the cells.

Control logic, gaps and stops
-----------------------------

Short reference gap spoiled the calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

During calibration only the bypass-timed ref_present watched the reference, and it falls after 16 bypass cycles without a reference toggle. A shorter gap stops ref_clk with a count gate open, so the gate closes late and the count takes in the whole gap. In the logic bench at tt and N = 20, gaps of 2 to 12 reference cycles in the band count and the two trim counts led to lock on band 8 with pump codes 5 to 11 and on band 7 with codes 10 and 11, where the model allows band 8 with code 12 and band 9 with code 11 (59 of 90 cases), and 6 more cases ended without lock. A missing-edge detector in pout's domain now watches the band count and both trim counts, and the two halves of each of those counts are compared, because a gap lies between two reference edges and so falls into one half. A step with a gap is repeated from its settle, and a fourth gap in one calibration ends it in cal_error (reference_gap_in_counts, fourth_gap_ends_calibration).

Missing-edge detector aliased in div_clk's domain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector was first planned in div_clk's domain, like lor_div. The reference toggle is a 20 MHz square wave, and div_clk near 20 MHz samples it at an alias of its rate, with runs of up to 16 equal samples in a 32-cycle band count. At slow and −40 C band 8 puts div_clk there for N = 23 to 25, so the first band count would have been repeated without end. The toggle is sampled by pout instead, which runs at 62 MHz or more in every count and under 330 MHz, so a gap-free toggle holds for 9 samples at most against the threshold of 12 (band_count_near_toggle_rate, which runs the first band count with div_clk at 18 to 22 MHz and fails on a repeated step).

Disable stopped the ring under clk_out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CTRL.enable crossed separately into bypass_clk and ref_clk. The bypass clock started its four held cycles from copies of sel_byp and on_byp taken before ref_clk had moved sel_byp, and ref_clk could still lower sel_byp for a cycle, because bypass_ref fell one edge before the ring selection was dropped or because lock_found came before the disable. The ring then stopped with on_byp low. Locked with bypass forced, a disable failed at 7 of 15 write phases with 10, 11 and 12 ns bypass clocks, and a disable written 67.5 or 70 ns before lock failed with all three clocks (6 of 30 cases). A disable now holds the bypass request in the bus domain until the stop is over. A bypass-clock flip-flop (stop_select) raises sel_byp whenever a stop is wanted and keeps it up until the next run starts, and the held count starts only once sel_byp has been sampled with stop_select up (disable_with_bypass_forced, disable_just_before_lock).

Held count restarted in the bypass step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stop_select was also dropped in the bypass step once the ring was seen stopped. After a power-on reset with a start written at once, that restarted the held count, and the bias step began 46.96 reference cycles after the release against the bound of 43 from model/sequence.py (power_up). stop_select is now dropped only when the next run starts.

Found codes lost to a register write
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The found band and pump code were copied into BAND and ICP in the one bus cycle after cal_done reached the bus, behind the write branch, so a write in that cycle dropped the copy. A RATIO write there left BAND and ICP at 8 and 8 where the loop ran on band 8 with code 12, and a BAND write there kept the written band. The copy now stays pending until the first bus cycle without a write, so a write to BAND or ICP in the cycle of the copy loses to it (write_around_copy, which failed at that cycle for both registers).

Lock time
---------

Lock windows counted from the release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model placed the lock windows from the release of the detector and took a window as good when it began after the loop's last long pulse. ctrl.sv raises pfd_en a cycle after the release, so the first comparison comes two reference edges after it. pw_long reaches the window through two reference flip-flops and stays high there for two cycles, so a long pulse late in one window also spoils the next. pw_clr masks the latch for those two cycles, and a long pulse inside the clear is not seen. Counted as the logic counts them, 98 of the model bench's 944 cases on the committed corner files locked one window (0.9 us) later than the model said and none earlier, and the worst lock time at fast was 15.125 us instead of 14.225 us. model/sequence.py now runs the window logic of ctrl.sv cycle by cycle, with the divider count of each window, and the model bench judges it on each comparison's detector pulse. The logic bench compares the RTL's lock rise with the model's from the same start at every corner for N = 16, 20 and 25.

Lock time close to its limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the windows counted as the logic counts them, the worst lock time was 15.125 us at every corner against the specification's 16 us. The trim counts and the lock window had more resolution than the trim and the lock detector need. The trim now counts over 32 reference cycles instead of 48, with the gain constant scaled from 33 to 22, which leaves ΔC at 22 or more at slow. A lock window now counts 16 divider edges instead of 32, because a slip changes the count and a long pulse sets pw_long in a window of any length. The detector is released 393 reference cycles after reset instead of 425. In development runs of the model bench the worst lock time is now 13.325 us at tt and slow and 12.825 us at fast. The bandwidth stays within 1.313 to 1.719 MHz with at least 62.25 degrees of phase margin, against 1.313 to 1.713 MHz and 62.19 degrees with the 48-cycle trim, and the jitter at slow stays at 13.50 ps. The band count keeps its 32 cycles, because its 3.1% step must stay finer than the 4.3% between bands 0 and 1 at fast, and the bias step keeps its 32 cycles for the regulated rail.

Reference gaps and stops
------------------------

Register model restarted the calibration on a short gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The register model (model/control.py) started the calibration again from the bias step whenever the reference came back, while the RTL kept counting through a gap too short for ref_present to fall. The bring-up cases therefore could not show a count spoiled by a gap. With the reference stopped for 200 ns ten cycles into a count (tt, N = 20, 30 ns bypass clock), the RTL of commit b2bafb7 ended the band search in cal_error, took band 8 and pump code 15 after a gap in the low count and band 8 and code 6 after a gap in the high count, where the counts can reach only (8, 12) and (9, 11). The model now runs its sequence step by step on reference edges, so a gap outside a count only pauses it, and a gap inside an open count gate repeats that step from its settle once the count has been read. The fourth such gap of one calibration ends it in cal_error. With the RTL of commit 5f35bad merged, gap_in_band_count, gap_in_low_count and gap_in_high_count locked at (8, 12) on the RTL and the model, and both took 35, 37 and 37 polls to cal_done against 32 in gap_in_band_settle, where the gap only paused the sequence.

Output mux moved a bypass period early in the register model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In gap_in_band_settle the poll that read lock found on_bypass still set on the model (0xb5) and already clear on the RTL (0xa5), with the same outcome and time. The model moved on_bypass two bypass periods after a change of sel_byp, while the logic bench's mux moves on the second falling edge of bypass_clk after it, which can come up to a period earlier. The model's mux now moves on that edge.

Disable with bypass forced stopped the ring under the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Locked at N = 20 with a 10 ns bypass clock, CTRL written with enable and bypass and then with 0 after 20 to 24 bus cycles, the RTL of commit b2bafb7 stopped the ring while clk_out was on it at three of the five write phases (disable_with_bypass_forced_10ns_21, _22 and _23). The bench's monitor saw en fall with on_byp low after at most one bypass cycle of sel_byp high. The reference domain's copy of the bypass request can fall a cycle before its copy of the enable, which lowers sel_byp for that cycle, while the bypass domain counts its held cycles from earlier copies of sel_byp and on_byp. The RTL of commit 5f35bad holds the request through the disable and raises sel_byp from the bypass domain, and all five cases pass on it. The register model raises the select from the bypass domain in the same way and starts the held count only once that select and on_byp have both been seen.

Bring-up code took a false cal_error as final
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A gap too short for ref_present to fall can still end a calibration in cal_error after four repeated counts, and clkgen_bring_up returned calibration_error at once. It now starts the calibration once more when the STATUS read that showed cal_error also shows ref_present (four_gaps_then_retry). A ratio that no band reaches gives cal_error twice and stops (no_band_reaches). clkgen_watch polled only lock and lor, so it now also acts on a fall of ref_present.

Stale gap flag in the band count of a new start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the RTL of commit 5f35bad, four_gaps_then_retry ended in cal_error twice where the model locked on the retry. The first calibration ended after its fourth gap on both, after the same 42 polls. The retry then repeated band counts until its fourth repeat, with the reference running throughout. The gap detector in pout's domain clears its flag only on pout edges when its watch opens, and the logic bench's analog model drives pout only while the divider is held, which is not the case during the band count. The flag raised by the last gap of the low count therefore stayed set through every band count of the next start. The logic bench's reference_lost_during_calibration (during=high_count) failed in the same way at that merge. A ring always runs the prescaler, so the bench must drive pout during the band count too, and from commit b1bb929 it does. With that bench four_gaps_then_retry locked on the retry on the RTL and the model, both after 42 polls to the first cal_error and 31 to cal_done, and the logic bench passed every case (tt, 332 CPU-seconds).

Control logic constraints
-------------------------

Crossings cut by the clock groups
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The constraints declared the five clocks asynchronous with set_clock_groups, which cuts every path between them, on the grounds that every crossing went through two flip-flops or a toggle handshake. That was wrong. The divider and prescaler counts, the start word and the found band and icp are read straight into flip-flops of the other domain, which is safe only because each is frozen before the read, and ring_stop and lor reach the ring-side ports from bypass_clk and div_clk. None of these paths had any timing. The clock groups are replaced by a bound of one period of the receiving clock on every ordered pair of clocks, with the clock latencies left out and the hold check between the clocks cut. The OpenSTA installed here has no -datapath_only option, so the bound is set with -ignore_clock_latency, and its paths are reported in their own path group ("path delay"). In a development run of the flow bench on the logic with the gap detector, the worst crossing was the reference toggle into the detector's first pout flip-flop, with 1.83 ns to spare against its 3.03 ns bound at the slow corner. The longest frozen read, the prescaler count and its first half into high_count, took 11.07 ns of its 25 ns.

Lost clock passed by the report reader
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A constraint that names a missing port only draws a warning from OpenSTA. With the port pout renamed in a copy of the constraints, the synthesized netlist gave STA-0366 alone, pout became a clock without a source, and its paths were no longer reported. The report reader took the worst slack of whatever paths were reported, so it would have passed the routed logic with the 330 MHz trim counter untimed. The reader now requires a setup and a hold group for every clock that the constraints create, at both corners, and a setup group for the crossing bounds. It fails on any OpenSTA warning of a missing port, clock, pin, cell or net in the stage logs. The project's constraints are read only in the synthesis log (1_synth.log), because later stages read OpenSTA's own copy, which leaves out what was not found. The flow bench also prints the number of unconstrained endpoints from check_setup and lists them. There are 3, the synchroniser stages that take on_byp (in the bypass domain and in the status word) and pw_long, whose inputs are false paths.

Bench run time
--------------

Shorter charge fit in the pump bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pfdcp bench's charge fit was tried over cycles 2 to 4, which ends each run at 147.5 ns in place of 172.5 ns. At tt without mismatch the four zeros then lay within 0.16 ps of a fit over cycles 2 to 9, but on the first mismatch sample at tt the zero at code 15 and window end 2 moved 0.57 ps from that fit, against 0.20 ps for cycles 2 to 5. Fits that start at cycle 1 moved the zero at code 4 by up to 0.9 ps at tt without mismatch, and a 100 ps limit on the time step, with the fit over cycles 2 to 4, moved the zero at code 4 and window end 2 by 0.9 ps. The fit over cycles 2 to 5 and the 50 ps limit are kept. Note that at code 4 on that sample the fitted cycles alone move the zero by about 2 ps (about 53.2 ps for cycles 2 to 5, 52.6 ps for 3 to 5 and 55.1 ps for 2 to 9 at window end 2), because the pump's charge there is a third of code 15's while the relaxation that the fit removes is the same. Runs also differ from one another by more than their offsets explain. On that sample two runs 0.14 ps apart at code 4 read charges 1.7e-17 C apart, about 2 ps of offset, and on the tenth sample at tt two runs 1.5 ps apart at code 15 and window end 2 disagreed by 4e-17 C, about 1.6 ps, so a search that starts elsewhere can end 1 to 2 ps away.

Band entry deck lost its vectors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band entry runs, moved from the vco bench to a deck of their own, first made their band list and result vector after the deck's first run, so both belonged to that run's plot and were gone at the next reset, and the deck printed no shift. They are made before the first run again, as the vco bench did.

Register model after a drift
----------------------------

Lock regained a window early in the register model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 16-edge lock window, cooled_past_window (tt, N = 20, cooled to −40 C after lock) failed on the RTL. At the end of the watch's reference step the RTL read STATUS 0xb4 and the register model 0xb5, with lock set. The model still judged its own windows of 20 reference edges from the release, each bad on a long pulse among its own comparisons or on a phase move of a reference period. In ctrl.sv a long pulse in the last cycles of a window reaches pw_long_event through the latch and two flip-flops in the first cycles of the next window, which then fails too. After the drift the model's last long pulse came at the comparison of reference edge 259 after the release, so the model took the window ending at edge 280 as good and raised lock at edge 300, one window before ctrl.sv would.

model/sequence.py now holds the window logic of ctrl.sv as a class (LockWindows) that takes one comparison and one reference edge at a time, and lock_rise runs on it with the same results as before (checked against the former lock_rise on 36,000 random sets of pulses and divider edges in a development run). The register model passes each comparison of its loop through it and takes lock_state and lock_found from it at every window end. Each comparison is stepped on the reference edge before it, as in the logic bench, so a drift reaches both loops on the same comparison. The model now takes the window ending at edge 280 as bad, and the watch's new start comes before lock could rise again at edge 320, so the reference step ends on 0xb4 as on the RTL.

The case still fails, because the lock step after the recalibration took 8 polls on the RTL and 11 on the model. The RTL calibrated to band 8 with pump code 12 and, after cooling, to band 9 with code 12, where the model took its rounded-down band 9 with code 11 and then band 10 with code 11. The cocotb bench gives the model the RTL's outcome only in a case that calibrates on one ring. With the RTL's two outcomes forced into the model's two calibrations in a development run, the model took 29 polls to cal_done and 9 to lock against 30 and 8 on the RTL, which is within the tolerance of one poll. The bench must hand the model the band and pump code of each calibration for this case to pass.

Outcome of only one calibration given to the register model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the lock windows judged edge by edge, cooled_past_window still failed on the RTL. Every step ended on the same STATUS, but the lock step after the recalibration took 8 polls on the RTL and 11 on the model, against a tolerance of one poll. The cocotb bench handed the model the RTL's band and pump code only in a case that calibrates on one ring, and it took them from the registers at the end of the case. Here the RTL took band 8 with pump code 12 and, after cooling, band 9 with code 12, where the model took band 9 with code 11 and then band 10 with code 11. All four outcomes can be reached by the counts.

The case runner now records the ratio, band and pump code after every bring_up or watch whose log holds a calibration that ended on cal_done. The register model's outcome takes, for each ratio, either one pair for every calibration or a list of pairs, one for each calibration that reaches cal_done in order, with the last pair kept for any later one. A pair that the counts cannot reach is still refused when its calibration starts. The bench hands the model the RTL's list wherever it differs from the model's own. In the full test run cooled_past_window passed on the RTL, with 30 polls to cal_done and 8 to lock after the recalibration against 29 and 9 on the model. Note that the codes are read back only when a call returns, so a call with two calibrations that reach cal_done (a reference lost during the lock step) records its last one only. No case does this today.

Loop gain error passed by the model comparison
----------------------------------------------

model_agreement judges the model against the transistor loop by the largest gap in the phase-error response to a 1 ns reference phase step, as a share of the step, against 20%. A loop gain error changes that response only by a fraction of the step. On the loop bench's own trace at tt, the model with its pump current scaled by 1.25 differed from the transistors by 14.0% at most and passed, and scaled by 1.5 it differed by 23.7%, which only just fails. The loop bench now fits the factor on the model's loop gain (pump current times ring gain) that best matches the transistor trace, by least squares over the run's reference edges and searched from 0.5 to 2, and the row model_gain_factor holds it between 0.9 and 1.1. The fit gave 1.007, 0.989 and 1.004 at tt, slow and fast, and a model trace made with 1.25 or 0.8 times the gain fits 1.25 or 0.8.

Sign-off run over its time
--------------------------

CPU time inflated on oversubscribed cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off run at commit 3ae777e took 447.8 CPU-minutes on 8 cores, and a later CI run of the same work took 613.9 CPU-minutes and 97 min 56 s, in which the model bench at slow had not finished after its 40 minutes, so jitter had no value and the filter-capacitor fault could catch nothing. signoff starts its benches side by side up to the cores, and the command benches each ran up to six ngspice runs at once, so the load reached 16 on 8 cores. The loop bench took 2602 to 3129 CPU-seconds a corner against 800 to 887 in earlier runs, of which the new frequency step took 605 to 703. A development CI run with one ngspice a bench held the load at 8, but the model bench at tt still took 1347 CPU-seconds (1071 in S5) and the model bench at slow reached its jitter estimate only after 19 minutes, so it was stopped. A second, with two a bench and four in the jitter estimate, took the model bench at slow 2904 CPU-seconds and over 40 minutes, and began the pump bench's samples only 39 minutes in. A bench now starts an ngspice run only while fewer ngspice runs than cores are running on the machine, or when it has none of its own running, with up to six of its own (model/spice.py), so the long benches widen as the others end. The model bench's time-out is 60 minutes, make loop runs its one bench with six, and the frequency step, which gates no row, runs at tt only.

The CI run of commit 93136c1 on the CI machine passed in 4561 s. The sign-off run S6, at commit 44bec57 on 8 cores, took 28 min 44 s and 193.2 CPU-minutes by time(1), within the 30-minute and 200 CPU-minute aim, with the loop bench at 47.1 CPU-minutes, the model bench at 42.8 and the pump samples at 30.9. The margin on CPU time was 6.8 CPU-minutes, and it is smaller than the spread between runs. make test on a fresh clone of ad7fe5d took 28 min 18 s and 192.3 CPU-minutes, but `.ci/run` of commit e68aad6, on an idle machine, took 30 min 11 s and 203.3 CPU-minutes, with the loop bench at 52.7 CPU-minutes against 47.1. The aim is therefore not held reliably, and ci_time stays in signoff/pending.

Divider held at /5 for S above 0
--------------------------------

ctrl holds div_rst high through the ring check and both trim counts, with p and s already set to the ratio. pcount's reset clears its three bits, so load stayed high, scount reloaded S at every pout edge, mc stayed high for S = 1 to 3, and the prescaler divided the ring by 5 where the logic counts at /4. The gain trim's target N·32/4 then lay above the high-tap count, and in the logic bench with the held divider given as the transistors divided it, ratios 17, 18, 19, 21, 22, 23 and 25 ended in cal_error at tt, slow and fast (61 failing cases in D17, RTL and model). The ring check needs 10 pout edges in 4 reference cycles, a 400 MHz ring at /4 but 500 MHz at /5. At ss, 1.71 V, −40 C with high passives a manual start at N = 25 from power-on counted 9 edges with the ring at 477.05 MHz and ended in cal_error 1680.1 ns after power-on, where N = 24 counted 12 (D16, schematic with the extracted prescaler, co-simulated RTL). The held-divider bench gave 1 of 6 cases at 4 input periods at tt, slow and fast (D15, extracted prescaler, schematic counters). No bench had run the transistor divider with div_rst high and S above 0, and the logic bench's model gave pout at /4 whatever S, with its lock cases at N = 16, 20 and 25 only.

The divider now gives scount s AND NOT rst (the ratio hold), so mc stays low while rst is high. The held word follows the fall of rst within 0.21 ns at slow, before pcount leaves reset (D19). After the change every held case gave 4.00 input periods at the three corners and the divider rows kept 10 of 10 ratios (D15), the start bench at N = 25 counted 12 edges and passed the check (D16), and the logic bench, whose model now takes the held word and whose lock cases run every ratio at each corner, passed (D17). The planted fault divider_ratio_hold feeds scount the port word again.

Co-simulated decks
------------------

The lor deck run alone stopped at its own iverilog line, which listed the logic's files by name and had missed rtl/gap_detector.sv since the gap detector was added. The lor bench replaced that line with one built from the files in rtl/, so signoff's runs were not affected. The lor and start decks now compile tb/TOP.sv with rtl/*.sv, and both benches build their line in one place (logic_compile_line in benches/loop.py).

The first runs of the start bench produced their figures but failed, because the runner's scan of the log for errors matched the node name cal_error in the operating point's node listing. The start deck sets `.option noinit`, which leaves the listing out.

Band 0 above 640 MHz at ff, 1.89 V and 125 C
--------------------------------------------

At ff, 1.89 V, 125 C with low passives, a point inside the specified supply and temperature ranges that no sign-off corner or crossing held, the vco bench gave range_low 668.9 MHz against at most 640 (ring_floor 615.5 MHz). The model bench there found that the trim for N = 16 can end in cal_error, because the target count of 128 lies below band 0's count at the 0.35 tap, and the logic's lock cases against that corner file locked N = 17 to 25 and ended N = 16 in cal_error (D21). The floor was ten times ib_vco, which the bias cell copied from its vdd/R reference (0.45 of vdd over res_high_po): 30.1 uA there against 26.9 uA at ss, 1.71 V, −40 C with high passives. With an ideal sink in place of ib_vco (D22) the ring ran 2.1 times faster for its current at the hot, fast point than at the cold, slow one. Band 15 at 0.65 of vdd needs about 26 uA at the cold point for 1000 MHz, and band 0 at 0.35 of vdd passes 640 MHz above about 28 uA at the hot point, so the floor must not rise by more than about 8% between them, where vdd/R rose by 12%.

Three references were compared on operating points of the bias and vco cells at the three corners and five crossings (D22). The beta-multiplier gate voltage over res_high_po stays within ±4% over them, but the resistor's spread left the hot-to-cold ratio at 1.12. An NMOS diode of L = 0.3 um mirrored by L = 2 um, the inverse of the ring's vbn diode and starving devices, brought it to 0.86, with 11% of mismatch sigma in ib_vco. The source-gate voltage of a wide PMOS at the core current falls with temperature and not with vdd, and gave 0.92 with 1.0 to 1.3% sigma. A PMOS source-gate voltage over a resistor had been set aside earlier because it did not fit in 1.71 V stacked on an NMOS gate-source voltage. Held across a string from vdd by a loop whose sink is an NMOS at the string's foot, it needs only the PMOS voltage and the sink's saturation.

Attempt 1 (commit b30eb89) held the replica's voltage across a 154 kOhm string carrying a quarter of the floor. Every vco row was met at the eight points (range_low 586.3 MHz at the hot point, D23), but the loop's phase margin was 44 to 46 degrees at the hot points with low passives, where ib_vco rang after a supply step, and at slow the floor line settled within 1 mV 1.55 us after bias_en. In attempt 2 (commits e21ef30 and 83b9ac0) the string carries the whole floor (about 38 kOhm, M32 four units as M14), which gave 76 to 90 degrees, ib_vco within 1% 156 to 412 ns after bias_en, and range_low 585.5 MHz at the hot point (D22, D23). The floor at slow then fell from 23.2 to 19.0 uA. A smaller floor share widened each band there, band 11 became reachable at 640 MHz with pump code 10, and the jitter estimate at slow rose to 15.24 ps against at most 15 (T5). The temperature slope that lowers the hot, fast point also lowers the slow corner, which is hot as well, and the resistor's spread separates the two by 31%, so no level of that reference met both. In attempt 3 (commit b0492cd) M14 takes two units from the loop and M36 two units from gu, so half the floor follows vdd/R as before. The model bench at slow then gave 13.28 ps (band 10, code 12, D26) and the vco bench range_low 628.85 MHz at the hot point (D25).

Two faults of the first passes were found on the way. ngspice found the vco bench's operating point at ss, 1.71 V, −40 C by its transient op after gmin and source stepping failed, and the 32 us floor filter kept the line 21.8 mV off, so ring_floor read 229.9 MHz (D23). The vco benches now hold por high in the operating point and release it at 1 ns, as por falls after the ring check, so the filter starts settled whichever way the point is found (D24). The floor loop itself made the operating point hard to find: with a PMOS switch in the replica's drain and a pull-down on fd, the transient op was needed at 3 to 5 of 50 points of process, temperature, supply and passives, against none for the cell before, and a ring deck at tt and −40 C ran 25 CPU-minutes in it during make corners (T5). The replica's enable switch now sits at its diode's foot, which also holds fd at vss while the cell is off, and the transient op was needed at 1 of 75 points (D22). With the floor split in attempt 3, the vco bench at ss, 1.71 V, −40 C found about half of its operating points by the transient op again, which runs the enabled ring for minutes, and did not finish within signoff's time limit for a deck (D25). That crossing's ring rows come from D24, whose ib_vco there is the same within 0.1%, and the case is open in signoff/pending.

Two unit cases of the register model (tests/test_control.py) took a second calibration outcome at N = 16 on the tt corner file. On the corner files of the split floor (T6) the counts reach one outcome there (band 6, code 10), so both failed with an IndexError in .ci/run of commit e9742a4. They now take the lowest ratio whose counts reach more than one outcome, N = 17 on these files, and the case that refuses an unreachable outcome stays at N = 16.

At tt, band 13 with vctrl at 0.9 V moves +3.6% from 27 to 125 C with the split floor, +0.5% with the whole floor from the reference and +6.1% from vdd/R, and its supply pushing is 806, 603 and 995 MHz/V (D22). With the split floor and por high the floor line settles within 1 mV 1.39 us after bias_en at slow, the latest of the corners and crossings, inside the 1.4 us to the end of the ring check (D22).
