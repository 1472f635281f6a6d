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

Every figure in this table comes from one run of `signoff run signoff/clkgen.toml`, made by `.ci/run` in a clean clone on 2026-12-22 at commit ac14930, and is the worst value over the corners and mismatch samples that the row names. That run ended in SIGNOFF FAIL for one reason only: the pending list still held static_phase_error, which the run met, and the row has since been removed. The rows named mux_* are the project's own, from the design review. All are schematic figures: the kit's transistors, resistors and capacitors from the xschem netlists with estimated wire loads, and no extracted layout.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| range_low (MHz) | at most 640 | 339.1 | 301.2 | 409.3 | vco | met |
| range_high (MHz) | at least 1000 | 1364.3 | 1122.5 | 1790.5 | vco | met |
| band_overlap (%) | at least 15 | 57.3 | 33.4 | 69.1 | vco | met |
| ring_floor (MHz) | at least 250 | 322.5 | 286.9 | 386.1 | vco | met |
| duty_low (%) | at least 47 | 49.98 | 49.55 | 49.72 | vco | met |
| duty_high (%) | at most 53 | 51.04 | 50.06 | 50.91 | vco | met |
| divide_100mhz (ratios) | 10 | | | 10 (125 C) | div_100mhz | met on the schematic prescaler |
| divide_1150mhz (ratios) | 10 | | 10 | | div_1150mhz | met on the schematic prescaler |
| divide_1300mhz (ratios) | 10 | | 10 | | div_1300mhz | met on the schematic prescaler |
| static_phase_error (ps), 10 mismatch samples | at most 150 | 122.0 | 142.2 | 100.7 | pfdcp | met |
| lock_typical (ps) | at most 150 | 79.8 | | | loop | met |
| lock_corners (ps) | at most 150 | 79.8 | 317.4 | 103.4 | loop | open at slow |
| power (mW) | at most 16 | 4.62 | | | loop | met |
| mux_stopped_ring | 1 | 1 | 1 | 1 | outbuf | met |
| mux_handover (share of period) | at least 0.45 | 0.498 | 0.497 | 0.499 | outbuf | met |
| mux_duty_error (%) | at most 1.5 | 0.22 | 0.23 | 0.10 | outbuf | met |
| mux_ring_enable_delay (ps) | at most 400 | 214 | 266 | 174 | outbuf | met |
| bandwidth_min, bandwidth_max, phase_margin, lock_time, jitter, ref_spur | | | | | model | model not built |
| model_agreement | | | | | loop | model not built |
| lor_detect, lor_handover | | | | | lor | bench not built |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route | | | | | logic, flow | logic not built |

The closed loop runs on transistors at N = 25 from the band, pump code and control voltage that the calibration rules give on the ring and pump measured in the same run. It starts 3.9 ns off at the typical corner and stays within 150 ps from 1.51 us after the detector is released; the run took 1116 s of CPU time. doc/plots/lock_transient.png shows it.

![lock transient](doc/plots/lock_transient.png)

Rows that are not met yet, and parts of the specification that are not built yet, are listed in signoff/pending, which CI prints. The datasheet (doc/datasheet.rst) gives the block figures behind the table, the design review is in doc/design_review.rst and the design failures met on the way are in doc/failures.rst.

## Tools

The project needs these tools, which the machine provides and CI does not install: `signoff` (the project's sign-off command), ngspice 45, xschem, Icarus Verilog 13 (iverilog and vvp, for the logic bench), and the sky130A PDK under `$PDK_ROOT`. Python 3.11 with the packages of requirements.txt runs the benches' scripts, the tests and the plots.

`signoff run signoff/clkgen.toml` judges every row of the specification at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Use

With the packages of requirements.txt installed (`python3 -m pip install -r requirements.txt`, which `.ci/run` does in build/venv), two commands do the rest: `make loop` runs the main job and `make test` passes the tests.

| Command | What it does |
|---|---|
| `make loop` | netlists the cells, runs the loop bench at the typical corner (ring tuning curve, pump current, band and trim codes, then the closed transistor loop at N = 25) and draws doc/plots/lock_transient.png |
| `make test` | the unit tests of the measurement code and calibration rules, then `signoff run signoff/clkgen.toml` whole |
| `make corners` | runs the model bench at tt, slow and fast and copies the measured parameters that the logic bench reads into model/corners/ |
| `make behavioural` | the behavioural loop at N = 25 in plain ngspice |
| `ngspice -b benches/pfdcp.sp` | one deck alone at tt, 1.8 V and 27 C without mismatch, from the project root after `make cells` (every deck in benches/) |
| `bash .ci/run` | what CI runs: installs the Python packages in build/venv, prints signoff/pending and runs `make test`; about 40 minutes on 8 cores, most of it the closed loop at three corners and the 30 mismatch runs of pfdcp |

## Layout

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, netlisted by make into build/ |
| rtl/ | control logic in SystemVerilog |
| tb/ | the logic's cocotb bench around the loop model (tb/test_ctrl.py) and its reset test, both run by benches/logic.py on Icarus |
| spice/ | hand-written SPICE above the leaves (divider, analog top level) |
| benches/ | ngspice decks and the loop bench script |
| model/ | sampled loop model, jitter estimate, calibration rules, measurement code, plots, and the measured corner parameters (model/corners/, written by `make corners`) |
| signoff/ | sign-off configuration, its locked limits and the pending list |
| doc/ | datasheet, design review, failure notes and plots |
| tests/ | unit tests, with their inputs in tests/cases/ |
