clkgen datasheet
================

clkgen multiplies a 40 MHz reference by N = 16 to 25 to give 640 to 1000 MHz on SKY130. It is designed for 1.71 to 1.89 V and −40 to 125 C. The loop is a charge-pump PLL around a three-stage current-starved ring with a 4-bit MIM bank. The band is chosen by counting divider edges against the reference, and the pump current is trimmed from two counts of the ring so that Icp·Kvco/N stays close to one value for every ratio, band and corner. Where the rule asks for more than the pump's largest code, the code is held at 15 and the loop runs below the trimmed bandwidth, which happens at the slow corner for the higher ratios. The ring covers the range at the three sign-off corners and at the five crossings of supply, temperature and passives that the Crossings section gives.

"Schematic" means the kit's transistors, resistors and capacitors from the xschem netlists, with estimated wire loads. The prescaler presc45 is drawn, and every bench that holds it simulates its extracted netlist (capacitance only) in place of the schematic, so the divider, ring, loop, model and jitter figures are schematic with the extracted prescaler. "Extracted" marks a figure of the drawn block alone. "Model" means the sampled loop model (model/loop.py) fed with block benches run at the same corner.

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

Runs
----

Each figure names the run that made it by the label of the table below. A sign-off run is `.ci/run` in a clean clone with an empty HOME, which runs `signoff run` on signoff/clkgen.toml and signoff/presc45.toml at the tt, slow and fast corners, and its kind is given for each row in the Results section. S1, S2 and S3 ran on the same cells and benches and gave the same value for every row of the results table. S1 to S5 and every run before D15 were made without the divider's ratio hold, so the held divider divided by 5 where S was above 0. A development run is one bench or make target run outside CI. S4 and D2 to D9 were made before the ring's floor current moved to the bias cell's vdd/R reference, which changed the ring and the bias cell, and D7 and D8 also before the benches took the extracted prescaler. The prescaler's schematic and layout and the detector and pump cells have not changed since D2 to D6. S1 to S4, T1 to T3 and every run up to D9 were made with trim counts of 48 reference cycles, lock windows of 32 divider edges and the detector released 425 reference cycles after reset, so the lock times and trim count differences that they give belong to that sequence. S1 to S6, T1 to T3 and D1 to D21 were made before the bias cell's floor reference, with the ring's floor copied from the vdd/R reference except where said above. S1 to S4 also ran the logic and the flow before the gap detector, the disable's hold on sel_byp and the bounded crossings, and D1 ran the band entry cases inside the vco bench.

.. list-table::
   :header-rows: 1

   * - Label
     - Run
     - Commit
     - Date
     - Kind
   * - S7
     - sign-off run, 36 min 36 s and 232.3 CPU-minutes by time(1), with development ngspice runs on the same machine for its first 12 minutes
     - 9209a52
     - 2026-12-25
     - by row
   * - S6
     - sign-off run, 28 min 44 s and 193.2 CPU-minutes by time(1)
     - 44bec57
     - 2026-12-25
     - by row
   * - S5
     - sign-off run, 65 min 40 s and 447.8 CPU-minutes by time(1)
     - 3ae777e
     - 2026-12-24
     - by row
   * - S1
     - sign-off run
     - 29b3c47
     - 2026-12-24
     - by row
   * - S2
     - sign-off run
     - 388e5d7
     - 2026-12-23
     - by row
   * - S3
     - sign-off run
     - 8c5c985
     - 2026-12-23
     - by row
   * - S4
     - sign-off run
     - 25b8333
     - 2026-12-23
     - by row
   * - T1
     - `make crossings`, whose last 18 of 30 jobs were run by the target's job script five at a time
     - e8f45a6
     - 2026-12-23
     - schematic with the extracted prescaler, and model for the model bench's rows
   * - T2
     - the two steps of `make corners` at tt, slow and fast, one corner at a time
     - a35ec71
     - 2026-12-23
     - model
   * - T3
     - `make power`
     - a35ec71
     - 2026-12-23
     - schematic, prescaler without wire loads
   * - D1
     - `signoff sim signoff/clkgen.toml vco --corner CORNER` at tt, slow and fast
     - 046a4e1
     - 2026-12-23
     - schematic, extracted prescaler
   * - D2
     - `signoff run signoff/presc45.toml`
     - 046f010
     - 2026-12-23
     - extracted
   * - D3
     - `signoff sim signoff/presc45.toml presc45 --corner slow --at fin=F` for input frequencies up to 2.8 GHz
     - 046f010
     - 2026-12-23
     - extracted
   * - D4
     - the divider benches by `signoff sim signoff/clkgen.toml` at slow, on the extracted prescaler and on its schematic
     - fc224f4
     - 2026-12-23
     - extracted prescaler, schematic counters
   * - D5
     - `signoff sim benches/crossings.toml pfdcp --corner CORNER --samples 0` at tt, slow and fast
     - 0cb4a0b
     - 2026-12-23
     - schematic, without mismatch
   * - D6
     - `signoff sim -j 2 signoff/clkgen.toml pfdcp --corner tt`
     - 0cb4a0b
     - 2026-12-23
     - schematic, 10 mismatch samples
   * - D7
     - `signoff sim signoff/clkgen.toml lor`
     - ad9f89c
     - 2026-12-23
     - schematic with the schematic prescaler, co-simulated RTL
   * - D8
     - `make lor-return` at tt
     - ad9f89c
     - 2026-12-23
     - schematic with the schematic prescaler, co-simulated RTL
   * - D9
     - `signoff sim signoff/clkgen.toml model --corner slow`
     - 0282ae7
     - 2026-12-23
     - model
   * - D10
     - the logic bench with the planted fault count_gate_rising_edge applied
     - 357e5ad
     - 2026-12-24
     - development, RTL
   * - D11
     - the logic bench's lock time cases (tb/test_lock_time.py)
     - 39db914
     - 2026-12-24
     - development, RTL and model
   * - D12
     - the model bench at tt, slow and fast, one corner at a time
     - 39db914
     - 2026-12-24
     - development, model
   * - D13
     - the flow bench on the logic with the gap detector
     - 0157568
     - 2026-12-24
     - development, routed logic
   * - D14
     - loop bench at tt, slow and fast, one at a time (`signoff sim -j 1 signoff/clkgen.toml loop --corner CORNER`)
     - c02399f
     - 2026-12-24
     - schematic with the extracted prescaler, and model
   * - D15
     - div_held, div_100mhz, div_1150mhz and div_1300mhz by `signoff sim -j 1 signoff/clkgen.toml BENCH --corner CORNER` at tt, slow and fast, before and after the ratio hold
     - c8215bb, 400d00c
     - 2026-12-25
     - schematic counters, extracted prescaler
   * - D16
     - the start bench at slow_cold by `signoff sim -j 1 benches/crossings.toml start --corner slow_cold`, before the ratio hold at N = 25 and N = 24 (START_RATIO) and after it at N = 25
     - 2964552, d5e437b
     - 2026-12-25
     - schematic with the extracted prescaler, co-simulated RTL
   * - D17
     - the logic bench, with the held divider at /5 for S above 0 and with the ratio hold's word
     - 4bb49ba, d5e437b
     - 2026-12-25
     - development, RTL and model
   * - D18
     - `make loop` on a fresh clone with an empty HOME, 10 min 35 s and 16.3 CPU-minutes by time(1) on an otherwise idle machine with 8 cores
     - ad7fe5d
     - 2026-12-25
     - schematic with the extracted prescaler, and model
   * - D19
     - plain ngspice on signoff's slow deck of div_held, with the release of rst swept over one pout period in 0.1 ns steps at N = 19 and N = 25, before and after the ratio hold
     - 400d00c
     - 2026-12-25
     - extracted prescaler, schematic counters
   * - D20
     - the vco bench at ff, 1.89 V, 125 C with low passives, by `signoff sim -j 1` on a configuration that adds that corner to signoff/clkgen.toml
     - 4c8d40a
     - 2026-12-25
     - schematic, extracted prescaler
   * - D21
     - at fast_hot_high by `signoff sim -j 1 benches/crossings.toml BENCH --corner fast_hot_high`: vco (--samples 0), model, and logic_lock on the model's corner file, with the ring's floor from the vdd/R reference
     - 187bf29
     - 2026-12-25
     - schematic with the extracted prescaler; model; RTL and model
   * - D22
     - development ngspice decks outside the project on the bias and vco cells: operating points at the three corners and five crossings, the ring with an ideal sink in place of ib_vco, the floor loop's gain, its settling after bias_en and after a 50 mV supply step, 12 and 16 mismatch samples at tt, the operating point's convergence over 50 and 75 points of process, temperature, supply and passives, the floor line's settling with por high, and band 13 at 0.9 V at tt from 27 to 125 C and from 1.80 to 1.85 V
     - b30eb89, e21ef30, 83b9ac0, b0492cd
     - 2026-12-25
     - schematic
   * - D23
     - the vco bench at the three corners and five crossings (`signoff sim -j 1 CONFIG vco --corner CORNER --samples 0`), on the floor reference's first and second pass, and vco_entry at slow on the second
     - b30eb89, e21ef30
     - 2026-12-25
     - schematic, extracted prescaler
   * - D24
     - the vco bench at slow_cold and tt and vco_entry at slow, with por released at 1 ns
     - e7c080c
     - 2026-12-25
     - schematic, extracted prescaler
   * - T4
     - `make crossings` with CROSSING_JOBS=5, 49 min 55 s and 207.2 CPU-minutes by time(1), on the whole floor from the floor reference
     - e7c080c
     - 2026-12-25
     - schematic with the extracted prescaler, and model for the model bench's rows
   * - T5
     - `make corners` at tt, slow and fast, 27 min 46 s and 62.6 CPU-minutes by time(1), on the whole floor from the floor reference
     - e7c080c
     - 2026-12-25
     - model
   * - D25
     - the vco bench at the three corners and five crossings, with the floor split between the vdd/R reference and the floor reference, at fast_hot_high, slow_cold, fast and slow_passives_low on the bias netlist of b0492cd with the names of M14 and M36 swapped
     - b0492cd
     - 2026-12-25
     - schematic, extracted prescaler
   * - D26
     - the model bench at slow (`signoff sim -j 1 signoff/clkgen.toml model --corner slow`) on the bias netlist of b0492cd, with the names of M14 and M36 swapped
     - b0492cd
     - 2026-12-25
     - model
   * - D27
     - at each crossing of benches/crossings.toml, the model bench and the lor bench on its corner file, with logic_lock at fast_hot_high and the start bench at slow_cold, by `signoff sim -j 1 benches/crossings.toml BENCH --corner CORNER`
     - b0492cd
     - 2026-12-25
     - schematic with the extracted prescaler, co-simulated RTL; model; RTL and model
   * - T6
     - `make corners` at tt, slow and fast, 20 min 15 s and 46.3 CPU-minutes by time(1)
     - b0492cd
     - 2026-12-25
     - model
   * - D28
     - `make loop` on a fresh clone with an empty HOME, 13 min 3 s and 20.1 CPU-minutes by time(1), with a second `make loop` on the same machine
     - 9209a52
     - 2026-12-25
     - schematic with the extracted prescaler, and model

