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

# crossings

# The clocks are unrelated, and a clock group would cut every crossing. Each ordered pair is
# bounded instead to one period of the clock that takes the crossing, without the clock
# latencies (OpenSTA's form of -datapath_only), and its hold check is cut. Most crossings
# enter two flip-flops of that clock. The divider and prescaler counts with their first halves,
# the gap detector's flag, the start word and the found band and icp are read straight into
# flip-flops of the other domain, which is safe only because each is frozen for several cycles
# before the read, so the bound is all their timing. ring_stop, stop_select and lor reach the
# ring-side ports from bypass_clk and div_clk, within one ref_clk period less the ports' output
# delay.
set clock_periods [dict create ref_clk $ref_period bypass_clk $bypass_period pout $pout_period \
  div_clk $div_period bus_clk $bus_period]
dict for {from from_period} $clock_periods {
  dict for {to to_period} $clock_periods {
    if { $from ne $to } {
      set_max_delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to] $to_period
      set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
    }
  }
}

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
# bypass_clk) have their recovery bounded with the crossings and no removal check. Each clears
# one flip-flop or a counter that starts over, so a release near a clock edge costs at most one
# count or one lock window.
set ::sta_recovery_removal_checks_enabled 1
set_false_path -from [get_ports {rst_n power_on_n}]

# environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
