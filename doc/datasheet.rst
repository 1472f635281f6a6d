clkgen datasheet
================

clkgen multiplies a 40 MHz reference by N = 16 to 25 to give 640 to 1000 MHz on SKY130 at 1.71 to 1.89 V and −40 to 125 C. The loop is a charge-pump PLL around a three-stage current-starved ring with a 4-bit MIM bank. The band is chosen by counting, and the pump current is trimmed so that Icp·Kvco/N is the same for every ratio, band and corner.

Every figure below names the run that made it. "Schematic" means the kit's transistors, resistors and capacitors from the xschem netlists, with estimated wire loads and no extracted layout. No figure here comes from an extracted layout or from the loop model, which are not built yet.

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

Start-up sequence
-----------------

The control logic runs the sequence on ref_clk, in the steps of model/sequence.py, which the logic bench checks against the RTL cycle by cycle. A start first moves the output to the bypass clock and waits for on_byp. The bias then has 16 reference cycles, the ring check 8, each of the four band halvings 42 (4 to settle, 32 to count divider edges, 6 to decide), each trim tap 64 (12 to settle, 48 to count prescaler edges, 4 to read), the code division 18 and the return to the middle tap 12. The detector and pump are released 354 reference cycles (8.85 us) after the start write. Lock rises after two windows of 32 divider cycles with equal counts and no pw_long, 72 cycles in all. If the ring check fails, no band reaches the ratio, or the target count does not lie between the two trim counts, the sequence stops with cal_error and never raises lock.

Calibration
-----------

The band is the one whose frequency at the middle tap (0.50·vdd) lies nearest N·40 MHz. The pump code follows (code + 1)·ΔC = 26·N, where ΔC is the difference of the prescaler's /4 edge counts over 48 reference cycles at the 0.65 and 0.35 taps. The loop bench applies both rules at each corner to a tuning curve it measures itself, and starts the closed loop from the control voltage that the curve gives for 1000 MHz.

Results against the specification are in the README's table. The sections below give the block figures behind them, from the same sign-off run (`signoff run signoff/clkgen.toml` by `.ci/run` in a clean clone, 2026-12-22, commit ac14930), schematic netlists throughout. The Iu·R figures are the only exception, as they say.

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

The detector and pump bench finds the phase offset at which the net pump charge per reference cycle is zero, with vctrl at 0.35 and 0.65 of vdd. Over 10 mismatch samples the worst magnitude was 122.0 ps (tt), 142.2 ps (slow) and 100.7 ps (fast), each at the 0.65 tap. About 60 ps of it is systematic: the detector's complementary outputs end their pulses about 18 ps before the true outputs, and the pump's up and down switch pairs see this skew with opposite signs.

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

The loop bench measures the ring inside the whole analog core (detector disabled, vctrl held) and the pump at the corner, applies the band and trim rules for N = 25, presets vctrl to the voltage that its measured curve gives for 1000 MHz, and runs the closed transistor loop for 2.5 us. The reference's first edge is placed 2 to 8 ns after the divider's first edge, depending on the prescaler's phase when the divider is released.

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
     - 488
     - 331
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
     - 0.970
     - 0.739
     - 0.923
   * - Starting phase error (ns)
     - −3.86
     - −8.08
     - −8.35
   * - Within 150 ps after release (us)
     - 1.51
     - not within 2.35 us
     - 1.73
   * - Largest phase error, last 20 cycles (ps)
     - 79.8
     - 317.4
     - 103.4
   * - Supply power, last 20 cycles (mW)
     - 4.62
     - 3.88
     - 5.17
   * - CPU time of the bench (s)
     - 1116
     - 1028
     - 1251

At the last reference edge of the run the phase error is 37 ps at the typical corner and 34 ps at the fast corner, both still falling slowly through the filter zero's 0.84 us time constant. At the slow corner it is 169 ps, still settling from the 8.1 ns start with the lower gain that the trim leaves there.