Results
-------

The table gives every row of the specification and the project's own rows at each sign-off corner from run S7, with the bench and kind of each figure and its status. doc/results.py writes it, and the README's table, from that run's values and report. Each figure is the worst over the samples and cases that the row names. The logic and flow benches have no transistor corner and their rows stand in the tt column. The flow's setup and hold slack is the worse of its slow and fast Liberty corners. Rows that are not met are listed in signoff/pending with their reasons.

.. include:: results.rst

Analog core ports
-----------------

The analog core (spice/clkgen_analog.spice) brings out the control words that the control logic (rtl/ctrl.sv and the modules beside it in rtl/) drives. The transistor benches drive them from sources, except in the lor bench, where the control logic itself drives sel_byp, pfd_en and div_rst, and in the start bench, where it drives every word.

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

The registers are written on bus_clk. A write is taken from the third rising edge of bus_clk after the release of a reset, since the bus domain's reset synchroniser drops earlier ones. STATUS reaches the bus through two bus_clk flip-flops, and unused addresses read 0. The found band and pump code are copied into BAND and ICP together. A write to any register in the cycle that would take the copy defers it to the next cycle without a write, so a write to BAND or ICP in that cycle is overwritten by the copy that follows, while a later write stands.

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
     - start clears itself and reads 0, and is taken only when enable is set in the same write; bypass holds sel_byp high, and a bypass cleared in the same write as a start is released only after the start has cleared the earlier ring selection
   * - 1
     - RATIO
     - 4:0 N
     - 20
     - a write outside 16 to 25 is refused, RATIO keeps its value and bad_ratio is set; a valid write clears bad_ratio
   * - 2
     - BAND
     - 3:0 band
     - 8
     - the written code, replaced by the found band in the first bus cycle without a register write after cal_done reaches the bus
   * - 3
     - ICP
     - 3:0 pump code
     - 8
     - the written code, replaced by the found pump code in the same bus cycle as BAND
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
     - divider output and prescaler output, counted by the band search and the trim (pout also clocks the gap detector)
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
   * - pw_clr
     - out
     - clears the pulse-width detector's latch while the synchronised pw_long is high, about two reference cycles

Control logic resets
--------------------

power_on_n and rst_n clear every clock domain at once and are released through a reset synchroniser of that domain (rtl/reset_sync.sv), two flip-flops of the domain's clock that the reset clears. rst_n acts together with power_on_n, and the flip-flops that only power_on_n clears are listed apart. The falling-edge flip-flops of ref_clk take the rising-edge release half a cycle later.

