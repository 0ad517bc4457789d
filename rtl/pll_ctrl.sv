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
  localparam logic [18:0] STEP_Q = 19'd12800;
  localparam logic signed [21:0] HALF_STEP_Q = 22'sd6400;
  localparam logic [19:0] GUESS_LIMIT_Q = 20'd65536;
  localparam logic signed [21:0] SLOPE_LIMIT = 22'sd524287;
  localparam logic signed [21:0] TARGET_Q = 22'sd5120;
  localparam logic signed [20:0] ACCEPT_ABOVE_Q = 21'sd25600;
  localparam logic signed [20:0] ACCEPT_BELOW_Q = -21'sd33280;
  // one past the farthest accepted offset from the target (5120 + 33280)
  localparam logic [15:0] FAR_Q = 16'd38401;

  localparam int COUNT_BITS = 14;

  // level register word from its stored fields: N = 10 + index, and P and S from N = 3P + S
  function automatic logic [15:0] entry_word(input logic [3:0] index, input logic [2:0] band_value,
                                             input logic [2:0] icp_value);
    logic [2:0] p_value;
    logic [1:0] s_value;
    case (index)
      4'd0: {p_value, s_value} = {3'd3, 2'd1};
      4'd1: {p_value, s_value} = {3'd3, 2'd2};
      4'd2: {p_value, s_value} = {3'd4, 2'd0};
      4'd3: {p_value, s_value} = {3'd4, 2'd1};
      4'd4: {p_value, s_value} = {3'd4, 2'd2};
      4'd5: {p_value, s_value} = {3'd5, 2'd0};
      4'd6: {p_value, s_value} = {3'd5, 2'd1};
      4'd7: {p_value, s_value} = {3'd5, 2'd2};
      4'd8: {p_value, s_value} = {3'd6, 2'd0};
      4'd9: {p_value, s_value} = {3'd6, 2'd1};
      default: {p_value, s_value} = {3'd6, 2'd2};
    endcase
    return {5'd10 + 5'(index), p_value, s_value, band_value, icp_value};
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

  // Read on the falling edge of ref_clk, about 2 ns from a locked loop's div_clk edge, so every
  // read of a locked loop is exact. Sampled on every edge, reset included, so no reset is needed.
  always_ff @(negedge ref_clk) begin
    gray_meta <= edge_gray;
    gray_sync <= gray_meta;
  end

  always_ff @(posedge ref_clk) count_now <= gray_to_binary(gray_sync);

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
    if (!ref_rst_n) request_sync <= '0;
    else request_sync <= {request_sync[1:0], level_req};

  always_ff @(posedge ref_clk) begin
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

  // Serial arithmetic: a 20-step shift-and-add multiply, then a 20-step restoring division in the
  // same register, signs kept apart, so (a x b) / c is truncated toward zero as in the model. A
  // multiplier in two's complement is negated bit by bit as it is shifted out, low bit first.
  logic arith_start;
  logic multiplying;
  logic dividing;
  logic arith_done;
  logic [4:0] steps;
  logic [18:0] remainder;
  logic [19:0] quotient;
  logic negative;
  logic overflow;
  logic multiplier_negative;
  logic seen_one;
  logic multiplier_bit;

  // sequencer
  typedef enum logic [4:0] {
    BIAS,
    REGULATOR,
    CAL_DIVIDER,
    CAL_SETTLE,
    CAL_COUNT,
    SLOPE,
    LEVEL_START,
    TOWARD,
    GUESS,
    MEAN,
    RETOWARD,
    OFFSET,
    JUDGE,
    LOCK_SLOPE,
    STORE_CODE,
    NEXT_LEVEL,
    SEARCH_END,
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
  logic band_counted;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;
  logic [COUNT_BITS-1:0] mid;

  // level registers; N is not stored, since a legal write has N = 3P + S and 10 <= N <= 20
  logic [10:0][3:0] level_index;
  logic [10:0][2:0] level_band;
  logic [10:0][2:0] level_icp;
  logic [10:0] covered;
  logic [10:0] written;

  // Best band so far for each level, in a ring turned on every cycle so that only the entry
  // leaving position 0 has a multiplexer. Position k holds level ring_phase + k (mod 11), and the
  // sequencer waits for its level to come round before it reads or writes.
  logic [10:0][15:0] best_distance;
  logic [10:0] best_accepted;
  logic [10:0][2:0] best_band;
  logic [10:0][2:0] best_code;
  logic [3:0] ring_phase;
  logic ring_aligned;
  logic [15:0] kept_distance;
  logic kept_accepted;
  logic [2:0] kept_band;
  logic [2:0] kept_code;
  logic nearer;

  logic [3:0] calc_level;
  logic [3:0] current_level;
  logic every_level;
  logic from_request;

  // secants of the band in hand; |2(a - b)/(a + b)| < 2, so each is below 2^17 in magnitude
  logic signed [17:0] slope_high;
  logic signed [17:0] slope_low;
  logic [18:0] divisor_hold;

  logic [3:0] count_last;
  logic [3:0] count_step;
  logic signed [4:0] count_error;
  logic signed [5:0] count_error_next;
  logic slipped;
  logic lost;
  logic [4:0] inwin_run;
  logic window_fell;

  // arithmetic operands
  logic level_in_search;
  logic [4:0] level_n;
  logic toward_step;
  logic multiply_step;
  logic [17:0] ln_a;
  logic [17:0] ln_b;
  logic signed [18:0] ln_difference;
  logic [17:0] ln_magnitude;
  logic [17:0] ln_sum;
  logic quotient_zero;
  logic [16:0] guess_magnitude;
  logic halving;
  logic [21:0] sum_magnitude;
  logic sum_carry;
  logic below_target;
  logic sum_invert;
  logic signed [21:0] place;
  logic signed [18:0] span;
  logic span_negative;
  logic signed [21:0] slope_sum;
  logic signed [17:0] side;
  logic signed [21:0] sum_a;
  logic signed [21:0] sum_b;
  logic signed [21:0] shared_sum;
  logic [15:0] offset_distance;
  logic offset_accepted;
  logic [2:0] code;
  logic [17:0] multiplicand;
  logic [18:0] divisor;
  logic [19:0] product_sum;
  logic [19:0] shifted;
  logic [20:0] trial;
  logic [15:0] target_entry;
  logic [15:0] read_entry;

  assign target_entry = entry_word(level_index[current_level], level_band[current_level],
                                   level_icp[current_level]);
  assign read_entry = entry_word(level_index[cfg_addr], level_band[cfg_addr], level_icp[cfg_addr]);

  assign window_count = count_now - window_start;
  assign level_in_search = every_level || calc_level == current_level;
  assign level_n = 5'd10 + 5'(level_index[calc_level]);

  // ln(a/b) as 2(a - b)/(a + b): the high count against mid, mid against the low count, or the
  // level's N x 1024 against 10 x mid; the count just taken is held in window_start meanwhile.
  // The low count stands as a against mid, and the sign of the result is turned instead.
  assign toward_step = state == TOWARD || state == RETOWARD;
  assign ln_a = toward_step ? 18'(level_n) << 10 : 18'(window_start);
  assign ln_b = toward_step ? 18'(mid) * 18'd10 : 18'(mid);
  assign ln_difference = $signed({1'b0, ln_a}) - $signed({1'b0, ln_b});
  assign ln_magnitude = ln_difference < 0 ? 18'(-ln_difference) : 18'(ln_difference);
  assign ln_sum = ln_a + ln_b;

  assign quotient_zero = quotient == '0;

  // first estimate bounded as in the band search model, then the place half-way to it, or the
  // place of the predicted lock point
  assign guess_magnitude = overflow || quotient > GUESS_LIMIT_Q ? 17'd65536 : 17'(quotient);

  // One adder serves the place as an operation starts, the distance from the target while the
  // band is judged, the secant as it is kept and the slope sum otherwise. A negative term enters
  // as its one's complement with a carry in; half of a negative estimate rounds down, so its
  // carry is dropped when the estimate is odd. Below the target the distance is taken as target
  // less offset, so it comes out positive.
  assign halving = state == MEAN && arith_start;
  assign below_target = state == JUDGE && (negative || quotient < 20'(TARGET_Q));
  assign sum_invert = negative != below_target;
  assign sum_magnitude = halving ? 22'(guess_magnitude >> 1) : 22'(quotient);
  assign sum_a = sum_invert ? ~sum_magnitude : sum_magnitude;
  assign sum_carry = sum_invert && !(halving && guess_magnitude[0]);
  assign sum_b = arith_start ? HALF_STEP_Q : below_target ? TARGET_Q : state == JUDGE ? -TARGET_Q
                 : state == SLOPE ? '0 : 22'(slope_low);
  assign shared_sum = sum_a + sum_b + 22'(sum_carry);
  assign place = shared_sum;
  assign span = 19'(slope_high) - 19'(slope_low);
  assign span_negative = span < 0 && state != GUESS && state != OFFSET;
  assign slope_sum = shared_sum;
  assign side = negative && !quotient_zero ? slope_low : slope_high;

  // The distance from the target saturates at FAR_Q. Every offset within the acceptance lies
  // within 38400 of the target, so the nearest band is found exactly whenever any accepted band
  // could be nearest, and ties still go to the first band counted. When every band is farther,
  // the kept band is not accepted, and the level is left uncovered as the model leaves it.
  assign offset_distance = overflow || $unsigned(shared_sum) >= 22'(FAR_Q) ? FAR_Q : 16'(shared_sum);
  assign offset_accepted = !overflow && quotient <= (negative ? 20'(-ACCEPT_BELOW_Q) : 20'(ACCEPT_ABOVE_Q));

  // pump code thresholds, the geometric midpoints between codes of 1.2; a slope of 0 or less takes code 7
  assign code = 3'(slope_sum < 22'sd21537) + 3'(slope_sum < 22'sd17948)
                + 3'(slope_sum < 22'sd14956) + 3'(slope_sum < 22'sd12464)
                + 3'(slope_sum < 22'sd10386) + 3'(slope_sum < 22'sd8655)
                + 3'(slope_sum < 22'sd7213);

  // operands, held still by the sequencer for the whole operation
  assign multiply_step = state == GUESS || state == MEAN || state == OFFSET || state == LOCK_SLOPE;
  // a negative span is added as its complement with a carry in, which makes its magnitude
  assign multiplicand = state == GUESS || state == OFFSET ? 18'(STEP_Q)
                        : span_negative ? ~18'(span) : 18'(span);
  assign divisor = state == GUESS || state == OFFSET ? divisor_hold
                   : state == MEAN || state == LOCK_SLOPE ? STEP_Q : 19'(ln_sum);

  assign multiplier_bit = quotient[0] ^ (seen_one && multiplier_negative);
  assign product_sum = 20'(remainder) + (multiplier_bit ? 20'(multiplicand) : 20'd0)
                       + 20'(multiplier_bit && span_negative);
  assign shifted = {remainder, quotient[19]};
  assign trial = {1'b0, shifted} - {2'b0, divisor};

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      multiplying <= 1'b0;
      dividing <= 1'b0;
      arith_done <= 1'b0;
      steps <= '0;
    end else begin
      arith_done <= 1'b0;
      steps <= steps - 1'b1;
      if (arith_start) begin
        multiplying <= multiply_step;
        dividing <= !multiply_step;
        steps <= 5'd19;
      end else if (steps == '0) begin
        if (multiplying) begin
          multiplying <= 1'b0;
          dividing <= 1'b1;
          steps <= 5'd19;
        end else if (dividing) begin
          dividing <= 1'b0;
          arith_done <= 1'b1;
        end
      end
    end

  // Every operand fits: a product is below 2^35 and a divisor below 2^19. A quotient of 2^20 or
  // more is flagged as overflow, which only the first estimate and the offset can reach.
  always_ff @(posedge ref_clk)
    if (arith_start) begin
      seen_one <= 1'b0;
      multiplier_negative <= 1'b0;
      case (state)
        GUESS, OFFSET: remainder <= '0;
        MEAN, LOCK_SLOPE: begin
          remainder <= '0;
          quotient <= 20'(place);
          multiplier_negative <= place < 0;
          negative <= (span < 0) != (place < 0);
        end
        default: begin
          {remainder, quotient} <= 39'(ln_magnitude) << 17;
          negative <= (ln_difference < 0) != (point == 2'd2 && !toward_step);
        end
      endcase
    end else if (multiplying) begin
      {remainder, quotient} <= {product_sum, quotient[19:1]};
      seen_one <= seen_one || quotient[0];
    end else if (dividing) begin
      if (steps == 5'd19) overflow <= remainder >= divisor;
      if (!trial[20]) {remainder, quotient} <= {trial[18:0], quotient[18:0], 1'b1};
      else {remainder, quotient} <= {shifted[18:0], quotient[18:0], 1'b0};
    end

  // count error, div_clk edges read less reference cycles. div_clk gives at most five edges a
  // reference cycle (1.07 GHz), so the read step is taken from the low four bits.
  assign count_step = count_now[3:0] - count_last;
  assign count_error_next = 6'(count_error) - 6'sd1
                            + (count_step > 4'd7 ? 6'sd7 : 6'(signed'({1'b0, count_step[2:0]})));
  assign slipped = count_error_next >= 6'sd2 || count_error_next <= -6'sd2;

  // in lock: one edge of count error, or inwin low for 16 cycles in a row
  assign lost = count_error_next != '0 || (!inwin_sync[1] && inwin_run == 5'(LOCK_CYCLES - 1));

  assign ring_aligned = ring_phase == calc_level;
  assign nearer = offset_distance < best_distance[0];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ring_phase <= '0;
    else ring_phase <= ring_phase == 4'(LEVELS - 1) ? '0 : ring_phase + 1'b1;

  always_comb begin
    kept_distance = best_distance[0];
    kept_accepted = best_accepted[0];
    kept_band = best_band[0];
    kept_code = best_code[0];
    if (ring_aligned) begin
      if (state == LEVEL_START && cal_band == '0) begin
        kept_distance = '1;
        kept_accepted = 1'b0;
      end
      if (state == JUDGE && nearer) begin
        kept_distance = offset_distance;
        kept_accepted = offset_accepted;
        kept_band = cal_band;
      end
      if (state == STORE_CODE) kept_code = code;
    end
  end

  // search storage, always written before it is read
  always_ff @(posedge ref_clk) begin
    count_last <= count_now[3:0];

    if (state == CAL_SETTLE && timer == 11'(SETTLE - 1)) window_start <= count_now;
    if (state == CAL_COUNT && timer == 11'(CAL_WINDOW - 1)) begin
      if (point == 2'd0) mid <= window_count;
      else window_start <= window_count;
    end

    if (state == SLOPE && arith_done) begin
      if (point == 2'd1) slope_high <= 18'(shared_sum);
      else slope_low <= 18'(shared_sum);
    end
    if (state == TOWARD && arith_done) divisor_hold <= 19'(side);
    if (state == MEAN && arith_done) divisor_hold <= slope_sum > SLOPE_LIMIT ? 19'(SLOPE_LIMIT) : 19'(slope_sum);

    best_distance <= {kept_distance, best_distance[10:1]};
    best_accepted <= {kept_accepted, best_accepted[10:1]};
    best_band <= {kept_band, best_band[10:1]};
    best_code <= {kept_code, best_code[10:1]};
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= BIAS;
      timer <= '0;
      point <= '0;
      cal_band <= '0;
      band_counted <= 1'b0;
      for (int i = 0; i < LEVELS; i++) begin
        level_index[i] <= 4'(i);
        level_band[i] <= '0;
        level_icp[i] <= '0;
      end
      covered <= '0;
      written <= '0;
      calc_level <= '0;
      current_level <= '0;
      every_level <= 1'b1;
      from_request <= 1'b0;
      count_error <= '0;
      inwin_run <= '0;
      window_fell <= 1'b0;
      arith_start <= 1'b0;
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
      arith_start <= 1'b0;
      timer <= timer + 1'b1;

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
            every_level <= 1'b1;
            stage_p <= 3'd3;
            stage_s <= 2'd1;
            ps_request <= !ps_request;
            timer <= '0;
            state <= CAL_DIVIDER;
          end

        // each band in turn: counts at vmid, vcal above and vcal below, then every level
        CAL_DIVIDER:
          if (ps_done || timer == 11'(ACK_TIMEOUT)) begin
            cal_band <= '0;
            point <= '0;
            calc_level <= '0;
            band <= '0;
            preset <= 1'b1;
            sel_cal <= 1'b0;
            cal_side <= 1'b0;
            timer <= '0;
            state <= CAL_SETTLE;
          end

        CAL_SETTLE:
          if (timer == 11'(SETTLE - 1)) begin
            timer <= '0;
            state <= CAL_COUNT;
          end

        CAL_COUNT:
          if (timer == 11'(CAL_WINDOW - 1)) begin
            timer <= '0;
            case (point)
              2'd0: begin
                band_counted <= window_count != '0;
                point <= 2'd1;
                sel_cal <= 1'b1;
                state <= CAL_SETTLE;
              end
              2'd1: begin
                band_counted <= band_counted && window_count != '0;
                cal_side <= 1'b1;
                arith_start <= 1'b1;
                state <= SLOPE;
              end
              default: begin
                band_counted <= band_counted && window_count != '0;
                sel_cal <= 1'b0;
                cal_side <= 1'b0;
                if (cal_band != 3'd7) band <= cal_band + 1'b1;
                arith_start <= 1'b1;
                state <= SLOPE;
              end
            endcase
          end

        // slope above vmid while the ring settles for the count below, then the slope below
        SLOPE:
          if (arith_done) begin
            timer <= '0;
            if (point == 2'd1) begin
              point <= 2'd2;
              state <= CAL_SETTLE;
            end else begin
              point <= '0;
              state <= LEVEL_START;
            end
          end

        // predicted lock offset of this band at each level searched; a band with a zero count is
        // skipped
        LEVEL_START:
          if (cal_band == '0 && !ring_aligned) begin
            state <= LEVEL_START;
          end else if (band_counted && level_in_search) begin
            arith_start <= 1'b1;
            state <= TOWARD;
          end else begin
            state <= NEXT_LEVEL;
          end

        TOWARD:
          if (arith_done) begin
            if (side > 0) begin
              arith_start <= 1'b1;
              state <= GUESS;
            end else begin
              state <= NEXT_LEVEL;
            end
          end

        GUESS:
          if (arith_done) begin
            arith_start <= 1'b1;
            state <= MEAN;
          end

        // the offset divides the same toward term again, so it is recomputed rather than kept
        MEAN:
          if (arith_done) begin
            if (slope_sum > 0) begin
              arith_start <= 1'b1;
              state <= RETOWARD;
            end else begin
              state <= NEXT_LEVEL;
            end
          end

        RETOWARD:
          if (arith_done) begin
            arith_start <= 1'b1;
            state <= OFFSET;
          end

        OFFSET:
          if (arith_done) state <= JUDGE;

        // a new nearest band takes its pump code while its slopes are at hand
        JUDGE:
          if (ring_aligned) begin
            if (nearer && offset_accepted) begin
              arith_start <= 1'b1;
              state <= LOCK_SLOPE;
            end else begin
              state <= NEXT_LEVEL;
            end
          end

        LOCK_SLOPE:
          if (arith_done) state <= STORE_CODE;

        STORE_CODE:
          if (ring_aligned) state <= NEXT_LEVEL;

        NEXT_LEVEL:
          if (calc_level == 4'(LEVELS - 1)) begin
            calc_level <= '0;
            if (cal_band == 3'd7) begin
              state <= SEARCH_END;
            end else begin
              cal_band <= cal_band + 1'b1;
              timer <= '0;
              state <= CAL_SETTLE;
            end
          end else begin
            calc_level <= calc_level + 1'b1;
            state <= LEVEL_START;
          end

        // a level written since the search began keeps what was written
        // calc_level is back at 0, so the ring is in level order once aligned
        SEARCH_END:
          if (ring_aligned) begin
            for (int i = 0; i < LEVELS; i++)
              if ((every_level || 4'(i) == current_level) && !written[i]) begin
                covered[i] <= best_accepted[i];
                if (best_accepted[i]) begin
                  level_band[i] <= best_band[i];
                  level_icp[i] <= best_code[i];
                end
              end
            // A repeated search that finds the band already in use cannot mend the loop, so the
            // level is held with cal_error rather than closed again on the same band.
            if (!every_level && !written[current_level]
                && best_band[current_level] == target_entry[5:3]) begin
              cal_error <= 1'b1;
              state <= HOLD;
            end else begin
              state <= SEARCH_DONE;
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
            window_fell <= 1'b0;
            timer <= cp_en ? 11'(COLD_PRESET_CYCLES - PRESET_CYCLES) : '0;
            state <= PRESET;
          end

        // The pump is on for the whole preset, so its currents have settled when the loop closes.
        // inwin is watched from the preset's start, because a loop can be released with its phase
        // already in the window.
        PRESET: begin
          if (!inwin_sync[1]) window_fell <= 1'b1;
          if (timer == 11'(COLD_PRESET_CYCLES - 1)) begin
            preset <= 1'b0;
            count_error <= '0;
            inwin_run <= '0;
            timer <= '0;
            if (from_request) ready <= 1'b1;
            from_request <= 1'b0;
            state <= RUN;
          end
        end

        // lock detector and level requests
        RUN, HOLD: begin
          // Lock, or a slip before it, moves the count's origin to the present read. The
          // acquisition may end whole cycles from where it began. Once locked, inwin_run counts
          // cycles with inwin low instead.
          if (state == RUN && locked) begin
            count_error <= 5'(count_error_next);
            inwin_run <= inwin_sync[1] ? '0 : inwin_run + 1'b1;
          end else if (state == RUN) begin
            if (!inwin_sync[1]) window_fell <= 1'b1;
            if (slipped) begin
              count_error <= '0;
              inwin_run <= '0;
            end else begin
              count_error <= 5'(count_error_next);
              if (!inwin_sync[1]) inwin_run <= '0;
              else if (inwin_run != 5'(LOCK_CYCLES)) inwin_run <= inwin_run + 1'b1;
              // a window that has not fallen since the preset began is a stuck sampler
              if (inwin_sync[1] && inwin_run == 5'(LOCK_CYCLES - 1)) begin
                if (window_fell) begin
                  locked <= 1'b1;
                  count_error <= '0;
                  inwin_run <= '0;
                end else begin
                  cal_error <= 1'b1;
                  state <= HOLD;
                end
              end
            end
          end

          if (!request_sync[2] && ready) ready <= 1'b0;

          // loss of lock, or no lock before the time-out: search this level again
          if (state == RUN && (locked ? lost : timer == 11'(LOCK_TIMEOUT - 1))) begin
            locked <= 1'b0;
            cp_en <= 1'b0;
            preset <= 1'b1;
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
        level_index[cfg_addr] <= 4'(write_n - 5'd10);
        level_band[cfg_addr] <= cfg_wdata[5:3];
        level_icp[cfg_addr] <= cfg_wdata[2:0];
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
      cfg_rdata <= cfg_addr <= 4'(LEVELS - 1) ? read_entry : '0;
    end

endmodule
