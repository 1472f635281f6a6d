`timescale 1ps / 1ps

// ctrl from power-on over the start bench's transistor core, run by ngspice's d_cosim through
// Icarus. d_cosim maps its pin lists onto one input and one output vector, most significant bit first.
module start_top (
  input  logic [18:0] from_analog,
  output logic [27:0] to_analog
);

  localparam addr_ctrl  = 3'd0;
  localparam addr_ratio = 3'd1;
  localparam addr_band  = 3'd2;
  localparam addr_icp   = 3'd3;
  localparam [7:0] enable_manual_start = 8'b0000_1101;

  localparam time bus_half  = 10000;
  localparam time power_on  = 20000;
  localparam release_cycles = 2;

  // transistor side

  wire       ref_clk    = from_analog[18];
  wire       div_clk    = from_analog[17];
  wire       pout       = from_analog[16];
  wire       bypass_clk = from_analog[15];
  wire       on_byp     = from_analog[14];
  wire       pw_long    = from_analog[13];
  wire [4:0] deck_ratio = from_analog[12:8];
  wire [3:0] deck_band  = from_analog[7:4];
  wire [3:0] deck_icp   = from_analog[3:0];

  // the logic

  logic       bus_clk    = 1'b0;
  logic       power_on_n = 1'b1;
  logic       reset_seen = 1'b0;
  logic [2:0] reg_addr   = 3'd0;
  logic [7:0] reg_wdata  = 8'd0;
  logic       reg_we     = 1'b0;
  logic       ended      = 1'b0;
  logic       fault      = 1'b0;

  logic [7:0] reg_rdata;
  logic       lock, lor, bias_en, en, pfd_en, sel_lo, sel_mid, sel_hi, div_rst, sel_byp, por, pw_clr;
  logic [3:0] band, icp;
  logic [2:0] p;
  logic [1:0] s;

  ctrl logic_core (.rst_n(1'b1), .*);

  wire [22:0] words = {sel_byp, pfd_en, div_rst, pw_clr, en, bias_en, por, sel_lo, sel_mid, sel_hi,
                       band, icp, p, s};

  assign to_analog = {words, ended, logic_core.ring_ok, logic_core.cal_error, lock, fault};

  always #(bus_half) bus_clk = ~bus_clk;

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge bus_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge bus_clk);
    reg_we = 1'b0;
  endtask

  // power-on reset and a manual start with the deck's ratio, band and pump code
  initial begin
    #1 power_on_n = 1'b0;
    #1 reset_seen = 1'b1;
    if (^words === 1'bx) begin
      fault = 1'b1;
      $display("start_top: error: the power-on reset leaves the words at %b", words);
    end
    #(power_on) power_on_n = 1'b1;

    if (deck_ratio < 5'd16 || deck_ratio > 5'd25) begin
      fault = 1'b1;
      $display("start_top: error: the deck gives ratio %0d, outside 16 to 25", deck_ratio);
    end

    // the bus domain's reset synchroniser drops writes until its second edge
    repeat (release_cycles) @(posedge bus_clk);
    write_register(addr_ratio, 8'(deck_ratio));
    write_register(addr_band, 8'(deck_band));
    write_register(addr_icp, 8'(deck_icp));
    write_register(addr_ctrl, enable_manual_start);
    $display("start_top: manual start at N = %0d, band %0d, pump code %0d written at %0t ps",
             deck_ratio, deck_band, deck_icp, $time);
  end

  // the transistors must never see an unknown word after the power-on reset
  always @(words) begin
    if (reset_seen && ^words === 1'bx && !fault) begin
      fault = 1'b1;
      $display("start_top: error: at %0t ps the logic drives %b", $time, words);
    end
  end

  // sequence marks

  always @(posedge bias_en) $display("start_top: bias_en at %0t ps", $time);
  always @(posedge en) $display("start_top: en at %0t ps with band %0d, p %0d, s %0d, div_rst %b",
                                $time, band, p, s, div_rst);

  // ring_ok and cal_error are set on the same reference edge, the one that ends the check
  always @(posedge logic_core.ring_ok or posedge logic_core.cal_error) begin
    if (!ended) begin
      ended = 1'b1;
      $display("start_top: ring check %s at %0t ps with %0d pout edges",
               logic_core.cal_error ? "failed" : "passed", $time, logic_core.pout_count);
    end
  end

  always @(negedge por) if (reset_seen) $display("start_top: por low at %0t ps", $time);
  always @(posedge lock) $display("start_top: lock at %0t ps", $time);

endmodule