.. list-table::
   :header-rows: 1

   * - Clock
     - Cleared by power_on_n alone
     - Cleared by either reset
   * - bus_clk
     -
     - registers, start handshake, bypass request and its hold through a disable, STATUS synchroniser, synchronisers of handover_done and sequence_idle
   * - ref_clk
     - ring-side outputs (band, icp, p, s, taps, pfd_en, div_rst, en, bias_en, por, pw_clr), reference edge markers
     - sequencer, synchronisers of the other domains' requests and of pw_long, ring selection, count gates and half marks, the gap detector's watch
   * - bypass_clk
     - reference presence, lor during calibration, hand-over, stop_select and ring stop
     -
   * - div_clk
     - loss-of-reference detector
     - divider edge counter
   * - pout
     -
     - prescaler edge counter, gap detector (through pout's own reset synchroniser)

div_clk and pout run only with the ring, so their domains stay cleared until the ring's first two edges, which come before any count gate opens. pw_long is the detector's latch, which holds a long pulse until pw_clr, so two ref_clk flip-flops sample its level, and pw_clr follows the second of them. After a power-on reset released together with rst_n the bypass domain's release adds two bypass cycles to the stop step.

Clock domain crossings
----------------------

Every level that crosses into another domain passes two flip-flops of the receiving clock, except the reads of frozen values and the ring-side ports listed last. The marks launched on ref_clk's falling edge are the reference toggle, the count gates, the half marks and the gap detector's watch.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - Into
     - Taken by
   * - start toggle, CTRL enable, bypass request
     - bus_clk
     - ref_clk
     - two flip-flops (start toggle three, for its edge)
   * - CTRL enable
     - bus_clk
     - bypass_clk
     - two flip-flops
   * - start acknowledge, sequence_idle
     - ref_clk
     - bus_clk
     - two flip-flops
   * - STATUS bits
     - ref_clk, bypass_clk, div_clk, mux
     - bus_clk
     - two flip-flops
   * - handover_done
     - bypass_clk
     - bus_clk and ref_clk
     - two flip-flops each
   * - reference toggle
     - ref_clk, falling edge
     - div_clk (loss-of-reference detector) and pout (gap detector)
     - two flip-flops each
   * - reference divided by 8
     - ref_clk, falling edge
     - bypass_clk (ref_present)
     - two flip-flops
   * - count gates, half marks, gap watch
     - ref_clk, falling edge
     - pout or div_clk
     - two flip-flops
   * - run, ring and bias requests, calibration flag, lor clear request
     - ref_clk
     - bypass_clk
     - two flip-flops
   * - ring_stop, lor
     - bypass_clk, div_clk
     - ref_clk
     - two flip-flops
   * - sel_byp, on_byp
     - ref_clk, mux
     - bypass_clk
     - two flip-flops
   * - pw_long
     - detector latch
     - ref_clk
     - two flip-flops
   * - divider and prescaler counts and first halves, gap flag
     - div_clk, pout
     - ref_clk
     - read directly, frozen before the read
   * - start word
     - bus_clk
     - ref_clk
     - read directly, held until acknowledged
   * - found band and pump code
     - ref_clk
     - bus_clk
     - read directly, static once cal_done is set
   * - ring_stop, stop_select, lor
     - bypass_clk, div_clk
     - ring-side ports (en, bias_en, pfd_en, div_rst, por, sel_byp, lock)
     - combined without a flip-flop
   * - lor, pfd_en, lor clear
     - div_clk, bypass_clk, ref_clk
     - clears of the ring selection (ref_clk) and of the loss-of-reference detector (div_clk)
     - asynchronous clear

Control logic verification
--------------------------

The logic bench (benches/logic.py) runs in Icarus the 259 cocotb cases of tb/test_ctrl.py and the 9 of tb/test_lock_time.py around the loop model, with the corner parameters of model/corners/, and the reset test of tb/test_reset.py, which counts an X or Z on any output at every output change from the start of a power-on reset. Its figure logic_bench counts the failed cases of both files. A monitor on every case fails a ring control that changes while clk_out can be on the ring, a fall of sel_byp without lock and a stopped ring under the output. It also fails every rise of lock with the loop more than 0.75% from N·f_ref, because two windows in which every detector pulse stays under 3 ns bound the mean frequency error to 2 × 3 ns over 32 reference periods.

bypass_cleared_with_start locks with CTRL bypass set, then clears bypass in the same write as a start at five phases of the write against ref_clk, and fails if sel_byp falls before the new lock. start_with_late_enable covers a start written with enable from a disabled state, as the bring-up code writes it, when the enable's synchroniser resolves a reference cycle after the start toggle's. It writes both at five phases against ref_clk and holds the enable's first synchroniser flip-flop low for one more reference cycle through a force on the RTL, because Icarus has no metastability. It fails unless the start is taken and locks, and, with a disable written just after, unless the sequence ends idle without powering the ring. start_cancelled_with_reference_absent lets a disable reach ref_clk together with a start and fails unless the start still clears lock and cal_done before the stop step.

The cases of reference gaps, disables near the hand-over and the copy of the found codes are listed below. Each fails on the monitor as well as on its own check.

.. list-table::
   :header-rows: 1

   * - Case
     - Runs
     - Fails unless
   * - reference_gap_in_counts
     - 90: a gap of 2, 3, 5, 8 or 12 reference cycles in the band count, the low count or the high count and in every count after it, with bypass clocks of 10, 30 and 100 ns and the reference returning at phases of 0 and 10 ns
     - the sequence locks on a band and pump code that the counts can reach, or ends in lor with the ring stopped where the gap outlasts ref_present
   * - fourth_gap_ends_calibration
     - 1: gaps of 5 cycles in two band counts, the low count and the high count
     - the calibration ends in cal_error with ring_ok low, the ring stopped and the sequence idle
   * - band_count_near_toggle_rate
     - 10: N = 23 and 25 at slow, with the ring scaled to put div_clk at 18, 19, 20, 21 and 22 MHz in the first band count
     - every band trial runs once, without a repeated count
   * - disable_with_bypass_forced
     - 15: locked with CTRL bypass set, a disable at every 5 ns write phase with bypass clocks of 10, 11 and 12 ns
     - the ring stops with the output on bypass and the sequence ends idle
   * - disable_just_before_lock
     - 30: a disable written 27.5 to 110 ns before the lock in 2.5 ns steps, with bypass clocks of 10, 11 and 12 ns
     - the ring stops with the output on bypass and the sequence ends idle
   * - write_around_copy
     - 18: a RATIO or BAND write from 3 bus cycles before the copy of the found codes to 5 after it
     - BAND and ICP hold the found codes, or the written band where the write comes after the copy

tb/test_lock_time.py compares the RTL's lock rise with the model's (model/sequence.py) from the same band, pump code and starting phase at tt, slow and fast for N = 16, 20 and 25, and fails where the two differ by more than one reference cycle. In D11 all nine agreed to the cycle.

.. list-table:: Logic bench (RTL, S3)
   :header-rows: 1

   * - Figure
     - Value
   * - Cases failed
     - 0
   * - Unknown outputs in the reset test
     - 0

The planted fault count_gate_rising_edge moves the count gate and its half mark to ref_clk's rising edge. With it applied the logic bench failed 4 cases in D10: lock_at_corner at the fast corner for N = 16, 20 and 25, and long_lock_with_jitter.

Control logic implementation
----------------------------

The control logic goes through the PDK's stock OpenROAD flow on sky130hd by one script (flow/run.py with flow/config.mk and flow/ctrl.sdc), from synthesis with Yosys's built-in SystemVerilog reader to detailed routing. The flow repairs and times the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners together, with a 5% derate on every delay. The clocks are ref_clk at 40 MHz, bypass_clk at 100 MHz, pout at 330 MHz for the trim counter, div_clk at a quarter of that and bus_clk at 50 MHz, with the bus inputs launched on its falling edge.

The clocks are unrelated. Every crossing between two of them is bounded to one period of the clock that takes it, measured from the launching flip-flop without clock latency (set_max_delay -ignore_clock_latency, OpenSTA's form of -datapath_only), and has no hold check. Most crossings enter two flip-flops of the receiving clock. The divider and prescaler counts with their first halves, the gap detector's flag, the start word and the found band and icp are read straight into flip-flops of the other domain, which is safe only because each is frozen for several cycles of the receiving clock before the read. ring_stop, stop_select and lor reach the ring-side ports from bypass_clk and div_clk within one ref_clk period less the ports' 12.5 ns output delay. rst_n and power_on_n reach only the reset synchronisers, and the release of every other clear from its own domain's synchroniser is timed as recovery and removal with that clock's setup and hold paths. The clears that come from another domain (lor, pfd_en into div_clk and lor's clear from bypass_clk) have their recovery bounded with the crossings and no removal check.

The flow bench fails unless every clock has a setup and a hold path group at both corners and the crossings have their own setup group, and it fails on any OpenSTA warning of a constraint that names a missing port, clock, pin, cell or net. on_byp and pw_long are false paths, so the three synchroniser stages that take them (on_byp_bypass[0], pw_long_ref[0], status_sync[12]) are the only unconstrained endpoints, printed as unconstrained_endpoints.

.. list-table:: Routed control logic (flow bench, routed layout of the logic)
   :header-rows: 1

   * - Figure
     - S3
     - D13
   * - Worst setup or recovery slack, slow corner (ns)
     - 0.156
     - 0.068
   * - Worst hold or removal slack, fast corner (ns)
     - 0.085
     - 0.095
   * - Worst bounded crossing, slack (ns)
     - not printed
     - 1.83
   * - Detailed-route DRC violations, unrouted nets, antenna nets
     - 0, 0, 0
     - 0, 0, 0
   * - Unconstrained endpoints
     - not printed
     - 3
   * - Standard cells, fill and taps left out
     - 1519
     - 1919
   * - Cell area and die area (um²)
     - 16,114 and 36,250
     - 20,552 and 46,285
   * - Power at the slow corner with every clock at its constrained rate and default activity (mW)
     - 2.03
     - 2.99

The worst bounded crossing of D13 is the reference toggle into the gap detector's first pout flip-flop, against its bound of 3.03 ns at the slow corner. The longest frozen read, the prescaler count and its first half into high_count, takes 11.07 ns of its 25 ns. The power is an upper bound, because pout reaches 330 MHz only with the ring at 1.3 GHz and the counters count only inside their windows. The worst paths of S3 are not given, because its path reports were not read. The flow's own LVS target does not run as installed and is not used. The logic's equivalence with the RTL after synthesis is not checked.

Start-up sequence
-----------------

The control logic runs the sequence on ref_clk, in the steps of model/sequence.py. Every reset and every disable first passes through the stop step, in which the ring-side outputs (band, icp, p, s, pfd_en, div_rst, en, bias_en and por) hold until the bypass clock has seen on_byp and sel_byp high together for four cycles, or for eight cycles with the ring stopped. After a power-on reset released with rst_n, the stop step takes 39 reference cycles with a 10 MHz bypass clock. A start then moves the output to the bypass clock, waits for on_byp, and takes manual, RATIO, BAND and ICP into ref_clk as one word.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
     - Outputs
   * - stop (from reset)
     - 39
     - ring-side outputs held
   * - start and bypass
     - 4
     - sel_byp high, until on_byp
   * - bias
     - 32
     - bias_en high, en low, por high (the ring's floor filter is switched past)
   * - ring settle, count and check
     - 24
     - en high, and a ring slower than 10 prescaler edges in 4 cycles (400 MHz, the held divider at /4) ends in cal_error
   * - band search, four trials
     - 4 × 42
     - 4 to settle, 32 to count divider edges, 6 to decide
   * - trim, low and high taps
     - 2 × 48
     - 12 to settle, 32 to count prescaler edges at /4, 4 to read
   * - trim and code division
     - 18
     -
   * - final settle
     - 12
     - middle tap
   * - lock windows
     - 20 each
     - 16 to count divider edges, 4 to decide

Without a repeated count the detector and pump are released 393 reference cycles (9.825 us) after the release of reset. pfd_en rises a cycle after the release, so the first comparison comes two reference edges after it. Each lock window counts divider edges from the opening of its gate on ref_clk's falling edge and is decided at the end of its drain. Lock rises at the end of the second of two consecutive windows that counted 16 divider edges without pw_long. pw_long reaches the windows through the detector's latch and two reference flip-flops, so a long pulse late in one window also spoils the next, and pw_clr masks the latch while the synchronised flag is high. A slip or a long pulse spoils a window of any length.

If the ring check fails, no band reaches the ratio, or the target count N·32/4 does not lie between the two trim counts, the sequence stops with cal_error, the ring stops, ring_ok falls, and lock never rises. A reference lost during calibration, seen by the bypass-timed ref_present after 16 bypass cycles without a reference toggle, raises lor and ends the sequence on bypass. lor clears the ring selection at once and is cleared through bypass_clk at the next start.

Reference gaps during calibration
---------------------------------

A reference gap too short for ref_present to fall stops ref_clk with a count gate open, and the count takes in the whole gap, so the band count and both trim counts are checked for gaps. The gap detector (rtl/gap_detector.sv) watches each of these counts in pout's domain and sets its flag after 12 pout samples without a change of the reference toggle. pout runs above about 62 MHz at the ring's floor, more than twice the toggle's 20 MHz, and under 330 MHz, where a toggle without a gap holds for 9 samples at most. The detector is not placed in div_clk's domain because div_clk near 20 MHz samples the toggle at an alias of its rate. A gap shorter than the detector's threshold is found by comparing the two halves of the count. gated_counter.sv records the count at the window's half-way reference edge, and the half mark passes through the gate's own flip-flop and synchroniser, so both halves are cut the same way.

A count has a gap when the detector's flag is set, or when its halves differ by more than 1 edge in the band count or 2 edges in a trim count, which allows one more edge for the ring still settling after the tap change. The band trial (the same band at the same trial number) or the trim count is then repeated from its settle step. A repeated band trial adds 42 reference cycles to the time to release, and a repeated trim count 48. The fourth gap in one calibration ends it in cal_error with ring_ok low and the sequence idle. A start without a gap keeps the cycle counts of the table, and a longer loss still raises lor through ref_present.

Disable and hand-over
---------------------

A disable (CTRL enable written low) holds the bypass request in the bus domain until the hand-over is done or the sequence is idle, so ref_clk keeps sel_byp high even where its copy of the enable resolves a cycle after its copy of the request. The bypass clock also raises sel_byp for every stop through its own flip-flop, stop_select, which is ORed into sel_byp and is dropped only when the next run starts. The four held cycles of the stop step start only after sel_byp has been sampled with stop_select high, and the ring stops at their end.

Two hazards of the control logic are not simulated and are listed in signoff/pending. A CTRL write that lowers enable for a single 20 ns bus cycle can be missed by ref_clk's synchroniser, which leaves the output on bypass with lock still set until the next start. This is safe for clk_out. The band decision reads div_count 112.5 ns after the count gate closes, and below about 18 MHz of div_clk (a band far below the target, near the ring's floor at N = 25) the counter's gate synchroniser can still step the count at that read.

Bring-up code
-------------

The bring-up code (sw/clkgen.c, C that g++ builds) reaches the registers only through a shim of three calls: read a register, write a register, and let a number of bus_clk cycles pass. Every wait and time-out is a count of polls, with the default limits sized for a 50 MHz bus clock. clkgen_bring_up(part, ratio) writes RATIO and checks bad_ratio, waits until ref_present has read high eight times in a row, because ref_present can take up to 1.6 us to fall, and starts the calibration with CTRL enable and start. It then polls cal_done and cal_error, polls lock and confirms that on_bypass has fallen. A reference lost during calibration ends the sequence with lor, and the start is repeated once the reference is back, at most twice by default (limit restarts). A calibration that ends in cal_error is started once more when the STATUS read that showed cal_error also shows ref_present (limit retries, default 1). A reference gap too short to clear ref_present can end a calibration in cal_error after four repeated counts, and a ratio that no band reaches reads cal_error twice.

clkgen_watch(part) is polled in operation and reads lock, lor and ref_present. On a fall of lock or ref_present, or on lor, it sets CTRL bypass, waits for on_bypass and then for ref_present in eight reads in a row, and calibrates again with bypass held through the start, so the output goes back to the ring only after the code has read lock. If the reference is not back within reference_polls, it returns no_reference with the output left on bypass, and the next call goes on from there. The same path serves a lost reference and a loss of lock with the reference present, as after a temperature drift that the calibrated window cannot hold.

.. list-table:: Outcomes of the bring-up code
   :header-rows: 1

   * - Outcome
     - Meaning
   * - locked, reference_recovered, recalibrated
     - the output runs on the ring at the programmed ratio
   * - refused_ratio
     - RATIO refused the value (bad_ratio), the part is left as it was
   * - calibration_error
     - cal_error twice, or once with ref_present clear, and the output stays on bypass
   * - no_reference
     - ref_present did not come within the poll limit, the output stays on bypass
   * - start_timeout, calibration_timeout, lock_timeout, handover_timeout, bypass_timeout
     - a step did not end within its poll limit
   * - bus_error
     - a shim call failed

The code runs against a register-level model of the control logic (model/control.py, through ctypes) and against the RTL under cocotb (tb/test_bringup.py, the C code in a thread and each shim call a bus access on the simulated logic). The register model steps its sequence on reference edges, so a gap outside a count only pauses it and a gap inside an open count gate repeats that step, up to the fourth gap. It raises sel_byp from its bypass domain for a stop, defers the copy of the found codes past a register write, and judges its lock windows with LockWindows of model/sequence.py, as ctrl.sv counts them. tests/test_bringup.py runs both on the cases of tests/cases/bringup.json, each of which gives the outcomes and the final STATUS that both must reach. The model rounds every count of the band search and trim down, while the RTL's counts are read at the phase of their windows and can come out one edge higher. Where the RTL's band and pump code differ from the model's in any calibration, the cocotb bench runs the model again with the RTL's band and code for each calibration in order, which the model refuses unless the counts can reach them. On that run every step must end on the same STATUS as on the RTL, with poll counts within 1.

.. list-table:: Bring-up cases (tests/cases/bringup.json, each on the register model and the RTL)
   :header-rows: 1

   * - Case
     - Outcome on the model and the RTL
     - Final STATUS
   * - N = 16 at tt
     - locked
     - 0xa5
   * - N = 25 at tt and at slow
     - locked
     - 0xa5
   * - RATIO = 26
     - refused_ratio, RATIO stays 20
     - 0xd0
   * - N = 25 with no band reaching it
     - calibration_error after two calibrations, on bypass
     - 0x98
   * - no reference at start
     - no_reference
     - 0x10
   * - reference lost in lock, never back
     - locked, then no_reference, on bypass
     - 0x36
   * - reference lost in lock for 5 us
     - locked, then reference_recovered, back on the ring
     - 0xa5
   * - cooled to −40 C after calibration at tt
     - locked, then recalibrated through bypass on a higher band
     - 0xa5
   * - 200 ns gap in the band settle
     - locked in one calibration, which the gap only pauses
     - 0xa5
   * - 200 ns gap in the band count, the low count or the high count (three cases)
     - locked in one calibration, with the count repeated
     - 0xa5
   * - 400 ns gap in the band count with a 10 ns bypass clock
     - locked after lor and a second calibration
     - 0xa5
   * - four 200 ns gaps in the low count
     - locked after cal_error and one retry
     - 0xa5
   * - disable right after lock, with 30 ns and 10 ns bypass clocks (two cases)
     - locked, then on bypass with CTRL at 0
     - 0x94
   * - disable with bypass forced, 10 ns bypass clock, at five write phases (five cases)
     - locked, then on bypass with CTRL at 0
     - 0x94

The cases run at N = 20 and tt with a 30 ns bypass clock where the table gives no other ratio, corner or clock.

Calibration
-----------

The band search starts at band 8 and moves by 4, 2 and 1. At each trial it counts divider edges over 32 reference cycles, and it keeps the band whose count came nearest 32 over all four trials, the earlier one on a tie. When the last trial is band 1 and still fast, band 0 is taken. The pump code follows (code + 1)·ΔC = 22·N, rounded half up and held at 15, where ΔC is the difference of the prescaler's /4 edge counts over 32 reference cycles at the 0.65 and 0.35 taps. ΔC stays at 22 or more at the slow corner. The band count's step of one edge in 32 (3.125%) is finer than the closest spacing of two bands at the middle tap at every corner, 4.373% at tt, 4.450% at slow and 4.331% at fast in D12, where the model bench prints both as band_count_step_pct and closest_band_spacing_pct. Each count can fall one edge either way with the phase of its window, so model/calibration.py returns every band and code that the logic can reach, and the model bench judges the worst of them, for the loop at every ratio and for the jitter at 640 and 1000 MHz. The loop bench runs the outcome with every count rounded down and lists the others.

Ring tuning range
-----------------

The ring's range is set by V-I conversion of vctrl plus a floor current, ten times the ib_vco that the bias cell's floor reference sinks, summed in the vbn diode xmnn (36/2) and mirrored to the vbp diode by xmnp (35/2), which starve the three stages. ib_vco is the sum of two halves. One copies the vdd/R reference of the pump current, as the whole floor did before. The other is half the current of the floor reference, which holds the source-gate voltage of a wide PMOS at the core current (xm27, 40/1) across a res_high_po string from vdd, so that it does not follow vdd and falls with temperature, where the ring runs faster for its current. ib_vco is 27.6 uA at tt, 21.1 uA at slow, 35.2 uA at fast, 26.9 uA at ss, 1.71 V, −40 C with high passives and 27.4 uA at ff, 1.89 V, 125 C with low passives (D22). The vdd/R half keeps the floor at the slow corner, where a smaller share of floor widens each band and raises the jitter, and the reference's half keeps band 0 under 640 MHz at ff, 1.89 V, 125 C. The floor current's gate line is filtered at 5 kHz (3.2 MOhm of res_high_po and 10 pF of MIM to vdd) and switched past while por is high, so it settles before the ring check and then keeps the bias cell's noise out of the ring. The floor is gated by en at its output device only, and the line is biased from bias_en, which the logic raises 0.8 us before en. The switch-side plates of each off bank bit are tied to 0.4 of vdd through res_high_po scaled with the plate, so a band entered from either side settles within the band search's 100 ns.

Frequency in MHz of each band at 0.35 and 0.65 of vdd, measured at clk_out with the ring loaded as in the top level by the prescaler, the output mux and the 22 fF route (vco bench, S7). With vctrl at 0 V band 0 runs at 407 (tt), 289 (slow) and 591 MHz (fast), and the duty cycle at clk_out stays within 49.1 to 51.2% over every case. Band 8 at 0.65 of vdd entered from band 9 or band 7 is within 0.035% of its frequency run alone at slow, 100 ns after the step (vco_entry, S7).

The vco bench ends each case once ten cycles at clk_out are in, runs a slower ring's case again for longer, and keeps only the nodes that it measures. The band entry runs are a bench of their own (vco_entry, benches/vco_entry.sp), run at the slow corner alone, where the row band_entry_shift judges vco_entry.band_entry_shift_pct.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - slow
     - fast
   * - 0
     - 424 to 543
     - 305 to 384
     - 613 to 808
   * - 1
     - 442 to 566
     - 319 to 401
     - 640 to 843
   * - 2
     - 465 to 594
     - 336 to 422
     - 672 to 884
   * - 3
     - 488 to 623
     - 353 to 442
     - 704 to 925
   * - 4
     - 517 to 659
     - 375 to 470
     - 745 to 977
   * - 5
     - 545 to 695
     - 396 to 495
     - 785 to 1028
   * - 6
     - 580 to 737
     - 422 to 527
     - 833 to 1088
   * - 7
     - 616 to 782
     - 449 to 560
     - 883 to 1152
   * - 8
     - 666 to 843
     - 488 to 607
     - 956 to 1243
   * - 9
     - 714 to 900
     - 524 to 650
     - 1022 to 1326
   * - 10
     - 773 to 972
     - 570 to 705
     - 1104 to 1426
   * - 11
     - 837 to 1048
     - 619 to 762
     - 1192 to 1534
   * - 12
     - 924 to 1152
     - 689 to 845
     - 1309 to 1677
   * - 13
     - 1014 to 1257
     - 759 to 925
     - 1432 to 1823
   * - 14
     - 1133 to 1394
     - 854 to 1032
     - 1588 to 2007
   * - 15
     - 1264 to 1541
     - 956 to 1144
     - 1763 to 2206

doc/plots/tuning.png shows every band at the 0.35 and 0.65 taps, drawn by `model/plots.py tuning` from the vco bench of S7 (schematic, extracted prescaler).

.. image:: plots/tuning.png

Divider
-------

The divider is a pulse-swallow divider with N = 4P + S. The dual-modulus prescaler presc45 divides the ring by 5 while the swallow counter scount holds mc high and by 4 otherwise, and the program counter pcount divides the prescaler's output by P = 4 to 6 and reloads scount with S = 0 to 3 at the end of each count. In the prescaler flip-flops A and C are E-TSPC, A with the NOR of b and c at its input and C with the 4/5 control, and flip-flop B is TSPC. nfet_01v8_lvt appears only in the prescaler's clocked and evaluating devices. The counters are TSPC with regular devices and lengthened clocked pull-ups against leakage at 100 MHz.

The ring check and both trim counts are made with div_rst high. pcount's reset keeps load high, so scount reloads its word at every pout edge, and the divider gives it s AND NOT rst (the ratio hold, an inverter and a NOR2 for each bit in spice/divider.spice). mc therefore stays low in reset and the prescaler divides the ring by exactly 4 for every S. The held word follows the fall of rst within 0.21 ns at the slow corner, before pcount leaves reset, so the first count after a release loads S (D19, extracted prescaler, schematic counters). The project row divider_held_modulus (benches/div_held.sp) counts the pout period at 1 GHz with rst high from the start for S = 0 to 3, and after rst rises on a divider running at N = 25 and N = 19. Every case gave 4.00 input periods at tt, slow and fast in D15 (extracted prescaler, schematic counters).

The prescaler is drawn by layout/presc45.tcl, a Magic script that places the kit's generated devices with the W, L and flavour of the schematic and wires them at fixed coordinates. Flip-flop A, flip-flop C, flip-flop B and the output buffer lie left to right, the PMOS row in one n-well under the vdd rail and the NMOS row over the vss rail, with the crossing wires on metal2 in the channel between them. The clock runs on one metal2 track fed at its middle. The cell is 271.3 um². In S1 the prescaler's own sign-off finds no DRC error in Magic's full rules or the kit's KLayout deck and matches it to the schematic in LVS. The counters are not drawn and keep their estimated wire loads.

.. list-table:: Extracted wiring of presc45 (capacitance to ground and coupling, D2), against the schematic's former estimates
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Estimate (fF)
   * - clk
     - 12.1
     - 5.0
   * - ab
     - 6.0
     - 3.6
   * - b
     - 6.0
     - 3.6
   * - c
     - 4.2
     - 2.2
   * - out
     - 2.4
     - none
   * - mc
     - 0.8
     - none

The block's own row (prescaler_ratios) drives presc45 at 1.3 GHz from a kit inverter pair and loads it with the clock pins of scount and pcount and the pout route. On the extracted netlist every output period is within 0.008 input periods of 4 input periods with mc low and of 5 with mc high, at all three corners (D2). At the slow corner the extracted prescaler divided correctly up to 2.6 GHz and stopped at 2.8 GHz, where the schematic without wire loads still divided (D3). The divider's first output edge comes about 74 ps later at the slow corner on the extracted prescaler than on the schematic with estimated wire loads (D4), and every ratio from 16 to 25 is counted exactly at 100 MHz (fast, 125 C), 1.15 GHz and 1.3 GHz (slow) in S1. doc/plots/presc45_layout.png is drawn by `make layout_plot`.

.. image:: plots/presc45_layout.png

Pump current
------------

Pump current in uA into 0.50·vdd with up or down held on, from the bias cell's unit current (schematic, the loop bench's pump run in S3).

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

