# clkgen

clkgen is a 640 to 1000 MHz integer-N clock synthesizer for the general clock generator of a SKY130 system on chip. It multiplies a 40 MHz reference by N = 16 to 25 with a charge-pump loop around a three-stage current-starved ring whose range is set by a 4-bit MIM bank. A counted calibration picks the ring's band and sets the pump current so that Icp·Kvco/N, and with it the loop bandwidth, stays the same for every ratio, band and corner. The pump's unit current is a fraction of vdd across a res_high_po resistor matched to the filter's, so Icp·R also holds over corners. The output starts on a bypass clock and moves to the synthesized clock through a glitch-free mux.

```
                 up/dn        icp          vctrl
 ref_clk --> pfd -----> cp --------> lf --------+--> vco (V-I, ring, bank, level shifter) --+--> outbuf --> clk_out
              ^                            vset-+                                            |      ^
              | div_clk                                                                      |   bypass_clk
              +---- pcount <-- presc45 <-----------------------------------------------------+
                    scount ---> mc
 up/dn --> pwd --> pw_long  ctrl (SystemVerilog): start-up, band search, gain trim, lock and
 bias --> cp, vco           loss-of-reference detectors, registers
```

## Results

Every figure in this table comes from one run of `signoff run` on signoff/clkgen.toml and signoff/presc45.toml, made by `.ci/run` in a clean clone with an empty HOME on 2026-12-25 at commit 9209a52 (run S7 of the datasheet), and is the worst value over the corners and mismatch samples that the row names (doc/results.py writes the table from that run). Both configurations ended in SIGNOFF PASS. Rows named mux_*, pwd_*, band_entry_shift, model_gain_factor, divider_held_modulus and prescaler_ratios are the project's own; the logic and flow rows have no transistor corner and stand in the tt column. The Kind column says where each figure comes from. Schematic figures are simulated on the kit's transistors, resistors and capacitors from the xschem netlists with estimated wire loads. The prescaler presc45 is drawn, and every bench that holds it simulates its extracted netlist (capacitance only), so schematic figures marked "extracted prescaler" include it. Model figures come from the sampled loop model fed with block benches run at the same corner in the same run.

