current_design ctrl

set ref_period    25.0
set bypass_period 10.0
set pout_period   [expr {1000.0 / 330.0}]
set div_period    [expr {4 * $pout_period}]
set bus_period    20.0

# clocks

# reference, 40 MHz
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# bypass clock, 100 MHz at most
create_clock -name bypass_clk -period $bypass_period [get_ports bypass_clk]

# prescaler output for the trim counter, 1.3 GHz divided by 4 during the trim
create_clock -name pout -period $pout_period [get_ports pout]

# the ring divided by N of 16 or more, so a quarter of pout at most
create_clock -name div_clk -period $div_period [get_ports div_clk]

# register interface on the system's peripheral bus, taken at 50 MHz
create_clock -name bus_clk -period $bus_period [get_ports bus_clk]

# every crossing goes through two flip-flops or a toggle handshake
set_clock_groups -asynchronous \
  -group ref_clk -group bypass_clk -group pout -group div_clk -group bus_clk

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register interface

# the bus drives address, data and write enable from bus_clk's falling edge
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay [expr {0.5 * $bus_period}] -clock bus_clk $bus_inputs
set_output_delay [expr {0.25 * $bus_period}] -clock bus_clk [get_ports {reg_rdata[*]}]

# ring-side controls and status

# launched on ref_clk, and taken by the analog blocks and the system with half a cycle to spare
set ring_outputs [get_ports {lock lor bias_en en pfd_en sel_lo sel_mid sel_hi band[*] icp[*] p[*] s[*] div_rst sel_byp por pw_clr}]
set_output_delay [expr {0.5 * $ref_period}] -clock ref_clk $ring_outputs

# asynchronous inputs

# on_byp enters through two bypass_clk flip-flops, pw_long through two ref_clk flip-flops
set_false_path -from [get_ports {on_byp pw_long}]

# reset release

# rst_n and power_on_n reach only the clears of the reset synchronizers. Every other clear is
# released by the synchronizer of its own clock, so its recovery and removal are timed with
# the setup and hold paths, and the variable below keeps OpenSTA's checks of them on. The
# clears that come from another domain (lor, pfd_en into div_clk and lor's clear from
# bypass_clk) are cut by the clock groups. Each clears one flip-flop or a counter that starts
# over, so a release near a clock edge costs at most one count or one lock window.
set ::sta_recovery_removal_checks_enabled 1
set_false_path -from [get_ports {rst_n power_on_n}]

# environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