The unit current follows vdd/R of a res_high_po matched to the filter's resistor, so Icp·R tracks the loop filter. With the code 0 currents above and the filter's R from the loop model table (S2), Iu·R is 32.3, 30.8 and 33.9 mV at tt, slow and fast, within 1.5% of 32 mV·vdd/1.8 V.

Static phase error
------------------

The detector and pump bench finds the phase offset at which the net pump charge per reference cycle is zero, with vctrl at 0.35 and 0.65 of vdd, at pump codes 15 and 4. Code 15 is the top of the trim's range, and code 4 lies below the codes 8 to 15 that the model bench's trim picks over the corners and ratios (S2). For code 15 at the 0.35 end the bench brackets the zero at ±200 ps and takes secant steps, with runs of 172.5 ns in which the charge of cycles 2 to 5 is fitted as a constant plus a multiple of the settling of vctrl against the zero node. At the 0.65 end the code-15 search starts 30 ps after the zero of the 0.35 end, with its slope. Code 4 starts from code 15's zero at each end of the window, with code 15's slope scaled by the current. A search stops when its next step is under 2 ps. Runs close together in offset can read charges that differ by the equivalent of about 2 ps, so a search that starts elsewhere can end 1 to 2 ps away, and the bench's static phase error is reproducible to 1 to 2 ps. The row static_phase_error is the worst magnitude over 10 mismatch samples (Results, S1).

