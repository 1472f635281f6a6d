// the gate is launched on ref_clk's falling edge, because in lock the counted clock's rising
// edges coincide with ref_clk's
module gated_counter #(
  parameter int width = 8
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             clk,
  input  logic             rst_n,
  input  logic             request,
  input  logic             half,
  output logic [width-1:0] count,
  output logic [width-1:0] half_count
);

  logic       gate;
  logic [2:0] gate_sync;
  logic       half_gate;
  logic [2:0] half_sync;

  // the half-way mark takes the gate's path, so both halves are cut by the same synchroniser
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gate      <= 1'b0;
      half_gate <= 1'b0;
    end else begin
      gate      <= request;
      half_gate <= half;
    end
  end

  // At the trim counter's 330 MHz a whole-width increment missed setup at the slow corner, so
  // the upper bits step on a registered flag that the lower bits are all ones, and the hold at
  // all ones is flagged a count early.
  localparam int low_width = 4;

  logic full;
  logic low_full;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_sync  <= 3'b0;
      half_sync  <= 3'b0;
      count      <= '0;
      half_count <= '0;
      full       <= 1'b0;
      low_full   <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[1:0], gate};
      half_sync <= {half_sync[1:0], half_gate};

      // edges before the mark, frozen until the next count's mark
      if (half_sync[1] && !half_sync[2]) half_count <= count;

      if (gate_sync[1] && !gate_sync[2]) begin
        count    <= width'(1);
        full     <= 1'b0;
        low_full <= 1'b0;
      end else if (gate_sync[1] && !full) begin
        count[low_width-1:0] <= count[low_width-1:0] + low_width'(1);
        if (low_full)
          count[width-1:low_width] <= count[width-1:low_width] + (width - low_width)'(1);
        low_full <= count[low_width-1:0] == {{(low_width - 1){1'b1}}, 1'b0};
        full     <= count == {{(width - 1){1'b1}}, 1'b0};
      end
    end
  end

endmodule
