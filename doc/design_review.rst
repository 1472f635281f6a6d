Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases through the requirements and the plan. A second reading of the plan added cases 10 to 13, a review of the first closed loop added cases 14 to 22, a review of the logic, the model and the corners added cases 23 to 45, and a review of the built design added cases 46 to 58 and 64 to 67. Cases 59 to 63 come from a reading of the plan for the modes, and cases 68 to 72 from a second reading of the fixes and of the regulated rail's plan. Case 73 comes from a run of the transistor divider held in reset with S above 0. Each row says whether its finding is fixed. The rows marked open are not, and no limit of the specification was eased for any of them. The logic bench cases, the flow's reader and bounds, the lock-time counting and the model_gain_factor row named for cases 46 to 58 and 71 all ran in the sign-off run S5 (`.ci/run` at commit 3ae777e), which ended in SIGNOFF PASS on both configurations with logic_bench and logic_reset at 0 failures, lock_time at most 13.32 us and model_gain_factor within 0.989 to 1.007. The passive corners used in the review are res_high_po at 1.207 (slow) and 0.827 (fast) of nominal and cap_mim_m3_1 at 1.115 and 0.89.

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
     - rows bandwidth_min, bandwidth_max, phase_margin (model bench)
   * - 2
     - A ring at −90 dBc/Hz at 1 MHz with a 0.8 MHz closed loop gives 14 ps alone and up to 19 ps in total.
     - blocks jitter
     - Ring budget −94 dBc/Hz at 1 MHz, 1 GHz, slow corner, with its 1/f³ corner below 1 MHz. About 4 mW for ring and V-I converter.
     - row jitter (model bench at slow, model estimate)
   * - 3
     - A trim count difference of about 31 counts carried ±6.5% of quantisation, so the trimmed spread reached 2.37:1.
     - degrades margin
     - Each tap is counted over 48 reference cycles (ΔC about 65). Trim rule (code + 1)·ΔC = 26·N, raised to 33·N for the jitter (row 30).
     - the loop bench applies the rule at each corner; tests/test_calibration.py checks the rule
   * - 4
     - The trim's upper-tap count at N = 25 on the slow corner and the first pump pulse reach 1.3 GHz, above the 1.15 GHz divider check, and the trim counter's clock was timed at 250 MHz.
     - degrades margin
     - The divider counts every ratio at 1.3 GHz at the slow corner. The trim counter's clock is constrained at 330 MHz.
     - row divide_1300mhz on the extracted prescaler; row logic_setup_slack, with pout at 330 MHz in the flow's constraints
   * - 5
     - After a lost reference DN stays on for up to seven divider cycles and drags vctrl below the window. An NMOS-input V-I converter cuts off, div_clk stops and lor is never raised.
     - blocks lor_detect, lor_handover
     - The V-I converter has a floor current, so the slowest band runs above 250 MHz with vctrl at 0 V. The lor bench is the whole loop started in lock.
     - row ring_floor; rows lor_detect and lor_handover (lor bench: the transistor loop with the logic co-simulated, vctrl falls by 190 to 400 mV before lor and div_clk runs on)
   * - 6
     - A 45 to 55% level shifter used the whole 0.45 pulse bound, and a kit flip-flop on the ring side switched inside the next high phase of a 1 GHz ring.
     - blocks lor_handover
     - Level shifter 48 to 52%, mux and buffer within 1.5%, clk_out 47 to 53%. Ring-side select flip-flops are the project's own TSPC cells.
     - rows duty_low, duty_high, mux_handover, mux_duty_error and mux_ring_enable_delay; row lor_handover, where the shortest pulse is the ring's own duty before lor
   * - 7
     - In lock the rising edges of ref_clk and div_clk coincide, so a reference toggle launched on the rising edge is sampled at its transition and lor rises at random.
     - false lor, lock_time missed
     - The reference toggle and the count-window gate are launched on ref_clk's falling edge.
     - logic bench case of 10,000 locked cycles with coincident, jittered edges (tb/test_ctrl.py); the lor bench, which fails if lor rises before the first missing reference edge of the transistor loop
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
     - logic bench cases of the reference lost and back and absent at reset (tb/test_ctrl.py); bring-up cases no_reference_at_start, reference_never_back and reference_back on the model and the RTL (tests/test_bringup.py)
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
     - The script is retired and the .sch files are the sources. cp, lf, outbuf, pfd, vset, presc45, scount and pcount are redrawn with wires, titled groups and size reasons, and outbuf's flip-flop and latch are cells of their own (tspc_dff, tg_latch). vco and bias are redrawn the same way, so every cell is now drawn with wires.
     - reading each redrawn schematic as an exported picture; netlists compared with the landed ones (same devices, sizes and connectivity after renaming internal nets, outbuf after flattening); div_1150mhz at slow and pfdcp at tt gave identical figures on the redrawn pfd and divider cells
   * - 16
     - CI took 41 to 43 minutes on 8 cores and about 240 CPU-minutes, and up to 670 CPU-minutes on a loaded machine, mostly in the 30 pfdcp samples.
     - blocks every later landing
     - pfdcp finds the zero of the pump charge with a ±200 ps bracket and secant steps on 172.5 ns runs (about 0.7 CPU-minutes a sample, 4.3 before), the loop run is 1.8 us, and .ci/run prints its wall time and each bench's CPU time. The model and loop benches run their independent ngspice runs three at a time, and the loop bench's ring runs take 20 ns a step, with the band search starting 60 ns after the ring is enabled. The closed-loop run places the reference itself at the divider's first edge, with no separate release run, and uses KLU.
     - .ci/run on clean clones of commits a4a367a and f4b6b20: 29 min 1 s and 30 min 46 s on 8 cores, 158.6 and 166.2 CPU-minutes, with pfdcp at two pump codes, 31 min 22 s and 185.5 CPU-minutes by time(1) at commit bf1c46a with the jitter bench added, and 30 min 38 s and 195.1 CPU-minutes at commit 25b8333 with the transient decks on KLU and the lor and flow benches and the prescaler's sign-off added; 37 min 39 s and 202.6 CPU-minutes at commit 388e5d7 on the faster ring, 32 min 42 s and 193.3 CPU-minutes at commit 8c5c985 with the filter-capacitor fault on the jitter row and six ngspice runs a bench, and 30 min 57 s and 180.3 CPU-minutes at commit 29b3c47; still open over the 30-minute limit (signoff/pending, ci_time)
   * - 17
     - The decks had no .lib, .include or vdd of their own, and the three divider decks were copies.
     - a designer cannot rerun a bench by hand
     - Every deck carries its own .lib, .include and .param lines, which signoff and the loop bench replace, and the divider decks share benches/divider_body.sp.
     - running each deck alone in ngspice from the project root
   * - 18
     - At a fixed band and vctrl the ring moves 47% from −40 to 125 C, so a loop calibrated at 27 C loses lock as the die warms.
     - loses lock on a temperature drift
     - Half the ring's floor is taken from the bias cell's vdd/R reference (commit 046a4e1) and half from its floor reference, whose current falls with temperature. At tt, band 13 at 0.9 V moves +3.6% from 27 to 125 C (1129 to 1170 MHz, D22 of the datasheet), against +6.1% with the whole floor from vdd/R and +25.5% on the ring with the beta-multiplier floor (957 to 1201 MHz), in development ring decks (schematic). The cold end of that case was not run. The model bench with its runs at other temperatures (make corners' steps on commit a35ec71) holds calibration over 67, 51 and 43 C at tt, slow and fast, against 29, 11 and 38 C before. No window comparator exists yet; the bring-up code calibrates again through the bypass hand-over once lock is lost with the reference present.
     - open; the model bench's drift held after calibration, under make corners (MODEL_DRIFT=1)
   * - 19
     - At ss, 1.71 V and −40 C band 15 reaches only 572 to 818 MHz, through the beta multiplier, the floor mirror's headroom and the V-I converter's threshold.
     - blocks range_high and band_overlap at a crossing
     - Half the floor is copied from the vdd/R reference and half from the floor reference, 26.9 uA there against 14.2 uA from the beta multiplier, and the squarer's output pull-up is 9.8 um (commit 046a4e1). The vco bench meets every row at ss, 1.71 V and −40 C on the whole floor from the floor reference, whose current there is the same within 0.1% (268.97 to 1031.36 MHz, overlap 48.94%, floor 266.68 MHz, D24 of the datasheet), and at the other four crossings and three corners on the split floor (D25). The V-I converter's threshold still leaves it 2.1 uA at 0.35 of vdd in the cold.
     - vco bench at both crossings, run by make crossings outside CI
   * - 20
     - The trim counts the ring's average gain over the window, while the loop runs on the local gain at its lock voltage, 0.70 to 0.82 of the average at the low end.
     - can block bandwidth_min and phase_margin
     - The model takes the local gain at each ratio's lock voltage from the ring measured at several taps, and judges bandwidth and margin from it.
     - rows bandwidth_min, bandwidth_max and phase_margin (model bench)
   * - 21
     - The ring's supply pushing is 559 MHz/V at tt, as large as its control gain.
     - risk, no row
     - No fix yet. Half the floor now comes from the floor reference, which does not follow vdd, and the pushing at tt is 806 MHz/V (1129 to 1169 MHz at band 13, vctrl held at 0.9 V, from 1.80 to 1.85 V, a rise of 3.6%), against 995 MHz/V with the whole floor from the vdd/R reference, in development decks (D22 of the datasheet, schematic).
     - open
   * - 22
     - The jitter estimate at the slow corner (model, sign-off run at commit 5aedab4) gives 151 ps at 1000 MHz, against 15 ps. The bias cell's beta-multiplier core, mirrored into every ring stage through ib_vco and the floor mirror, makes nearly all of it, while the ring's own devices give 7 ps.
     - blocks jitter
     - Taken up again on the landed ring in row 30. On the reworked ring, not landed, a 5 kHz RC filter on the floor and offset mirrors' gates brought the estimate to 44.7 ps in development runs (model estimate on schematic decks), and lengthening its vbn diode and vbn-to-vbp mirror to 1 um to 25.4 ps.
     - see row 30
   * - 23
     - Locked at N = 23 with a 100 MHz bypass clock, a 100 ns rst_n pulse stopped the ring, loaded band 8 and N = 20 and raised por at the next reference edge while on_byp was still 0, so clk_out was cut on the ring.
     - glitches the system clock
     - Every reset and disable leaves through the stop step. band, icp, p, s, pfd_en, div_rst, en, bias_en and por hold until the bypass clock has seen on_byp and sel_byp high together for four cycles, or eight cycles with the ring stopped.
     - logic bench cases short_reset_while_locked and stop_while_on_ring (tb/test_ctrl.py), and the monitor on every case
   * - 24
     - A start after a loss of reference cleared lor in the div_clk domain while pll_selected cleared only on ref_clk, so sel_byp fell for 100 ns with the reference absent, and for 4 to 20 ns at two of six phases with it back.
     - glitches the system clock
     - lor clears the ring selection at once. lor is cleared from the bypass step through two bypass_clk flip-flops, and the bypass step is left only once ref_clk sees lor low.
     - logic bench cases reference_lost_and_back (six return phases, run to lock and handover) and start_with_reference_absent
   * - 25
     - A reset 10 ns after the first bypass edge after lock read a stale on_byp = 1 and stopped the ring at once. The disable path had the same race.
     - glitches the system clock
     - on_byp counts only together with four bypass cycles of sel_byp high. The timeout serves a stopped ring alone.
     - logic bench case stop_just_after_lock (reset and disable, 10, 30 and 100 ns bypass periods, 0 to 40 ns after lock)
   * - 26
     - Every output was unknown for 8 bypass cycles of a power-up reset, and the reset test sampled once, 64 cycles after release.
     - unknown outputs at power-up
     - A separate power-on reset input (power_on_n) clears every register at once. The reset test counts an X or Z on any output at every output change from the start of the power-on reset.
     - row logic_reset (tb/test_reset.py) and logic bench case power_up
   * - 27
     - A disable with the reference absent never stopped the ring, a reference lost during calibration stalled the sequence without lor, ring_ok stayed 1 after a trim cal_error, pfd_en and div_rst moved before on_byp, and RATIO, BAND and ICP crossed into ref_clk bit by bit.
     - stuck ring, mixed ratio
     - A bypass-clocked stop ends the ring without the reference. A fall of the bypass-timed ref_present during calibration raises lor and ends on bypass. ring_ok follows the ring. pfd_en and div_rst wait for on_byp. A start takes manual, RATIO, BAND and ICP into ref_clk as one word behind a toggle with an acknowledge.
     - logic bench cases disable_with_reference_absent, reference_lost_during_calibration (band count and trim count), no_band_reaches, word_taken_at_start (five write phases) and the monitor
   * - 28
     - The model picked the band nearest the target at the middle tap, while the logic's binary search cannot return to an early trial. They differed at 4, 5 and 4 of 10 ratios at tt, slow and fast, and bandwidth_min at slow on the logic's bands was 1.074 MHz, not 1.177.
     - hides a bandwidth figure
     - model/calibration.py runs the logic's search and trim, and the model bench judges every band and code that they can reach.
     - rows bandwidth_min, bandwidth_max, phase_margin and lock_time (model bench); the logic bench asserts its band and code are among those the model can reach
   * - 29
     - lock_time added the acquisition to 72 cycles and counted from the start write, while the logic needs two clean 36-cycle windows counted from the release, and the RTL bench locked in 13.35 us at tt, N = 16, against 12.60 us.
     - understates lock_time
     - The model counts from reset through the stop step and the sequence (model/sequence.py) and places the lock windows as the logic does.
     - row lock_time (model bench); tests/test_loop.py checks the windows against model/sequence.py
   * - 30
     - The jitter estimate at slow was 151 ps, 97% of it noise from the bias core and xmpb carried by the floor mirror into every stage.
     - blocks jitter
     - A 5 kHz RC (10 pF of MIM to vdd and 3.2 MOhm of res_high_po) on the floor mirror's gate line, switched past while por is high, xmnn and xmnp lengthened to 36/2 and 35/2 with the starving currents kept within 4% of the landed ring's, and the trim constant raised from 26 to 33, about 1.27 times the pump current. With the mirrors at 1 um the estimate was 18.2 ps, and at 3 um 13.4 ps with less duty margin at fast (doc/failures.rst).
     - row jitter on the model bench at slow, 13.91 ps at 640 MHz and 13.80 ps at 1000 MHz in a development run on commit 0282ae7 (model estimate)
   * - 31
     - The switch-side plates of the off bank capacitors floated, pumped up from −0.655 V to −0.278 V in 0.55 us at ss, 1.71 V and 125 C, and moved the ring 1005.2 to 1006.9 MHz, so the curves depended on the order of the bands.
     - moves the lock voltage
     - Each bit's switch-side plates are tied, while that bit is off, to 0.4 of vdd through res_high_po scaled with the plate (1 MOhm on the unit plate to 125 kOhm on the 8-unit plate), from a 30 over 20 kOhm divider (34 uA at tt). Ties of 1 MOhm or more on every plate left the shift at 0.198 to 0.338% after the band search's 100 ns, because the 8-unit plate needs about 165 ns through 1 MOhm. The ties cost 0.9% of band 15 at tt and 1.4% at slow.
     - project row band_entry_shift (vco bench at slow), 0.033% in a development run on commit 092bd4f (schematic)
   * - 32
     - Calibrated at each corner's temperature, the window holds 28 C of cooling at slow, 40 C at tt and 52 C of heating at fast, and 5% supply sag takes 50 of tt's 95 MHz.
     - loses lock on a temperature drift
     - Not fixed. The model bench prints the drift held after calibration (drift_held_c) when make corners runs it with MODEL_DRIFT=1; CI leaves those runs out for time. The bring-up code calibrates again through the bypass hand-over when lock is lost with the reference present (sw/clkgen.c, case cooled_past_window). Window comparators on vctrl are not built, and the ring's temperature coefficient was flattened in part (finding 18).
     - open; model bench figure drift_held_c under make corners, no row (signoff/pending, design_review_3)
   * - 33
     - The slow loop's figure was its settling tail, up and dn were not saved, and the vset ladder was off while the ring started, so vctrl drooped 9.5 mV.
     - hides the locked pulse widths
     - up and dn are saved and their widths at lock printed. The bench starts from an operating point with bias_en and en high and por low, so the ring's start no longer pulls vctrl down (under 0.02 mV at every corner). The preset is not held through the vset ladder, because its middle tap (0.5·vdd) is not the band's 1000 MHz voltage (0.76 to 0.88 V), and a start from the tap misses 150 ps within the run in the model (2.3 ns over the last 20 cycles at tt). The start from the middle tap, as the logic releases the loop, is the model's lock_time.
     - loop bench figures up_width_ps, dn_width_ps and vctrl_droop_mv at tt, slow and fast
   * - 34
     - The ramp and swapped-pump tests exercised measurement helpers that no bench called, and the ramp stopped at 90 ps, under the 150 ps bound.
     - tests miss the benches' code
     - The ramp runs at 10 ps a cycle over 30 cycles through crossings, paired_errors and largest_recent and must pass 150 ps. Both pump readers refuse a swapped up and down through one check in model/measure.py. The unused helpers are removed.
     - tests/test_measure.py
   * - 35
     - CPU time was counted two ways: the deck rows were wall time under a load of about 13, the scripts counted only their children, and the printed total exceeded time(1) for the whole run.
     - misstates the CI budget
     - Each ngspice run of a command bench reports its own CPU time from its process, each script adds its own, and .ci/run prints time(1) for the whole of make test beside the sum. Deck runs print no CPU time of their own in ngspice 45 (rusage gives wall time), so their rows stay wall-time bounds and are marked as such.
     - tests/test_spice.py and tests/test_runtimes.py; the .ci/run printout
   * - 36
     - Several documents said more than was run: jitter attempts cited from failure notes that did not hold them, a datasheet range over conditions the slow and cold crossing misses, every finding called fixed while 18, 19, 21 and 22 were open, flow rows that called the logic unbuilt, a false comment on bench order, and a test that asserted the locked agreement bar on a committed trace.
     - misleads a user
     - Each sentence is mended, and tests/test_loop_agreement.py tests the comparison on traces with a known gap.
     - reading the README, datasheet, design review, pending list and signoff/clkgen.toml against the runs they name
   * - 37
     - The filter-capacitor fault reran the whole model bench, slow jitter estimate included, so the faults check took 427 s.
     - CI time
     - Open in part. The estimate runs in the model bench at slow, because the locked jitter row reads that bench. The fault named phase_margin, so it reran the model bench at all three corners, two at a time, and the faults check took 696 s in .ci/run at commit 388e5d7. Under the fault the jitter estimate at slow rose to 16.44 ps against 15 ps in that run, so the fault now names the jitter row, which is judged at slow alone, and reruns one model bench.
     - the faults check in .ci/run took 696 s at commit 388e5d7 with phase_margin named, and 354 s and 341 s at commits 8c5c985 and 29b3c47 with the jitter row named, the fault still caught
   * - 38
     - vco.sp left out the 22 fF ring route and the jitter decks loaded the ring with one inverter, so band 15 at 0.65 vdd, tt read 1364.3 against 1356.7 MHz in the top.
     - misstates range and noise
     - vco.sp, model_ring.sp and the jitter decks load the ring with outbuf's gated input pair and the 22 fF route, as the top does.
     - rows range_low to duty_high (vco bench)
   * - 39
     - make loop on a fresh clone ran 14 minutes of simulation and then failed for want of scipy, because only .ci/run made build/venv.
     - a user cannot run the README's commands
     - The Makefile makes build/venv from requirements.txt for every target that runs Python, .ci/run calls make test with no install of its own, and each bench script imports its packages before its first simulation. control, which nothing imports, leaves requirements.txt.
     - .ci/run on a clean clone with an empty HOME
   * - 40
     - The floor filter could not settle at start-up, because ibg was held at vdd until en and bias_en rose with en, so ib_vco alone had to pull a 10 pF line down by a PMOS Vsg in the 0.4 us before the ring check.
     - moves the ring through calibration
     - The floor is gated at its output device only, ibg and the filter are biased from bias_en, which rises 32 reference cycles (0.8 us) before en, the filter is switched past while por is high, and its MIM returns to vdd. Benches start from the settled line.
     - logic bench (bias step before en, por until ring_ok); the line settles within 1 mV 0.93 us (tt) and 1.39 us (slow) after bias_en with por high, inside the 1.4 us to the end of the ring check (D22 of the datasheet, schematic); loop bench figure filter_move_mv
   * - 41
     - lor was clocked by div_clk, which has no edges after a loss while the divider is held or the ring off, so a start after the reference returned left lor at 1, pfd_en low and sel_byp high for good.
     - stuck on bypass
     - lor is cleared through bypass_clk, the bypass step is left once ref_clk sees lor low, and a loss during calibration is seen on the bypass-timed ref_present.
     - logic bench cases reference_lost_and_back and reference_lost_during_calibration, run to lock and handover
   * - 42
     - Holding the ring-side outputs through a reset left them unknown from 100 ns to 400 or 800 ns of a power-up with a 10 MHz bypass clock, and a held por did not force the mux then.
     - unknown outputs at power-up
     - power_on_n clears them at once, and rst_n alone takes the held stop path.
     - row logic_reset and logic bench case power_up
   * - 43
     - Each band count varies by one with the phase of the count window, so at slow, N = 16 the search returns band 11 in about 7% of phases, and 7 of 30 cases had two possible outcomes.
     - hides a bandwidth figure
     - The model returns every band and code reachable with each count rounded either way, and the model bench judges the worst, for the jitter as well.
     - model bench; tests/test_calibration.py; the logic bench asserts its outcome is in the set, exactly where it has one member
   * - 44
     - The search compared the last trial only with the one before, so it never returned bands 4, 8 and 12, and left 742 to 751 MHz uncovered at slow.
     - a ratio without a band after drift
     - The search keeps the best band over all four trials.
     - logic bench case band_at_centre (all 16 bands); tests/test_calibration.py
   * - 45
     - By design the ring runs free on clk_out for up to 7 divider cycles before lor, and on_byp then needs up to 200 ns, so a strict monitor would fail the loss-of-reference handover.
     - false failure
     - The monitor allows a ring with pfd_en low on clk_out only from lor to on_byp, and checks a stopped ring strictly.
     - the logic bench's monitor, asserted at every change of en, pfd_en, sel_byp and on_byp in every case
   * - 46
     - During calibration only ref_present, which needs 16 bypass cycles without a reference toggle (0.16 to 1.6 us), detects a loss, so a shorter gap leaves the count gate open. At tt, N = 20, with a 30 ns bypass clock, a 300 ns gap gave band 7 and a false cal_error in the band count, a false cal_error in the low count, and lock at pump code 5 against 11 or 12 in the high count. With a 10 MHz bypass clock gaps of 75 ns to 1.2 us gave codes 9, 7, 5, 3 and 1 with lock reported, down to 0.32 MHz of bandwidth. The register model restarted on such a gap, which the RTL never did.
     - spoils a calibration unseen
     - A missing-edge detector, which samples the reference toggle in pout's domain (row 71), is armed in the band count and both trim counts and repeats the step on a gap, up to the fourth gap, which ends in cal_error, while a longer gap still raises lor through ref_present. Gaps shorter than it catches are found by comparing the two halves of each count. The register model does the same, and the bring-up code retries a cal_error once while ref_present is set.
     - logic bench cases reference_gap_in_counts (gaps of 2, 3, 5, 8 and 12 reference cycles in each count at 10, 30 and 100 ns bypass clocks, with the reference returning at phases of 0 and 10 ns), fourth_gap_ends_calibration and band_count_near_toggle_rate; bring-up cases gap_in_band_settle, gap_in_band_count, gap_in_low_count, gap_in_high_count, long_gap_in_band_count_10ns and four_gaps_then_retry on the register model and the RTL (tests/test_bringup.py)
   * - 47
     - CTRL.enable is synchronised separately into bypass_clk and ref_clk, and the bypass domain could start its four held cycles before the ref domain had moved sel_byp. Locked with bypass forced and a 10 ns bypass clock, a disable stopped the ring under clk_out at 3 of 5 write phases, and a disable written about 70 ns before a normal lock did so at every write phase from 30 to 48 ns with 10 and 11 ns bypass clocks.
     - glitches the system clock
     - The bypass request is held through a disable until the hand-over is done or the sequence is idle, sel_byp is raised from a bypass-domain flip-flop (stop_select) when a stop is wanted and dropped only when the next run starts, and the held count starts only after sel_byp has been sampled with that flip-flop high.
     - logic bench cases disable_with_bypass_forced (10, 11 and 12 ns bypass clocks at every 5 ns write phase) and disable_just_before_lock (writes 27.5 to 110 ns before lock in 2.5 ns steps); bring-up cases disable_at_lock, disable_at_lock_10ns and disable_with_bypass_forced_10ns_20 to _24 on the register model and the RTL
   * - 48
     - The found band and pump code were copied into BAND and ICP in one bus cycle behind the register write, so a RATIO write in that cycle (1 of 12 phases) left BAND and ICP at 8 and 8 with the loop at 8 and 12, and a later manual start would use code 8.
     - wrong pump code on a manual start
     - The copy stays pending until the first bus cycle without a register write, so a write to BAND or ICP in the cycle of the copy is overwritten by it.
     - logic bench case write_around_copy (a RATIO or BAND write at every bus cycle from 3 before the copy to 5 after it)
   * - 49
     - set_clock_groups -asynchronous cut every crossing, also those that need a bound: the start word, the divider and prescaler counts read into ref_clk, band and icp into the bus registers, and the ring stop to en, pfd_en, div_rst and por. The constraints and the datasheet said that every crossing went through two flip-flops or a handshake.
     - untimed crossings
     - The clock groups are replaced by a bound of one period of the receiving clock on every ordered pair of clocks (set_max_delay -ignore_clock_latency, OpenSTA's form of -datapath_only) with no hold check, and the sentence is mended.
     - rows logic_setup_slack and logic_hold_slack (flow bench), whose reader fails without the crossings' own setup group; tests/test_flow_reports.py, which feeds the reader a report without that group
   * - 50
     - clkgen_watch polls only lock and lor and took a false cal_error as final, while the datasheet said that the watch acts on ref_present.
     - leaves the part on bypass
     - The bring-up code retries a cal_error once while ref_present is set, the watch also acts on a fall of ref_present, and the datasheet describes the watch as the code has it.
     - bring-up cases four_gaps_then_retry, no_band_reaches (cal_error twice), reference_never_back and reference_back on the register model and the RTL (tests/test_bringup.py)
   * - 51
     - With the port pout renamed in a copy of the routed design's constraints, OpenSTA gave only warnings (STA-0366, STA-0450), the pout group vanished at both corners, and flow/reports.py returned 1.849 ns of setup slack with no violation, so logic_setup_slack would pass with the 330 MHz trim counter untimed.
     - hides a failing timing row
     - The reader requires a setup and a hold group for every clock at each corner, fails on any OpenSTA warning of a constraint that names a missing port, clock, pin, cell or net, and prints the count and the list of unconstrained endpoints (3 synchroniser first stages).
     - the reader's group and warning checks in the flow bench; tests/test_flow_reports.py, which feeds the reader a report with pout missing, a report without the crossing group and the warnings that the installed OpenSTA prints
   * - 52
     - ci_time said that a run stays within 200 CPU-minutes, while a clean run of the same code took 39 min 54 s and 216.6 CPU-minutes on a loaded machine. design_review_3 gave 43 to 67 C of drift held, but not the 1 C held at ss, 1.71 V, 125 C with low passives and at slow, N = 25 in the band-14 tie.
     - understates two open items
     - Both rows give those runs and cases, and ci_time gives the spread between runs.
     - signoff/pending, rows ci_time and design_review_3, which CI prints
   * - 53
     - The datasheet carried commit hashes, development history and CPU-second tables in most paragraphs. A note that the bias cell fails ngspice's model check at ss was pasted, with the option that it explains, into 21 decks, eight of which hold no bias cell.
     - misleads a reader
     - Each datasheet figure names its run by a label defined in the datasheet's table of runs, and the history and CPU times are in the failure notes. The note and the option leave the eight decks that hold no bias cell.
     - the datasheet ("Runs"); copies of the eight decks at ss, each set up alone in ngspice for an operating point without the option, with no model-check error
   * - 54
     - The jitter estimate has no supply source. At slow, band 10, a 20 mV supply step moves the ring by 315 MHz/V within 200 ns and 522 MHz/V settled, against a Kvco of 248 MHz/V, and 56 nV/√Hz of flat supply noise from 10 kHz to 20 MHz takes the 640 MHz estimate from 13.50 to 15 ps.
     - understates jitter
     - The vco bench prints the supply pushing at each corner, the estimate adds the supply at a stated noise density, and the datasheet gives that density with the jitter and the pushing beside Kvco.
     - open: the quieter ring
   * - 55
     - Scaling the model's pump current or ring gain by 1.25 on the present traces gives 11.0 to 14.5% against model_agreement's 20%, and such an error would put bandwidth_max at 2.17 MHz at tt. The present traces fit a gain factor of 0.99 to 1.01.
     - a wrong loop gain passes
     - The loop bench fits the gain factor that best matches the transistor trace and prints it as a row of its own.
     - project row model_gain_factor (0.9 to 1.1 at every corner, loop bench); tests/test_loop_agreement.py, in which a pump current or ring gain a quarter off fails the row
   * - 56
     - model/sequence.py left out that ctrl.sv enables the detector a cycle later, passes pw_long through two flip-flops, holds it for two cycles and masks pulses while pw_clr is high. Over the model bench's sweep 98 of 944 cases lock one window (0.9 us) later than the model said, and the worst lock time at fast is 15.125 us, not 14.225.
     - understates lock_time
     - model/sequence.py counts the windows as ctrl.sv does (LockWindows). The trim counts are cut from 48 to 32 reference cycles with the gain constant scaled from 33 to 22, which releases the detector 393 reference cycles after reset, and the lock windows are cut from 32 to 16 divider edges.
     - row lock_time at every corner (model bench), 13.325 us at worst (tt and slow) in development runs of the model bench; tb/test_lock_time.py in the logic bench, which compares the RTL's lock rise with the model's at tt, slow and fast for N = 16, 20 and 25
   * - 57
     - At slow 14 of the 19 reachable outcomes sit at pump code 15, so N = 25 gets code + 1 = 16 where the rule asks for 17.6, and bandwidth_min (1.313 MHz at N = 23, band 13, code 15) comes from this cap. The datasheet said that Icp·Kvco/N is the same for every ratio, band and corner.
     - thins bandwidth and jitter margin at slow
     - The pump's range is widened so that no reachable outcome is clipped at any corner. The datasheet states the cap.
     - open: the unclipped trim
   * - 58
     - On a fresh clone with an empty HOME make loop stopped for want of build/presc45.gds, because the loop target did not draw the prescaler.
     - a user cannot run the README's commands
     - The loop target depends on the layout.
     - make loop, which draws the prescaler before the loop bench, as make corners does before the model bench
   * - 59
     - Plan: the 6-bit floor DAC of the tracking mode gave 10.9% of range at most, where the slow corner's drift needs 16.5 to 22.5%. The plan's 0.8 MHz natural frequency was the tt crossover, not the slow loop's 0.36 MHz, and its 25.6 us read interval was under one time constant of the 32 us filter.
     - tracking mode loses lock
     - In the plan, a signed 7-bit code scales the ring's whole mirrored current (about 0.4% a step, ±25%), read every 4096 reference cycles, with the bandwidth judged at both ends of the code range used.
     - open: the tracking mode
   * - 60
     - Plan: the modulator's phase error spans about ±2 ring periods, so with the pump's offset the detector's pulses average 2.4 to 3.5 ns, above every corner's pulse-width threshold (1.03 to 2.24 ns), and lock would never rise in the fractional mode.
     - fractional mode never locks
     - In the plan, a second threshold of about 7 ns is selected by the mode and used by the model's acquisition test, with a lock-time row for the mode.
     - open: the fractional mode
   * - 61
     - Plan: with the present filter, quantization and ring noise stay above 15.6 ps for any bandwidth from 0.41 to 0.98 MHz (27.3 ps in total at 0.615 MHz, slow, 640 MHz), and the planned 0.6 MHz is under the 0.8 MHz row.
     - blocks jitter and bandwidth_min in the mode
     - In the plan, a third pole at 3 to 4 MHz, a bandwidth of 0.8 MHz or more, and the shared devices' noise cut under 8.7 ps first.
     - open: the fractional mode
   * - 62
     - Plan: scount samples S at the edge where div rises and pcount reads P two and three prescaler cycles later, so a modulator word that changes just after div_clk is counted as 4·P(k) + S(k−1), about 370 ps rms through a 0.6 MHz loop.
     - wrong ratios in the mode
     - In the plan, both words are registered together on the counters' load state, the path is timed, and the divider bench drives the words through that register.
     - open: the fractional mode
   * - 63
     - Plan: a ramped tracking check at 10 C/ms is about 2 million reference cycles a ratio, 135 CPU-minutes for ten ratios at three corners on model/loop.py.
     - CI time
     - In the plan, the span is judged statically on a 1 C grid, only the worst single step is simulated (about 2,000 cycles), and the full ramp is a make target.
     - open: the tracking mode
   * - 64
     - At tt, band 13, a 50 mV supply step moves the ring by 624 MHz/V at once and by 1001 MHz/V once the floor line settles, against a control gain of 449 to 463 MHz/V. Through the closed loop at N = 25, 20 mV of ripple gives 1088, 482 and 126 ps rms at 1, 3 and 10 MHz, and a 50 mV step leaves 3.4 to 4.2 ns of peak phase error, so lock falls. The loop figures come from a linear loop on the model's corner files, not from the transistor loop.
     - jitter and lock on a real supply
     - A regulated rail of about 1.45 V for the whole vco cell, with the floor taken from the rail and the ring re-centred for it, and rows for the pushing, the rail's rejection, the ripple's jitter and lock through a supply step.
     - open: the regulated rail
   * - 65
     - pfdcp.sp leaves out the pulse-width detector's gates on up and dn and the top level's 6 fF routes on up, upb, dn and dnb, which also double the pfd cell's own 5 fF estimate, so static_phase_error is judged at another skew than the chip has.
     - misjudges static_phase_error
     - The bench loads the detector as the top level does, with one route estimate.
     - open: the pump bench's load, judged by static_phase_error at every corner
   * - 66
     - The vset PMOS switches' n-wells put about 0.2 pF from vctrl and the zero node to vdd (estimate), about 8% of C2, so supply ripple reaches vctrl directly.
     - supply ripple on vctrl
     - The coupling is measured in the pump or filter bench, and those wells are tied to the regulated rail, or NMOS switches are used where the tap allows.
     - open: the regulated rail, by its ripple_jitter row
   * - 67
     - The bias cell's 20 um long start-up pull-up fails ngspice's model check at ss, so every deck sets ng_nomodcheck and would not show another device's model warning.
     - hides model warnings
     - A pull-up that passes the check (a stack of shorter devices), and the option dropped. The eight decks that hold no bias cell no longer set it (row 53).
     - open: the model check, with every deck run at ss without the option
   * - 68
     - Plan: a 400/0.5 um nfet_03v3_nvt follower at 2 mA with its source at 1.45 V needs its gate at 1.619 V at ss, −40 C and at 1.433 V at ss, 125 C, so a fixed reference moves the rail by about 186 mV over temperature, about 13% of the ring's frequency.
     - rail drifts with temperature
     - In the plan, the reference's temperature behaviour is stated, the rail's spread over −40 to 125 C is printed, and the tracking mode is sized on the ring's drift plus the rail's.
     - open: the regulated rail
   * - 69
     - Plan: that follower's rejection, (gm + gmb)/gds, is 16.7 to 18.7 dB, and 200 pF of decoupling raises it to only about 17 to 18 dB at 1, 3 and 10 MHz against the planned 47, 40 and 28 dB. A PMOS pass with an amplifier would need a 224 MHz loop against a 21 MHz output pole.
     - rail misses its rejection
     - In the plan, the topology is argued by a hand analysis of its rejection, and the rows hold the jitter from 10 mV of ripple at 1, 3 and 10 MHz (5 ps each), the pushing and lock through a 50 mV step.
     - open: the regulated rail
   * - 70
     - Plan: a 1 MOhm, 20 pF reference filter has a 20 us time constant, so at the ring check, about 1.3 us after bias_en, the reference is at about 6% of its value, the rail is near 0 V and the check raises cal_error.
     - every start fails
     - In the plan, the reference's filter is switched past while the bias starts, a row holds the rail within 0.2% of its final value by the end of the bias step, and the lock-time cuts leave the bias step alone.
     - open: the regulated rail
   * - 71
     - Sampled by div_clk, the 20 MHz reference toggle gives runs of up to 16 equal samples in a 32-cycle band count with div_clk near 20 MHz, so a four-sample missing-edge detector in div_clk's domain fires for rings of 450 to 562 MHz at N = 25, and at slow and −40 C the first band count would repeat without end for N = 23 to 25.
     - calibration never ends
     - The toggle is sampled in pout's domain (above about 62 MHz at the ring's floor, where it holds for 9 samples at most without a gap) with a threshold of 12 samples, and shorter gaps are found by comparing the two halves of each count (row 46).
     - logic bench case band_count_near_toggle_rate (N = 23 and 25 at slow, div_clk from 18 to 22 MHz in the first band count), which fails on a repeated count
   * - 72
     - The repairs held ten items, four of them cell changes that rerun every bench at three corners, and the tracking DAC was sized on the unregulated ring, which the rail changes. Cutting the band count from 32 to 16 cycles would give a 6.25% count step, coarser than the 4.4% spacing of bands 0 and 1 at slow.
     - work too large to land safely
     - The work is split in the plan's order: logic, flow, model and documents first, then the analog margins, then the regulated rail, and the tracking mode and the drawn ring after it, sized on the regulated ring. A cut of the lock time must keep the search's resolution.
     - the plan's order (clkgen architecture, "Beyond the specification")
   * - 73
     - With div_rst high, scount reloaded S and the prescaler divided by 5 for S = 1 to 3 during the calibration counts.
     - ratios never lock
     - scount loads s AND NOT rst.
     - rows divider_held_modulus, start_ring_check
   * - 74
     - At ff, 1.89 V, 125 C with low passives band 0 started at 668.9 MHz, as the floor followed vdd/R.
     - blocks N = 16
     - Half the floor from a PMOS source-gate voltage over res_high_po.
     - rows range_low, logic_lock_fast_hot_high (make crossings)