About 60 ps of the offset is systematic. The detector's complementary outputs end their pulses about 18 ps before the true outputs, and the pump's up and down switch pairs see this skew with opposite signs. Over the 10 mismatch samples at tt the reset pulse ranges from 296 to 331 ps on up and from 285 to 368 ps on dn (D6). The table gives the reset pulse and static phase error without mismatch at the sign-off corners, and the Crossings section gives them at the four crossings.

.. list-table:: Reset pulse and static phase error without mismatch (schematic, D5)
   :header-rows: 1

   * - Corner
     - Reset pulse, up / dn (ps)
     - Static phase error, worst (ps)
   * - tt
     - 317 / 324
     - 67.7
   * - slow
     - 360 / 365
     - 71.4
   * - fast
     - 259 / 266
     - 58.4

The delay is a starved inverter. A short mirror (M67, 9/0.15 um) of a resistor-fed diode discharges s1 through the switch M66, and the NAND with en that makes r trips on the ramp. The failure notes give the earlier circuits and why the ramp replaced them.

Output mux
----------

.. list-table:: Output mux and buffer (schematic, outbuf bench, S3)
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

The loop bench measures the ring inside the whole analog core at every band's middle tap, runs the logic's band search on those frequencies with every count rounded down, measures the chosen band at five taps and the pump at every code, and applies the trim rule for N = 25. It lists the other bands and codes that the search and trim could reach with a count one edge off, and runs only the rounded-down one. Each band or tap gets 20 ns, of which the last 16 ns are timed. The closed loop (schematic) starts from an operating point with bias_en and en high, por low, the ring's last stage at mid-supply and vctrl at the voltage that the model's curve through the five taps gives for 1000 MHz, so the floor filter's line and the tied bank plates start settled. Its run stops at the divider's first edge after release, places the reference's edge 1.0 ns after it and runs on to 1.8 us with the KLU solver, saving up and dn. The table gives the loop bench of S2. vctrl moved by at most 0.021 mV before release, and the floor filter's line by less than 0.001 mV in the first 100 ns.

