clkgen datasheet
================

clkgen multiplies a 40 MHz reference by N = 16 to 25 to give 640 to 1000 MHz on SKY130. It is designed for 1.71 to 1.89 V and −40 to 125 C, and meets its range at the three sign-off corners below. At the slow and cold crossing (ss, 1.71 V, −40 C) the ring reaches only 902 MHz, so that combination is not covered yet (signoff/pending). The loop is a charge-pump PLL around a three-stage current-starved ring with a 4-bit MIM bank. The band is chosen by counting, and the pump current is trimmed so that Icp·Kvco/N is the same for every ratio, band and corner.

Every figure below names the run that made it. "Schematic" means the kit's transistors, resistors and capacitors from the xschem netlists, with estimated wire loads and no extracted layout. "Model" means the sampled loop model (model/loop.py) fed with block benches run at the same corner. No figure here comes from an extracted layout.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.71 to 1.89 V
   * - Temperature
     - −40 to 125 C
   * - Reference ref_clk
     - 40 MHz, CMOS levels
   * - Ratio N
     - 16 to 25 (N = 4P + S, P = 4 to 6, S = 0 to 3)
   * - Output clk_out
     - 640 to 1000 MHz into 200 fF, or bypass_clk (10 to 100 MHz)

Sign-off corners
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.71 V
     - 125 C
     - res_high_po and cap_mim_m3_1 high
   * - fast
     - ff
     - 1.89 V
     - −40 C
     - res_high_po and cap_mim_m3_1 low

Analog core ports
-----------------

The analog core (spice/clkgen_analog.spice) brings out the control words that the control logic (rtl/ctrl.sv) drives. The transistor benches drive them from sources, since the logic is not yet co-simulated with the transistors.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_clk, bypass_clk
     - in
     - reference and bypass clocks
   * - por, sel_byp
     - in
     - mux reset (ring side held cleared by a static path) and bypass select
   * - bias_en, en
     - in
     - bias enable, ring enable
   * - pfd_en
     - in
     - detector enable (low holds up and dn off, so the pump holds vctrl)
   * - sel_lo, sel_mid, sel_hi
     - in
     - preset taps 0.35, 0.50 and 0.65 of vdd onto vctrl and the filter's zero node
   * - band[3:0], icp[3:0]
     - in
     - ring band (15 is the fastest) and pump code, Icp = Iu·(code + 1)
   * - p[2:0], s[1:0], div_rst
     - in
     - divider words and counter reset
   * - pw_clr
     - in
     - clears the pulse-width detector's flag
   * - pw_long
     - out
     - set by an up or dn pulse longer than the pulse-width detector's threshold, held until pw_clr
   * - clk_out, on_byp
     - out
     - output clock and mux status
   * - div_clk, pout
     - out
     - divider output and prescaler output (trim counter clock)
   * - vctrl
     - inout
     - control voltage
   * - vdd, vss
     - supply
     -

Registers
---------

The registers are written on bus_clk. STATUS reaches the bus through two bus_clk flip-flops, and unused addresses read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Notes
   * - 0
     - CTRL
     - 0 start, 1 bypass, 2 manual, 3 enable
     - 0x00
     - start clears itself and reads 0
   * - 1
     - RATIO
     - 4:0 N
     - 20
     - a write outside 16 to 25 is refused, RATIO keeps its value and bad_ratio is set; a valid write clears bad_ratio
   * - 2
     - BAND
     - 3:0 band
     - 8
     - the written code, replaced by the band found when cal_done rises
   * - 3
     - ICP
     - 3:0 pump code
     - 8
     - as BAND
   * - 4
     - STATUS (read only)
     - 0 lock, 1 lor, 2 cal_done, 3 cal_error, 4 on_bypass, 5 ring_ok, 6 bad_ratio, 7 ref_present
     - 0x00
     - ref_present follows the reference live, timed in bypass_clk; lor stays set until the next start

Control logic ports
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - power_on_n
     - in
     - power-on reset, active low, clears every register at once; for power-up only, since it cuts a clk_out that is on the ring
   * - rst_n
     - in
     - reset, active low; the output is handed to bypass_clk before the ring stops
   * - ref_clk, bypass_clk, bus_clk
     - in
     - reference, bypass clock (always running) and register clock
   * - div_clk, pout
     - in
     - divider output and prescaler output, counted by the band search and the trim
   * - on_byp, pw_long
     - in
     - mux status and the pulse-width detector's flag
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, out
     - register bus
   * - lock, lor
     - out
     - lock flag and loss of reference
   * - bias_en, en, pfd_en, por, sel_byp
     - out
     - bias and ring enables, detector enable, mux reset and bypass select
   * - sel_lo, sel_mid, sel_hi, band, icp, p, s, div_rst
     - out
     - preset taps, band, pump code, divider words and divider reset

