// Receiver logic: training sequencer, PRBS7 checker and host registers.
module lira_rx_logic (
  input  logic        clk_word,     // 125 MHz from the lane's word divider
  input  logic        clk_host,     // host clock, 100 MHz in the benches
  input  logic        rst_n,        // asynchronous assert, released synchronously in each domain
  input  logic [7:0]  word,         // first symbol in word[7:6], sampled on clk_word rising
  output logic [6:0]  code1, code2, code3,
  output logic [4:0]  trim1, trim2, trim3,   // trim[4] sign
  output logic [2:0]  swap,         // swap[i-1] for latch i
  output logic [1:0]  sel,          // 0: ones count; i: latch i alone
  output logic [1:0]  boost,
  input  logic        host_write,   // clk_host domain register port
  input  logic [3:0]  host_addr,
  input  logic [15:0] host_wdata,
  output logic [15:0] host_rdata    // combinational read of host-domain registers
);

  localparam int TO_WORD_WIDTH = 37;
  localparam int RESULT_WIDTH  = 107;
  localparam int COUNT_WIDTH   = 16;

  logic rst_word_n, rst_host_n;

  // WORD DOMAIN SIGNALS
  logic        start_word;
  logic        seq_busy, seq_done, seq_fail, seq_e0_extrapolated;
  logic [3:0]  seq_fail_phase;
  logic [2:0]  seq_phase;
  logic [6:0]  seq_code1, seq_code2, seq_code3;
  logic [4:0]  seq_trim1, seq_trim2, seq_trim3;
  logic [11:0] seq_edge0;
  logic [10:0] seq_edge1, seq_edge2, seq_edge3;
  logic [15:0] seq_cal_clocks;
  logic        check_lock;
  logic [15:0] check_errors;
  logic        done_word, signal_lost_word;
  logic [TO_WORD_WIDTH-1:0] host_bus_word;
  logic [RESULT_WIDTH-1:0]  results_word;

  // HOST DOMAIN SIGNALS
  logic        start_toggle, start_ack, done_host, lock_host, signal_lost_host;
  logic        override;
  logic [6:0]  override_code1, override_code2, override_code3;
  logic [4:0]  override_trim1, override_trim2, override_trim3;
  logic [TO_WORD_WIDTH-1:0] host_bus;
  logic [RESULT_WIDTH-1:0]  results_host;
  logic        host_seq_done, host_seq_fail, host_e0_extrapolated;
  logic [3:0]  host_fail_phase;
  logic [2:0]  host_phase;
  logic [6:0]  host_code1, host_code2, host_code3;
  logic [4:0]  host_trim1, host_trim2, host_trim3;
  logic [15:0] host_errors, host_cal_clocks;
  logic [11:0] host_edge0;
  logic [10:0] host_edge1, host_edge2, host_edge3;

  // overrides as seen on clk_word
  logic        word_override;
  logic [6:0]  word_code1, word_code2, word_code3;
  logic [4:0]  word_trim1, word_trim2, word_trim3;

  // CROSSINGS
  assign host_bus = {override,
                     override_trim3, override_code3,
                     override_trim2, override_code2,
                     override_trim1, override_code1};

  // The sequencer's results, straight from its registers, which hold from
  // done or fail until the next start. The error count crosses on its own.
  assign results_word = {seq_done, seq_fail, seq_e0_extrapolated, seq_fail_phase, seq_phase,
                         seq_code3, seq_code2, seq_code1, seq_trim3, seq_trim2, seq_trim1,
                         seq_cal_clocks,
                         seq_edge3, seq_edge2, seq_edge1, seq_edge0};

  assign {word_override,
          word_trim3, word_code3,
          word_trim2, word_code2,
          word_trim1, word_code1} = host_bus_word;

  assign {host_seq_done, host_seq_fail, host_e0_extrapolated, host_fail_phase, host_phase,
          host_code3, host_code2, host_code1, host_trim3, host_trim2, host_trim1,
          host_cal_clocks,
          host_edge3, host_edge2, host_edge1, host_edge0} = results_host;

  lira_cdc #(
    .TO_WORD_WIDTH (TO_WORD_WIDTH),
    .RESULT_WIDTH  (RESULT_WIDTH),
    .COUNT_WIDTH   (COUNT_WIDTH)
  ) cdc (
    .clk_word         (clk_word),
    .clk_host         (clk_host),
    .rst_n            (rst_n),
    .rst_word_n       (rst_word_n),
    .rst_host_n       (rst_host_n),
    .start_toggle     (start_toggle),
    .sequencer_busy   (seq_busy),
    .start_word       (start_word),
    .start_ack        (start_ack),
    .done_host        (done_host),
    .done_word        (done_word),
    .lock_word        (check_lock),
    .lock_host        (lock_host),
    .signal_lost_host (signal_lost_host),
    .signal_lost_word (signal_lost_word),
    .host_bus         (host_bus),
    .host_bus_word    (host_bus_word),
    .results_word     (results_word),
    .results_host     (results_host),
    .count_word       (check_errors),
    .count_host       (host_errors)
  );

  // SEQUENCER
  lira_cal_seq sequencer (
    .clk             (clk_word),
    .rst_n           (rst_word_n),
    .start           (start_word),
    .word            (word),
    .sel             (sel),
    .swap            (swap),
    .code1           (seq_code1),
    .code2           (seq_code2),
    .code3           (seq_code3),
    .trim1           (seq_trim1),
    .trim2           (seq_trim2),
    .trim3           (seq_trim3),
    .busy            (seq_busy),
    .done            (seq_done),
    .fail            (seq_fail),
    .fail_phase      (seq_fail_phase),
    .e0_extrapolated (seq_e0_extrapolated),
    .phase           (seq_phase),
    .edge0           (seq_edge0),
    .edge1           (seq_edge1),
    .edge2           (seq_edge2),
    .edge3           (seq_edge3),
    .cal_clocks      (seq_cal_clocks)
  );

  // CHECKER
  lira_prbs7_check prbs_checker (
    .clk         (clk_word),
    .rst_n       (rst_word_n),
    .enable      (done_word && seq_done && !seq_busy),
    .restart     (start_word),
    .signal_lost (signal_lost_word),
    .word        (word),
    .lock        (check_lock),
    .errors      (check_errors)
  );

  // SLICE CONTROLS
  // The override applies only while the sequencer is idle, because a
  // calibration must see its own codes.
  logic use_override;

  assign use_override = word_override && !seq_busy;

  assign code1 = use_override ? word_code1 : seq_code1;
  assign code2 = use_override ? word_code2 : seq_code2;
  assign code3 = use_override ? word_code3 : seq_code3;
  assign trim1 = use_override ? word_trim1 : seq_trim1;
  assign trim2 = use_override ? word_trim2 : seq_trim2;
  assign trim3 = use_override ? word_trim3 : seq_trim3;

  // REGISTERS
  lira_regs registers (
    .clk             (clk_host),
    .rst_n           (rst_host_n),
    .host_write      (host_write),
    .host_addr       (host_addr),
    .host_wdata      (host_wdata),
    .host_rdata      (host_rdata),
    .boost           (boost),
    .start_toggle    (start_toggle),
    .done            (done_host),
    .override        (override),
    .override_code1  (override_code1),
    .override_code2  (override_code2),
    .override_code3  (override_code3),
    .override_trim1  (override_trim1),
    .override_trim2  (override_trim2),
    .override_trim3  (override_trim3),
    .start_ack       (start_ack),
    .sequencer_done  (host_seq_done),
    .sequencer_fail  (host_seq_fail),
    .e0_extrapolated (host_e0_extrapolated),
    .fail_phase      (host_fail_phase),
    .phase           (host_phase),
    .code3           (host_code3),
    .code2           (host_code2),
    .code1           (host_code1),
    .trim3           (host_trim3),
    .trim2           (host_trim2),
    .trim1           (host_trim1),
    .errors          (host_errors),
    .cal_clocks      (host_cal_clocks),
    .edge3           (host_edge3),
    .edge2           (host_edge2),
    .edge1           (host_edge1),
    .edge0           (host_edge0),
    .lock            (lock_host),
    .signal_lost     (signal_lost_host)
  );

endmodule