.. image:: plots/lock_transient.png

Jitter
------

The integrated jitter is an estimate from simulated sensitivities and device noise (model), not a measurement, because ngspice has no periodic noise analysis and its devices are silent in transient. The reference source's own noise is left out, and so are the detector's and the divider's, which have no estimate yet.

The ring's impulse sensitivity function is found from 30 kicks of 5 fC into one ring node, one transient for each node, with the ring at the band and control voltage of the output frequency. Each kick lands at a different phase of the cycle, and the lasting shift of the ring's edges after it gives the phase shift per unit charge. The noise comes from .noise at 12 bias points of the cycle, where the three ring nodes are held at the voltages that they pass through together and each node's noise current is read through its holding source. Noise that reaches only one node belongs to that stage and is weighted over the cycle by the node's sensitivity, following Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998). Noise that reaches every node comes from the shared bias (bias cell, V-I converter and the ring's mirrors) and is referred to vctrl through each node's current gain. The pump's noise is taken with up and down both on, for the reset pulse of each reference period, and the filter's from .noise of the filter at the lock voltage. The ring, bias and filter noise is high-passed by 1/(1 + L) and the pump noise low-passed by L/(1 + L), where L is the sampled loop model's open-loop gain. The results are integrated from 10 kHz to 20 MHz.

A development run at the slow corner (build/signoff/jit.sim.jitter/spec/jitter/slow) used a scratch command bench with the loop bench's slow tuning curve, Iu = 1.287 uA, the nominal R = 20 kOhm, C1 = 42 pF and C2 = 2.1 pF, and an assumed reset pulse of 300 ps. It gave a closed-loop bandwidth of 1.03 MHz (N = 16) and 1.01 MHz (N = 25). Kicks of 2.5 and 10 fC into n1 at 1000 MHz gave rms sensitivities of 5.47 and 5.66 rad/pC, within 3.5%, so the 5 fC kicks are in the linear range. The mean sensitivity, which sets the flicker upconversion, moved from −0.77 to −0.50 rad/pC between them and is the least certain figure.

.. list-table::
   :header-rows: 1

   * - Figure, slow corner
     - 640 MHz (band 10, code 11)
     - 1000 MHz (band 15, code 12)
   * - Free-running ring at 1 MHz offset (dBc/Hz)
     - −100.2
     - −95.4
   * - Ring 1/f³ corner (MHz)
     - 1.7
     - 1.8
   * - Γrms, Γdc of node n1
     - 1.48, −0.06
     - 1.61, −0.15
   * - Shared bias noise referred to vctrl, white (nV/√Hz)
     - 1089
     - 1234
   * - Jitter from the ring (ps rms)
     - 6.9
     - 7.8
   * - Jitter from the shared bias (ps rms)
     - 154.1
     - 159.8
   * - Jitter from the filter resistor (ps rms)
     - 1.9
     - 1.8
   * - Jitter from the pump (ps rms)
     - 1.5
     - 1.4
   * - Total (ps rms), against 15 ps
     - 154.2
     - 160.0

The row is not met. Most of the shared bias noise is the flicker and thermal noise of the bias cell's beta-multiplier core (its two diodes, mirrors and resistor), which the ib_vco mirror and the ring's floor mirror carry into every stage. The ring alone is within the budget of −94 dBc/Hz at 1 MHz, but its 1/f³ corner lies above the 1 MHz planned. doc/plots/phase_noise.png shows the output phase noise by source at 1000 MHz.

.. image:: plots/phase_noise.png

Not characterised yet
---------------------

Bandwidth, phase margin, lock time and the reference spur come from the loop model, and loss of reference from the lor bench with the detector's RTL co-simulated. Neither is built yet, so the datasheet gives no figure for them, and the jitter figure above is not yet made by the model bench. The divider rows hold the schematic prescaler until presc45 is drawn and extracted.