.. list-table:: Closed loop at N = 25 (loop bench, S2, schematic with the extracted prescaler)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Band chosen
     - 12
     - 14
     - 7
   * - Ring gain over the window (MHz/V)
     - 406
     - 303
     - 474
   * - ΔC (counts)
     - 65
     - 47
     - 81
   * - Pump code
     - 12
     - 15
     - 9
   * - Unit current Iu (uA)
     - 1.617
     - 1.287
     - 2.031
   * - vctrl preset (V)
     - 0.774
     - 0.900
     - 0.919
   * - Starting phase error (ns)
     - −1.003
     - −1.002
     - −1.003
   * - Within 150 ps from the first reference edge (us)
     - 0.23
     - 0.58
     - 0.80
   * - Largest phase error, last 20 cycles (ps)
     - 59.4
     - 82.5
     - 73.3
   * - Supply power, last 20 cycles (mW)
     - 5.03
     - 4.40
     - 6.44
   * - model_error_pct
     - 3.7
     - 3.8
     - 5.9
   * - up pulse at lock, mean / largest (ps)
     - 387 / 401
     - 467 / 479
     - 329 / 348
   * - dn pulse at lock, mean / largest (ps)
     - 318 / 319
     - 361 / 361
     - 259 / 260

model_error_pct compares the loop model with the schematic transistors on the same run. doc/plots/lock_transient.png shows the tt run of D28, drawn by `model/plots.py lock`. The model is started from the same band, pump code, vctrl, zero node and starting error, with the ring's curve at the five taps, the pump's currents at the code used and the kit's R, C1 and C2 from the same bench, and the figure is the largest difference between the two phase errors at any reference edge, as a share of the starting error. tests/test_loop_agreement.py checks the comparison on traces with a known gap.

Model agreement. The model is also compared with the transistors by its loop gain. The loop bench fits the factor on the model's loop gain (both pump currents scaled) that minimises the squared phase-error difference over the phase step's reference edges, searched from 0.5 to 2, and the project row model_gain_factor holds it between 0.9 and 1.1. In S6 it was 1.004 at tt, 0.985 at slow and 1.003 at fast. A model trace made with 1.25 times the gain fits 1.25 and fails the row (tests/test_loop_agreement.py), while model_agreement gives it about 14% and passes. Beside the phase step the bench runs a frequency step from the same deck, released with vctrl and the zero node at the middle tap (0.5 of vdd) as the logic releases the loop after calibration, with the reference 100 ps after the divider's first edge and a stop at 0.8 us, and runs the model from the same start. It prints the largest gap as a share of the run's largest phase error (freq_step_model_error_pct), the gain factor fitted to that run (freq_step_gain_factor) and the pull-in time in both, from the first reference edge to where the divider's period first equals the reference period. In S5 the gap was 4.10, 3.97 and 1.99% and the fitted factor 0.969, 0.969 and 1.009 at tt, slow and fast, and the pull-in took 0.277, 0.329 and 0.266 us on transistors. D14 gave the same transistor figures, against 0.269, 0.333 and 0.267 us in the model. S6, with the ratio hold, gave a gap of 4.12% and a fitted factor of 0.969 at tt, and a pull-in of 0.277 us on the schematic transistors with the extracted prescaler against 0.269 us in the model. These figures gate nothing. The loop bench now takes the frequency step at tt only, for CPU time; the slow and fast figures above are S5's, whose traces at all three corners stay in tests/cases for tests/test_loop_agreement.py.

.. image:: plots/lock_transient.png

Loss of reference
-----------------

A toggle of ref_clk, launched on its falling edge, is brought into the div_clk domain through two flip-flops, and four divider cycles without a change raise lor. lor disables the detector at once, so the pump holds vctrl, and clears the ring selection, so sel_byp rises and the output mux hands clk_out to bypass_clk. Until lor the detector's dn stays on because no reference edge resets it, and vctrl falls, but the ring's floor current keeps div_clk running.

The lor bench (benches/lor.py) runs the whole analog core on transistors at N = 25, with the prescaler extracted, and co-simulates the control logic of rtl/ unchanged in ngspice's d_cosim through Icarus (tb/lor_top.sv). ctrl drives sel_byp, pfd_en, div_rst and pw_clr through bridges (pw_clr held high by the testbench until the hand-over), and reads ref_clk, div_clk, pout, bypass_clk, on_byp and pw_long from the transistors. The band and pump code are the calibration's outcome at N = 25 from the corner file that the model bench wrote (model/corners/), and the bench measures the vctrl preset for 1000 MHz itself with one short ring run at that band. The logic reaches lock through its own bus writes and manual-mode sequence on fast clocks of the testbench during the first 149 ns, while the testbench holds the detector off and the divider in reset as the loop bench does. At 149 ns ctrl takes the transistors' clocks, and the run fails unless ctrl then drives exactly what the testbench held. The reference is placed at the divider's first edge, gives six edges and stops. The bypass clock is 64.7 MHz through 200 Ohm, 40 MHz times the golden ratio, so that no short run of its periods matches the reference's or the ring's.

detect_cycles counts the divider's rising edges from the one paired with the first missing reference edge to the one that raises lor, both included. min_pulse_ratio is the shortest clk_out pulse, high or low, from the last reference edge to four bypass cycles after on_byp, each divided by the period of the slower of the two clocks that made its edges (the ring's own local period, or the bypass period). The run fails unless clk_out ends on the bypass clock with sel_byp, on_byp and lor high and pfd_en low.

.. list-table:: Loss of reference on the transistor loop with co-simulated logic (schematic, extracted prescaler)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - detect_cycles (divider edges, at most 8)
     - 7
     - 7
     - 7
     - S1
   * - min_pulse_ratio (at least 0.45)
     - 0.487
     - 0.491
     - 0.491
     - S1
   * - First missing reference edge to lor (ns)
     - 168.6
     - 163.1
     - 172.7
     - S4
   * - lor to on_byp (ns)
     - 31.6
     - 21.6
     - 27.6
     - S4
   * - vctrl fall until lor (mV)
     - 268
     - 402
     - 192
     - S4
   * - Phase error at the last reference edge (ps)
     - 4.7
     - 0.3
     - 32.4
     - S4
   * - Band and pump code
     - 14, 7
     - 15, 13
     - 12, 4
     - S4

The S4 rows were run on the ring before its floor moved to the vdd/R reference, at the band and pump code that its corner files gave, so the fall of vctrl and the times to lor belong to that ring.

The shortest pulse is the ring's own duty in the cycles around lor. Pulses bounded by a bypass edge were at least 0.499 of the bypass period, and the switch-over pulse lasted 26 to 38 ns (D7).

With the reference brought back 61 ns after lor at an unrelated phase (D8), lor stays set, sel_byp stays high with no dip, pfd_en stays low and clk_out stays on the bypass clock through 15 reference edges. lor clears only at the next start, in its bypass step. That start is not simulated on transistors, because the testbench drives en and bias_en from sources.

Pulse-width detector
--------------------

The pulse-width detector (pwd) flags any up or dn pulse longer than its threshold, for the lock flag. Its figures below are schematic. A pulse charges a 19.9 kOhm res_high_po into a 75.6 fF MIM capacitor, an inverter that trips at 0.89 V sets a NAND latch, and pw_clr clears it. The pwd bench drives it from the real detector and pump and finds the threshold by sweeping pulse widths in 20 ps steps, clearing the latch 1.8 ns before each pulse so that the clear never overlaps the pulse under test. Settled pulses (the reset pulse plus 150 ps of phase error) are those of the table's last row and never set it.

.. list-table:: Pulse-width detector (pwd bench, S2)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Threshold, up / dn (ns)
     - 1.512 / 1.500
     - 2.240 / 2.247
     - 1.031 / 1.041
   * - Settled pulse width (ns)
     - 0.487
     - 0.529
     - 0.425

