// PRBS7 (x^7 + x^6 + 1) checker for the received words.
module lira_prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,       // calibration done, normal mode
  input  logic        restart,      // calibration started
  input  logic        signal_lost,
  input  logic [7:0]  word,         // word[7] received first
  output logic        lock,
  output logic [15:0] errors
);

  localparam logic [4:0] LOCK_WORDS = 5'd16;

  typedef enum logic [1:0] {SEED, ACQUIRE, LOCKED} state_t;

  state_t     state;
  logic [7:0] word_q;
  logic [6:0] history;                    // history[0] is the newest bit
  logic [4:0] clean_words;
  logic [5:0] tail;                       // last six bits of the word before

  // INPUT REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word_q <= 8'd0;
    else        word_q <= word;

  // PREDICTION
  // Seven zeros in a row cannot occur in PRBS7, so before lock every bit that
  // ends such a run counts as an error. Both counts are adder trees, to keep
  // them shallow.
  logic [6:0]  next_history;
  logic [7:0]  mismatch;
  logic [13:0] recent;                    // tail then word, earliest bit on top
  logic [7:0]  zero_window;
  logic [7:0]  mismatch_q;
  logic [7:0]  zero_window_q;
  logic        counting_locked;           // the flags above came from a locked word
  logic [3:0]  mismatch_count;
  logic [3:0]  zero_count;

  function automatic logic [3:0] ones_in(input logic [7:0] bits);
    logic [1:0] pair0, pair1, pair2, pair3;
    logic [2:0] half0, half1;
    pair0 = {1'b0, bits[0]} + {1'b0, bits[1]};
    pair1 = {1'b0, bits[2]} + {1'b0, bits[3]};
    pair2 = {1'b0, bits[4]} + {1'b0, bits[5]};
    pair3 = {1'b0, bits[6]} + {1'b0, bits[7]};
    half0 = {1'b0, pair0} + {1'b0, pair1};
    half1 = {1'b0, pair2} + {1'b0, pair3};
    return {1'b0, half0} + {1'b0, half1};
  endfunction

  always_comb begin
    logic predicted;
    next_history = history;
    for (int j = 0; j < 8; j++) begin
      predicted    = next_history[5] ^ next_history[6];
      mismatch[j]  = word_q[7 - j] ^ predicted;
      next_history = {next_history[5:0], predicted};
    end
    recent = {tail, word_q};
    for (int j = 0; j < 8; j++)
      zero_window[j] = recent[13 - j -: 7] == 7'd0;
    mismatch_count = ones_in(mismatch_q);
    zero_count     = ones_in(zero_window_q);
  end

  // ERROR COUNT
  // The flags of a word are counted a clock after it is checked and added a
  // clock after that, so that prediction, count and add each have a clock.
  // The upper twelve bits are incremented in parallel and picked by the low
  // carry, so no carry chain runs through all sixteen.
  logic [3:0]  error_increment;
  logic [3:0]  pending_errors;
  logic [4:0]  error_low;
  logic [12:0] error_high;
  logic [15:0] next_errors;

  always_comb begin
    error_increment = counting_locked ? mismatch_count : zero_count;
    error_low       = {1'b0, errors[3:0]} + {1'b0, pending_errors};
    error_high      = {1'b0, errors[15:4]} + 13'd1;
    if (!error_low[4])
      next_errors = {errors[15:4], error_low[3:0]};
    else if (error_high[12])
      next_errors = 16'hffff;
    else
      next_errors = {error_high[11:0], error_low[3:0]};
  end

  // CHECKER
  // Before lock any mismatch reseeds from the received bits. After lock the
  // history runs on its own prediction, so a received error counts once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= SEED;
      pending_errors  <= 4'd0;
      mismatch_q      <= 8'd0;
      zero_window_q   <= 8'd0;
      counting_locked <= 1'b0;
      history         <= 7'd0;
      clean_words     <= 5'd0;
      tail            <= 6'h3f;
      lock            <= 1'b0;
      errors          <= 16'd0;
    end else if (restart) begin
      pending_errors <= 4'd0;
      mismatch_q     <= 8'd0;
      zero_window_q  <= 8'd0;
      state          <= SEED;
      clean_words    <= 5'd0;
      tail           <= 6'h3f;
      lock           <= 1'b0;
      errors         <= 16'd0;
    end else if (!enable || signal_lost) begin
      pending_errors <= error_increment;
      mismatch_q     <= 8'd0;
      zero_window_q  <= 8'd0;
      errors         <= next_errors;
      state          <= SEED;
      clean_words    <= 5'd0;
      tail           <= 6'h3f;
      lock           <= 1'b0;
    end else begin
      pending_errors  <= error_increment;
      mismatch_q      <= mismatch;
      zero_window_q   <= zero_window;
      counting_locked <= state == LOCKED;
      tail            <= word_q[5:0];
      errors          <= next_errors;

      case (state)
        SEED: begin
          history     <= word_q[6:0];
          clean_words <= 5'd0;
          state       <= ACQUIRE;
        end

        ACQUIRE: begin
          if (mismatch != 8'd0 || zero_window != 8'd0) begin
            history     <= word_q[6:0];
            clean_words <= 5'd0;
          end else begin
            history <= next_history;
            if (word_q != 8'd0) begin
              if (clean_words == LOCK_WORDS - 5'd1) begin
                lock  <= 1'b1;
                state <= LOCKED;
              end
              clean_words <= clean_words + 5'd1;
            end
          end
        end

        LOCKED: history <= next_history;

        default: state <= SEED;
      endcase
    end
  end

endmodule