Start-up sequence
-----------------

The control logic runs the sequence on ref_clk, in the steps of model/sequence.py. Every reset and every disable first passes through the stop step, in which the ring-side outputs (band, icp, p, s, pfd_en, div_rst, en, bias_en and por) hold until the bypass clock has seen on_byp and sel_byp high together for four cycles, or for eight cycles with the ring stopped. After a power-on reset released with rst_n, the stop step takes 31 reference cycles with a 10 MHz bypass clock. A start then moves the output to the bypass clock, waits for on_byp, and takes manual, RATIO, BAND and ICP into ref_clk as one word.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
     - Outputs
   * - stop (from reset)
     - 31
     - ring-side outputs held
   * - start and bypass
     - 4
     - sel_byp high, until on_byp
   * - bias
     - 32
     - bias_en high, en low, por high (the ring's floor filter is switched past)
   * - ring settle, count and check
     - 24
     - en high; a ring slower than 10 prescaler edges in 4 cycles ends in cal_error
   * - band search, four trials
     - 4 × 42
     - 4 to settle, 32 to count divider edges, 6 to decide
   * - trim, low and high taps
     - 2 × 64
     - 12 to settle, 48 to count prescaler edges at /4, 4 to read
   * - trim and code division
     - 18
     -
   * - final settle
     - 12
     - middle tap
   * - lock windows
     - 36 each
     - 32 to count divider edges, 4 to decide

The detector and pump are released 417 reference cycles (10.4 us) after the release of reset. Lock rises at the end of the second of two consecutive windows with 32 divider edges and no pw_long, counted from the release, so a loop that has acquired after k windows locks (k + 2)·36 cycles after the release. If the ring check fails, no band reaches the ratio, or the target count does not lie between the two trim counts, the sequence stops with cal_error, the ring stops, ring_ok falls, and lock never rises. A reference lost during calibration, seen by the bypass-timed ref_present, raises lor and ends the sequence on bypass. lor clears the ring selection at once and is cleared through bypass_clk at the next start.

Calibration
-----------

The band search starts at band 8 and moves by 4, 2 and 1. At each trial it counts divider edges over 32 reference cycles, and it keeps the band whose count came nearest 32 over all four trials, the earlier one on a tie. When the last trial is band 1 and still fast, band 0 is taken. The pump code follows (code + 1)·ΔC = 33·N, rounded half up and held at 15, where ΔC is the difference of the prescaler's /4 edge counts over 48 reference cycles at the 0.65 and 0.35 taps. Each count can fall one edge either way with the phase of its window, so model/calibration.py returns every band and code that the logic can reach, and the model and jitter benches judge the worst of them. The loop bench runs the outcome with every count rounded down and lists the others.

Results against the specification are in the README's table. The sections below give the block figures behind them, from the same sign-off run (`signoff run signoff/clkgen.toml` by `.ci/run` in a clean clone, 2026-12-23, commit a4a367a), schematic netlists throughout. The Iu·R figures are the only exception, as they say.

Ring tuning range
-----------------

Frequency in MHz of each band at 0.35 and 0.65 of vdd, measured at clk_out with the ring loaded by the prescaler and the output mux (vco bench). With vctrl at 0 V band 0 runs at 322 (tt), 287 (slow) and 386 MHz (fast), and the duty cycle at clk_out stays within 49.5 to 51.1% over every case.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - slow
     - fast
   * - 0
     - 339 to 462
     - 301 to 371
     - 409 to 623
   * - 1
     - 355 to 484
     - 316 to 389
     - 429 to 652
   * - 2
     - 374 to 509
     - 332 to 409
     - 450 to 684
   * - 3
     - 393 to 535
     - 350 to 430
     - 474 to 719
   * - 4
     - 416 to 565
     - 371 to 455
     - 501 to 758
   * - 5
     - 441 to 597
     - 393 to 482
     - 530 to 801
   * - 6
     - 469 to 635
     - 419 to 512
     - 563 to 849
   * - 7
     - 500 to 676
     - 447 to 546
     - 601 to 902
   * - 8
     - 537 to 724
     - 481 to 587
     - 647 to 969
   * - 9
     - 579 to 778
     - 519 to 632
     - 697 to 1039
   * - 10
     - 628 to 840
     - 564 to 684
     - 755 to 1120
   * - 11
     - 684 to 912
     - 615 to 744
     - 824 to 1214
   * - 12
     - 754 to 999
     - 680 to 820
     - 907 to 1326
   * - 13
     - 835 to 1099
     - 754 to 903
     - 1006 to 1455
   * - 14
     - 936 to 1221
     - 846 to 1006
     - 1127 to 1609
   * - 15
     - 1058 to 1364
     - 952 to 1123
     - 1276 to 1791

doc/plots/tuning.png is drawn by `model/plots.py tuning` from the vco runs of the sign-off run at commit a4a367a (schematic).

.. image:: plots/tuning.png

Pump current
------------

Pump current in uA into 0.50·vdd with up or down held on, from the bias cell's unit current (loop bench's pump run).