<!-- results table: written by doc/results.py -->
| Row | Limit | tt | slow | fast | Bench | Kind | Status |
|---|---|---|---|---|---|---|---|
| lock_typical (ps) | at most 150 | 59.21 |  |  | loop | schematic, extracted prescaler | met |
| lock_corners (ps) | at most 150 | 59.21 | 53.05 | 73.28 | loop | schematic, extracted prescaler | met |
| power (mW) | at most 16 | 5.107 |  |  | loop | schematic, extracted prescaler | met |
| model_agreement (%) | at most 20 | 6.023 | 4.436 | 5.733 | loop | schematic, extracted prescaler | met |
| range_low (MHz) | at most 640 | 423.6 | 305.4 | 613.3 | vco | schematic, extracted prescaler | met |
| range_high (MHz) | at least 1000 | 1541.5 | 1144.2 | 2206.1 | vco | schematic, extracted prescaler | met |
| band_overlap (%) | at least 15 | 49.89 | 42.94 | 58.36 | vco | schematic, extracted prescaler | met |
| ring_floor (MHz) | at least 250 | 406.8 | 288.6 | 591.3 | vco | schematic, extracted prescaler | met |
| duty_low (%) | at least 47 | 50.08 | 49.75 | 49.14 | vco | schematic, extracted prescaler | met |
| duty_high (%) | at most 53 | 51.23 | 50.72 | 50.67 | vco | schematic, extracted prescaler | met |
| bandwidth_min (MHz) | at least 0.8 | 1.406 | 1.341 | 1.424 | model | model, from schematic block benches with the extracted prescaler | met |
| bandwidth_max (MHz) | at most 2 | 1.714 | 1.741 | 1.705 | model | model, from schematic block benches with the extracted prescaler | met |
| phase_margin (deg) | at least 50 | 63.95 | 61.72 | 64.17 | model | model, from schematic block benches with the extracted prescaler | met |
| lock_time (us) | at most 16 | 13.32 | 13.32 | 12.82 | model | model, from schematic block benches with the extracted prescaler | met |
| jitter (ps) | at most 15 |  | 13.28 |  | model | model, from schematic block benches with the extracted prescaler | met |
| ref_spur (dBc), stretch | at most -35 | -78.79 | -79.24 | -78.41 | model | model, from schematic block benches with the extracted prescaler | printed, gates nothing |
| lor_detect | at most 8 | 7 | 7 | 7 | lor | schematic, extracted prescaler, co-simulated RTL | met |
| lor_handover | at least 0.45 | 0.4864 | 0.4867 | 0.4917 | lor | schematic, extracted prescaler, co-simulated RTL | met |
| static_phase_error (ps) | at most 150 | 110.2 | 121.3 | 93.36 | pfdcp | schematic | met |
| logic_setup_slack (ns) | at least 0 | 0.0961 |  |  | flow | routed logic, slow and fast Liberty | met |
| logic_hold_slack (ns) | at least 0 | 0.0965 |  |  | flow | routed logic, slow and fast Liberty | met |
| logic_route | at most 0 | 0 |  |  | flow | routed logic, slow and fast Liberty | met |
| logic_bench | at most 0 | 0 |  |  | logic | RTL | met |
| logic_reset | at most 0 | 0 |  |  | logic | RTL | met |
| divide_100mhz, temp 125 | 10 |  |  | 10 | div_100mhz | extracted prescaler, schematic counters | met |
| divide_1150mhz | 10 |  | 10 |  | div_1150mhz | extracted prescaler, schematic counters | met |
| divide_1300mhz | 10 |  | 10 |  | div_1300mhz | extracted prescaler, schematic counters | met |
| mux_stopped_ring | 1 | 1 | 1 | 1 | outbuf | schematic | met |
| mux_handover | at least 0.45 | 0.498 | 0.4974 | 0.4986 | outbuf | schematic | met |
| mux_duty_error (%) | at most 1.5 | 0.2223 | 0.2289 | 0.09863 | outbuf | schematic | met |
| mux_ring_enable_delay (ps) | at most 400 | 214.1 | 265.8 | 174 | outbuf | schematic | met |
| pwd_threshold (ns) | 0.8 to 3 | 1.5 | 2.247 | 1.031 | pwd | schematic | met |
| pwd_flags | 1 | 1 | 1 | 1 | pwd | schematic | met |
| band_entry_shift (%) | at most 0.1 |  | 0.03519 |  | vco_entry | schematic, extracted prescaler | met |
| model_gain_factor | 0.9 to 1.1 | 0.9535 | 0.9999 | 1.003 | loop | schematic, extracted prescaler | met |
| divider_held_modulus | at least 6 | 6 | 6 | 6 | div_held | extracted prescaler, schematic counters | met |
| prescaler_ratios | 2 | 2 | 2 | 2 | presc45 | extracted | met |
<!-- end of results table -->

The prescaler's own sign-off also finds no DRC error in Magic's full rules or the kit's KLayout deck, matches the layout to the schematic in LVS (37 devices), and catches the planted open via on its clock net.

The closed loop runs on transistors at N = 25 from the band and pump code that the control logic's own search and trim give on the ring and pump measured in the same run, with vctrl preset to the ring's 1000 MHz voltage. The run stops at the divider's first edge after release and places the reference 1.0 ns after it, so the starting error is the same at every corner. doc/plots/lock_transient.png shows the loop at the typical corner, drawn by `model/plots.py lock` from the loop bench at tt in the sign-off run at commit 388e5d7 (schematic, extracted prescaler).

![lock transient](doc/plots/lock_transient.png)

