// Crossings between the word clock and the host clock.
module lira_cdc #(
  parameter int TO_WORD_WIDTH = 37,
  parameter int TO_HOST_WIDTH = 124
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
  output logic                     start_ack,         // host, follows start_toggle once taken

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
  input  logic [TO_HOST_WIDTH-1:0] word_bus,
  output logic [TO_HOST_WIDTH-1:0] word_bus_host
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
  // A start is taken only while the sequencer is idle, and its
  // acknowledgement travels back with the status bus.
  logic start_taken;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) start_taken <= 1'b0;
    else if (start_word) start_taken <= start_sync[1];

  assign start_word = (start_sync[1] != start_taken) && !sequencer_busy;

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

  // WORD TO HOST BUS
  // The bus carries the start acknowledgement with the sequencer status, so
  // the host never sees a finish together with the codes of the run before.
  logic                     up_request, up_request_host;
  logic [1:0]               up_request_sync, up_ack_sync;
  logic [TO_HOST_WIDTH:0]   up_hold;
  logic [TO_HOST_WIDTH:0]   up_bus_host;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      up_request  <= 1'b0;
      up_ack_sync <= 2'b00;
      up_hold     <= '0;
    end else begin
      up_ack_sync <= {up_ack_sync[0], up_request_host};
      if (up_request == up_ack_sync[1]) begin
        up_hold    <= {start_taken, word_bus};
        up_request <= ~up_request;
      end
    end

  always_ff @(posedge clk_host or negedge rst_host_n)
    if (!rst_host_n) begin
      up_request_sync <= 2'b00;
      up_request_host <= 1'b0;
      up_bus_host     <= '0;
    end else begin
      up_request_sync <= {up_request_sync[0], up_request};
      if (up_request_sync[1] != up_request_host) begin
        up_bus_host     <= up_hold;
        up_request_host <= up_request_sync[1];
      end
    end

  assign start_ack     = up_bus_host[TO_HOST_WIDTH];
  assign word_bus_host = up_bus_host[TO_HOST_WIDTH-1:0];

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