.. list-table::
   :header-rows: 1

   * - Code
     - tt up / down
     - slow up / down
     - fast up / down
   * - 0
     - 1.617 / 1.616
     - 1.287 / 1.289
     - 2.031 / 2.030
   * - 7
     - 12.83 / 12.83
     - 10.22 / 10.23
     - 16.09 / 16.10
   * - 15
     - 25.41 / 25.53
     - 20.30 / 20.37
     - 31.81 / 31.99

The unit current follows vdd/R of a res_high_po matched to the filter's resistor, so Icp·R tracks the loop filter. The bias cell's development runs gave Iu·R of +0.2%, −4.3% and +5.0% against its nominal 32 mV at tt, slow and fast, and within 1% of 32 mV·vdd/1.8 V, which is what the trim needs.

Static phase error
------------------

The detector and pump bench finds the phase offset at which the net pump charge per reference cycle is zero, with vctrl at 0.35 and 0.65 of vdd, at pump codes 12 and 3, the highest and lowest that the gain trim picks over the corners and ratios. For code 12 it brackets the zero at ±200 ps and takes secant steps, with runs of 172.5 ns in which the charge of cycles 2 to 5 is fitted as a constant plus a multiple of the settling of vctrl against the zero node. Code 3 starts from code 12's zero at each end of the window, with code 12's slope scaled by the current. A search stops when its next step is under 2 ps, which took 9 to 13 runs a sample. Over the 10 mismatch samples of the sign-off run the worst magnitude was 100.8 ps (tt), 114.3 ps (slow) and 82.6 ps (fast), against 89.7, 105.8 and 75.4 ps at code 7 in the earlier sign-off run at commit 5aedab4. Code 12 was the worse of the two in 18 of the 30 samples and code 3 in 12. From code 12 to code 3 the zero moved by −52.7 to +21.1 ps. About 60 ps of it is systematic: the detector's complementary outputs end their pulses about 18 ps before the true outputs, and the pump's up and down switch pairs see this skew with opposite signs.

Output mux
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Shortest pulse in hand-overs, share of the slower period
     - 0.498
     - 0.497
     - 0.499
   * - Duty error added at 1 GHz (%)
     - 0.22
     - 0.23
     - 0.10
   * - Ring falling edge to ring-side enable (ps)
     - 214
     - 266
     - 174
   * - Power at 1 GHz into 200 fF (mW)
     - 1.07
     - 0.97
     - 1.17

With the ring stopped and por asserted, clk_out follows bypass_clk at every corner although the ring-side storage nodes start at the wrong level, with the ring parked high and low.

Closed loop
-----------