Loop model
----------

The model bench measures at its corner every band's tuning curve at nine points from 0.30 to 0.70 of vdd (one run, started with the ring's last stage at mid-supply), the pump at every code, the kit's R, C1 and C2, the detector's reset pulse and the pump's ripple, the divider's latency and the pulse-width threshold. For every ratio from 16 to 25 it runs the logic's band search and trim on those curves with each count rounded either way, and judges every band and code that they can reach on the sampled loop model (model figures, from schematic block benches) at the ring's local gain at each lock voltage. Bandwidth is the closed-loop −3 dB frequency. Phase margin is read at the open-loop unity-gain frequency and includes the 40 MHz sampling and the divider's latency. Lock time runs from the release of reset through the stop step, the sequence, the band search and the trim (393 reference cycles) to the lock flag, from the middle tap over 16 starting phases, every ratio and every outcome, and the worst is taken. The lock windows are counted as ctrl.sv counts them (lock_rise and LockWindows in model/sequence.py) on the part of each comparison's detector pulse past the pulse-width threshold: the first comparison two edges after the release, pw_long through its latch and two reference flip-flops, pw_clr masking the latch while the synchronised flag is high, each window's divider count from the gate's opening on the falling edge, and the decision at the end of the drain. A case that does not lock, or loses lock again, within its 800 simulated cycles stops the bench with an error. Acquisition ends at the last comparison whose pulse passes the threshold. The reference spur treats the pump's measured ripple at 40 MHz, through the filter and the ring's local gain, as narrow-band frequency modulation. The drift held is the largest temperature change from the calibration temperature for which every ratio's target still lies inside the 0.35 to 0.65 window of its calibrated band, from ring curves at −40, 27 and 125 C. The figures below come from the model bench of S2, except the drift held, which comes from T2 because CI leaves out the model bench's runs at other temperatures. T2's other figures equal S2's to the digits given. In D12 the worst lock time was 13.325 us at tt and slow and 12.825 us at fast, with bandwidths of 1.439 to 1.719 MHz (tt), 1.313 to 1.652 MHz (slow) and 1.418 to 1.666 MHz (fast), phase margins of at least 63.93, 62.25 and 64.16 degrees, and 13.50 ps of jitter at slow.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Bandwidth, least / greatest (MHz)
     - 1.439 / 1.713
     - 1.313 / 1.662
     - 1.418 / 1.666
   * - Phase margin, least (deg)
     - 63.9
     - 62.2
     - 64.2
   * - Acquisition, slowest (us)
     - 1.95
     - 2.23
     - 1.78
   * - Lock time from reset, worst ratio (us)
     - 15.13
     - 15.13
     - 14.23
   * - Reference spur (dBc)
     - −79.1
     - −80.9
     - −78.4
   * - Temperature drift held (C)
     - 67
     - 51 (cooling)
     - 43 (heating)
   * - R, C1, C2 (kOhm, pF, pF)
     - 19.99, 41.98, 2.108
     - 23.95, 47.10, 2.365
     - 16.69, 37.14, 1.865
   * - Reset pulse (ps)
     - 332
     - 382
     - 271
   * - Divider latency (ps)
     - 695
     - 890
     - 548
   * - Pump codes for N = 16 and 25, counts rounded down
     - 10, 12
     - 14, 15
     - 8, 9

The drift held is the design review's concern about temperature. A part calibrated at one end of the range cannot follow a die temperature change of more than 43 to 67 C without calibrating again. At ss, 1.71 V, 125 C with low passives the window holds only 1 C (T1), and so does the slow corner at N = 25 when the band search's tie keeps band 14 (failure notes, "Band search tie at the top of a window").

Jitter
------

The integrated jitter is an estimate from simulated sensitivities and device noise (model), not a measurement, because ngspice has no periodic noise analysis and its devices are silent in transient. The reference source's own noise is left out. The model bench makes it at the slow corner only, for 640 and 1000 MHz (N = 16 and 25), at every band and pump code that the logic's search and trim can reach, and judges the worst. Each case uses the same sampled loop as the bandwidth and phase margin rows, built on the bench's own ring curves, pump currents, filter values, reset pulse and divider latency, so the estimate adds only its own noise and sensitivity runs. At tt and fast the bench runs no jitter estimate.

The ring's impulse sensitivity comes from 20 kicks of 5 fC into each ring node, each at a different phase of the cycle, with the ring at the band and lock voltage of the output frequency. Its noise comes from .noise at 12 bias points of the cycle, where the ring nodes are held at the voltages that they pass through together. Noise that reaches one node belongs to that stage and is weighted by the node's sensitivity, following Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998). Noise that reaches every node comes from the devices that all stages share (the bias, the floor mirror, the V-I converter and the vbn and vbp mirrors) and is referred to vctrl. It is fitted in the three decades from 10 kHz to 10 MHz separately, because the floor filter shapes it. One ngspice run at each bias point covers the three decades.

The pump's noise is taken with up and down both on for the reset pulse of each reference period, and the filter's from .noise at the lock voltage. The detector and divider add timing noise to the edges that the pump compares, found node by node along each path from the nodes' noise currents, capacitances and slews. Ring, shared and filter noise are high-passed by 1/(1 + L) and pump, detector and divider noise low-passed by L/(1 + L), where L is the sampled loop model's open-loop gain, and the sum is integrated from 10 kHz to 20 MHz.

The table gives the estimate of S2 by source (model estimate from schematic decks with the extracted prescaler). Each frequency's figures are those of the worst band and pump code that the logic can pick there. The shared devices' noise at 1 MHz is mostly the flicker of the vbn diode xmnn (about 50% at 640 MHz) and its mirror xmnp (20%), then the floor mirror xmpf (13%) and the vbp diode xmdp (9%), as the run's noise_devices.txt lists.

.. list-table:: Jitter by source, slow corner (model bench, S2)
   :header-rows: 1

   * - Source (ps rms)
     - 640 MHz
     - 1000 MHz
   * - Ring's own devices
     - 5.77
     - 5.62
   * - Shared devices (bias, V-I converter and floor)
     - 11.92
     - 9.42
   * - Filter resistor
     - 1.75
     - 1.46
   * - Pump
     - 1.84
     - 1.75
   * - Detector, reference to up
     - 0.34
     - 0.32
   * - Divider, ring to dn
     - 0.54
     - 0.50
   * - Total, against 15 ps
     - 13.50
     - 11.23

The ring's own noise figures below come from D9 at the slow corner, on the ring before its floor moved to the vdd/R reference. No later run prints them.

.. list-table:: Ring noise, slow corner (model estimate, D9)
   :header-rows: 1

   * - Figure, slow corner
     - 640 MHz (band 10, code 12)
     - 1000 MHz (band 15, code 13)
   * - Free-running ring at 1 MHz offset (dBc/Hz)
     - −99.6
     - −94.9
   * - Ring 1/f³ corner, node n1 (MHz)
     - 2.9
     - 3.4
   * - Γrms, Γdc of node n1
     - 1.50, 0.10
     - 1.53, −0.01
   * - Shared noise referred to vctrl at 1 MHz (nV/√Hz)
     - 110
     - 114

doc/plots/phase_noise.png shows the output phase noise by source at 640 MHz, drawn by `model/plots.py phase_noise` from S2.

.. image:: plots/phase_noise.png

Power
-----

The specification's power row is judged on the loop bench's whole-supply figure (loop.power_mw), the average power that the analog core draws from vdd over the last 20 reference cycles of the closed loop at N = 25 (1000 MHz) at the typical corner, with 200 fF on clk_out. It is 5.03 mW in S1, against at most 16 mW.

The split by block comes from the power deck (benches/power.sp). It holds the blocks of the analog core wired as the top level wires them, with the same route estimates and the 200 fF load, but every block's vdd pin is fed from a supply source of its own at 1.8 V. The loop is started as the loop deck starts it, from band 12, pump code 12 and vctrl at 0.7736 V, the band, code and preset of S2's loop bench at tt, with the reference placed 1.0 ns after the divider's first edge, and runs to 1.2 us. Each supply's power is averaged over the last 20 reference cycles, from 0.681 to 1.181 us, where the phase error at the last reference edge is 68 ps. `make power` runs the deck in ngspice with ngbehavior set to hsa, as the benches' own runs set it, and writes its log to build/power/power.log. The deck simulates the prescaler's schematic, which carries no wire loads since the prescaler was drawn, while every signoff bench that holds the prescaler simulates its extraction.

Each figure is the power through the block's own vdd pin. The bias cell's outputs are NMOS sinks, and the currents that it sets for the pump and the ring are drawn through the pump's and the ring's supplies and counted there. The filter has no path to vdd and the preset ladder is off in lock, which leaves only leakage in their row.

