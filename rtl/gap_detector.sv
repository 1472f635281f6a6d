// The flag is cleared when the watch opens and frozen once it closes, so ref_clk reads it
// across as a static value.
module gap_detector #(
  parameter int samples = 12
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic clk,
  input  logic rst_n,
  input  logic toggle,
  input  logic request,
  output logic gap
);

  localparam int run_width = $clog2(samples);

  logic                 watch;
  logic [2:0]           watch_sync;
  logic [2:0]           toggle_sync;
  logic [run_width-1:0] run;

  // launched like the count gates, so the watch spans the counted window
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) watch <= 1'b0;
    else            watch <= request;
  end

  // watch and toggle through two flip-flops each
  wire changed = toggle_sync[2] ^ toggle_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      watch_sync  <= 3'b0;
      toggle_sync <= 3'b0;
      run         <= '0;
      gap         <= 1'b0;
    end else begin
      watch_sync  <= {watch_sync[1:0], watch};
      toggle_sync <= {toggle_sync[1:0], toggle};
      if (watch_sync[1] && !watch_sync[2]) begin
        run <= '0;
        gap <= 1'b0;
      end else if (watch_sync[1]) begin
        if (changed)                             run <= '0;
        else if (run == run_width'(samples - 1)) gap <= 1'b1;
        else                                     run <= run + run_width'(1);
      end
    end
  end

endmodule
