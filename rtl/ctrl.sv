module ctrl (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       pout,
  input  logic       bypass_clk,
  input  logic       on_byp,
  input  logic       pw_long,
  input  logic       power_on_n,
  input  logic       rst_n,
  input  logic       bus_clk,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       lor,
  output logic       bias_en,
  output logic       en,
  output logic       pfd_en,
  output logic       sel_lo,
  output logic       sel_mid,
  output logic       sel_hi,
  output logic [3:0] band,
  output logic [3:0] icp,
  output logic [2:0] p,
  output logic [1:0] s,
  output logic       div_rst,
  output logic       sel_byp,
  output logic       por,
  output logic       pw_clr
);

  localparam bias_cycles         = 32;
  localparam ring_settle_cycles  = 16;
  localparam ring_cycles         = 4;
  localparam ring_minimum        = 10;
  localparam band_settle_cycles  = 4;
  localparam band_count_cycles   = 32;
  localparam decide_cycles       = 2;
  localparam drain_cycles        = 4;
  localparam band_trials         = 4;
  localparam trim_settle_cycles  = 12;
  localparam trim_count_cycles   = 48;
  localparam final_settle_cycles = 12;
  localparam lock_count_cycles   = 32;
  localparam lock_windows        = 2;
  localparam lor_cycles          = 4;
  localparam absent_cycles       = 16;
  localparam divide_cycles       = 17;
  localparam held_cycles         = 4;
  localparam shutdown_cycles     = 8;
  localparam gain_numerator      = 33;
  localparam ratio_minimum       = 16;
  localparam ratio_maximum       = 25;
  localparam ratio_default       = 20;
  localparam band_default        = 8;
  localparam icp_default         = 8;

  // reference gaps in the counts
  //
  // pout stays under 330 MHz in every count, where the reference toggle holds for 9 samples at
  // most without a gap. Halves of a steady count differ by one edge at most, and the trim limit
  // allows one more for the ring still settling after the tap change.
  localparam gap_samples     = 12;
  localparam band_half_limit = 1;
  localparam trim_half_limit = 2;
  localparam gap_limit       = 4;

  localparam addr_ctrl   = 3'd0;
  localparam addr_ratio  = 3'd1;
  localparam addr_band   = 3'd2;
  localparam addr_icp    = 3'd3;
  localparam addr_status = 3'd4;

  localparam [4:0] step_idle         = 5'd0;
  localparam [4:0] step_bypass       = 5'd1;
  localparam [4:0] step_bias         = 5'd2;
  localparam [4:0] step_ring_settle  = 5'd3;
  localparam [4:0] step_ring_count   = 5'd4;
  localparam [4:0] step_ring_check   = 5'd5;
  localparam [4:0] step_band_settle  = 5'd6;
  localparam [4:0] step_band_count   = 5'd7;
  localparam [4:0] step_band_decide  = 5'd8;
  localparam [4:0] step_low_settle   = 5'd9;
  localparam [4:0] step_low_count    = 5'd10;
  localparam [4:0] step_low_read     = 5'd11;
  localparam [4:0] step_high_settle  = 5'd12;
  localparam [4:0] step_high_count   = 5'd13;
  localparam [4:0] step_high_read    = 5'd14;
  localparam [4:0] step_trim         = 5'd15;
  localparam [4:0] step_divide       = 5'd16;
  localparam [4:0] step_final_settle = 5'd17;
  localparam [4:0] step_lock_count   = 5'd18;
  localparam [4:0] step_lock_decide  = 5'd19;
  localparam [4:0] step_stop         = 5'd20;

  // reset release

  wire reset_n = rst_n & power_on_n;

  logic bus_reset_n;
  logic ref_reset_n;
  logic ref_power_on_n;
  logic bypass_power_on_n;
  logic div_reset_n;
  logic div_power_on_n;
  logic pout_reset_n;

  reset_sync bus_reset (.clk(bus_clk), .rst_n(reset_n), .sync_rst_n(bus_reset_n));

  // the falling-edge flip-flops of ref_clk take the same release, half a cycle after it
  reset_sync ref_reset (.clk(ref_clk), .rst_n(reset_n), .sync_rst_n(ref_reset_n));
  reset_sync ref_power_on (.clk(ref_clk), .rst_n(power_on_n), .sync_rst_n(ref_power_on_n));
  reset_sync bypass_power_on (.clk(bypass_clk), .rst_n(power_on_n), .sync_rst_n(bypass_power_on_n));

  // div_clk and pout only run with the ring, so their domains stay cleared until the ring's
  // first edges, well before a count gate can open
  reset_sync div_reset (.clk(div_clk), .rst_n(reset_n), .sync_rst_n(div_reset_n));
  reset_sync div_power_on (.clk(div_clk), .rst_n(power_on_n), .sync_rst_n(div_power_on_n));
  reset_sync pout_reset (.clk(pout), .rst_n(reset_n), .sync_rst_n(pout_reset_n));

  // bus registers

  logic        handover_done;
  logic        sequence_idle;
  logic        ctrl_bypass;
  logic        ctrl_manual;
  logic        ctrl_enable;
  logic [4:0]  ratio;
  logic [3:0]  band_register;
  logic [3:0]  icp_register;
  logic        bad_ratio;
  logic [7:0]  status_bus;
  logic        cal_done_bus;
  logic        start_toggle;
  logic        start_pending;
  logic        start_ack;
  logic [1:0]  start_ack_bus;
  logic [14:0] start_word;
  logic        bypass_request;
  logic        copy_pending;
  logic        stop_hold;
  logic [1:0]  done_bus;
  logic [1:0]  idle_bus;

  wire ctrl_write    = reg_we && reg_addr == addr_ctrl;
  wire start_write   = ctrl_write && reg_wdata[0];
  wire disable_write = ctrl_write && !reg_wdata[3];
  wire start_free    = start_toggle == start_ack_bus[1];
  wire copy_due      = status_bus[2] && (!cal_done_bus || copy_pending);

  always_ff @(posedge bus_clk or negedge bus_reset_n) begin
    if (!bus_reset_n) begin
      ctrl_bypass   <= 1'b0;
      ctrl_manual   <= 1'b0;
      ctrl_enable   <= 1'b0;
      ratio         <= 5'(ratio_default);
      band_register <= 4'(band_default);
      icp_register  <= 4'(icp_default);
      bad_ratio     <= 1'b0;
    end else if (reg_we) begin
      case (reg_addr)
        addr_ctrl: begin
          ctrl_bypass <= reg_wdata[1];
          ctrl_manual <= reg_wdata[2];
          ctrl_enable <= reg_wdata[3];
        end
        addr_ratio: begin
          if (reg_wdata >= 8'(ratio_minimum) && reg_wdata <= 8'(ratio_maximum)) begin
            ratio     <= reg_wdata[4:0];
            bad_ratio <= 1'b0;
          end else begin
            bad_ratio <= 1'b1;
          end
        end
        addr_band: band_register <= reg_wdata[3:0];
        addr_icp:  icp_register  <= reg_wdata[3:0];
        default: ;
      endcase
    end else if (copy_due) begin
      band_register <= band;
      icp_register  <= icp;
    end
  end

  // The found codes are static once cal_done is set, so they are read across directly. A write
  // in the cycle that would copy them defers the copy to the next cycle without a write.
  always_ff @(posedge bus_clk or negedge bus_reset_n) begin
    if (!bus_reset_n) begin
      cal_done_bus <= 1'b0;
      copy_pending <= 1'b0;
    end else begin
      cal_done_bus <= status_bus[2];
      copy_pending <= copy_due && reg_we;
    end
  end

  // start word, held until the reference domain has taken it

  always_ff @(posedge bus_clk or negedge bus_reset_n) begin
    if (!bus_reset_n) begin
      start_toggle   <= 1'b0;
      start_pending  <= 1'b0;
      start_ack_bus  <= 2'b0;
      start_word     <= {2'b0, 5'(ratio_default), 4'(band_default), 4'(icp_default)};
      bypass_request <= 1'b0;
      stop_hold      <= 1'b0;
      done_bus       <= 2'b0;
      idle_bus       <= 2'b0;
    end else begin
      start_ack_bus <= {start_ack_bus[0], start_ack};

      // stop state through two flip-flops
      done_bus <= {done_bus[0], handover_done};
      idle_bus <= {idle_bus[0], sequence_idle};

      // A disable holds the request until the stop is over, so ref_clk keeps sel_byp high even
      // where its copy of the enable resolves a cycle after its copy of the request.
      stop_hold <= disable_write || (stop_hold && !done_bus[1] && !idle_bus[1]);

      // The start crosses one flip-flop later than the bypass request, so a write that clears
      // bypass with a start would drop sel_byp for a reference cycle under an earlier lock's ring
      // selection. A raised request is held until the reference domain has acknowledged the
      // start, by which time that selection is cleared.
      bypass_request <= (ctrl_write ? reg_wdata[1] : ctrl_bypass) || disable_write || stop_hold ||
                        (bypass_request && (start_write || start_pending || !start_free));

      if (start_write && start_free) begin
        start_word   <= {reg_wdata[3:2], ratio, band_register, icp_register};
        start_toggle <= ~start_toggle;
      end else if (start_write) begin
        start_pending <= 1'b1;
      end else if (start_pending && start_free) begin
        start_word    <= {ctrl_enable, ctrl_manual, ratio, band_register, icp_register};
        start_toggle  <= ~start_toggle;
        start_pending <= 1'b0;
      end
    end
  end

  wire [7:0] status_word = {status_bus[7], bad_ratio, status_bus[5:0]};

  always_comb begin
    case (reg_addr)
      addr_ctrl:   reg_rdata = {4'b0, ctrl_enable, ctrl_manual, ctrl_bypass, 1'b0};
      addr_ratio:  reg_rdata = {3'b0, ratio};
      addr_band:   reg_rdata = {4'b0, band_register};
      addr_icp:    reg_rdata = {4'b0, icp_register};
      addr_status: reg_rdata = status_word;
      default:     reg_rdata = 8'b0;
    endcase
  end

  // reference edge markers

  logic       ref_toggle;
  logic [2:0] ref_divided;

  always_ff @(negedge ref_clk or negedge ref_power_on_n) begin
    if (!ref_power_on_n) begin
      ref_toggle  <= 1'b0;
      ref_divided <= 3'b0;
    end else begin
      ref_toggle  <= ~ref_toggle;
      ref_divided <= ref_divided + 3'd1;
    end
  end

  // requests into ref domain

  logic       ring_stop;
  logic [2:0] start_ref;
  logic [1:0] enable_ref;
  logic [1:0] bypass_ref;
  logic [1:0] pw_long_ref;
  logic [1:0] lor_ref;
  logic [1:0] done_ref;
  logic [1:0] stop_ref;

  always_ff @(posedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      start_ref     <= 3'b0;
      enable_ref    <= 2'b0;
      bypass_ref    <= 2'b0;
      pw_long_ref   <= 2'b0;
      lor_ref       <= 2'b0;
      done_ref      <= 2'b0;
      stop_ref      <= 2'b0;
    end else begin
      start_ref     <= {start_ref[1:0], start_toggle};
      enable_ref    <= {enable_ref[0], ctrl_enable};
      bypass_ref    <= {bypass_ref[0], bypass_request};
      pw_long_ref   <= {pw_long_ref[0], pw_long};
      lor_ref       <= {lor_ref[0], lor};
      done_ref      <= {done_ref[0], handover_done};
      stop_ref      <= {stop_ref[0], ring_stop};
    end
  end

  wire start_request = start_ref[2] ^ start_ref[1];
  wire pw_long_event = pw_long_ref[1];

  assign start_ack = start_ref[2];

  // pw_clr holds the detector's latch clear while the synchronised flag is high, about two
  // reference cycles, so each long pulse is counted once and the latch is ready for the next.
  // A long pulse at the reference edge inside the clear is not seen, which costs nothing unless
  // a lock window ends between it and the pulse that raised the flag.
  assign pw_clr = pw_long_ref[1];

  // edge counters

  logic       pout_request;
  logic       div_request;
  logic       pout_half_request;
  logic       div_half_request;
  logic       gap_request;
  logic [9:0] pout_count;
  logic [9:0] pout_half;
  logic [7:0] div_count;
  logic [7:0] div_half;
  logic       gap_seen;

  gated_counter #(.width(10)) pout_counter (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_reset_n),
    .clk       (pout),
    .rst_n     (pout_reset_n),
    .request   (pout_request),
    .half      (pout_half_request),
    .count     (pout_count),
    .half_count(pout_half)
  );

  gated_counter #(.width(8)) div_counter (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_reset_n),
    .clk       (div_clk),
    .rst_n     (div_reset_n),
    .request   (div_request),
    .half      (div_half_request),
    .count     (div_count),
    .half_count(div_half)
  );

  // pout runs in the band count too, and at a rate above twice the toggle's, where div_clk can
  // alias on it
  gap_detector #(.samples(gap_samples)) pout_gap (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_reset_n),
    .clk       (pout),
    .rst_n     (pout_reset_n),
    .toggle    (ref_toggle),
    .request   (gap_request),
    .gap       (gap_seen)
  );

  // loss of reference in lock

  logic [2:0] ref_div_sync;
  logic [2:0] quiet_count;
  logic       pfd_en_state;
  logic       lor_clear;
  logic       lor_div;
  logic       lor_bypass;
  wire        ref_changed = ref_div_sync[2] ^ ref_div_sync[1];
  wire        quiet_rst_n = div_power_on_n & pfd_en_state;
  wire        lor_rst_n   = div_power_on_n & ~lor_clear;

  // armed only with the detector released, because away from lock div_clk can sample the
  // toggle at an alias of its rate and see no change for many cycles
  always_ff @(posedge div_clk or negedge quiet_rst_n) begin
    if (!quiet_rst_n) begin
      ref_div_sync <= 3'b0;
      quiet_count  <= 3'd0;
    end else begin
      ref_div_sync <= {ref_div_sync[1:0], ref_toggle};
      if (ref_changed)                            quiet_count <= 3'd0;
      else if (quiet_count != 3'(lor_cycles - 1)) quiet_count <= quiet_count + 3'd1;
    end
  end

  // div_clk has no edges while the ring is stopped or the divider held, so lor is cleared
  // from the bypass clock
  always_ff @(posedge div_clk or negedge lor_rst_n) begin
    if (!lor_rst_n)
      lor_div <= 1'b0;
    else if (!ref_changed && quiet_count == 3'(lor_cycles - 1))
      lor_div <= 1'b1;
  end

  assign lor = lor_div | lor_bypass;

  // reference presence and loss during calibration

  logic [2:0] ref_bypass_sync;
  logic [3:0] absent_count;
  logic       ref_present;
  logic [1:0] calibrating_bypass;
  logic [1:0] clear_bypass;
  wire        ref_edge = ref_bypass_sync[2] ^ ref_bypass_sync[1];
  wire        ref_lost = ref_present && !ref_edge && absent_count == 4'(absent_cycles - 1);

  always_ff @(posedge bypass_clk or negedge bypass_power_on_n) begin
    if (!bypass_power_on_n) begin
      ref_bypass_sync <= 3'b0;
      absent_count    <= 4'd0;
      ref_present     <= 1'b0;
      lor_bypass      <= 1'b0;
    end else begin
      ref_bypass_sync <= {ref_bypass_sync[1:0], ref_divided[2]};
      if (ref_edge) begin
        absent_count <= 4'd0;
        ref_present  <= 1'b1;
      end else if (absent_count == 4'(absent_cycles - 1)) begin
        ref_present <= 1'b0;
      end else begin
        absent_count <= absent_count + 4'd1;
      end
      if (clear_bypass[1])
        lor_bypass <= 1'b0;
      else if (ref_lost && calibrating_bypass[1])
        lor_bypass <= 1'b1;
    end
  end

  // handover to bypass

  logic       run_request;
  logic       calibrating;
  logic       clear_request;
  logic       ring_on;
  logic       bias_on;
  logic [1:0] sel_byp_bypass;
  logic [1:0] on_byp_bypass;
  logic [1:0] run_bypass;
  logic [1:0] enable_bypass;
  logic [1:0] ring_on_bypass;
  logic [1:0] bias_on_bypass;
  logic [2:0] held_count;
  logic [3:0] stopped_count;
  logic       run_seen;
  logic       stop_select;
  logic [1:0] stop_select_seen;

  wire stop_wanted = ~run_bypass[1] | ~enable_bypass[1] | lor_bypass;
  wire stopped     = ring_stop | ~ring_on_bypass[1];
  wire run_started = run_bypass[1] & ~run_seen;
  wire safe        = stop_wanted && (held_count == 3'(held_cycles) || stopped_count == 4'(shutdown_cycles));

  // the sel_byp synchronizer starts high because sel_byp is high throughout a power-on reset
  always_ff @(posedge bypass_clk or negedge bypass_power_on_n) begin
    if (!bypass_power_on_n) begin
      sel_byp_bypass     <= 2'b11;
      on_byp_bypass      <= 2'b0;
      run_bypass         <= 2'b0;
      enable_bypass      <= 2'b0;
      ring_on_bypass     <= 2'b0;
      bias_on_bypass     <= 2'b0;
      calibrating_bypass <= 2'b0;
      clear_bypass       <= 2'b0;
      held_count         <= 3'd0;
      stopped_count      <= 4'd0;
      run_seen           <= 1'b0;
      stop_select        <= 1'b1;
      stop_select_seen   <= 2'b11;
      ring_stop          <= 1'b0;
      handover_done      <= 1'b0;
    end else begin
      sel_byp_bypass     <= {sel_byp_bypass[0], sel_byp};
      on_byp_bypass      <= {on_byp_bypass[0], on_byp};
      run_bypass         <= {run_bypass[0], run_request};
      enable_bypass      <= {enable_bypass[0], ctrl_enable};
      ring_on_bypass     <= {ring_on_bypass[0], ring_on};
      bias_on_bypass     <= {bias_on_bypass[0], bias_on};
      calibrating_bypass <= {calibrating_bypass[0], calibrating};
      clear_bypass       <= {clear_bypass[0], clear_request};
      run_seen           <= run_bypass[1];
      stop_select_seen   <= {stop_select_seen[0], stop_select};

      // sel_byp is raised from this domain for a stop, because ref_clk may still lower it for a
      // cycle on its own copies of the enable and the request. It is dropped when the next run
      // starts, which the sequence allows only once the stop is over.
      if (run_started)      stop_select <= 1'b0;
      else if (stop_wanted) stop_select <= 1'b1;

      // The count waits until sel_byp has been sampled with stop_select up. A stale on_byp dips
      // once the mux takes the new select, which restarts the count.
      if (!stop_wanted || !stop_select_seen[1] || !sel_byp_bypass[1] || !on_byp_bypass[1])
        held_count <= 3'd0;
      else if (held_count != 3'(held_cycles))
        held_count <= held_count + 3'd1;

      if (!stop_wanted || !stopped)                  stopped_count <= 4'd0;
      else if (stopped_count != 4'(shutdown_cycles)) stopped_count <= stopped_count + 4'd1;

      // ring_stop stops a ring that the reference domain cannot stop itself, and lasts until
      // that domain has turned the bias off
      ring_stop     <= bias_on_bypass[1] && (ring_stop || safe);
      handover_done <= safe && (ring_stop || !bias_on_bypass[1]);
    end
  end

  assign lor_clear = clear_bypass[1];

  // sequencer

  logic [4:0]  step;
  logic [7:0]  timer;
  logic [4:0]  ratio_ref;
  logic [3:0]  band_manual;
  logic [3:0]  icp_manual;
  logic [3:0]  band_code;
  logic [2:0]  band_step;
  logic [1:0]  band_trial;
  logic [3:0]  best_band;
  logic [7:0]  best_error;
  logic [3:0]  icp_code;
  logic [9:0]  low_count;
  logic [9:0]  high_count;
  logic [11:0] remainder;
  logic [10:0] divisor;
  logic [4:0]  quotient;
  logic        manual_run;
  logic        ring_ok;
  logic        cal_done;
  logic        cal_error;
  logic        lock_state;
  logic [1:0]  good_windows;
  logic        pw_long_seen;
  logic        pll_selected;
  logic [1:0]  gap_count;

  wire [7:0] band_error = (div_count >= 8'(band_count_cycles)) ?
                          div_count - 8'(band_count_cycles) :
                          8'(band_count_cycles) - div_count;
  wire       band_fast    = div_count > 8'(band_count_cycles);
  wire       band_better  = band_trial == 2'd0 || band_error < best_error;
  wire [7:0] div_rest     = div_count - div_half;
  wire [9:0] pout_rest    = pout_count - pout_half;
  wire [7:0] div_spread   = (div_half >= div_rest) ? div_half - div_rest : div_rest - div_half;
  wire [9:0] pout_spread  = (pout_half >= pout_rest) ? pout_half - pout_rest : pout_rest - pout_half;
  // the detector's flag and both halves are frozen in their own domains before they are read
  wire       band_gap     = gap_seen || div_spread > 8'(band_half_limit);
  wire       trim_gap     = gap_seen || pout_spread > 10'(trim_half_limit);
  wire       gap_final    = gap_count == 2'(gap_limit - 1);
  wire [9:0] target_count = 10'(ratio_ref) * 10'(trim_count_cycles / 4);
  wire [9:0] gain_span    = high_count - low_count;
  wire       calibrating_step = step >= step_bias && step <= step_final_settle;
  wire       window_end   = step == step_lock_decide && timer == 8'(drain_cycles - 1);
  wire       window_good  = div_count == 8'(lock_count_cycles) && !pw_long_seen && !pw_long_event &&
                            !lor_ref[1];
  wire       lock_found   = window_end && window_good && good_windows == 2'(lock_windows - 1);
  // The start is taken on the enable written with it, because the enable's synchronizer can
  // resolve a cycle after the start toggle's and would drop a start that the bus saw acknowledged.
  wire       start_taken  = start_request && start_word[14];

  always_ff @(posedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      step         <= step_stop;
      timer        <= 8'd0;
      ratio_ref    <= 5'(ratio_default);
      band_manual  <= 4'(band_default);
      icp_manual   <= 4'(icp_default);
      band_code    <= 4'(band_default);
      band_step    <= 3'd4;
      band_trial   <= 2'd0;
      best_band    <= 4'(band_default);
      best_error   <= 8'd0;
      icp_code     <= 4'(icp_default);
      low_count    <= 10'd0;
      high_count   <= 10'd0;
      remainder    <= 12'd0;
      divisor      <= 11'd0;
      quotient     <= 5'd0;
      manual_run   <= 1'b0;
      ring_ok      <= 1'b0;
      cal_done     <= 1'b0;
      cal_error    <= 1'b0;
      lock_state   <= 1'b0;
      good_windows <= 2'd0;
      pw_long_seen <= 1'b0;
      gap_count    <= 2'd0;
    end else if (start_taken) begin
      step         <= step_bypass;
      timer        <= 8'd0;
      manual_run   <= start_word[13];
      ratio_ref    <= start_word[12:8];
      band_manual  <= start_word[7:4];
      icp_manual   <= start_word[3:0];
      cal_done     <= 1'b0;
      cal_error    <= 1'b0;
      lock_state   <= 1'b0;
      good_windows <= 2'd0;
      gap_count    <= 2'd0;
    end else if (!enable_ref[1] && step != step_idle && step != step_stop) begin
      step         <= step_stop;
      timer        <= 8'd0;
      lock_state   <= 1'b0;
      good_windows <= 2'd0;
    end else if (lor_ref[1] && calibrating_step) begin
      step  <= step_stop;
      timer <= 8'd0;
    end else begin
      timer <= timer + 8'd1;
      case (step)

        // the bias must be seen off by the bypass clock before it comes back, or a ring_stop
        // raised during this step would never clear
        step_bypass: begin
          timer <= 8'd0;
          if (done_ref[1] && !stop_ref[1] && !lor_ref[1]) begin
            step      <= step_bias;
            ring_ok   <= 1'b0;
            band_code <= 4'(band_default);
          end
        end

        // bias alone, so the floor filter settles before the ring starts
        step_bias:
          if (stop_ref[1]) begin
            timer <= 8'd0;
          end else if (timer == 8'(bias_cycles - 1)) begin
            step  <= step_ring_settle;
            timer <= 8'd0;
          end

        step_ring_settle:
          if (timer == 8'(ring_settle_cycles - 1)) begin
            step  <= step_ring_count;
            timer <= 8'd0;
          end

        // ring check
        step_ring_count:
          if (timer == 8'(ring_cycles - 1)) begin
            step  <= step_ring_check;
            timer <= 8'd0;
          end

        step_ring_check:
          if (timer == 8'(drain_cycles - 1)) begin
            timer <= 8'd0;
            if (pout_count < 10'(ring_minimum)) begin
              cal_error <= 1'b1;
              step      <= step_idle;
            end else if (manual_run) begin
              ring_ok   <= 1'b1;
              band_code <= band_manual;
              icp_code  <= icp_manual;
              step      <= step_final_settle;
            end else begin
              ring_ok    <= 1'b1;
              band_code  <= 4'(band_default);
              band_step  <= 3'd4;
              band_trial <= 2'd0;
              step       <= step_band_settle;
            end
          end

        // band search
        step_band_settle:
          if (timer == 8'(band_settle_cycles - 1)) begin
            step  <= step_band_count;
            timer <= 8'd0;
          end

        step_band_count:
          if (timer == 8'(band_count_cycles - 1)) begin
            step  <= step_band_decide;
            timer <= 8'd0;
          end

        // the search never visits band 0 on its own, so a band 1 still too fast steps down once more
        step_band_decide:
          if (timer == 8'(drain_cycles + decide_cycles - 1)) begin
            timer <= 8'd0;
            if (band_gap && gap_final) begin
              cal_error <= 1'b1;
              ring_ok   <= 1'b0;
              step      <= step_idle;
            end else if (band_gap) begin
              gap_count <= gap_count + 2'd1;
              step      <= step_band_settle;
            end else begin
              if (band_better) begin
                best_band  <= band_code;
                best_error <= band_error;
              end
              if (band_trial == 2'(band_trials - 1)) begin
                if (band_code == 4'd1 && band_fast) band_code <= 4'd0;
                else if (!band_better)              band_code <= best_band;
                step <= step_low_settle;
              end else begin
                if (band_fast) band_code <= band_code - 4'(band_step);
                else           band_code <= band_code + 4'(band_step);
                band_step  <= band_step >> 1;
                band_trial <= band_trial + 2'd1;
                step       <= step_band_settle;
              end
            end
          end

        // gain trim low
        step_low_settle:
          if (timer == 8'(trim_settle_cycles - 1)) begin
            step  <= step_low_count;
            timer <= 8'd0;
          end

        step_low_count:
          if (timer == 8'(trim_count_cycles - 1)) begin
            step  <= step_low_read;
            timer <= 8'd0;
          end

        step_low_read:
          if (timer == 8'(drain_cycles - 1)) begin
            timer <= 8'd0;
            if (trim_gap && gap_final) begin
              cal_error <= 1'b1;
              ring_ok   <= 1'b0;
              step      <= step_idle;
            end else if (trim_gap) begin
              gap_count <= gap_count + 2'd1;
              step      <= step_low_settle;
            end else begin
              low_count <= pout_count;
              step      <= step_high_settle;
            end
          end

        // gain trim high
        step_high_settle:
          if (timer == 8'(trim_settle_cycles - 1)) begin
            step  <= step_high_count;
            timer <= 8'd0;
          end

        step_high_count:
          if (timer == 8'(trim_count_cycles - 1)) begin
            step  <= step_high_read;
            timer <= 8'd0;
          end

        step_high_read:
          if (timer == 8'(drain_cycles - 1)) begin
            timer <= 8'd0;
            if (trim_gap && gap_final) begin
              cal_error <= 1'b1;
              ring_ok   <= 1'b0;
              step      <= step_idle;
            end else if (trim_gap) begin
              gap_count <= gap_count + 2'd1;
              step      <= step_high_settle;
            end else begin
              high_count <= pout_count;
              step       <= step_trim;
            end
          end

        // band check and gain code
        step_trim: begin
          timer <= 8'd0;
          if (high_count <= low_count || target_count < low_count || target_count > high_count) begin
            cal_error <= 1'b1;
            ring_ok   <= 1'b0;
            step      <= step_idle;
          end else begin
            remainder <= 12'(ratio_ref) * 12'(2 * gain_numerator) + 12'(gain_span);
            divisor   <= {gain_span, 1'b0};
            quotient  <= 5'd0;
            step      <= step_divide;
          end
        end

        // round(K·N / ΔC) by subtraction, over a fixed number of cycles
        step_divide: begin
          if (remainder >= 12'(divisor) && quotient != 5'd16) begin
            remainder <= remainder - 12'(divisor);
            quotient  <= quotient + 5'd1;
          end
          if (timer == 8'(divide_cycles - 1)) begin
            icp_code <= (quotient == 5'd0) ? 4'd0 : 4'(quotient - 5'd1);
            step     <= step_final_settle;
            timer    <= 8'd0;
          end
        end

        // back to the middle tap
        step_final_settle:
          if (timer == 8'(final_settle_cycles - 1)) begin
            cal_done     <= 1'b1;
            pw_long_seen <= 1'b0;
            step         <= step_lock_count;
            timer        <= 8'd0;
          end

        // lock windows
        step_lock_count: begin
          if (pw_long_event) pw_long_seen <= 1'b1;
          if (timer == 8'(lock_count_cycles - 1)) begin
            step  <= step_lock_decide;
            timer <= 8'd0;
          end
        end

        step_lock_decide: begin
          if (pw_long_event) pw_long_seen <= 1'b1;
          if (window_end) begin
            timer        <= 8'd0;
            pw_long_seen <= 1'b0;
            step         <= step_lock_count;
            if (window_good) begin
              if (good_windows != 2'(lock_windows)) good_windows <= good_windows + 2'd1;
              if (lock_found) lock_state <= 1'b1;
            end else begin
              good_windows <= 2'd0;
              lock_state   <= 1'b0;
            end
          end
        end

        // ring shutdown
        step_stop: begin
          timer <= 8'd0;
          if (done_ref[1]) begin
            step    <= step_idle;
            ring_ok <= 1'b0;
          end
        end

        default: timer <= 8'd0;
      endcase
    end
  end

  // ring selection, dropped at once by lor
  wire select_rst_n = ref_reset_n & ~lor;

  always_ff @(posedge ref_clk or negedge select_rst_n) begin
    if (!select_rst_n)
      pll_selected <= 1'b0;
    else if (start_taken || !enable_ref[1])
      pll_selected <= 1'b0;
    else if (lock_found)
      pll_selected <= 1'b1;
  end

  // step outputs

  wire trim_low  = step == step_low_settle || step == step_low_count || step == step_low_read;
  wire trim_high = step == step_high_settle || step == step_high_count || step == step_high_read;
  wire released  = step == step_lock_count || step == step_lock_decide;
  wire band_run  = step == step_band_settle || step == step_band_count || step == step_band_decide;
  wire powered   = step != step_idle && step != step_bypass && step != step_stop;
  wire waiting   = (step == step_bypass || step == step_stop) && !done_ref[1];
  wire trimming  = step == step_low_count || step == step_high_count;

  logic div_rst_state;
  logic ring_checked;

  always_ff @(posedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      pout_request      <= 1'b0;
      div_request       <= 1'b0;
      pout_half_request <= 1'b0;
      div_half_request  <= 1'b0;
      gap_request       <= 1'b0;
      run_request       <= 1'b0;
      calibrating       <= 1'b0;
      clear_request     <= 1'b0;
      sequence_idle     <= 1'b0;
    end else begin
      pout_request      <= step == step_ring_count || trimming;
      div_request       <= step == step_band_count || step == step_lock_count;
      pout_half_request <= trimming && timer >= 8'(trim_count_cycles / 2);
      div_half_request  <= step == step_band_count && timer >= 8'(band_count_cycles / 2);
      gap_request       <= step == step_band_count || trimming;
      run_request       <= powered;
      calibrating       <= calibrating_step;
      clear_request     <= step == step_bypass;
      sequence_idle     <= step == step_idle;
    end
  end

  // nothing that sets the ring's frequency may change until the output is confirmed on
  // the bypass clock, so only a power-on reset clears these at once
  always_ff @(posedge ref_clk or negedge ref_power_on_n) begin
    if (!ref_power_on_n) begin
      sel_lo        <= 1'b0;
      sel_mid       <= 1'b1;
      sel_hi        <= 1'b0;
      pfd_en_state  <= 1'b0;
      div_rst_state <= 1'b1;
      band          <= 4'(band_default);
      icp           <= 4'(icp_default);
      p             <= 3'(ratio_default / 4);
      s             <= 2'(ratio_default % 4);
      ring_on       <= 1'b0;
      bias_on       <= 1'b0;
      ring_checked  <= 1'b0;
    end else if (!waiting) begin
      sel_lo        <= trim_low;
      sel_hi        <= trim_high;
      sel_mid       <= !(trim_low || trim_high || released);
      pfd_en_state  <= released;
      div_rst_state <= !(released || band_run);
      band          <= band_code;
      icp           <= icp_code;
      p             <= ratio_ref[4:2];
      s             <= ratio_ref[1:0];
      ring_on       <= powered && step != step_bias;
      bias_on       <= powered;
      ring_checked  <= ring_ok;
    end
  end

  assign en      = ring_on & ~ring_stop;
  assign bias_en = bias_on & ~ring_stop;
  assign pfd_en  = pfd_en_state & ~lor & ~ring_stop;
  assign div_rst = div_rst_state | ring_stop;
  assign lock    = lock_state & ~lor;
  assign sel_byp = ~pll_selected | bypass_ref[1] | stop_select;
  assign por     = ~en | ~ring_checked;

  // status into bus domain

  logic [7:0] status_sync [2];

  always_ff @(posedge bus_clk or negedge bus_reset_n) begin
    if (!bus_reset_n) begin
      status_sync[0] <= 8'b0;
      status_sync[1] <= 8'b0;
    end else begin
      status_sync[0] <= {ref_present, 1'b0, ring_ok, on_byp, cal_error, cal_done, lor, lock};
      status_sync[1] <= status_sync[0];
    end
  end

  assign status_bus = status_sync[1];

endmodule
