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
  localparam logic [2:0] ZERO_RUN   = 3'd7;

  typedef enum logic [1:0] {SEED, ACQUIRE, LOCKED} state_t;

  state_t     state;
  logic [7:0] word_q;
  logic [6:0] history;                    // history[0] is the newest bit
  logic [4:0] clean_words;
  logic [2:0] zero_run;

  // INPUT REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word_q <= 8'd0;
    else        word_q <= word;

  // PREDICTION
  logic [6:0] next_history;
  logic [7:0] mismatch;
  logic [3:0] mismatch_count;
  logic [2:0] next_zero_run;
  logic [1:0] zero_errors;

  always_comb begin
    logic received;
    logic predicted;
    next_history   = history;
    mismatch       = 8'd0;
    mismatch_count = 4'd0;
    next_zero_run  = zero_run;
    zero_errors    = 2'd0;
    for (int j = 0; j < 8; j++) begin
      received       = word_q[7 - j];
      predicted      = next_history[5] ^ next_history[6];
      mismatch[j]    = received ^ predicted;
      mismatch_count = mismatch_count + {3'b000, mismatch[j]};
      next_history   = {next_history[5:0], predicted};

      // Seven zeros cannot occur in PRBS7, so a run of them counts as an error.
      if (received) begin
        next_zero_run = 3'd0;
      end else if (next_zero_run == ZERO_RUN - 3'd1) begin
        next_zero_run = 3'd0;
        zero_errors   = zero_errors + 2'd1;
      end else begin
        next_zero_run = next_zero_run + 3'd1;
      end
    end
  end

  // ERROR COUNT
  // The count is added one clock after the word is checked, to keep the
  // prediction and the 16-bit add in separate clock periods.
  logic [3:0]  error_increment;
  logic [3:0]  pending_errors;
  logic [16:0] error_sum;

  always_comb begin
    case (state)
      LOCKED:  error_increment = mismatch_count;
      default: error_increment = {2'b00, zero_errors};
    endcase
    error_sum = {1'b0, errors} + {13'd0, pending_errors};
  end

  // CHECKER
  // Before lock any mismatch reseeds from the received bits. After lock the
  // history runs on its own prediction, so a received error counts once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= SEED;
      pending_errors <= 4'd0;
      history        <= 7'd0;
      clean_words    <= 5'd0;
      zero_run       <= 3'd0;
      lock           <= 1'b0;
      errors         <= 16'd0;
    end else if (restart) begin
      pending_errors <= 4'd0;
      state          <= SEED;
      clean_words    <= 5'd0;
      zero_run       <= 3'd0;
      lock           <= 1'b0;
      errors         <= 16'd0;
    end else if (!enable || signal_lost) begin
      pending_errors <= 4'd0;
      errors         <= error_sum[16] ? 16'hffff : error_sum[15:0];
      state          <= SEED;
      clean_words    <= 5'd0;
      zero_run       <= 3'd0;
      lock           <= 1'b0;
    end else begin
      pending_errors <= error_increment;
      zero_run       <= next_zero_run;
      errors         <= error_sum[16] ? 16'hffff : error_sum[15:0];

      case (state)
        SEED: begin
          history     <= word_q[6:0];
          clean_words <= 5'd0;
          state       <= ACQUIRE;
        end

        ACQUIRE: begin
          if (mismatch != 8'd0 || zero_errors != 2'd0) begin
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
