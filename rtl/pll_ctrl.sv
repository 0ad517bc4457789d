`timescale 1ns / 1fs

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [3:0]  level,
    input  logic        level_req,
    input  logic        cfg_we,
    input  logic [3:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    input  logic        div_clk,
    input  logic        inwin,
    output logic [2:0]  band,
    output logic [2:0]  p,
    output logic [1:0]  s,
    output logic [2:0]  icp,
    output logic        bias_en,
    output logic        reg_en,
    output logic        cp_en,
    output logic        preset,
    output logic        sel_cal,
    output logic        cal_side,
    output logic        locked,
    output logic        cal_error,
    output logic        cfg_error,
    output logic [15:0] cfg_rdata,
    output logic        ready
);

  // sequence timing, in reference cycles
  localparam int BIAS_WAIT = 64;
  localparam int VREG_WAIT = 256;
  localparam int SETTLE = 32;
  localparam int CAL_WINDOW = 1024;
  localparam int LOCK_CYCLES = 16;
  localparam int LOCK_TIMEOUT = 2048;
  localparam int PRESET_CYCLES = 4;
  localparam int COLD_PRESET_CYCLES = 32;
  localparam int ACK_TIMEOUT = 255;

  // search rule, in the fixed point of the band search model
  localparam int LEVELS = 11;
  localparam int N_CAL = 10;
  localparam int LN_BITS = 16;
  localparam logic signed [32:0] STEP_Q = 33'sd12800;
  localparam logic signed [32:0] HALF_STEP_Q = 33'sd6400;
  localparam logic signed [32:0] GUESS_LIMIT_Q = 33'sd65536;
  localparam logic signed [21:0] SLOPE_LIMIT = 22'sd524287;
  localparam logic signed [33:0] TARGET_Q = 34'sd5120;
  localparam logic signed [32:0] ACCEPT_ABOVE_Q = 33'sd25600;
  localparam logic signed [32:0] ACCEPT_BELOW_Q = -33'sd33280;

  localparam int COUNT_BITS = 14;

  // level register fields
  function automatic logic [15:0] default_entry(input int index);
    logic [4:0] n;
    logic [2:0] p_value;
    logic [1:0] s_value;
    n = 5'(10 + index);
    p_value = 3'(n / 3);
    s_value = 2'(n % 3);
    return {n, p_value, s_value, 3'd0, 3'd0};
  endfunction

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // reset release, one synchroniser for each clock
  logic [1:0] ref_reset;
  logic [1:0] div_reset;
  logic ref_rst_n;
  logic div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset <= '0;
    else ref_reset <= {ref_reset[0], 1'b1};

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_reset <= '0;
    else div_reset <= {div_reset[0], 1'b1};

  assign ref_rst_n = ref_reset[1];
  assign div_rst_n = div_reset[1];

  // div_clk edge counter, handed over in Gray code
  logic [COUNT_BITS-1:0] edge_count;
  logic [COUNT_BITS-1:0] edge_gray;
  logic [COUNT_BITS-1:0] edge_next;

  assign edge_next = edge_count + 1'b1;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      edge_count <= '0;
      edge_gray <= '0;
    end else begin
      edge_count <= edge_next;
      edge_gray <= edge_next ^ (edge_next >> 1);
    end

  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] count_now;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count_now <= '0;
    end else begin
      gray_meta <= edge_gray;
      gray_sync <= gray_meta;
      count_now <= gray_to_binary(gray_sync);
    end

  // P and S change on the falling edge of div_clk, which ends the divider's load pulse, so they
  // hold still through a whole count and the next load.
  logic [2:0] stage_p;
  logic [1:0] stage_s;
  logic ps_request;
  logic [1:0] ps_request_sync;
  logic ps_ack;

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      ps_request_sync <= '0;
      ps_ack <= 1'b0;
      p <= 3'd3;
      s <= 2'd1;
    end else begin
      ps_request_sync <= {ps_request_sync[0], ps_request};
      if (ps_request_sync[1] != ps_ack) begin
        p <= stage_p;
        s <= stage_s;
        ps_ack <= ps_request_sync[1];
      end
    end

  logic [1:0] ps_ack_sync;
  logic ps_done;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ps_ack_sync <= '0;
    else ps_ack_sync <= {ps_ack_sync[0], ps_ack};

  assign ps_done = ps_ack_sync[1] == ps_request;

  // level request
  logic [2:0] request_sync;
  logic [3:0] level_meta;
  logic [3:0] level_sync;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      request_sync <= '0;
      level_meta <= '0;
      level_sync <= '0;
    end else begin
      request_sync <= {request_sync[1:0], level_req};
      level_meta <= level;
      level_sync <= level_meta;
    end

  // window sampler, one update per reference cycle at any phase
  logic [1:0] inwin_sync;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) inwin_sync <= '0;
    else inwin_sync <= {inwin_sync[0], inwin};

  // register writes
  logic [4:0] write_n;
  logic [2:0] write_p;
  logic [1:0] write_s;
  logic write_legal;

  assign write_n = cfg_wdata[15:11];
  assign write_p = cfg_wdata[10:8];
  assign write_s = cfg_wdata[7:6];
  assign write_legal = cfg_addr <= 4'd10 && write_p >= 3'd3 && write_p <= 3'd6 && write_s <= 2'd2
                       && write_n >= 5'd10 && write_n <= 5'd20
                       && write_n == 5'({2'b0, write_p} * 5'd3 + {3'b0, write_s});

  // division, truncated toward zero
  logic divide_start;
  logic signed [35:0] divide_numerator;
  logic signed [19:0] divide_denominator;
  logic divide_valid;
  logic signed [35:0] divide_quotient;

  pll_ctrl_divide divider (
      .clk(ref_clk),
      .rst_n(ref_rst_n),
      .start(divide_start),
      .numerator(divide_numerator),
      .denominator(divide_denominator),
      .valid(divide_valid),
      .quotient(divide_quotient)
  );

  // sequencer
  typedef enum logic [4:0] {
    BIAS,
    REGULATOR,
    CAL_DIVIDER,
    CAL_SETTLE,
    CAL_COUNT,
    SLOPE_START,
    SLOPE_WAIT,
    TOWARD_START,
    TOWARD_WAIT,
    GUESS_WAIT,
    MEAN_WAIT,
    OFFSET_WAIT,
    NEXT_BAND,
    LOCK_SLOPE_WAIT,
    LEVEL_DONE,
    SEARCH_DONE,
    STAGE,
    APPLY,
    PRESET,
    RUN,
    HOLD
  } state_t;

  state_t state;
  logic [10:0] timer;
  logic [1:0] point;
  logic [2:0] cal_band;

  logic [7:0][COUNT_BITS-1:0] counts_mid;
  logic [7:0][COUNT_BITS-1:0] counts_high;
  logic [7:0][COUNT_BITS-1:0] counts_low;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;

  logic [10:0][15:0] level_regs;
  logic [10:0] covered;

  logic signed [18:0] slope_high [8];
  logic signed [18:0] slope_low [8];
  logic slope_side;
  logic [3:0] calc_level;
  logic [3:0] last_level;
  logic every_level;
  logic [2:0] calc_band;
  logic best_valid;
  logic [2:0] best_band;
  logic signed [32:0] best_offset;
  logic signed [21:0] lock_slope;
  logic signed [18:0] toward;

  logic [3:0] current_level;
  logic from_request;
  logic [10:0] written;
  logic [COUNT_BITS-1:0] count_last;
  logic [COUNT_BITS-1:0] count_step;
  logic signed [4:0] count_error;
  logic signed [5:0] count_error_next;
  logic slipped;
  logic [4:0] inwin_run;

  // arithmetic operands
  logic [COUNT_BITS-1:0] mid_count;
  logic [COUNT_BITS-1:0] high_count;
  logic [COUNT_BITS-1:0] low_count;
  logic band_counted;
  logic [15:0] calc_entry;
  logic [4:0] level_n;
  logic signed [19:0] toward_a;
  logic signed [19:0] toward_b;
  logic signed [18:0] toward_next;
  logic signed [18:0] slope_next;
  logic signed [32:0] offset_next;
  logic signed [33:0] offset_distance;
  logic signed [33:0] best_distance;
  logic signed [32:0] guess;
  logic signed [16:0] half_guess;
  logic signed [19:0] band_span;
  logic signed [21:0] mean_slope;
  logic signed [21:0] mean_divisor;
  logic signed [19:0] slope_span;
  logic signed [16:0] lock_place;
  logic signed [19:0] product_span;
  logic signed [16:0] product_place;
  logic signed [36:0] product;
  logic [2:0] code;
  logic accepted;
  logic [15:0] target_entry;

  assign mid_count = counts_mid[calc_band];
  assign high_count = counts_high[calc_band];
  assign low_count = counts_low[calc_band];
  assign band_counted = mid_count != '0 && high_count != '0 && low_count != '0;
  assign calc_entry = level_regs[calc_level];
  assign level_n = calc_entry[15:11];
  assign toward_a = 20'(level_n) << 10;
  assign toward_b = 20'(mid_count) * 20'(N_CAL);
  assign toward_next = 19'(divide_quotient);
  assign slope_next = toward_next >= 0 ? slope_high[calc_band] : slope_low[calc_band];
  assign offset_next = 33'(divide_quotient);
  assign offset_distance = (34'(offset_next) - TARGET_Q) < 0 ? TARGET_Q - 34'(offset_next)
                                                             : 34'(offset_next) - TARGET_Q;
  assign best_distance = (34'(best_offset) - TARGET_Q) < 0 ? TARGET_Q - 34'(best_offset)
                                                           : 34'(best_offset) - TARGET_Q;
  // second estimate: the slope half-way to the first, bounded as in the band search model
  assign guess = offset_next > GUESS_LIMIT_Q ? GUESS_LIMIT_Q
                 : offset_next < -GUESS_LIMIT_Q ? -GUESS_LIMIT_Q : offset_next;
  assign half_guess = 17'((guess >>> 1) + HALF_STEP_Q);
  assign band_span = 20'(slope_high[calc_band]) - 20'(slope_low[calc_band]);
  assign mean_slope = 22'(slope_low[calc_band]) + 22'(divide_quotient);
  assign mean_divisor = mean_slope > SLOPE_LIMIT ? SLOPE_LIMIT : mean_slope;

  // the slope at the lock point, linear in vctrl through the secants at 25 mV either side of vmid
  assign slope_span = 20'(slope_high[best_band]) - 20'(slope_low[best_band]);
  assign lock_place = 17'(best_offset + HALF_STEP_Q);

  // one multiplier for both slope products; a guess is bounded and an accepted offset lies within
  // 130 mV of vmid, so either place term fits 17 bits
  assign product_span = state == GUESS_WAIT ? band_span : slope_span;
  assign product_place = state == GUESS_WAIT ? half_guess : lock_place;
  assign product = product_span * product_place;
  assign accepted = best_valid && best_offset >= ACCEPT_BELOW_Q && best_offset <= ACCEPT_ABOVE_Q;
  assign target_entry = level_regs[current_level];

  // count error, div_clk edges read less reference cycles
  assign count_step = count_now - count_last;
  assign count_error_next = 6'(count_error) - 6'sd1
                            + (count_step > COUNT_BITS'(7) ? 6'sd7 : 6'(signed'({1'b0, count_step[2:0]})));
  assign slipped = count_error_next >= 6'sd2 || count_error_next <= -6'sd2;

  // pump code thresholds, the geometric midpoints between codes of 1.2; a slope of 0 or less takes code 7
  assign code = 3'(lock_slope < 22'sd21537) + 3'(lock_slope < 22'sd17948)
                + 3'(lock_slope < 22'sd14956) + 3'(lock_slope < 22'sd12464)
                + 3'(lock_slope < 22'sd10386) + 3'(lock_slope < 22'sd8655)
                + 3'(lock_slope < 22'sd7213);

  assign window_count = count_now - window_start;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= BIAS;
      timer <= '0;
      point <= '0;
      cal_band <= '0;
      counts_mid <= '0;
      counts_high <= '0;
      counts_low <= '0;
      window_start <= '0;
      for (int i = 0; i < LEVELS; i++) level_regs[i] <= default_entry(i);
      covered <= '0;
      for (int i = 0; i < 8; i++) begin
        slope_high[i] <= '0;
        slope_low[i] <= '0;
      end
      slope_side <= 1'b0;
      calc_level <= '0;
      last_level <= '0;
      every_level <= 1'b1;
      calc_band <= '0;
      best_valid <= 1'b0;
      best_band <= '0;
      best_offset <= '0;
      lock_slope <= '0;
      toward <= '0;
      current_level <= '0;
      from_request <= 1'b0;
      written <= '0;
      count_last <= '0;
      count_error <= '0;
      inwin_run <= '0;
      divide_start <= 1'b0;
      divide_numerator <= '0;
      divide_denominator <= '0;
      stage_p <= 3'd3;
      stage_s <= 2'd1;
      ps_request <= 1'b0;
      band <= '0;
      icp <= '0;
      bias_en <= 1'b0;
      reg_en <= 1'b0;
      cp_en <= 1'b0;
      preset <= 1'b1;
      sel_cal <= 1'b0;
      cal_side <= 1'b0;
      locked <= 1'b0;
      cal_error <= 1'b0;
      ready <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      timer <= timer + 1'b1;
      count_last <= count_now;

      case (state)
        // start-up
        BIAS: begin
          bias_en <= 1'b1;
          if (timer == 11'(BIAS_WAIT - 1)) begin
            reg_en <= 1'b1;
            timer <= '0;
            state <= REGULATOR;
          end
        end

        REGULATOR:
          if (timer == 11'(VREG_WAIT - 1)) begin
            calc_level <= 4'd0;
            last_level <= 4'(LEVELS - 1);
            every_level <= 1'b1;
            stage_p <= 3'd3;
            stage_s <= 2'd1;
            ps_request <= !ps_request;
            timer <= '0;
            state <= CAL_DIVIDER;
          end

        // band counts: every band at vmid, vcal above and vcal below
        CAL_DIVIDER:
          if (ps_done || timer == 11'(ACK_TIMEOUT)) begin
            cal_band <= '0;
            point <= '0;
            band <= '0;
            preset <= 1'b1;
            sel_cal <= 1'b0;
            cal_side <= 1'b0;
            timer <= '0;
            state <= CAL_SETTLE;
          end

        CAL_SETTLE:
          if (timer == 11'(SETTLE - 1)) begin
            window_start <= count_now;
            timer <= '0;
            state <= CAL_COUNT;
          end

        CAL_COUNT:
          if (timer == 11'(CAL_WINDOW - 1)) begin
            case (point)
              2'd0: counts_mid[cal_band] <= window_count;
              2'd1: counts_high[cal_band] <= window_count;
              default: counts_low[cal_band] <= window_count;
            endcase
            timer <= '0;
            if (point == 2'd2 && cal_band == 3'd7) begin
              sel_cal <= 1'b0;
              cal_side <= 1'b0;
              calc_band <= '0;
              slope_side <= 1'b0;
              state <= SLOPE_START;
            end else begin
              if (point == 2'd2) begin
                point <= '0;
                cal_band <= cal_band + 1'b1;
                band <= cal_band + 1'b1;
              end else begin
                point <= point + 1'b1;
              end
              sel_cal <= point != 2'd2;
              cal_side <= point == 2'd1;
              state <= CAL_SETTLE;
            end
          end

        // slopes above and below vmid, ln(high/mid) and ln(mid/low)
        SLOPE_START: begin
          divide_numerator <= slope_side ? 36'(signed'({1'b0, mid_count}) - signed'({1'b0, low_count})) <<< (LN_BITS + 1)
                                         : 36'(signed'({1'b0, high_count}) - signed'({1'b0, mid_count})) <<< (LN_BITS + 1);
          divide_denominator <= slope_side ? 20'(mid_count) + 20'(low_count) : 20'(high_count) + 20'(mid_count);
          if (slope_side ? (mid_count == '0 && low_count == '0) : (high_count == '0 && mid_count == '0))
            divide_denominator <= 20'sd1;
          divide_start <= 1'b1;
          state <= SLOPE_WAIT;
        end

        SLOPE_WAIT:
          if (divide_valid) begin
            if (slope_side) slope_low[calc_band] <= 19'(divide_quotient);
            else slope_high[calc_band] <= 19'(divide_quotient);
            slope_side <= !slope_side;
            if (slope_side) calc_band <= calc_band + 1'b1;
            if (slope_side && calc_band == 3'd7) begin
              calc_band <= '0;
              best_valid <= 1'b0;
              state <= TOWARD_START;
            end else begin
              state <= SLOPE_START;
            end
          end

        // each level: predicted lock offset of every band, nearest the target kept
        TOWARD_START:
          if (band_counted) begin
            divide_numerator <= 36'(toward_a - toward_b) <<< (LN_BITS + 1);
            divide_denominator <= toward_a + toward_b;
            divide_start <= 1'b1;
            state <= TOWARD_WAIT;
          end else begin
            state <= NEXT_BAND;
          end

        TOWARD_WAIT:
          if (divide_valid) begin
            toward <= toward_next;
            if (slope_next > 0) begin
              divide_numerator <= 36'(STEP_Q * 33'(toward_next));
              divide_denominator <= 20'(slope_next);
              divide_start <= 1'b1;
              state <= GUESS_WAIT;
            end else begin
              state <= NEXT_BAND;
            end
          end

        GUESS_WAIT:
          if (divide_valid) begin
            divide_numerator <= 36'(product);
            divide_denominator <= 20'(2 * HALF_STEP_Q);
            divide_start <= 1'b1;
            state <= MEAN_WAIT;
          end

        MEAN_WAIT:
          if (divide_valid) begin
            if (mean_divisor > 0) begin
              divide_numerator <= 36'(STEP_Q * 33'(toward));
              divide_denominator <= 20'(mean_divisor);
              divide_start <= 1'b1;
              state <= OFFSET_WAIT;
            end else begin
              state <= NEXT_BAND;
            end
          end

        OFFSET_WAIT:
          if (divide_valid) begin
            if (!best_valid || offset_distance < best_distance) begin
              best_valid <= 1'b1;
              best_band <= calc_band;
              best_offset <= offset_next;
            end
            state <= NEXT_BAND;
          end

        NEXT_BAND:
          if (calc_band == 3'd7) begin
            if (accepted) begin
              divide_numerator <= 36'(product);
              divide_denominator <= 20'(2 * HALF_STEP_Q);
              divide_start <= 1'b1;
              state <= LOCK_SLOPE_WAIT;
            end else begin
              state <= LEVEL_DONE;
            end
          end else begin
            calc_band <= calc_band + 1'b1;
            state <= TOWARD_START;
          end

        LOCK_SLOPE_WAIT:
          if (divide_valid) begin
            lock_slope <= 22'(slope_low[best_band]) + 22'(divide_quotient);
            state <= LEVEL_DONE;
          end

        // a level written since the search began keeps what was written
        LEVEL_DONE: begin
          if (!written[calc_level]) begin
            covered[calc_level] <= accepted;
            if (accepted) level_regs[calc_level] <= {calc_entry[15:6], best_band, code};
          end
          calc_band <= '0;
          best_valid <= 1'b0;
          if (calc_level == last_level) begin
            state <= SEARCH_DONE;
          end else begin
            calc_level <= calc_level + 1'b1;
            state <= TOWARD_START;
          end
        end

        SEARCH_DONE:
          if (!every_level) begin
            if (covered[current_level]) begin
              state <= STAGE;
            end else begin
              cal_error <= 1'b1;
              state <= HOLD;
            end
          end else if (level_sync <= 4'(LEVELS - 1) && covered[level_sync]) begin
            current_level <= level_sync;
            state <= STAGE;
          end else begin
            cal_error <= 1'b1;
            state <= HOLD;
          end

        // closing: P and S at a boundary, then band, icp and preset
        STAGE: begin
          stage_p <= target_entry[10:8];
          stage_s <= target_entry[7:6];
          ps_request <= !ps_request;
          timer <= '0;
          state <= APPLY;
        end

        APPLY:
          if (ps_done || timer == 11'(ACK_TIMEOUT)) begin
            band <= target_entry[5:3];
            icp <= target_entry[2:0];
            preset <= 1'b1;
            sel_cal <= 1'b0;
            cal_side <= 1'b0;
            cp_en <= 1'b1;
            timer <= cp_en ? 11'(COLD_PRESET_CYCLES - PRESET_CYCLES) : '0;
            state <= PRESET;
          end

        // the pump is on for the whole preset, so its currents have settled when the loop closes
        PRESET:
          if (timer == 11'(COLD_PRESET_CYCLES - 1)) begin
            preset <= 1'b0;
            count_error <= '0;
            inwin_run <= '0;
            timer <= '0;
            if (from_request) ready <= 1'b1;
            from_request <= 1'b0;
            state <= RUN;
          end

        // lock detector and level requests
        RUN, HOLD: begin
          // lock, or a slip before it, moves the count's origin to the present read. The
          // acquisition may end whole cycles from where it began, and from a read taken in the
          // window every later read of a locked loop lies within one edge.
          if (state == RUN) begin
            if (slipped) begin
              count_error <= '0;
              inwin_run <= '0;
            end else begin
              count_error <= 5'(count_error_next);
              if (!inwin_sync[1]) inwin_run <= '0;
              else if (inwin_run != 5'(LOCK_CYCLES)) inwin_run <= inwin_run + 1'b1;
              if (!locked && inwin_sync[1] && inwin_run == 5'(LOCK_CYCLES - 1)) begin
                locked <= 1'b1;
                count_error <= '0;
              end
            end
          end

          if (!request_sync[2] && ready) ready <= 1'b0;

          // loss of lock, or no lock before the time-out: search this level again
          if (state == RUN && (locked ? slipped : timer == 11'(LOCK_TIMEOUT - 1))) begin
            locked <= 1'b0;
            cp_en <= 1'b0;
            preset <= 1'b1;
            calc_level <= current_level;
            last_level <= current_level;
            every_level <= 1'b0;
            written <= '0;
            stage_p <= 3'd3;
            stage_s <= 2'd1;
            ps_request <= !ps_request;
            timer <= '0;
            state <= CAL_DIVIDER;
          end else if (request_sync[2] && !ready) begin
            if (level_sync <= 4'(LEVELS - 1) && covered[level_sync]) begin
              cal_error <= 1'b0;
              locked <= 1'b0;
              current_level <= level_sync;
              from_request <= 1'b1;
              state <= STAGE;
            end else begin
              cal_error <= 1'b1;
              ready <= 1'b1;
            end
          end
        end

        default: state <= BIAS;
      endcase

      // a legal write wins over the search's own update of that level
      if (cfg_we && write_legal) begin
        level_regs[cfg_addr] <= cfg_wdata;
        covered[cfg_addr] <= 1'b1;
        written[cfg_addr] <= 1'b1;
      end
    end

  // register port status and read-back
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      cfg_error <= 1'b0;
      cfg_rdata <= '0;
    end else begin
      if (cfg_we) cfg_error <= !write_legal;
      cfg_rdata <= cfg_addr <= 4'(LEVELS - 1) ? level_regs[cfg_addr] : '0;
    end

endmodule

module pll_ctrl_divide (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [35:0] numerator,
    input  logic signed [19:0] denominator,
    output logic               valid,
    output logic signed [35:0] quotient
);

  logic [35:0] dividend;
  logic [19:0] divisor;
  logic [19:0] remainder;
  logic [5:0] steps;
  logic negative;
  logic busy;
  logic [20:0] shifted;
  logic [21:0] trial;

  assign shifted = {remainder, dividend[35]};
  assign trial = {1'b0, shifted} - {2'b0, divisor};
  assign quotient = negative ? -$signed(dividend) : $signed(dividend);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dividend <= '0;
      divisor <= '0;
      remainder <= '0;
      steps <= '0;
      negative <= 1'b0;
      busy <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (start) begin
        dividend <= numerator < 0 ? 36'(-numerator) : 36'(numerator);
        divisor <= denominator < 0 ? 20'(-denominator) : 20'(denominator);
        remainder <= '0;
        steps <= 6'd36;
        negative <= (numerator < 0) != (denominator < 0);
        busy <= 1'b1;
      end else if (busy) begin
        if (!trial[21]) begin
          remainder <= trial[19:0];
          dividend <= {dividend[34:0], 1'b1};
        end else begin
          remainder <= shifted[19:0];
          dividend <= {dividend[34:0], 1'b0};
        end
        steps <= steps - 1'b1;
        if (steps == 6'd1) begin
          busy <= 1'b0;
          valid <= 1'b1;
        end
      end
    end

endmodule