The loop bench measures the ring inside the whole analog core at every band and then at five taps of the chosen band, the pump at every code, and the lf cell's R, C1 and C2, and applies the band and trim rules for N = 25. Each band or tap gets 20 ns, of which the last 16 ns are timed. The band search starts 60 ns after the ring is enabled and is split over three runs, which go beside the pump's run. The taps start 150 ns after the enable, as long as the closed loop waits before release. In development runs (schematic) against the earlier single runs with 30 ns steps, the band, ΔC and pump code were the same at tt, slow and fast, and the preset moved by +0.02, +0.07 and +0.02 mV. The closed loop (schematic) starts with vctrl preset to the voltage that the measured curve gives for 1000 MHz. Its run stops at the divider's first edge after release, places the reference's edge 1.0 ns after it and runs on to 1.8 us, using the KLU solver. In development runs of the loop bench at slow (schematic), this gave 95.8 ps against 95.3 ps from the earlier pair of runs (a release run with no reference, then the loop repeating its start), and KLU gave the same figures as the default solver to the printed digit, with 12% less CPU. The detector is enabled at 149 ns, before the divider is released at 150 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Band chosen
     - 13
     - 15
     - 11
   * - Ring gain over the window (MHz/V)
     - 489
     - 332
     - 687
   * - ΔC (counts)
     - 79
     - 51
     - 116
   * - Pump code
     - 7
     - 12
     - 5
   * - Unit current Iu (uA)
     - 1.617
     - 1.287
     - 2.031
   * - vctrl preset (V)
     - 0.971
     - 0.740
     - 0.924
   * - Starting phase error (ns)
     - −1.003
     - −1.003
     - −1.003
   * - Within 150 ps from the first reference edge (us)
     - 0.43
     - 0.93
     - 0.93
   * - Largest phase error, last 20 cycles (ps)
     - 8.1
     - 95.8
     - 87.1
   * - Supply power, last 20 cycles (mW)
     - 4.62
     - 3.89
     - 5.17
   * - model_error_pct
     - 5.9
     - 14.0
     - 13.6
   * - CPU time of the bench (s)
     - 690
     - 636
     - 764

model_error_pct compares the loop model with the schematic transistors on the same run. doc/plots/lock_transient.png shows the tt run. The model is started from the same band, pump code, vctrl, zero node and starting error, with the ring's curve at the five taps, the pump's currents at the code used and the kit's R, C1 and C2 from the same bench, and the figure is the largest difference between the two phase errors at any reference edge, as a share of the starting error. A factor of 2 in the pump current or in the ring's gain of the model gives 36 to 51% against the tt run's trace (tests/test_loop_agreement.py). At slow and fast most of the difference is a lock voltage about 4 mV apart, because the model interpolates the five taps where the preset comes from a quadratic fit, and the model leaves out the estimated wire capacitance on vctrl and the zero node.

.. image:: plots/lock_transient.png

Pulse-width detector
--------------------

The pulse-width detector (pwd) flags any up or dn pulse longer than its threshold, for the lock flag. Its figures below are schematic. A pulse charges a 19.9 kOhm res_high_po into a 75.6 fF MIM capacitor, an inverter that trips at 0.89 V sets a NAND latch, and pw_clr clears it. The pwd bench drives it from the real detector and pump and finds the threshold by sweeping pulse widths in 20 ps steps. Settled pulses (the reset pulse plus 150 ps of phase error) are 0.43 to 0.51 ns and never set it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Threshold, up / dn (ns)
     - 1.526 / 1.538
     - 2.266 / 2.267
     - 1.523 / 1.523
   * - Settled pulse width (ns)
     - 0.475
     - 0.511
     - 0.432

Loop model
----------

The model bench measures at its corner every band's tuning curve at nine points from 0.30 to 0.70 of vdd, the pump at every code, the kit's R, C1 and C2, the detector's reset pulse and the pump's ripple, the divider's latency and the pulse-width threshold. It calibrates every ratio from 16 to 25 by the band and trim rules, and runs the sampled loop model (model figures, from schematic block benches) on the ring's local gain at each ratio's lock voltage. Bandwidth is the closed-loop −3 dB frequency. Phase margin is read at the open-loop unity-gain frequency and includes the 40 MHz sampling and the divider's latency. Lock time runs from the start write through the control logic's sequence and both calibrations to the lock flag. It adds the 354 reference cycles of the sequence, the slowest acquisition from the middle tap over 16 starting phases and every ratio, and the 72 cycles of the lock count. Acquisition ends when the phase error stays inside the pulse-width threshold less the reset pulse. The reference spur treats the pump's measured ripple at 40 MHz, through the filter and the ring's local gain, as narrow-band frequency modulation. The drift held is the largest temperature change from the calibration temperature for which every ratio's target still lies inside the 0.35 to 0.65 window of its calibrated band, from ring curves at −40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Bandwidth, least / greatest (MHz)
     - 1.162 / 1.296
     - 1.177 / 1.300
     - 1.150 / 1.345
   * - Phase margin, least (deg)
     - 64.7
     - 64.1
     - 63.0
   * - Acquisition, slowest (us)
     - 1.95
     - 2.18
     - 1.53
   * - Lock time, worst ratio (us)
     - 12.60
     - 12.83
     - 12.18
   * - Reference spur (dBc)
     - −77.5
     - −80.1
     - −74.8
   * - Temperature drift held (C)
     - 40
     - 28 (cooling)
     - 52 (heating)
   * - R, C1, C2 (kOhm, pF, pF)
     - 19.99, 41.98, 2.108
     - 23.95, 47.10, 2.365
     - 16.69, 37.14, 1.865
   * - Reset pulse (ps)
     - 316
     - 350
     - 275
   * - Divider latency (ps)
     - 645
     - 824
     - 524
   * - Pump codes for N = 16 and 25
     - 6, 7
     - 11, 12
     - 4, 5
   * - CPU time of the bench (s)
     - 343
     - 595 (jitter included)
     - 427