The jitter estimate runs inside the model bench at the slow corner, on the ring curves, pump currents, filter values, reset pulse and divider latency that the bench measures for its loop rows, and the locked jitter row judges it there. In the sign-off runs at commits 388e5d7, 8c5c985 and 29b3c47 it gave 13.50 ps at 640 MHz and 11.23 ps at 1000 MHz (model estimate), against the row's 15 ps, judged at the worst band and pump code that the logic can pick for each frequency. The ring's floor current comes from the bias cell's vdd/R reference, its gate line is filtered at 5 kHz, and its vbn and vbp mirrors are 2 um long, which brought the estimate from 151 ps to under 15 ps. doc/plots/phase_noise.png shows the output phase noise by source at 640 MHz, and doc/plots/tuning.png the ring's bands at the 0.35 and 0.65 taps, both drawn from the run at commit 388e5d7.

Loss of reference is judged on the same transistor core with the control logic itself (rtl/) co-simulated in ngspice's d_cosim through Icarus. The loop starts in lock at N = 25, the reference stops after six edges, and the bench counts the divider edges until lor and measures every clk_out pulse through the hand-over to the bypass clock.

The start bench runs the same core from power-on under the co-simulated logic, which drives every control word into the transistors and reads their clocks from time 0. Its testbench (tb/start_top.sv) writes a manual start at N = 25 with band 14 and pump code 15, and the bench reports when the ring check ends, with its outcome, the pout edges that it counted and the ring and pout frequencies over the count. make crossings runs it at slow and cold, and START_RATIO gives another N by hand.

The prescaler is drawn by a Magic script (layout/presc45.tcl). doc/plots/presc45_layout.png shows it, drawn by `make layout_plot`.

![presc45 layout](doc/plots/presc45_layout.png)

Rows that are not met yet, and parts of the specification that are not built yet, are listed in signoff/pending, which CI prints. The datasheet (doc/datasheet.rst) gives the block figures behind the table, the ports, registers and start-up sequence, the design review is in doc/design_review.rst and the design failures met on the way are in doc/failures.rst.

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 start (clears itself), 1 bypass, 2 manual, 3 enable | 0x00 |
| 1 | RATIO | 4:0 N, 16 to 25; another value is refused and sets bad_ratio | 20 |
| 2 | BAND | 3:0 band, written or found | 8 |
| 3 | ICP | 3:0 pump code, written or found | 8 |
| 4 | STATUS | 0 lock, 1 lor, 2 cal_done, 3 cal_error, 4 on_bypass, 5 ring_ok, 6 bad_ratio, 7 ref_present | 0x00 |

BAND and ICP take the found band and pump code in the first bus cycle without a register write after cal_done reaches the bus, so a write to either in that cycle is overwritten by the copy. The bring-up code starts a calibration that ends in cal_error once more when ref_present is set, and starts one that ends in lor again once the reference is back. The datasheet gives the start-up sequence that a start runs, step by step in reference cycles.

## Tools

The project needs these tools, which the machine provides and CI does not install: `signoff` (the project's sign-off command), ngspice 45, xschem, Magic (which draws the prescaler and, through signoff, checks and extracts it with Netgen and KLayout's deck), Icarus Verilog 13 (iverilog and vvp, for the logic bench and the co-simulation of the lor and start benches), the OpenROAD flow scripts under `$FLOW_HOME` with Yosys and OpenROAD (for the flow bench), and the sky130A PDK under `$PDK_ROOT`. The layout plot uses the klayout module of `$PYTHON_EXE`. Python 3.11 runs the benches' scripts, the tests and the plots, with the packages of requirements.txt, which the Makefile installs in build/venv. `.ci/run` installs make, g++ (for the bring-up code) and GNU time (for `/usr/bin/time`) from Debian's packages where they are missing.

`signoff run signoff/clkgen.toml` judges every row of the specification at the typical, slow and fast corners. `signoff run signoff/presc45.toml` signs off the drawn prescaler alone: DRC, LVS against its schematic, extraction and its own row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Use

On a fresh clone two commands are the whole set-up: `make loop` runs the main job and `make test` passes the tests. Every target that runs Python first makes build/venv from requirements.txt, and runs the bench scripts and signoff's commands with it.

