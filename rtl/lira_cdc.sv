// Crossings between the word clock and the host clock.
module lira_cdc #(
  parameter int TO_WORD_WIDTH = 37,
  parameter int RESULT_WIDTH  = 107,
  parameter int COUNT_WIDTH   = 16
) (
  input  logic                     clk_word,
  input  logic                     clk_host,
  input  logic                     rst_n,
  output logic                     rst_word_n,
  output logic                     rst_host_n,

  // start and busy
  input  logic                     start_toggle,      // host
  input  logic                     sequencer_busy,    // word
  output logic                     start_word,        // word, one clock
  output logic                     start_ack,         // host, follows start_toggle once the results are in

  // single bits
  input  logic                     done_host,
  output logic                     done_word,
  input  logic                     lock_word,
  output logic                     lock_host,

  // loss of signal
  output logic                     signal_lost_host,
  output logic                     signal_lost_word,

  // buses
  input  logic [TO_WORD_WIDTH-1:0] host_bus,
  output logic [TO_WORD_WIDTH-1:0] host_bus_word,
  input  logic [RESULT_WIDTH-1:0]  results_word,      // sequencer registers, static while it is idle
  output logic [RESULT_WIDTH-1:0]  results_host,
  input  logic [COUNT_WIDTH-1:0]   count_word,        // error count
  output logic [COUNT_WIDTH-1:0]   count_host
);

  localparam logic [5:0] SILENT_LIMIT = 6'd32;

  // RESET SYNCHRONISERS
  logic [1:0] word_reset_sync, host_reset_sync;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) word_reset_sync <= 2'b00;
    else        word_reset_sync <= {word_reset_sync[0], 1'b1};

  always_ff @(posedge clk_host or negedge rst_n)
    if (!rst_n) host_reset_sync <= 2'b00;
    else        host_reset_sync <= {host_reset_sync[0], 1'b1};

  assign rst_word_n = word_reset_sync[1];
  assign rst_host_n = host_reset_sync[1];

  // TWO-FLOP SYNCHRONISERS
  logic [1:0] start_sync, done_sync, lock_sync, lost_sync;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      start_sync <= 2'b00;
      done_sync  <= 2'b00;
      lost_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], start_toggle};
      done_sync  <= {done_sync[0], done_host};
      lost_sync  <= {lost_sync[0], signal_lost_host};
    end

  always_ff @(posedge clk_host or negedge rst_host_n)
    if (!rst_host_n) lock_sync <= 2'b00;
    else             lock_sync <= {lock_sync[0], lock_word};

  assign done_word        = done_sync[1];
  assign signal_lost_word = lost_sync[1];
  assign lock_host        = lock_sync[1];

  // START TOGGLE
  // A start is taken only while the sequencer is idle and its last results
  // have crossed (RESULTS below), so they stay put until the host has them.
  logic start_taken;
  logic results_idle;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) start_taken <= 1'b0;
    else if (start_word) start_taken <= start_sync[1];

  assign start_word = (start_sync[1] != start_taken) && !sequencer_busy && results_idle;

  // HOST TO WORD BUS
  logic                     down_request, down_request_word;
  logic [1:0]               down_request_sync, down_ack_sync;
  logic [TO_WORD_WIDTH-1:0] down_hold;

  always_ff @(posedge clk_host or negedge rst_host_n)
    if (!rst_host_n) begin
      down_request  <= 1'b0;
      down_ack_sync <= 2'b00;
      down_hold     <= '0;
    end else begin
      down_ack_sync <= {down_ack_sync[0], down_request_word};
      if (down_request == down_ack_sync[1]) begin
        down_hold    <= host_bus;
        down_request <= ~down_request;
      end
    end

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      down_request_sync <= 2'b00;
      down_request_word <= 1'b0;
      host_bus_word     <= '0;
    end else begin
      down_request_sync <= {down_request_sync[0], down_request};
      if (down_request_sync[1] != down_request_word) begin
        host_bus_word     <= down_hold;
        down_request_word <= down_request_sync[1];
      end
    end

  // RESULTS
  // The sequencer's results are static from done or fail until the next
  // start, so the host copies them once per calibration straight from the
  // sequencer's registers, with no hold register on the word side. The
  // request goes once the sequencer is idle with results not yet sent (once
  // after reset too), and no start is taken until the host has acknowledged
  // them. The copy takes start_taken with the results, so start_ack follows
  // start_toggle only together with the results of that start, and the host
  // never sees a finish together with the codes of the run before.
  logic                  result_request, result_request_host;
  logic                  result_sent;                  // start_taken of the results last sent
  logic [1:0]            result_request_sync, result_ack_sync;
  logic [RESULT_WIDTH:0] result_copy;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      result_request  <= 1'b0;
      result_ack_sync <= 2'b00;
      result_sent     <= 1'b1;
    end else begin
      result_ack_sync <= {result_ack_sync[0], result_request_host};
      if (!sequencer_busy && result_request == result_ack_sync[1] && result_sent != start_taken) begin
        result_request <= ~result_request;
        result_sent    <= start_taken;
      end
    end

  assign results_idle = result_request == result_ack_sync[1] && result_sent == start_taken;

  always_ff @(posedge clk_host or negedge rst_host_n)
    if (!rst_host_n) begin
      result_request_sync <= 2'b00;
      result_request_host <= 1'b0;
      result_copy         <= '0;
    end else begin
      result_request_sync <= {result_request_sync[0], result_request};
      if (result_request_sync[1] != result_request_host) begin
        result_copy         <= {start_taken, results_word};
        result_request_host <= result_request_sync[1];
      end
    end

  assign start_ack    = result_copy[RESULT_WIDTH];
  assign results_host = result_copy[RESULT_WIDTH-1:0];

  // ERROR COUNT
  // The count moves while PRBS7 runs, so it has a small hold register of its
  // own and is resent continuously.
  logic                   count_request, count_request_host;
  logic [1:0]             count_request_sync, count_ack_sync;
  logic [COUNT_WIDTH-1:0] count_hold;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      count_request  <= 1'b0;
      count_ack_sync <= 2'b00;
      count_hold     <= '0;
    end else begin
      count_ack_sync <= {count_ack_sync[0], count_request_host};
      if (count_request == count_ack_sync[1]) begin
        count_hold    <= count_word;
        count_request <= ~count_request;
      end
    end

  always_ff @(posedge clk_host or negedge rst_host_n)
    if (!rst_host_n) begin
      count_request_sync <= 2'b00;
      count_request_host <= 1'b0;
      count_host         <= '0;
    end else begin
      count_request_sync <= {count_request_sync[0], count_request};
      if (count_request_sync[1] != count_request_host) begin
        count_host         <= count_hold;
        count_request_host <= count_request_sync[1];
      end
    end

  // LOSS OF SIGNAL
  // A clk_word/8 square wave is watched on the host clock. Two edges are
  // needed to clear the flag, so the word side sees it after the lane returns.
  logic [2:0] word_divider;
  logic [1:0] beat_sync;
  logic       beat_last;
  logic [5:0] silent_count;
  logic       edge_seen;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) word_divider <= 3'd0;
    else             word_divider <= word_divider + 3'd1;

  always_ff @(posedge clk_host or negedge rst_host_n)
    if (!rst_host_n) begin
      beat_sync        <= 2'b00;
      beat_last        <= 1'b0;
      silent_count     <= 6'd0;
      edge_seen        <= 1'b0;
      signal_lost_host <= 1'b0;
    end else begin
      beat_sync <= {beat_sync[0], word_divider[2]};
      beat_last <= beat_sync[1];
      if (beat_sync[1] != beat_last) begin
        silent_count <= 6'd0;
        if (signal_lost_host) begin
          edge_seen <= 1'b1;
          if (edge_seen) begin
            signal_lost_host <= 1'b0;
            edge_seen        <= 1'b0;
          end
        end
      end else if (silent_count != SILENT_LIMIT) begin
        silent_count <= silent_count + 6'd1;
      end else begin
        signal_lost_host <= 1'b1;
        edge_seen        <= 1'b0;
      end
    end

endmodule