The drift held is the design review's concern about temperature: a part calibrated at one end of the range cannot follow a die temperature change of more than 28 to 52 C without calibrating again.

Jitter
------

The integrated jitter is an estimate from simulated sensitivities and device noise (model), not a measurement, because ngspice has no periodic noise analysis and its devices are silent in transient. The reference source's own noise is left out. The jitter bench (benches/jitter.py) makes it at the slow corner for 640 and 1000 MHz (N = 16 and 25), at every band and pump code that the logic's search and trim can reach, and judges the worst.

The ring's impulse sensitivity comes from 20 kicks of 5 fC into each ring node, each at a different phase of the cycle, with the ring at the band and lock voltage of the output frequency. Its noise comes from .noise at 12 bias points of the cycle, where the ring nodes are held at the voltages that they pass through together. Noise that reaches one node belongs to that stage and is weighted by the node's sensitivity, following Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998). Noise that reaches every node comes from the devices that all stages share (the bias, the floor mirror, the V-I converter and the vbn and vbp mirrors) and is referred to vctrl. It is fitted in the three decades from 10 kHz to 10 MHz separately, because the floor filter shapes it.

The pump's noise is taken with up and down both on for the reset pulse of each reference period, and the filter's from .noise at the lock voltage. The detector and divider add timing noise to the edges that the pump compares, found node by node along each path from the nodes' noise currents, capacitances and slews. Ring, shared and filter noise are high-passed by 1/(1 + L) and pump, detector and divider noise low-passed by L/(1 + L), where L is the sampled loop model's open-loop gain, and the sum is integrated from 10 kHz to 20 MHz.

The figures below come from a development run of the jitter bench at the slow corner on commit 092bd4f (`signoff sim signoff/clkgen.toml jitter --corner slow`, schematic decks, 790 CPU-seconds).

.. list-table::
   :header-rows: 1

   * - Figure, slow corner
     - 640 MHz (band 10, code 12)
     - 1000 MHz (band 15, code 13)
   * - Free-running ring at 1 MHz offset (dBc/Hz)
     - −99.6
     - −94.9
   * - Ring 1/f³ corner, node n1 (MHz)
     - 2.9
     - 3.0
   * - Γrms, Γdc of node n1
     - 1.48, 0.09
     - 1.59, 0.05
   * - Shared noise referred to vctrl at 1 MHz (nV/√Hz)
     - 110
     - 114
   * - From the ring's own devices (ps rms)
     - 5.8
     - 6.4
   * - From the shared devices (ps rms)
     - 12.2
     - 11.9
   * - From the filter resistor (ps rms)
     - 1.9
     - 1.7
   * - From the pump (ps rms)
     - 1.8
     - 1.8
   * - From the detector, reference to up (ps rms)
     - 0.34
     - 0.32
   * - From the divider, ring to dn (ps rms)
     - 0.53
     - 0.50
   * - Total (ps rms), against 15 ps
     - 13.8
     - 13.7

The row is met with 8% to spare. The shared part is now mostly the flicker noise of the vbn diode xmnn (48% at 640 MHz) and its mirror xmnp (20%), then the floor mirror xmpf (12%) and the vbp diode xmdp (9%). The bias cell's core, which gave 151 ps before the ring's floor filter, no longer appears among them. At 1000 MHz the worst outcome is band 15 at code 13, of the four that the search and trim can reach. doc/plots/phase_noise.png shows the output phase noise by source at 640 MHz, drawn by `model/plots.py phase_noise` from the same run.

.. image:: plots/phase_noise.png

Not characterised yet
---------------------

Loss of reference (lor_detect, lor_handover) needs the lor bench, with the detector's RTL co-simulated in the transistor loop, which is not built yet. The logic's timing and routing need its OpenROAD flow, also not built. The divider rows hold the schematic prescaler until presc45 is drawn and extracted. The crossings (slow and cold, fast and hot at low supply, passives against transistors) were run by hand for some blocks only, as signoff/pending lists.
