// Training sequencer that finds the pattern phase, trims each latch and centres its delay code.
module lira_cal_seq #(
  parameter logic [6:0] RESET_CODE1 = 7'd32,
  parameter logic [6:0] RESET_CODE2 = 7'd64,
  parameter logic [6:0] RESET_CODE3 = 7'd96
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  word,
  output logic [1:0]  sel,
  output logic [2:0]  swap,
  output logic [6:0]  code1,
  output logic [6:0]  code2,
  output logic [6:0]  code3,
  output logic [4:0]  trim1,
  output logic [4:0]  trim2,
  output logic [4:0]  trim3,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_phase,
  output logic        e0_extrapolated,
  output logic [2:0]  phase,
  output logic [11:0] edge0,         // signed, below 0 only when extrapolated
  output logic [10:0] edge1,
  output logic [10:0] edge2,
  output logic [10:0] edge3,
  output logic [15:0] cal_clocks
);

  // CONSTANTS
  // Ten words put exactly eight samples on every pattern index, so counts need no totals.
  // Five words put one on every index at each of the four symbol places of a word.
  localparam logic [3:0]  WORDS         = 4'd10;
  localparam logic [3:0]  VERNIER_WORDS = 4'd5;
  localparam logic [4:0]  HALF          = 5'd8;      // symbol counts are out of 16
  localparam logic [4:0]  CHECK_WORDS   = 5'd16;
  // Words dropped after any change of code, trim, sel or swap. The first word kept holds symbols
  // launched from 9.85 ns after the change's clock edge and sampled 0.5 ns or more later. The logic
  // delivers the change within 5.85 ns (flow/constraint.sdc), which leaves the slice 4.5 ns, the
  // longest a trim took to reach its latch. With one dropped word the first kept symbol launched
  // 1.85 ns after the edge, before the controls could leave the logic at the slow corner.
  localparam logic [4:0]  SETTLE_WORDS  = 5'd2;
  localparam logic [9:0]  TIMEOUT       = 10'd1023;
  localparam logic [6:0]  CODE_MAX      = 7'd127;
  localparam logic [6:0]  SWEEP_STEP    = 7'd8;
  localparam logic [3:0]  COARSE        = 4'd8;

  localparam logic [3:0]  PHASE_ALIGN   = 4'd1;
  localparam logic [3:0]  PHASE_TRIM    = 4'd2;      // plus latch - 1
  localparam logic [3:0]  PHASE_SEARCH  = 4'd5;      // plus latch - 1
  localparam logic [3:0]  PHASE_CHECK   = 4'd8;
  localparam logic [3:0]  PHASE_VERNIER = 4'd9;      // plus latch - 1

  typedef enum logic [5:0] {
    IDLE,
    ALIGN_PROBE,
    ALIGN_CLASSIFY,
    ALIGN_EVAL,
    TRIM_BEGIN,
    TRIM_TEST,
    TRIM_SWAPPED,
    TRIM_COMPARE,
    TRIM_DISTANCE,
    TRIM_EVAL,
    VERNIER_BEGIN,
    VERNIER_TEST,
    VERNIER_COUNT,
    VERNIER_EVAL,
    VERNIER_BRACKET,
    VERNIER_MIDPOINT,
    VERNIER_ROUND,
    SEARCH_BEGIN,
    SEARCH_LOWER,
    SEARCH_LOWER_DONE,
    SEARCH_EXTRAPOLATE,
    SEARCH_E0,
    SEARCH_SUM,
    SEARCH_HIGH,
    SEARCH_CENTRE,
    CHECK_BEGIN,
    CHECK_RUN,
    MEASURE,
    EDGE_LOW,
    EDGE_LOW_EVAL,
    EDGE_HIGH,
    EDGE_HIGH_EVAL,
    EDGE_BISECT,
    EDGE_BISECT_EVAL,
    EDGE_HALVED,
    EDGE_DIVIDE,
    FAILED
  } state_t;

  // ARITHMETIC
  function automatic logic [2:0] mod5(input logic [3:0] value);
    if (value >= 4'd10)
      return 3'(value - 4'd10);
    else if (value >= 4'd5)
      return 3'(value - 4'd5);
    else
      return 3'(value);
  endfunction

  // Rounded centre code of two 7.4 edges, (lower + upper + 16) / 32, taken in
  // two halves so that no carry runs through more than seven bits in a clock.
  // centre_low keeps the low half's carry and code bits 1:0, and centre_code
  // sets bit 7 when the centre lies below code 0. The lower edge is signed
  // because an extrapolated E0 can lie below code 0, and the high half keeps a
  // bit above the code range because two edges near the top exceed 128 codes.
  function automatic logic [2:0] centre_low(input logic [6:0] lower_low, input logic [6:0] upper_low);
    return 3'(({1'b0, lower_low} + {1'b0, upper_low} + 8'd16) >> 5);
  endfunction

  function automatic logic [7:0] centre_code(input logic [4:0] lower_high, input logic [3:0] upper_high,
                                             input logic [2:0] low);
    logic [5:0] high;
    high = {lower_high[4], lower_high} + {2'b00, upper_high} + {5'd0, low[2]};
    return {high, low[1:0]};
  endfunction

  // Offset-binary trial (t + 16) to sign and magnitude, with -16 taken as -15
  function automatic logic [4:0] sign_magnitude(input logic [4:0] offset_binary);
    logic [4:0] value;
    value = offset_binary - 5'd16;
    if (offset_binary == 5'd0)
      return 5'b11111;
    else if (value[4])
      return {1'b1, 4'(-value)};
    else
      return {1'b0, value[3:0]};
  endfunction

  // Sign and magnitude back to offset binary, -0 taken as +0
  function automatic logic [4:0] offset_binary(input logic [4:0] trim);
    return trim[4] ? 5'd16 - {1'b0, trim[3:0]} : 5'd16 + {1'b0, trim[3:0]};
  endfunction

  // Lower end of the 8-code bracket left by the alignment sweep
  function automatic logic [6:0] coarse_bracket(input logic [6:0] first);
    return (first >= 7'd8) ? first - 7'd8 : 7'd0;
  endfunction

  // STATE
  state_t state, measure_return, edge_return;
  logic [1:0]       latch;
  logic [3:1][6:0]  code_q;
  logic [3:1][4:0]  trim_q;
  logic [2:0]       swap_q;
  logic [1:0]       sel_q;
  logic [3:0]       phase_id;
  logic [9:0]       phase_clock;
  logic             timed_out;
  logic [15:0]      cal_count;
  logic [2:0]       base;                 // pattern class of word[7:6] with phase 0
  logic [2:0]       phase_q;
  logic [4:0][3:0]  ones;                 // per pattern index, 0..8
  logic [4:0]       symbol3_ones;         // pattern indices 3 and 4, 0..16
  logic [4:0]       measure_count;
  logic [3:0]       measure_words;

  // alignment
  logic [6:0]       sweep_code;
  logic             class_found;
  logic [2:0]       symbol0_class;
  logic [3:0]       previous_low;        // symbols read low at the last step
  logic [3:0][6:0]  first_low;
  logic [3:0]       first_low_valid;

  // edge search
  logic [1:0]       edge_symbol;
  logic [6:0]       edge_lo, edge_hi;
  logic [3:0]       edge_width;
  logic [4:0]       count_lo, count_hi;
  logic             hi_known;
  logic             edge_below;
  logic [10:0]      edge_value;
  logic [5:0]       div_remainder;
  logic [4:0]       div_divisor;
  logic [5:0]       div_quotient;         // 1/32 code
  logic [2:0]       div_step;

  // trim
  logic [4:0]       sar_result;
  logic [2:0]       sar_bit;
  logic [4:0]       best_trim;
  logic [7:0]       best_distance;
  logic             unswapped_later;
  logic [7:0]       trim_distance_q;      // saturates at 16 codes
  logic [7:0]       later_low_q;          // low halves with borrow in bit 7
  logic [7:0]       earlier_low_q;
  logic [10:0]      edge_unswapped;
  logic [6:0]       unswapped_lo;
  logic [3:0]       unswapped_width;
  logic [3:1][6:0]  own_edge_lo;
  logic [6:0]       best_lo;              // unswapped bracket at best_trim

  // vernier, trims in offset binary
  logic [6:0]       vernier_code;         // lower of the two codes
  logic [1:0]       vernier_step;         // bit 0 the upper code, bit 1 swapped
  logic             vernier_upper;        // second search, for the top of a band
  logic [5:0]       unswapped_sum;        // both codes
  logic [5:0]       swapped_sum;
  logic [4:0]       below_trim;           // highest trim read below, 0 for none
  logic [5:0]       above_trim;           // lowest trim read above, 32 for none
  logic [5:0]       bracket_sum;
  logic [4:0]       coarse_trim;
  logic [4:0]       vernier_result;         // sign-magnitude midpoint of the bracket

  // centring and results
  logic [10:0]      edge_upper;
  logic [11:0]      edge_lower;             // signed
  logic [3:1][10:0] edge_q;
  logic [2:0]       centre_low_q;         // carry and code bits 1:0
  logic             spacing_borrow_q;
  logic [7:0]       e0_low_q;
  logic             gap_borrow_q;
  logic             gap_ok_q;             // E2 of latch 1 far enough above E1
  logic [7:0]       centre_q;
  logic             order_ok_q;
  logic [11:0]      edge0_q;

  // SYMBOL COUNTS
  // The pattern index of each symbol is registered a clock ahead, from the
  // next value of base. A new phase takes effect a clock late, which no
  // measurement sees because each drops its first word.
  logic [2:0]       next_base;
  logic [3:0][2:0]  symbol_index;
  logic [4:0][3:0]  ones_add;
  logic [3:0][4:0]  symbol_count;

  always_comb next_base = mod5({1'b0, base} + 4'd4);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      base         <= 3'd0;
      symbol_index <= {3'd3, 3'd2, 3'd1, 3'd0};
    end else begin
      base <= next_base;
      for (int p = 0; p < 4; p++)
        symbol_index[p] <= mod5({1'b0, next_base} + 4'(p) + {1'b0, phase_q});
    end

  always_comb begin
    for (int c = 0; c < 5; c++) begin
      ones_add[c] = 4'd0;
      for (int p = 0; p < 4; p++)
        if (symbol_index[p] == 3'(c) && word[7 - 2 * p])
          ones_add[c] = 4'd1;
    end
  end

  // Symbols 0 to 2 own one pattern index each and symbol 3 owns two, which
  // are also counted together as they come in.
  always_comb begin
    for (int k = 0; k < 3; k++)
      symbol_count[k] = {ones[k], 1'b0};
    symbol_count[3] = symbol3_ones;
  end

  // ALIGNMENT CLASSIFICATION
  // The first classes to read low form a run that starts at symbol 0. After
  // that the symbols must fall in order, with the two classes of symbol 3
  // judged together because either can cross first. The classes are sorted
  // into symbols in ALIGN_CLASSIFY and judged a clock later in ALIGN_EVAL.
  logic [4:0] low_set;
  logic [4:0] pair_low;                   // classes c and c + 1 together
  logic [4:0] run_starts;
  logic [2:0] run_start;
  logic [2:0] align_class;
  logic [3:0] symbol_low;

  always_comb begin
    for (int c = 0; c < 5; c++) begin
      low_set[c]  = ones[c] <= 4'd4;
      pair_low[c] = {1'b0, ones[c]} + {1'b0, ones[(c + 1) % 5]} <= HALF;
    end
    run_start = 3'd0;
    for (int c = 0; c < 5; c++) begin
      run_starts[c] = low_set[c] && !low_set[(c + 4) % 5];
      if (run_starts[c])
        run_start = 3'(c);
    end
    align_class = class_found ? symbol0_class : run_start;
    for (int k = 0; k < 3; k++)
      symbol_low[k] = low_set[mod5({1'b0, align_class} + 4'(k))];
    symbol_low[3] = pair_low[mod5({1'b0, align_class} + 4'd3)];
  end

  logic [3:0] symbol_low_q;
  logic [2:0] align_class_q;
  logic       none_low_q;
  logic       single_run_q;
  logic       align_valid;

  always_comb
    align_valid = (class_found || none_low_q || single_run_q)
                  && !(symbol_low_q[1] && !symbol_low_q[0])
                  && !(symbol_low_q[2] && !symbol_low_q[1])
                  && !(symbol_low_q[3] && !symbol_low_q[2])
                  && (previous_low & ~symbol_low_q) == 4'b0000;

  // EDGE HELPERS
  logic [4:0]  edge_count;
  logic [6:0]  edge_mid;
  logic [6:0]  coarse_lo;
  logic [7:0]  hi_plus_width;
  logic [7:0]  lo_less_width;
  logic [4:0]  later_high;
  logic [3:0]  earlier_high;
  logic        edges_differ;
  logic [10:0] trim_distance;
  logic [4:0]  sar_trial;
  logic [2:0]  latch_swap;
  logic [4:0]  rounded_fraction;
  logic [4:0]  e0_high;
  logic [4:0]  gap_high;
  logic [7:0]  centre;
  logic [5:0]  spacing_high;
  logic [6:0]  count_difference;
  logic        vernier_keep;
  logic [4:0]  vernier_flip;
  logic        read_below;
  logic        read_above;
  logic [1:0]  next_step;
  logic [4:0]  vernier_trim;

  always_comb begin
    edge_count    = symbol_count[edge_symbol];
    edge_mid      = 7'(({1'b0, edge_lo} + {1'b0, edge_hi}) >> 1);
    hi_plus_width = {1'b0, edge_hi} + {4'b0000, edge_width};
    lo_less_width = {1'b0, edge_lo} - {4'b0000, edge_width};
    later_high    = {1'b0, edge_unswapped[10:7]} - {1'b0, edge_value[10:7]} - {4'd0, later_low_q[7]};
    earlier_high  = edge_value[10:7] - edge_unswapped[10:7] - {3'd0, earlier_low_q[7]};
    edges_differ  = {later_high, later_low_q[6:0]} != 12'd0;
    trim_distance = (!later_high[4] && edges_differ) ? {later_high[3:0], later_low_q[6:0]}
                                                        : {earlier_high, earlier_low_q[6:0]};
    sar_trial        = sar_result | (5'd1 << sar_bit);
    latch_swap       = 3'b001 << (latch - 2'd1);
    rounded_fraction = 5'(({1'b0, div_quotient} + 7'd1) >> 1);
    e0_high          = edge_upper[10:6] - {1'b0, edge_value[10:7]} - {4'd0, e0_low_q[7]};
    gap_high         = {1'b0, edge_value[10:7]} - {1'b0, edge_upper[10:7]} - {4'd0, gap_borrow_q};
    centre           = centre_code(edge_lower[11:7], edge_upper[10:7], centre_low_q);
    spacing_high     = {2'b00, edge_upper[10:7]} - {edge_lower[11], edge_lower[11:7]} - {5'd0, spacing_borrow_q};
    count_difference = {1'b0, unswapped_sum} - {1'b0, swapped_sum};
    vernier_keep     = count_difference[6] || (vernier_upper && count_difference == 7'd0);
    vernier_flip     = vernier_keep ? sar_trial : sar_result;
    read_below       = count_difference[6];
    read_above       = !count_difference[6] && count_difference != 7'd0;
    next_step        = vernier_step + 2'd1;
    vernier_trim     = bracket_sum[5:1] + {4'd0, bracket_sum[0] && coarse_trim > bracket_sum[5:1]};
  end

  // BRACKET ARITHMETIC
  // Registered from the bracket every clock. The bracket is steady through
  // each measurement, so the evaluating states find these ready.
  logic [6:0] edge_mid_q;
  logic [6:0] lower_step_q;               // edge_lo less its width, down to 0
  logic [6:0] upper_step_q;               // edge_hi plus its width, up to 127
  logic       unit_bracket_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      edge_mid_q     <= 7'd0;
      lower_step_q   <= 7'd0;
      upper_step_q   <= 7'd0;
      unit_bracket_q <= 1'b0;
    end else begin
      edge_mid_q     <= edge_mid;
      lower_step_q   <= lo_less_width[7] ? 7'd0 : lo_less_width[6:0];
      upper_step_q   <= hi_plus_width[7] ? CODE_MAX : hi_plus_width[6:0];
      unit_bracket_q <= edge_lo + 7'd1 == edge_hi;
    end

  // Training pattern 0, 1, 2, 3, 3 at the phase found
  logic check_mismatch;

  always_comb begin
    logic [2:0] index;
    logic [1:0] expected;
    check_mismatch = 1'b0;
    for (int p = 0; p < 4; p++) begin
      index    = symbol_index[p];
      expected = (index >= 3'd3) ? 2'd3 : index[1:0];
      if ({word[7 - 2 * p], word[6 - 2 * p]} != expected)
        check_mismatch = 1'b1;
    end
  end

  always_comb coarse_lo = coarse_bracket(first_low[latch]);

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      measure_return   <= IDLE;
      edge_return      <= IDLE;
      latch            <= 2'd1;
      code_q           <= {RESET_CODE3, RESET_CODE2, RESET_CODE1};
      trim_q           <= '0;
      swap_q           <= 3'b000;
      sel_q            <= 2'd0;
      phase_id         <= 4'd0;
      phase_clock      <= 10'd0;
      timed_out        <= 1'b0;
      cal_count        <= 16'd0;
      phase_q          <= 3'd0;
      ones             <= '0;
      symbol3_ones     <= 5'd0;
      measure_count    <= 5'd0;
      measure_words    <= WORDS;
      sweep_code       <= 7'd0;
      class_found      <= 1'b0;
      symbol0_class    <= 3'd0;
      previous_low     <= 4'b0000;
      symbol_low_q     <= 4'b0000;
      align_class_q    <= 3'd0;
      none_low_q       <= 1'b1;
      single_run_q     <= 1'b0;
      first_low        <= '0;
      first_low_valid  <= 4'b0000;
      edge_symbol      <= 2'd0;
      edge_lo          <= 7'd0;
      edge_hi          <= 7'd0;
      edge_width       <= 4'd0;
      count_lo         <= 5'd0;
      count_hi         <= 5'd0;
      hi_known         <= 1'b0;
      edge_below       <= 1'b0;
      edge_value       <= 11'd0;
      div_remainder    <= 6'd0;
      div_divisor      <= 5'd0;
      div_quotient     <= 6'd0;
      div_step         <= 3'd0;
      sar_result       <= 5'd0;
      sar_bit          <= 3'd0;
      best_trim        <= 5'd0;
      best_distance    <= 8'd0;
      unswapped_later  <= 1'b0;
      trim_distance_q  <= 8'd0;
      later_low_q      <= 8'd0;
      earlier_low_q    <= 8'd0;
      edge_unswapped   <= 11'd0;
      unswapped_lo     <= 7'd0;
      unswapped_width  <= 4'd0;
      own_edge_lo      <= '0;
      best_lo          <= 7'd0;
      vernier_code     <= 7'd0;
      vernier_step     <= 2'd0;
      vernier_upper    <= 1'b0;
      unswapped_sum    <= 6'd0;
      swapped_sum      <= 6'd0;
      below_trim       <= 5'd0;
      above_trim       <= 6'd32;
      bracket_sum      <= 6'd0;
      coarse_trim      <= 5'd16;
      vernier_result   <= 5'd0;
      edge_upper       <= 11'd0;
      edge_lower       <= 12'd0;
      edge_q           <= '0;
      edge0_q          <= 12'd0;
      centre_low_q     <= 3'd0;
      spacing_borrow_q <= 1'b0;
      e0_low_q         <= 8'd0;
      gap_borrow_q     <= 1'b0;
      gap_ok_q         <= 1'b1;
      centre_q         <= 8'd0;
      order_ok_q       <= 1'b0;
      busy             <= 1'b0;
      done             <= 1'b0;
      fail             <= 1'b0;
      fail_phase       <= 4'd0;
      e0_extrapolated  <= 1'b0;
    end else begin
      // The time-out flag is registered, so that the 10-bit compare stays off
      // the state logic. Every phase start clears it with the clock count.
      if (busy) begin
        phase_clock <= phase_clock + 10'd1;
        timed_out   <= phase_clock == TIMEOUT - 10'd1;
        if (cal_count != 16'hffff) begin
          cal_count[7:0] <= cal_count[7:0] + 8'd1;
          if (cal_count[7:0] == 8'hff)
            cal_count[15:8] <= cal_count[15:8] + 8'd1;
        end
      end

      if (busy && timed_out) begin
        state <= FAILED;
      end else begin
        case (state)

          // START
          IDLE: begin
            if (start) begin
              busy            <= 1'b1;
              done            <= 1'b0;
              fail            <= 1'b0;
              fail_phase      <= 4'd0;
              e0_extrapolated <= 1'b0;
              cal_count       <= 16'd0;
              measure_words   <= WORDS;
              code_q          <= {RESET_CODE3, RESET_CODE2, RESET_CODE1};
              trim_q          <= '0;
              swap_q          <= 3'b000;
              edge_q          <= '0;
              edge0_q         <= 12'd0;
              phase_q         <= 3'd0;
              class_found     <= 1'b0;
              previous_low    <= 4'b0000;
              first_low_valid <= 4'b0000;
              sweep_code      <= 7'd0;
              latch           <= 2'd1;
              phase_id        <= PHASE_ALIGN;
              phase_clock     <= 10'd0;
              timed_out       <= 1'b0;
              state           <= ALIGN_PROBE;
            end
          end

          // PHASE ALIGNMENT
          ALIGN_PROBE: begin
            sel_q          <= 2'd1;
            code_q[1]      <= sweep_code;
            measure_count  <= 5'd0;
            measure_return <= ALIGN_CLASSIFY;
            state          <= MEASURE;
          end

          // One start of a run means a cyclic run of 1 to 4 low classes.
          ALIGN_CLASSIFY: begin
            symbol_low_q  <= symbol_low;
            align_class_q <= align_class;
            none_low_q    <= low_set == 5'd0;
            single_run_q  <= run_starts != 5'd0 && (run_starts & (run_starts - 5'd1)) == 5'd0;
            state         <= ALIGN_EVAL;
          end

          ALIGN_EVAL: begin
            if (!align_valid) begin
              state <= FAILED;
            end else begin
              previous_low <= symbol_low_q;
              if (!none_low_q) begin
                class_found   <= 1'b1;
                symbol0_class <= align_class_q;
              end
              for (int k = 0; k < 4; k++)
                if (symbol_low_q[k] && !first_low_valid[k]) begin
                  first_low[k]       <= sweep_code;
                  first_low_valid[k] <= 1'b1;
                end
              if (symbol_low_q[3]) begin
                phase_q <= mod5(4'd5 - {1'b0, align_class_q});
                latch   <= 2'd1;
                state   <= TRIM_BEGIN;
              end else if (sweep_code == CODE_MAX) begin
                state <= FAILED;
              end else begin
                sweep_code <= (sweep_code >= CODE_MAX - SWEEP_STEP) ? CODE_MAX : sweep_code + SWEEP_STEP;
                state      <= ALIGN_PROBE;
              end
            end
          end

          // OFFSET TRIM
          // Each trim value is judged by the interpolated edge with the input
          // swapped and not swapped. The edges agree only at zero offset.
          TRIM_BEGIN: begin
            phase_id        <= PHASE_TRIM + {2'b00, latch} - 4'd1;
            phase_clock     <= 10'd0;
            timed_out       <= 1'b0;
            sel_q           <= latch;
            swap_q          <= 3'b000;
            sar_result      <= 5'd0;
            sar_bit         <= 3'd4;
            best_trim       <= 5'd0;
            best_distance   <= 8'hff;
            unswapped_lo    <= coarse_lo;
            unswapped_width <= COARSE;
            state           <= TRIM_TEST;
          end

          TRIM_TEST: begin
            trim_q[latch] <= sign_magnitude(sar_trial);
            swap_q        <= 3'b000;
            edge_symbol   <= latch;
            edge_lo       <= unswapped_lo;
            edge_hi       <= unswapped_lo + {3'b000, unswapped_width};
            edge_width    <= unswapped_width;
            hi_known      <= 1'b0;
            edge_below    <= 1'b0;
            edge_return   <= TRIM_SWAPPED;
            state         <= EDGE_LOW;
          end

          TRIM_SWAPPED: begin
            if (edge_below) begin
              state <= FAILED;
            end else begin
              edge_unswapped  <= edge_value;
              unswapped_lo    <= edge_lo;
              unswapped_width <= 4'd1;
              swap_q          <= latch_swap;
              edge_hi         <= edge_lo + 7'd1;
              edge_width      <= 4'd1;
              hi_known        <= 1'b0;
              edge_return     <= TRIM_COMPARE;
              state           <= EDGE_LOW;
            end
          end

          // Distance between the two edges, low halves first
          TRIM_COMPARE: begin
            if (edge_below) begin
              state <= FAILED;
            end else begin
              later_low_q   <= {1'b0, edge_unswapped[6:0]} - {1'b0, edge_value[6:0]};
              earlier_low_q <= {1'b0, edge_value[6:0]} - {1'b0, edge_unswapped[6:0]};
              state         <= TRIM_DISTANCE;
            end
          end

          TRIM_DISTANCE: begin
            unswapped_later <= !later_high[4] && edges_differ;
            trim_distance_q <= (trim_distance[10:8] != 3'd0) ? 8'hff : trim_distance[7:0];
            state           <= TRIM_EVAL;
          end

          TRIM_EVAL: begin
            swap_q <= 3'b000;
            // keep the trial bit unless the unswapped edge is still later
            if (!unswapped_later)
              sar_result <= sar_trial;
            if (trim_distance_q < best_distance) begin
              best_distance <= trim_distance_q;
              best_trim     <= sign_magnitude(sar_trial);
              best_lo       <= unswapped_lo;
            end
            if (sar_bit == 3'd0) begin
              trim_q[latch]      <= (trim_distance_q < best_distance) ? sign_magnitude(sar_trial) : best_trim;
              vernier_code       <= (trim_distance_q < best_distance) ? unswapped_lo : best_lo;
              own_edge_lo[latch] <= unswapped_lo;
              state              <= VERNIER_BEGIN;
            end else begin
              sar_bit <= sar_bit - 3'd1;
              state   <= TRIM_TEST;
            end
          end

          // TRIM VERNIER
          // An edge code spans several trim steps, so the trim is refined on
          // the two codes either side of the edge found at the coarse trim.
          // At each trial trim the ones counted on both codes are compared
          // with the input unswapped and swapped. The trims where each count
          // alone crosses half are not used, because trim also moves the
          // sampling instant (about 1 ps a step at ss) and biases their mean.
          // At one trim that shift is common to both counts and cancels.
          VERNIER_BEGIN: begin
            phase_id      <= PHASE_VERNIER + {2'b00, latch} - 4'd1;
            phase_clock   <= 10'd0;
            timed_out     <= 1'b0;
            coarse_trim   <= offset_binary(trim_q[latch]);
            edge_symbol   <= latch;
            measure_words <= VERNIER_WORDS;
            vernier_upper <= 1'b0;
            below_trim    <= 5'd0;
            above_trim    <= 6'd32;
            sar_result    <= 5'd0;
            sar_bit       <= 3'd4;
            state         <= VERNIER_TEST;
          end

          VERNIER_TEST: begin
            code_q[latch]  <= vernier_code;
            trim_q[latch]  <= sign_magnitude(sar_trial);
            swap_q         <= 3'b000;
            vernier_step   <= 2'd0;
            unswapped_sum  <= 6'd0;
            swapped_sum    <= 6'd0;
            measure_count  <= 5'd0;
            measure_return <= VERNIER_COUNT;
            state          <= MEASURE;
          end

          VERNIER_COUNT: begin
            if (vernier_step[1])
              swapped_sum <= swapped_sum + {1'b0, edge_count};
            else
              unswapped_sum <= unswapped_sum + {1'b0, edge_count};
            if (vernier_step == 2'd3) begin
              state <= VERNIER_EVAL;
            end else begin
              vernier_step  <= next_step;
              code_q[latch] <= vernier_code + {6'd0, next_step[0]};
              swap_q        <= next_step[1] ? latch_swap : 3'b000;
              measure_count <= 5'd0;
              state         <= MEASURE;
            end
          end

          // A trial reads below when its unswapped sum is the smaller. The
          // SAR keeps the highest trim read below and the lowest read above.
          // Equal sums can leave a band between them, and a second SAR that
          // takes equal sums as below then closes it from the top.
          VERNIER_EVAL: begin
            if (read_below && sar_trial > below_trim)
              below_trim <= sar_trial;
            if (read_above && {1'b0, sar_trial} < above_trim)
              above_trim <= {1'b0, sar_trial};
            if (sar_bit != 3'd0) begin
              sar_result <= vernier_flip;
              sar_bit    <= sar_bit - 3'd1;
              state      <= VERNIER_TEST;
            end else begin
              sar_result <= 5'd0;
              sar_bit    <= 3'd4;
              state      <= VERNIER_BRACKET;
            end
          end

          // The null is taken midway between the two trims.
          VERNIER_BRACKET: begin
            if (!vernier_upper && below_trim != 5'd0 && below_trim != 5'd31
                && above_trim != {1'b0, below_trim} + 6'd1) begin
              vernier_upper <= 1'b1;
              state         <= VERNIER_TEST;
            end else begin
              bracket_sum <= {1'b0, below_trim} + above_trim;
              state       <= VERNIER_MIDPOINT;
            end
          end

          // The midpoint takes a clock of its own: the sum, the rounding
          // compare and the sign-magnitude conversion in one clock missed the
          // slow corner's setup.
          VERNIER_MIDPOINT: begin
            vernier_result <= sign_magnitude(vernier_trim);
            state          <= VERNIER_ROUND;
          end

          // A half-step result rounds towards the coarse trim. Without a trim
          // read below and one read above, the coarse trim stands.
          VERNIER_ROUND: begin
            if (below_trim != 5'd0 && above_trim != 6'd32)
              trim_q[latch] <= vernier_result;
            else
              trim_q[latch] <= best_trim;
            swap_q        <= 3'b000;
            measure_words <= WORDS;
            if (latch == 2'd3) begin
              latch <= 2'd1;
              state <= SEARCH_BEGIN;
            end else begin
              latch <= latch + 2'd1;
              state <= TRIM_BEGIN;
            end
          end

          // DELAY SEARCH
          SEARCH_BEGIN: begin
            phase_id    <= PHASE_SEARCH + {2'b00, latch} - 4'd1;
            phase_clock <= 10'd0;
            timed_out   <= 1'b0;
            sel_q       <= latch;
            swap_q      <= 3'b000;
            edge_symbol <= latch;
            edge_lo     <= own_edge_lo[latch];
            edge_hi     <= own_edge_lo[latch] + 7'd1;
            edge_width  <= 4'd1;
            hi_known    <= 1'b0;
            edge_below  <= 1'b0;
            gap_ok_q    <= 1'b1;
            edge_return <= SEARCH_LOWER;
            state       <= EDGE_LOW;
          end

          SEARCH_LOWER: begin
            if (edge_below) begin
              state <= FAILED;
            end else begin
              edge_upper  <= edge_value;
              edge_symbol <= latch - 2'd1;
              edge_lo     <= coarse_bracket(first_low[latch - 2'd1]);
              edge_hi     <= coarse_bracket(first_low[latch - 2'd1]) + 7'd8;
              edge_width  <= COARSE;
              hi_known    <= 1'b0;
              edge_return <= SEARCH_LOWER_DONE;
              state       <= EDGE_LOW;
            end
          end

          // E0 below code 0 is taken as E1 - (E2 - E1), with E2 seen by latch 1,
          // and is then negative in most cases. E2 at least 8 codes above E1
          // keeps it within 12 signed bits.
          SEARCH_LOWER_DONE: begin
            if (!edge_below) begin
              edge_lower <= {1'b0, edge_value};
              state      <= SEARCH_SUM;
            end else if (latch == 2'd1) begin
              edge_symbol <= 2'd2;
              edge_lo     <= coarse_bracket(first_low[2]);
              edge_hi     <= coarse_bracket(first_low[2]) + 7'd8;
              edge_width  <= COARSE;
              hi_known    <= 1'b0;
              edge_below  <= 1'b0;
              edge_return <= SEARCH_EXTRAPOLATE;
              state       <= EDGE_LOW;
            end else begin
              state <= FAILED;
            end
          end

          // 2 E1 - E2 and E2 - E1, low halves first
          SEARCH_EXTRAPOLATE: begin
            if (edge_below) begin
              state <= FAILED;
            end else begin
              e0_low_q     <= {1'b0, edge_upper[5:0], 1'b0} - {1'b0, edge_value[6:0]};
              gap_borrow_q <= edge_value[6:0] < edge_upper[6:0];
              state        <= SEARCH_E0;
            end
          end

          // E2 must lie at least 8 codes (128 in 7.4) above E1.
          SEARCH_E0: begin
            edge_lower      <= {e0_high, e0_low_q[6:0]};
            e0_extrapolated <= 1'b1;
            gap_ok_q        <= !gap_high[4] && gap_high != 5'd0;
            state           <= SEARCH_SUM;
          end

          // Centre and spacing, low halves first, then the high halves a
          // clock before the decision
          SEARCH_SUM: begin
            centre_low_q     <= centre_low(edge_lower[6:0], edge_upper[6:0]);
            spacing_borrow_q <= edge_upper[6:0] < edge_lower[6:0];
            state            <= SEARCH_HIGH;
          end

          SEARCH_HIGH: begin
            centre_q   <= centre;
            order_ok_q <= !spacing_high[5] && spacing_high != 6'd0;
            state      <= SEARCH_CENTRE;
          end

          // The edges must be in order and at least 8 codes apart.
          SEARCH_CENTRE: begin
            if (!order_ok_q || !gap_ok_q || centre_q[7]) begin
              state <= FAILED;
            end else begin
              code_q[latch] <= centre_q[6:0];
              edge_q[latch] <= edge_upper;
              if (latch == 2'd1)
                edge0_q <= edge_lower;
              if (latch == 2'd3) begin
                state <= CHECK_BEGIN;
              end else begin
                latch <= latch + 2'd1;
                state <= SEARCH_BEGIN;
              end
            end
          end

          // FINAL CHECK
          CHECK_BEGIN: begin
            phase_id      <= PHASE_CHECK;
            phase_clock   <= 10'd0;
            timed_out     <= 1'b0;
            sel_q         <= 2'd0;
            swap_q        <= 3'b000;
            measure_count <= 5'd0;
            state         <= CHECK_RUN;
          end

          CHECK_RUN: begin
            measure_count <= measure_count + 5'd1;
            if (measure_count >= SETTLE_WORDS && check_mismatch) begin
              state <= FAILED;
            end else if (measure_count == CHECK_WORDS + SETTLE_WORDS - 5'd1) begin
              done  <= 1'b1;
              busy  <= 1'b0;
              state <= IDLE;
            end
          end

          // MEASUREMENT
          // The first SETTLE_WORDS words after any change are dropped, because
          // their symbols were launched before the change reached the slice.
          MEASURE: begin
            measure_count <= measure_count + 5'd1;
            if (measure_count < SETTLE_WORDS) begin
              ones         <= '0;
              symbol3_ones <= 5'd0;
            end else begin
              for (int c = 0; c < 5; c++)
                ones[c] <= ones[c] + ones_add[c];
              symbol3_ones <= symbol3_ones + {4'd0, ones_add[3][0]} + {4'd0, ones_add[4][0]};
            end
            if (measure_count == {1'b0, measure_words} + SETTLE_WORDS - 5'd1)
              state <= measure_return;
          end

          // EDGE SEARCH
          // The bracket [edge_lo, edge_hi] is moved by its own width until
          // symbol edge_symbol reads high at edge_lo and low at edge_hi, then
          // halved down to one code.
          EDGE_LOW: begin
            code_q[latch]  <= edge_lo;
            measure_count  <= 5'd0;
            measure_return <= EDGE_LOW_EVAL;
            state          <= MEASURE;
          end

          EDGE_LOW_EVAL: begin
            if (edge_count > HALF) begin
              count_lo <= edge_count;
              if (hi_known)
                state <= EDGE_BISECT;
              else
                state <= EDGE_HIGH;
            end else if (edge_lo == 7'd0) begin
              edge_below <= 1'b1;
              state      <= edge_return;
            end else begin
              edge_hi  <= edge_lo;
              count_hi <= edge_count;
              hi_known <= 1'b1;
              edge_lo  <= lower_step_q;
              state    <= EDGE_LOW;
            end
          end

          EDGE_HIGH: begin
            code_q[latch]  <= edge_hi;
            measure_count  <= 5'd0;
            measure_return <= EDGE_HIGH_EVAL;
            state          <= MEASURE;
          end

          // The code saturates at 127 and fails there rather than wrapping.
          EDGE_HIGH_EVAL: begin
            if (edge_count <= HALF) begin
              count_hi <= edge_count;
              state    <= EDGE_BISECT;
            end else if (edge_hi == CODE_MAX) begin
              state <= FAILED;
            end else begin
              edge_lo  <= edge_hi;
              count_lo <= edge_count;
              edge_hi  <= upper_step_q;
              state    <= EDGE_HIGH;
            end
          end

          EDGE_BISECT: begin
            if (unit_bracket_q) begin
              div_remainder <= {1'b0, count_lo - HALF};
              div_divisor   <= count_lo - count_hi;
              div_quotient  <= 6'd0;
              div_step      <= 3'd0;
              state         <= EDGE_DIVIDE;
            end else begin
              code_q[latch]  <= edge_mid_q;
              measure_count  <= 5'd0;
              measure_return <= EDGE_BISECT_EVAL;
              state          <= MEASURE;
            end
          end

          EDGE_BISECT_EVAL: begin
            if (edge_count > HALF) begin
              edge_lo  <= edge_mid_q;
              count_lo <= edge_count;
            end else begin
              edge_hi  <= edge_mid_q;
              count_hi <= edge_count;
            end
            state <= EDGE_HALVED;
          end

          // one clock for the bracket registers to follow the new bracket
          EDGE_HALVED: state <= EDGE_BISECT;

          // Crossing of one half at lo + (n_lo - 8) / (n_lo - n_hi), one
          // quotient bit a clock, then rounded to 1/16 code
          EDGE_DIVIDE: begin
            if (div_step == 3'd6) begin
              edge_value <= {edge_lo + {6'd0, rounded_fraction[4]}, rounded_fraction[3:0]};
              state      <= edge_return;
            end else begin
              div_step <= div_step + 3'd1;
              if (div_remainder >= {1'b0, div_divisor}) begin
                div_quotient  <= {div_quotient[4:0], 1'b1};
                div_remainder <= 6'(div_remainder - {1'b0, div_divisor}) << 1;
              end else begin
                div_quotient  <= {div_quotient[4:0], 1'b0};
                div_remainder <= div_remainder << 1;
              end
            end
          end

          // FAILURE
          FAILED: begin
            fail       <= 1'b1;
            fail_phase <= phase_id;
            busy       <= 1'b0;
            code_q     <= {RESET_CODE3, RESET_CODE2, RESET_CODE1};
            trim_q     <= '0;
            swap_q     <= 3'b000;
            sel_q      <= 2'd0;
            state      <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // OUTPUTS
  assign sel        = sel_q;
  assign swap       = swap_q;
  assign code1      = code_q[1];
  assign code2      = code_q[2];
  assign code3      = code_q[3];
  assign trim1      = trim_q[1];
  assign trim2      = trim_q[2];
  assign trim3      = trim_q[3];
  assign phase      = phase_q;
  assign edge0      = edge0_q;
  assign edge1      = edge_q[1];
  assign edge2      = edge_q[2];
  assign edge3      = edge_q[3];
  assign cal_clocks = cal_count;

endmodule
