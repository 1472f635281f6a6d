Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases through the requirements and the plan. A second reading of the plan added cases 10 to 13, and a review of the first closed loop added cases 14 to 21. Each finding below was fixed in the plan or in the design, and no limit of the specification was eased. The passive corners used in the review are res_high_po at 1.207 (slow) and 0.827 (fast) of nominal and cap_mim_m3_1 at 1.115 and 0.89.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loop was sized for a 1.3 MHz open-loop crossover while the rows judge the closed-loop −3 dB bandwidth, 1.6 to 1.8 times higher. The nominal loop reached 2.2 MHz and the trimmed spread 3.4 MHz.
     - blocks bandwidth_max
     - Bandwidth means the closed-loop −3 dB point. Crossover 0.8 MHz, Iu = 1.6 uA, R = 20 kOhm, C1 = 42 pF, C2 = 2.1 pF.
     - rows bandwidth_min, bandwidth_max, phase_margin (model, not built yet)
   * - 2
     - A ring at −90 dBc/Hz at 1 MHz with a 0.8 MHz closed loop gives 14 ps alone and up to 19 ps in total.
     - blocks jitter
     - Ring budget −94 dBc/Hz at 1 MHz, 1 GHz, slow corner, with its 1/f³ corner below 1 MHz. About 4 mW for ring and V-I converter.
     - row jitter (model, not built yet)
   * - 3
     - A trim count difference of about 31 counts carried ±6.5% of quantisation, so the trimmed spread reached 2.37:1.
     - degrades margin
     - Each tap is counted over 48 reference cycles (ΔC about 65). Trim rule (code + 1)·ΔC = 26·N.
     - the loop bench applies the rule at each corner; tests/test_calibration.py checks the rule
   * - 4
     - The trim's upper-tap count at N = 25 on the slow corner and the first pump pulse reach 1.3 GHz, above the 1.15 GHz divider check, and the trim counter's clock was timed at 250 MHz.
     - degrades margin
     - The divider counts every ratio at 1.3 GHz at the slow corner. The trim counter's clock is constrained at 330 MHz.
     - row divide_1300mhz; the flow's timing (logic, not built yet)
   * - 5
     - After a lost reference DN stays on for up to seven divider cycles and drags vctrl below the window. An NMOS-input V-I converter cuts off, div_clk stops and lor is never raised.
     - blocks lor_detect, lor_handover
     - The V-I converter has a floor current, so the slowest band runs above 250 MHz with vctrl at 0 V. The lor bench is the whole loop started in lock.
     - row ring_floor; rows lor_detect and lor_handover (lor bench, not built yet)
   * - 6
     - A 45 to 55% level shifter used the whole 0.45 pulse bound, and a kit flip-flop on the ring side switched inside the next high phase of a 1 GHz ring.
     - blocks lor_handover
     - Level shifter 48 to 52%, mux and buffer within 1.5%, clk_out 47 to 53%. Ring-side select flip-flops are the project's own TSPC cells.
     - rows duty_low, duty_high, mux_handover, mux_duty_error and mux_ring_enable_delay
   * - 7
     - In lock the rising edges of ref_clk and div_clk coincide, so a reference toggle launched on the rising edge is sampled at its transition and lor rises at random.
     - false lor, lock_time missed
     - The reference toggle and the count-window gate are launched on ref_clk's falling edge.
     - logic bench case of 10,000 locked cycles with coincident, jittered edges (tb/test_ctrl.py)
   * - 8
     - A reset or disable while on the ring cuts a pulse or freezes clk_out.
     - glitch on warm reset
     - rst_n and CTRL.enable raise sel_byp first, and the ring stops only after on_byp or 8 bypass cycles.
     - logic bench cases of a reset and a disable while on the ring (tb/test_ctrl.py); row mux_handover for the mux itself
   * - 9
     - Settling, holding and a second settling after a step took 4.8 us at the slow corner, 23 to 47 minutes a corner.
     - CI time
     - Two transistor loop runs side by side, each at most 2.5 us, and a behavioural fallback for the slow corner.
     - the loop bench's CPU time, printed as loop.cpu_s for each corner
   * - 10
     - With the ring stopped for a long time the TSPC select flip-flops on the ring side leak to the wrong state, so clk_out can stick or lose the bypass clock.
     - loses the system clock
     - por holds the ring-side flip-flops cleared through a static path while the ring is stopped, and the control logic keeps it asserted until ring_ok.
     - row mux_stopped_ring (outbuf bench, stopped_ok), with the ring parked high and low and the storage nodes started at the wrong level
   * - 11
     - A start while locked runs the band search and trim with clk_out still on the ring, so the system clock jumps between bands and above 1000 MHz.
     - glitches the system clock
     - start clears lock, raises sel_byp and waits for on_byp before the ratio, band or control voltage change.
     - logic bench case that changes the ratio while locked (tb/test_ctrl.py)
   * - 12
     - Software cannot see the reference return, and a reference missing at reset is never flagged because the sequencer runs on ref_clk.
     - bring-up hangs
     - lor is latched until start and clears lock. A live reference-present bit is timed from bypass_clk.
     - logic bench cases of the reference lost and back and absent at reset (tb/test_ctrl.py); bring-up code not built yet
   * - 13
     - The lock flag's 1.5 ns pulse check has no circuit behind it, so an unsettled loop 10 ns off can raise lock.
     - false lock
     - A pulse-width detector cell between pfd and ctrl, with its threshold measured at every corner and used in the lock-time model.
     - rows pwd_threshold and pwd_flags (pwd bench); the logic bench's lock cases use the measured threshold
   * - 14
     - The loop bench placed the reference after the divider's latest possible first edge, so the starting error ranged from 2 to 8 ns with the prescaler's phase at release, and lock_corners missed at slow (317 ps).
     - blocks lock_corners
     - The closed-loop run stops at the divider's first edge after release and places the reference 1 ns after it, then runs on to 1.8 us. The filter is unchanged.
     - loop bench at tt, slow and fast, printing start_error_ps (−1002.7 ps at each)
   * - 15
     - Every schematic was written by a script onto a grid of devices with a label on every pin and no wires.
     - a designer cannot review or edit a cell
     - The script is retired and the .sch files are the sources. cp, lf, outbuf, pfd, vset, presc45, scount and pcount are redrawn with wires, titled groups and size reasons, and outbuf's flip-flop and latch are cells of their own (tspc_dff, tg_latch). vco and bias are still to be redrawn.
     - reading each redrawn schematic as an exported picture; netlists compared with the landed ones (same devices, sizes and connectivity after renaming internal nets, outbuf after flattening); div_1150mhz at slow and pfdcp at tt gave identical figures on the redrawn pfd and divider cells
   * - 16
     - CI took 41 to 43 minutes on 8 cores and about 240 CPU-minutes, and up to 670 CPU-minutes on a loaded machine, mostly in the 30 pfdcp samples.
     - blocks every later landing
     - pfdcp finds the zero of the pump charge with a ±200 ps bracket and secant steps on 172.5 ns runs (about 0.7 CPU-minutes a sample, 4.3 before), the loop run is 1.8 us, and .ci/run prints its wall time and each bench's CPU time. The model and loop benches run their independent ngspice runs three at a time, and the loop bench's ring runs take 20 ns a step, with the band search starting 60 ns after the ring is enabled. The closed-loop run places the reference itself at the divider's first edge, with no separate release run, and uses KLU.
     - .ci/run on clean clones of commits a4a367a and f4b6b20: 29 min 1 s and 30 min 46 s on 8 cores, 158.6 and 166.2 CPU-minutes, with pfdcp at two pump codes; still open at the 30-minute limit
   * - 17
     - The decks had no .lib, .include or vdd of their own, and the three divider decks were copies.
     - a designer cannot rerun a bench by hand
     - Every deck carries its own .lib, .include and .param lines, which signoff and the loop bench replace, and the divider decks share benches/divider_body.sp.
     - running each deck alone in ngspice from the project root
   * - 18
     - At a fixed band and vctrl the ring moves 47% from −40 to 125 C, so a loop calibrated at 27 C loses lock as the die warms.
     - loses lock on a temperature drift
     - A ring with its floor fed from the vdd/R reference and an amplifier-forced V-I converter was built. It moves +16.5% at band 13 and 0.5·vdd from −40 to 125 C at tt (1057 to 1232 MHz), meets the vco rows at tt, slow and fast and locks at tt and fast in development runs (schematic), and the model on it holds calibration over 60, 44 and 35 C at tt, slow and fast. At the slow corner its loop misses lock_corners (153.3 ps) and model_agreement (25.8%), because the switched-off bank plates pump up over the first microsecond at 125 C, so it is not landed.
     - open; the model bench's drift held after calibration (28 C at slow on the landed ring)
   * - 19
     - At ss, 1.71 V and −40 C band 15 reaches only 572 to 818 MHz, through the beta multiplier, the floor mirror's headroom and the V-I converter's threshold.
     - blocks range_high and band_overlap at a crossing
     - The reworked ring above reaches 248.9 to 1032 MHz there with 69.5% overlap in a development run (schematic), but its floor is 206.3 MHz against 250, and it is not landed.
     - open; project rows on the vco bench at ss, 1.71 V and −40 C
   * - 20
     - The trim counts the ring's average gain over the window, while the loop runs on the local gain at its lock voltage, 0.70 to 0.82 of the average at the low end.
     - can block bandwidth_min and phase_margin
     - The model takes the local gain at each ratio's lock voltage from the ring measured at several taps, and judges bandwidth and margin from it.
     - rows bandwidth_min, bandwidth_max and phase_margin (model bench)
   * - 21
     - The ring's supply pushing is 559 MHz/V at tt, as large as its control gain.
     - risk, no row
     - No fix yet. The reworked ring prints its pushing on the vco bench (703, 503 and 959 MHz/V at tt, slow and fast in development runs, schematic), about 11 ps of peak jitter per mV of a 10 MHz supply tone at tt, and the landed one does not print it.
     - open
   * - 22
     - The jitter estimate at the slow corner (model, sign-off run at commit 5aedab4) gives 151 ps at 1000 MHz, against 15 ps. The bias cell's beta-multiplier core, mirrored into every ring stage through ib_vco and the floor mirror, makes nearly all of it, while the ring's own devices give 7 ps.
     - blocks jitter
     - Not fixed in the landed ring. A 5 kHz RC filter on the floor and offset mirrors' gates, switched past for 0.3 us after the ring is enabled, brought a reworked ring to 44.7 ps in development runs (model estimate on schematic decks), and lengthening its vbn diode and vbn-to-vbp mirror to 1 um brought it to 25.4 ps. The rest is flicker noise of those two devices, and 15 ps needs them about 2.5 um long with the ring re-centred.
     - row jitter (model bench at slow)
