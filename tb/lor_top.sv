`timescale 1ps / 1ps

// ctrl inside the lor testbench's transistor loop, run by ngspice's d_cosim through Icarus.
// d_cosim maps its pin lists onto one input and one output vector, most significant bit first.
module lor_top (
  input  logic [25:0] from_analog,
  output logic [7:0]  to_analog
);

  localparam addr_ctrl  = 3'd0;
  localparam addr_ratio = 3'd1;
  localparam addr_band  = 3'd2;
  localparam addr_icp   = 3'd3;
  localparam [7:0] enable_manual_start = 8'b0000_1101;

  localparam time start_half  = 200;
  localparam time pout_half   = 50;
  localparam time bypass_half = 260;
  localparam time power_on    = 2000;
  localparam locked_cycles    = 4;
  localparam release_cycles   = 2;

  // transistor side

  wire       ref_in      = from_analog[25];
  wire       div_in      = from_analog[24];
  wire       pout_in     = from_analog[23];
  wire       bypass_in   = from_analog[22];
  wire       on_byp_in   = from_analog[21];
  wire       pw_long_in  = from_analog[20];
  wire       handover    = from_analog[19];
  wire [18:0] deck_words = from_analog[18:0];
  wire [3:0] deck_band   = from_analog[12:9];
  wire [3:0] deck_icp    = from_analog[8:5];
  wire [2:0] deck_p      = from_analog[4:2];
  wire [1:0] deck_s      = from_analog[1:0];

  // the logic

  logic       start_ref    = 1'b0;
  logic       start_pout   = 1'b0;
  logic       start_bypass = 1'b0;
  logic       bus_clk      = 1'b0;
  logic       starting     = 1'b1;
  logic       power_on_n;
  logic [2:0] reg_addr     = 3'd0;
  logic [7:0] reg_wdata    = 8'd0;
  logic       reg_we       = 1'b0;
  logic       ref_live     = 1'b0;
  logic       div_live     = 1'b0;
  logic       pout_live    = 1'b0;
  logic       bypass_live  = 1'b0;
  logic       handed       = 1'b0;
  logic       fault        = 1'b0;

  wire ref_clk    = ref_live ? ref_in : start_ref;
  wire div_clk    = div_live ? div_in : start_ref;
  wire pout       = pout_live ? pout_in : start_pout;
  wire bypass_clk = bypass_live ? bypass_in : start_bypass;

  logic [7:0] reg_rdata;
  logic       lock, lor, bias_en, en, pfd_en, sel_lo, sel_mid, sel_hi, div_rst, sel_byp, por, pw_clr;
  logic [3:0] band, icp;
  logic [2:0] p;
  logic [1:0] s;

  // the mux acknowledges the select at once until the transistors take over
  wire on_byp  = handed ? on_byp_in : sel_byp;
  wire pw_long = handed ? pw_long_in : 1'b0;

  ctrl logic_core (.rst_n(1'b1), .*);

  wire [18:0] logic_words = {en, bias_en, por, sel_lo, sel_mid, sel_hi, band, icp, p, s};

  // Until the hand-over the loop is held as the sequence leaves it, with the detector and the
  // divider held in reset as the loop deck starts them. pw_clr is held high meanwhile, because
  // the pulse-width detector's latch can come out of the operating point set and ctrl reads
  // pw_long only from the hand-over on. Each clock then stops on its low phase.
  assign to_analog = handed ? {sel_byp, pfd_en, div_rst, pw_clr, lor, lock, 1'b1, fault}
                            : {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, fault};

  // start clocks

  initial while (starting || start_ref) #(start_half) start_ref = ~start_ref;
  initial while (starting || start_pout) #(pout_half) start_pout = ~start_pout;
  initial while (starting || start_bypass) #(bypass_half) start_bypass = ~start_bypass;
  initial while (starting || bus_clk) #(start_half) bus_clk = ~bus_clk;

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge bus_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge bus_clk);
    reg_we = 1'b0;
  endtask

  // power-on reset, the deck's codes in manual mode, and the sequence up to two lock windows
  initial begin
    power_on_n = 1'b1;
    #1 power_on_n = 1'b0;
    #(power_on) power_on_n = 1'b1;

    // the bus domain's reset synchroniser drops writes until its second edge
    repeat (release_cycles) @(posedge bus_clk);
    write_register(addr_ratio, 8'(4 * deck_p + deck_s));
    write_register(addr_band, 8'(deck_band));
    write_register(addr_icp, 8'(deck_icp));
    write_register(addr_ctrl, enable_manual_start);
    wait (lock === 1'b1 && sel_byp === 1'b0);
    $display("lor_top: locked on the start clocks at %0t ps", $time);
    repeat (locked_cycles) @(posedge start_ref);
    starting = 1'b0;
  end

  // hand-over to the transistors

  initial begin
    wait (handover === 1'b1);
    if (starting) begin
      fault    = 1'b1;
      starting = 1'b0;
      $display("lor_top: error: no lock on the start clocks by the hand-over at %0t ps", $time);
    end
    if (logic_words !== deck_words || pfd_en !== 1'b1 || div_rst !== 1'b0 || sel_byp !== 1'b0 ||
        lor !== 1'b0) begin
      fault = 1'b1;
      $display("lor_top: error: at the hand-over the logic drives %b, pfd_en %b, div_rst %b, sel_byp %b, lor %b where the deck holds %b",
               logic_words, pfd_en, div_rst, sel_byp, lor, deck_words);
    end
    handed = 1'b1;
    $display("lor_top: handed over at %0t ps", $time);
  end

  initial begin
    wait (handed);
    if (ref_in) @(negedge ref_in);
    ref_live = 1'b1;
  end

  initial begin
    wait (handed);
    if (div_in) @(negedge div_in);
    div_live = 1'b1;
  end

  initial begin
    wait (handed);
    if (pout_in) @(negedge pout_in);
    pout_live = 1'b1;
  end

  initial begin
    wait (handed);
    if (bypass_in) @(negedge bypass_in);
    bypass_live = 1'b1;
  end

  // the deck's words must stay what the logic drives
  always @(logic_words or deck_words) begin
    if (handed && logic_words !== deck_words && !fault) begin
      fault = 1'b1;
      $display("lor_top: error: at %0t ps the logic drives %b where the deck holds %b",
               $time, logic_words, deck_words);
    end
  end

  always @(posedge lor) $display("lor_top: lor at %0t ps", $time);

endmodule