.. list-table:: Power at 1000 MHz, typical corner
   :header-rows: 1

   * - Block
     - Power (mW)
     - Kind
     - Run
   * - Bias (bias)
     - 0.049
     - schematic
     - T3
   * - Detector and pump (pfd, cp)
     - 0.149 (0.047 and 0.102)
     - schematic
     - T3
   * - Filter and ladder (lf, vset)
     - under 0.001
     - schematic
     - T3
   * - Pulse-width detector (pwd)
     - 0.004
     - schematic
     - T3
   * - Ring with level shifter (vco)
     - 3.174
     - schematic
     - T3
   * - Divider, prescaler and counters (divider)
     - 0.475
     - schematic, prescaler without wire loads
     - T3
   * - Output mux and buffer into 200 fF (outbuf)
     - 1.060
     - schematic
     - T3
   * - Analog core
     - 4.911
     - schematic
     - T3
   * - Control logic
     - 2.03
     - flow, slow Liberty corner
     - S3
   * - Total
     - 6.94
     - schematic and flow
     - T3 and S3

The analog core's sum is 2.3% below the loop bench's 5.03 mW on the extracted prescaler at the same band, code and preset. The deck's netlist differs from the loop bench's in the prescaler, which the deck simulates as a schematic without wire loads, and in its split supplies. The gap was not traced further. Every analog row lies within its share of the budget in the clkgen architecture ("Budgets at the typical corner").

The control logic's figure is the flow's own power report at the slow Liberty corner (ss, 100 C, 1.60 V) with every clock at its constrained rate and default activity. It replaces the architecture's estimate of 0.5 mW for the logic. It is an upper bound, as the control logic implementation above explains, and it is taken at another corner than the analog rows. The total of 6.94 mW is therefore an upper bound as well.

Crossings
---------

`make crossings` runs each block's shortest bench once, outside CI, at the crossings of benches/crossings.toml: slow and cold (ss, 1.71 V, −40 C, passives high), fast and hot with low and with high supply (ff, 1.71 V and 1.89 V, 125 C, passives low), and each process corner with the other's passives (ss, 1.71 V, 125 C with low res_high_po and cap_mim_m3_1; ff, 1.89 V, −40 C with high). The benches are vco, vco_entry, div_1150mhz, presc45 (extracted, through benches/presc45_crossings.toml), pfdcp without mismatch, outbuf and pwd, and the lor bench, which starts from the corner file that the model bench writes at the same crossing, so the model's rows are run there too. At ff, 1.89 V, 125 C the logic's lock cases for every ratio from 16 to 25 also run against that corner file (bench logic_lock, row logic_lock_fast_hot_high), because band 0 is fastest there and N = 16 needs its count at the 0.35 tap below the target. Every figure and row line is kept in build/crossings/rows.txt.

The start bench (benches/start.py and start.sp, with tb/start_top.sv) runs at slow and cold alone, where the ring is slowest at the check. It starts the whole analog core from power-on under the co-simulated control logic, which drives every control word into the transistors and reads their clocks from time 0, and writes a manual start at N = 25 with band 14 and pump code 15. Its project row start_ring_check holds that the ring check passes with no cal_error. In D27 (schematic with the extracted prescaler, co-simulated RTL) the ring ran at 475.45 MHz at band 8 and the middle tap, and the check counted 12 pout edges at /4 and ended 1680.1 ns after power-on.

The first table gives the rows that the ring's floor reaches, on the split floor: the vco bench from D25, and the model, lor, logic_lock and start benches from D27 (schematic with the extracted prescaler; model figures from schematic block benches for the model rows; co-simulated RTL for the lor and start benches). At ss, 1.71 V, −40 C the vco bench did not finish within signoff's time limit for a deck on the split floor, because ngspice found about half of its operating points only by its transient op, which runs the enabled ring for minutes after gmin and source stepping fail (listed in signoff/pending). Its ring rows there come from D24, on the whole floor from the floor reference, whose ib_vco at that point is the same within 0.1%. The second table gives the blocks that the floor does not reach from T4, on the whole floor from the reference, with band_entry_shift, a ring figure, from the same run. Every row line that these runs print was met, apart from the jitter row, which reads as not measured at every crossing because the model bench makes its estimate at the slow corner alone. The closed transistor loop (loop bench) was not run at any crossing, and the model bench at the crossings leaves the drift held to make corners. On the floor from the vdd/R reference band 0 started at 668.9 MHz at ff, 1.89 V, 125 C and N = 16 ended in cal_error there (D21). T1 (commit e8f45a6) holds the crossings of that floor.

.. list-table:: Crossing runs of the ring, the loop model and the logic (D25, D27)
   :header-rows: 1

   * - Row
     - ss, 1.71 V, −40 C, passives high
     - ff, 1.71 V, 125 C, passives low
     - ff, 1.89 V, 125 C, passives low
     - ss, 1.71 V, 125 C, passives low
     - ff, 1.89 V, −40 C, passives high
   * - range_low (MHz, at most 640)
     - 269.0
     - 570.0
     - 628.9
     - 499.4
     - 338.8
   * - range_high (MHz, at least 1000)
     - 1031.4
     - 1824.8
     - 2096.3
     - 1455.0
     - 1572.0
   * - band_overlap (%, at least 15)
     - 48.9
     - 40.5
     - 45.0
     - 28.2
     - 60.7
   * - ring_floor (MHz, at least 250)
     - 266.7
     - 535.2
     - 570.2
     - 481.7
     - 322.6
   * - duty_low / duty_high (%, 47 to 53)
     - 50.19 / 51.55
     - 49.53 / 50.53
     - 49.54 / 50.60
     - 49.99 / 50.56
     - 50.15 / 51.83
   * - bandwidth_min (MHz, at least 0.8)
     - 1.227
     - 1.372
     - 1.308
     - 1.033
     - 1.462
   * - bandwidth_max (MHz, at most 2.0)
     - 1.799
     - 1.680
     - 1.729
     - 1.400
     - 1.703
   * - phase_margin (deg, at least 50)
     - 62.2
     - 64.4
     - 64.3
     - 62.7
     - 62.7
   * - lock_time (us, at most 16)
     - 13.32
     - 12.82
     - 13.32
     - 12.82
     - 13.32
   * - ref_spur (dBc, at most −35, stretch)
     - −79.0
     - −79.9
     - −81.4
     - −79.2
     - −79.4
   * - lor_detect (divider cycles, at most 8)
     - 7
     - 7
     - 7
     - 7
     - 7
   * - lor_handover (at least 0.45)
     - 0.480
     - 0.497
     - 0.495
     - 0.494
     - 0.478
   * - logic_lock_fast_hot_high (failed lock cases, at most 0)
     - not run
     - not run
     - 0
     - not run
     - not run
   * - start_ring_check (1)
     - 1
     - not run
     - not run
     - not run
     - not run

.. list-table:: Crossing runs of the blocks that the floor does not reach (T4)
   :header-rows: 1

   * - Row
     - ss, 1.71 V, −40 C, passives high
     - ff, 1.71 V, 125 C, passives low
     - ff, 1.89 V, 125 C, passives low
     - ss, 1.71 V, 125 C, passives low
     - ff, 1.89 V, −40 C, passives high
   * - band_entry_shift (%, at most 0.1), on the whole floor from the reference
     - 0.035
     - 0.014
     - 0.013
     - 0.028
     - 0.013
   * - divide_1150mhz (ratios, 10)
     - 10
     - 10
     - 10
     - 10
     - 10
   * - prescaler_ratios (extracted, 2)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - static phase error without mismatch (ps)
     - 53.0
     - 60.0
     - 53.3
     - 77.4
     - 61.1
   * - reset pulse, up / dn (ps, 250 to 400 planned)
     - 384 / 391
     - 294 / 299
     - 256 / 259
     - 334 / 338
     - 285 / 291
   * - mux_handover (at least 0.45)
     - 0.491
     - 0.497
     - 0.495
     - 0.497
     - 0.499
   * - mux_duty_error (%, at most 1.5)
     - 0.92
     - 0.25
     - 0.41
     - 0.23
     - 0.10
   * - mux_ring_enable_delay (ps, at most 400)
     - 286
     - 212
     - 185
     - 266
     - 174
   * - mux_stopped_ring (1)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pwd_threshold (ns, 0.8 to 3)
     - 2.08
     - 1.28
     - 1.23
     - 1.41
     - 1.68
   * - pwd_flags (1)
     - 1
     - 1
     - 1
     - 1
     - 1

The reset pulse stays within the 250 to 400 ps planned for every corner at all five crossings, and the ring covers 640 to 1000 MHz at all five.

Not characterised yet
---------------------

The jitter estimate and the closed transistor loop are not run at the crossings. The ring's temperature drift after calibration is measured by make corners (the model bench with MODEL_DRIFT=1) and at the crossings, and is open as signoff/pending lists (design review, row 32). The jitter estimate holds no supply noise, although the ring's supply pushing is larger than its control gain (design review, rows 21 and 64).
