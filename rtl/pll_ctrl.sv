// PLL control logic

module pll_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [3:0] phase,
  input  logic       tune_low,
  input  logic       tune_high,
  output logic [3:0] band,
  output logic       hold,
  output logic       en,
  output logic       lock,
  output logic       cal_fail,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata
);

  import pll_ctrl_pkg::*;

  typedef enum logic [2:0] {
    STARTUP,
    SETTLE,
    MEASURE,
    RELEASE,
    ACQUIRE,
    LOCKED,
    FAILED
  } state_t;

  // position in the legal Johnson sequence, with bit 3 set for a legal code
  function automatic logic [3:0] johnson_index(input logic [3:0] code);
    case (code)
      4'b0000: return 4'b1000;
      4'b0001: return 4'b1001;
      4'b0011: return 4'b1010;
      4'b0111: return 4'b1011;
      4'b1111: return 4'b1100;
      4'b1110: return 4'b1101;
      4'b1100: return 4'b1110;
      4'b1000: return 4'b1111;
      default: return 4'b0000;
    endcase
  endfunction

  function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  function automatic logic [2:0] binary_to_gray(input logic [2:0] count);
    return count ^ (count >> 1);
  endfunction

  function automatic logic signed [9:0] magnitude(input logic signed [9:0] value);
    return value < 0 ? -value : value;
  endfunction

  // synchronize the reset release
  logic [1:0] clk_reset_pipe;
  logic [1:0] fb_reset_pipe;
  logic clk_rst_n;
  logic fb_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clk_reset_pipe <= 2'b00;
    else clk_reset_pipe <= {clk_reset_pipe[0], 1'b1};

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_pipe <= 2'b00;
    else fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

  assign clk_rst_n = clk_reset_pipe[1];
  assign fb_rst_n = fb_reset_pipe[1];

  // count fb cycles in Gray code
  logic [2:0] fb_binary;
  logic [2:0] fb_gray;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_binary <= 3'd0;
      fb_gray <= 3'd0;
    end else begin
      fb_binary <= fb_binary + 3'd1;
      fb_gray <= binary_to_gray(fb_binary + 3'd1);
    end

  // reference watchdog
  // It runs on fb so that it still works when the reference, and with it clk, has stopped.
  // The quiet count starts two fb cycles after the last clk edge, behind the synchronizer, so it
  // stops two short of WATCHDOG_FB_CYCLES. ref_missing stays set for WATCHDOG_CLEAR_TOGGLES
  // toggles after clk returns, long enough for the clk domain to see it through its synchronizer.
  logic clk_toggle;
  logic [2:0] toggle_pipe;
  logic [4:0] quiet_cycles;
  logic [3:0] returned_toggles;
  logic ref_missing;
  logic toggle_seen;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) clk_toggle <= 1'b0;
    else clk_toggle <= ~clk_toggle;

  assign toggle_seen = toggle_pipe[2] ^ toggle_pipe[1];

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggle_pipe <= 3'd0;
      quiet_cycles <= 5'd0;
      returned_toggles <= 4'd0;
      ref_missing <= 1'b0;
    end else begin
      toggle_pipe <= {toggle_pipe[1:0], clk_toggle};
      if (toggle_seen) begin
        quiet_cycles <= 5'd0;
        if (ref_missing) begin
          if (returned_toggles == 4'(WATCHDOG_CLEAR_TOGGLES - 1)) begin
            ref_missing <= 1'b0;
            returned_toggles <= 4'd0;
          end else begin
            returned_toggles <= returned_toggles + 4'd1;
          end
        end
      end else if (quiet_cycles == 5'(WATCHDOG_FB_CYCLES - 3)) begin
        ref_missing <= 1'b1;
        returned_toggles <= 4'd0;
      end else begin
        quiet_cycles <= quiet_cycles + 5'd1;
      end
    end

  // synchronize the inputs
  logic [3:0] phase_meta, phase_sync;
  logic [2:0] gray_meta, gray_sync;
  logic [1:0] tune_meta, tune_sync;
  logic missing_meta, missing_sync, missing_seen;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      phase_meta <= 4'd0;
      phase_sync <= 4'd0;
      gray_meta <= 3'd0;
      gray_sync <= 3'd0;
      tune_meta <= 2'd0;
      tune_sync <= 2'd0;
      missing_meta <= 1'b0;
      missing_sync <= 1'b0;
      missing_seen <= 1'b0;
    end else begin
      phase_meta <= phase;
      phase_sync <= phase_meta;
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      tune_meta <= {tune_high, tune_low};
      tune_sync <= tune_meta;
      missing_meta <= ref_missing;
      missing_sync <= missing_meta;
      missing_seen <= missing_sync;
    end

  // take the steps between samples
  // The state moves 16 steps a clk cycle at 6.4 GHz, so the wrapped difference of the indices,
  // read as a signed 3-bit number, is the step beyond that.
  logic [3:0] phase_last;
  logic [2:0] gray_last;
  logic [3:0] index_now, index_last;
  logic signed [2:0] step;
  logic [2:0] fb_delta;
  logic sample_bad;

  assign index_now = johnson_index(phase_sync);
  assign index_last = johnson_index(phase_last);

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      phase_last <= 4'd0;
      gray_last <= 3'd0;
      step <= 3'sd0;
      fb_delta <= 3'd0;
      sample_bad <= 1'b0;
    end else begin
      phase_last <= phase_sync;
      gray_last <= gray_sync;
      step <= $signed(index_now[2:0] - index_last[2:0]);
      fb_delta <= gray_to_binary(gray_sync) - gray_to_binary(gray_last);
      sample_bad <= !(index_now[3] && index_last[3]);
    end

  // sum a window
  logic start_request;
  logic ref_event;
  logic restart;
  logic window_start;
  logic window_run;
  logic window_done;
  logic [6:0] window_left;
  logic signed [9:0] window_offset;
  logic [9:0] window_count;
  logic window_bad;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      window_run <= 1'b0;
      window_done <= 1'b0;
      window_left <= 7'd0;
      window_offset <= 10'sd0;
      window_count <= 10'd0;
      window_bad <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (window_start) begin
        window_run <= 1'b1;
        window_left <= 7'(WINDOW_CYCLES - 1);
        window_offset <= {{7{step[2]}}, step};
        window_count <= {7'd0, fb_delta};
        window_bad <= sample_bad;
      end else if (restart) begin
        window_run <= 1'b0;
      end else if (window_run) begin
        window_offset <= window_offset + {{7{step[2]}}, step};
        window_count <= window_count + {7'd0, fb_delta};
        window_bad <= window_bad | sample_bad;
        window_left <= window_left - 7'd1;
        if (window_left == 7'd1) begin
          window_run <= 1'b0;
          window_done <= 1'b1;
        end
      end
    end

  // judge the window
  state_t state;
  logic signed [11:0] drift;
  logic signed [11:0] drift_next;
  logic offset_small;
  logic count_near;
  logic count_in_span;
  logic window_pass;
  logic lock_holds;
  logic too_fast;
  logic locking;
  logic [1:0] passed_windows;

  assign offset_small = window_offset >= -OFFSET_TOLERANCE && window_offset <= OFFSET_TOLERANCE;
  assign count_near = window_count >= 10'(FB_COUNT_TARGET - FB_COUNT_TOLERANCE)
                   && window_count <= 10'(FB_COUNT_TARGET + FB_COUNT_TOLERANCE);
  assign count_in_span = window_count >= 10'(FB_COUNT_MIN) && window_count <= 10'(FB_COUNT_MAX);
  assign window_pass = !window_bad && offset_small && count_near;
  assign drift_next = drift + {{2{window_offset[9]}}, window_offset};
  assign lock_holds = !window_bad && count_near && drift_next >= -DRIFT_LIMIT && drift_next <= DRIFT_LIMIT;
  assign too_fast = window_offset > 0;
  assign locking = window_pass && passed_windows == 2'(LOCK_WINDOWS - 1);

  // register block
  logic auto_recal;
  logic override_enable;
  logic [3:0] override_band;
  logic lock_state;
  logic lost_lock;
  logic ref_lost;
  logic cal_done;
  logic tune_edge;
  logic signed [7:0] last_offset;

  assign start_request = reg_write && reg_addr == ADDR_CONTROL && reg_wdata[0];
  assign ref_event = missing_sync && !missing_seen;
  assign restart = start_request || missing_sync;
  assign tune_edge = lock_state && (tune_sync[0] || tune_sync[1]);

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {5'd0, override_enable, auto_recal, 1'b0};
      ADDR_OVERRIDE: reg_rdata = {4'd0, override_band};
      ADDR_STATUS: reg_rdata = {2'd0, tune_edge, cal_fail, cal_done, ref_lost, lost_lock, lock_state};
      ADDR_BAND: reg_rdata = {4'd0, band};
      ADDR_OFFSET: reg_rdata = last_offset;
      default: reg_rdata = 8'd0;
    endcase
  end

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      auto_recal <= 1'b0;
      override_enable <= 1'b0;
      override_band <= PRESET_BAND;
      last_offset <= 8'sd0;
    end else begin
      if (reg_write && reg_addr == ADDR_CONTROL) begin
        auto_recal <= reg_wdata[1];
        override_enable <= reg_wdata[2];
      end
      if (reg_write && reg_addr == ADDR_OVERRIDE) override_band <= reg_wdata[3:0];
      if (window_done) begin
        if (window_offset > 127) last_offset <= 8'sd127;
        else if (window_offset < -127) last_offset <= -8'sd127;
        else last_offset <= window_offset[7:0];
      end
    end

  // sequencer
  logic [9:0] timer;
  logic [9:0] since_release;
  logic [2:0] search_step;
  logic [3:0] candidate_band;
  logic signed [9:0] candidate_offset;
  logic [3:0] search_mask;
  logic [3:0] final_band;
  logic signed [9:0] final_offset;
  logic beyond_edge;

  assign search_mask = 4'b1000 >> search_step;

  // pick the nearer band and test the end bands
  always_comb begin
    if (search_step == 3'd4 && magnitude(candidate_offset) <= magnitude(window_offset)) begin
      final_band = candidate_band;
      final_offset = candidate_offset;
    end else begin
      final_band = band;
      final_offset = window_offset;
    end
    beyond_edge = (final_band == 4'd0 && final_offset < -EDGE_OFFSET_LIMIT)
               || (final_band == 4'd15 && final_offset > EDGE_OFFSET_LIMIT);
  end

  always_comb begin
    window_start = 1'b0;
    if (!restart) begin
      case (state)
        SETTLE: window_start = timer == 10'd0;
        RELEASE: window_start = timer == 10'd0;
        ACQUIRE: window_start = window_done && count_in_span
                              && (locking || since_release < 10'(LOCK_TIMEOUT_CYCLES));
        LOCKED: window_start = window_done && lock_holds;
        default: window_start = 1'b0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      state <= STARTUP;
      en <= 1'b0;
      hold <= 1'b1;
      band <= PRESET_BAND;
      cal_fail <= 1'b0;
      cal_done <= 1'b0;
      lock_state <= 1'b0;
      lost_lock <= 1'b0;
      ref_lost <= 1'b0;
      drift <= 12'sd0;
      timer <= 10'(STARTUP_WAIT_CYCLES - 1);
      since_release <= 10'd0;
      search_step <= 3'd0;
      passed_windows <= 2'd0;
      candidate_band <= PRESET_BAND;
      candidate_offset <= 10'sd0;
    end else begin
      en <= 1'b1;

      // clear sticky bits written with one
      if (reg_write && reg_addr == ADDR_STATUS) begin
        if (reg_wdata[1]) lost_lock <= 1'b0;
        if (reg_wdata[2]) ref_lost <= 1'b0;
      end

      if (timer != 10'd0) timer <= timer - 10'd1;
      if (since_release != 10'h3ff) since_release <= since_release + 10'd1;

      if (restart) begin
        // restart on a start write or a missing reference
        if (ref_event) begin
          ref_lost <= 1'b1;
          if (lock_state) lost_lock <= 1'b1;
        end
        state <= STARTUP;
        hold <= 1'b1;
        band <= PRESET_BAND;
        cal_fail <= 1'b0;
        cal_done <= 1'b0;
        lock_state <= 1'b0;
        timer <= 10'(STARTUP_WAIT_CYCLES - 1);
      end else begin
        case (state)
          STARTUP:
            if (timer == 10'd0) begin
              if (override_enable) begin
                band <= override_band;
                cal_done <= 1'b1;
                hold <= 1'b0;
                state <= RELEASE;
                timer <= 10'(RELEASE_WAIT_CYCLES - 1);
                since_release <= 10'd0;
              end else begin
                band <= PRESET_BAND;
                search_step <= 3'd0;
                state <= SETTLE;
                timer <= 10'(SEARCH_SETTLE_CYCLES - 1);
              end
            end

          SETTLE:
            if (timer == 10'd0) state <= MEASURE;

          MEASURE:
            if (window_done) begin
              if (window_bad || !count_in_span) begin
                cal_fail <= 1'b1;
                state <= FAILED;
              end else if (search_step < 3'd3) begin
                // keep the bit while the band is too fast, then try the next bit
                band <= (too_fast ? band : band & ~search_mask) | (search_mask >> 1);
                search_step <= search_step + 3'd1;
                state <= SETTLE;
                timer <= 10'(SEARCH_SETTLE_CYCLES - 1);
              end else if (search_step == 3'd3 && !(too_fast && band == 4'd15)) begin
                // measure the neighbour on the target's side of the last band
                candidate_band <= band;
                candidate_offset <= window_offset;
                band <= too_fast ? band + 4'd1 : band - 4'd1;
                search_step <= 3'd4;
                state <= SETTLE;
                timer <= 10'(SEARCH_SETTLE_CYCLES - 1);
              end else if (beyond_edge) begin
                band <= final_band;
                cal_fail <= 1'b1;
                state <= FAILED;
              end else begin
                band <= final_band;
                cal_done <= 1'b1;
                hold <= 1'b0;
                state <= RELEASE;
                timer <= 10'(RELEASE_WAIT_CYCLES - 1);
                since_release <= 10'd0;
              end
            end

          RELEASE:
            if (timer == 10'd0) begin
              passed_windows <= 2'd0;
              state <= ACQUIRE;
            end

          ACQUIRE:
            if (window_done && !count_in_span) begin
              cal_fail <= 1'b1;
              hold <= 1'b1;
              state <= FAILED;
            end else if (window_done && locking) begin
              lock_state <= 1'b1;
              drift <= 12'sd0;
              state <= LOCKED;
            end else if (since_release >= 10'(LOCK_TIMEOUT_CYCLES)) begin
              cal_fail <= 1'b1;
              hold <= 1'b1;
              state <= FAILED;
            end else if (window_done) begin
              passed_windows <= window_pass ? passed_windows + 2'd1 : 2'd0;
            end

          LOCKED:
            if (window_done) begin
              if (lock_holds) begin
                drift <= drift_next;
              end else begin
                lock_state <= 1'b0;
                lost_lock <= 1'b1;
                if (auto_recal) begin
                  hold <= 1'b1;
                  band <= PRESET_BAND;
                  cal_done <= 1'b0;
                  state <= STARTUP;
                  timer <= 10'(STARTUP_WAIT_CYCLES - 1);
                end else begin
                  state <= RELEASE;
                  timer <= 10'(RELEASE_WAIT_CYCLES - 1);
                  since_release <= 10'd0;
                end
              end
            end

          default: begin
            hold <= 1'b1;
            lock_state <= 1'b0;
          end
        endcase
      end
    end

  // drop lock at once when the watchdog fires
  assign lock = lock_state && !ref_missing;

endmodule