| Command | What it does |
|---|---|
| `make loop` | makes build/venv, netlists the cells, draws the prescaler, runs the loop bench at the typical corner (ring tuning curve, pump current, the logic's band search and trim, then the closed transistor loop at N = 25) and draws doc/plots/lock_transient.png; 10 min 35 s and 16.3 CPU-minutes by time(1) on a fresh clone with an empty HOME at commit ad7fe5d, on an otherwise idle machine with 8 cores |
| `make test` | makes build/venv, draws the prescaler, runs the unit tests of the measurement code, calibration rules, model and runner, then `signoff run` whole on signoff/clkgen.toml and signoff/presc45.toml; 28 min 44 s on a fresh clone with an empty HOME at commit 44bec57, inside `.ci/run` |
| `make sw` | builds the bring-up code (sw/) with g++ into build/sw/libclkgen.so, which the unit tests run against the register model and, under cocotb, against the RTL |
| `make layout` | draws presc45 with layout/presc45.tcl in Magic, into build/presc45.gds |
| `make layout_plot` | draws doc/plots/presc45_layout.png from that layout with KLayout |
| `make crossings` | runs each block's shortest bench, outside CI, at the crossings of benches/crossings.toml (slow and cold, fast and hot with low and with high supply, and each process corner with the other's passives), starts the lor bench there from a model bench run at the same crossing, runs the logic's lock cases against that run's corner file at fast and hot with high supply, runs the start bench at slow and cold, and keeps every figure and row line in build/crossings/rows.txt; CROSSING_JOBS (2) sets the cores it takes |
| `make corners` | draws the prescaler, then runs the model bench at tt, slow and fast with MODEL_DRIFT=1, which adds the ring's runs at the other temperatures (the drift held, and the window ends that the bring-up cases read), and copies the measured parameters that the logic bench reads into model/corners/; the jitter estimate runs at slow |
| `make power` | runs benches/power.sp at the typical corner in plain ngspice, outside CI: the closed loop at N = 25 with every analog block on its own supply, printing each block's power over the last 20 reference cycles and their sum, with the log in build/power/ |
| `make behavioural` | the behavioural loop at N = 25 in plain ngspice |
| `ngspice -D ngbehavior=hsa -b benches/pfdcp.sp` | one deck alone at tt, 1.8 V and 27 C without mismatch, from the project root after `make cells` (every deck in benches/; another corner by the process name on its .lib line). The benches' own runs read the kit with ngbehavior=hsa, and without it the ring runs about 0.6% slow |
| `bash .ci/run` | what CI runs: prints signoff/pending and runs `make test` under time(1), then prints the wall and CPU time of the whole run and each bench's CPU time; 28 min 44 s on 8 cores and 193.2 CPU-minutes by time(1) at commit 44bec57 (spec check 1283 s, faults check 379 s), 30 min 11 s and 203.3 CPU-minutes at commit e68aad6, and 36 min 36 s and 232.3 CPU-minutes at commit 9209a52, with development ngspice runs beside it, against the 30-minute and 200 CPU-minute aim (signoff/pending, ci_time) |

## Layout

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, netlisted by make into build/ |
| rtl/ | control logic in SystemVerilog, one module a file (ctrl, gap_detector, gated_counter, reset_sync) |
| tb/ | the logic's cocotb bench around the loop model (tb/test_ctrl.py), its lock time comparison with the model (tb/test_lock_time.py) and its reset test, all run by benches/logic.py on Icarus, and the bring-up code's bench on the RTL (tb/test_bringup.py) |
| sw/ | bring-up code in C with its register shim, its Python binding and the cases run against the model and the RTL |
| spice/ | hand-written SPICE above the leaves (divider, analog top level) |
| layout/ | the prescaler's Magic script and its plot script |
| flow/ | the control logic's OpenROAD flow script, its design configuration, constraints and report reader |
| benches/ | ngspice decks, the bench scripts, and the configurations that make crossings runs |
| model/ | sampled loop model, register-level model of the control logic (model/control.py), jitter estimate, calibration rules, measurement code, plots, and the measured corner parameters (model/corners/, written by `make corners`) |
| signoff/ | sign-off configurations (the design, and the drawn prescaler alone), the locked limits, the planted faults and the pending list |
| doc/ | datasheet, design review, failure notes and plots |
| tests/ | unit tests, with their inputs in tests/cases/ |
