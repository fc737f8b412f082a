`timescale 1ns / 1ps
module prbs7_check_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        restart = 1'b0;
  logic        signal_lost = 1'b0;
  logic [7:0]  word = 8'd0;
  logic        lock;
  logic [15:0] errors;

  lira_prbs7_check dut (.*);

  always #4 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string reason);
    if (ok) begin
      $display("PASS %s", name);
      passed++;
    end else begin
      $display("FAIL %s: %s", name, reason);
      failed++;
    end
  endtask

  // SOURCES
  logic [6:0] generator = 7'h55;
  int         flips = 0;              // bit errors still to insert, one a word

  // b[n] = b[n-6] ^ b[n-7], first bit in word[7]
  function automatic logic [7:0] prbs_word();
    logic [7:0] value;
    for (int j = 0; j < 8; j++) begin
      generator    = {generator[5:0], generator[5] ^ generator[6]};
      value[7 - j] = generator[0];
    end
    return value;
  endfunction

  // the reciprocal polynomial, x^7 + x + 1
  logic [6:0] reciprocal = 7'h55;

  function automatic logic [7:0] reciprocal_word();
    logic [7:0] value;
    for (int j = 0; j < 8; j++) begin
      reciprocal   = {reciprocal[5:0], reciprocal[0] ^ reciprocal[6]};
      value[7 - j] = reciprocal[0];
    end
    return value;
  endfunction

  typedef enum {PRBS, RECIPROCAL, ZEROS, PATTERN, RANDOM} source_t;
  source_t source = PRBS;
  int      pattern_symbol = 0;
  int      seed = 7;

  function automatic logic [7:0] pattern_word();
    logic [7:0] value;
    for (int p = 0; p < 4; p++) begin
      value[7 - 2 * p -: 2] = (pattern_symbol % 5 == 4) ? 2'd3 : 2'(pattern_symbol % 5);
      pattern_symbol++;
    end
    return value;
  endfunction

  always @(posedge clk) begin
    logic [7:0] next_word;
    case (source)
      PRBS:       next_word = prbs_word();
      RECIPROCAL: next_word = reciprocal_word();
      ZEROS:      next_word = 8'd0;
      PATTERN:    next_word = pattern_word();
      default:    next_word = 8'($random(seed));
    endcase
    if (flips > 0) begin
      next_word[3] = ~next_word[3];
      flips--;
    end
    word <= next_word;
  end

  task automatic run(input int words);
    repeat (words) @(posedge clk);
    #1;
  endtask

  task automatic pulse_restart();
    @(posedge clk);
    restart <= 1'b1;
    @(posedge clk);
    restart <= 1'b0;
  endtask

  // CASES
  initial begin
    int lock_words;

    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    run(3);

    // training pattern while enabled, then PRBS: locks, no errors
    source = PATTERN;
    enable = 1'b1;
    run(40);
    report("pattern_not_counted", errors == 16'd0 && !lock, $sformatf("errors %0d lock %0b", errors, lock));
    source = PRBS;
    lock_words = 0;
    while (!lock && lock_words < 100) begin
      run(1);
      lock_words++;
    end
    report("prbs_locks", lock && lock_words >= 16 && lock_words <= 20,
           $sformatf("lock %0b after %0d words", lock, lock_words));
    run(2000);
    report("prbs_clean", lock && errors == 16'd0, $sformatf("errors %0d", errors));

    // one flipped bit counts once
    flips = 1;
    run(200);
    report("single_error_once", lock && errors == 16'd1, $sformatf("errors %0d", errors));

    // three separate flipped bits count three
    flips = 1;
    run(20);
    flips = 1;
    run(20);
    flips = 1;
    run(20);
    report("three_errors", lock && errors == 16'd4, $sformatf("errors %0d", errors));

    // restart clears lock and count, then reseeds
    pulse_restart();
    #1;
    report("restart_clears", !lock && errors == 16'd0, $sformatf("lock %0b errors %0d", lock, errors));
    run(25);
    report("relock_after_restart", lock && errors == 16'd0, $sformatf("lock %0b errors %0d", lock, errors));

    // loss of signal clears lock
    signal_lost = 1'b1;
    run(2);
    report("signal_lost_clears_lock", !lock, "lock still set");
    signal_lost = 1'b0;
    run(25);
    report("relock_after_signal_lost", lock && errors == 16'd0, $sformatf("lock %0b errors %0d", lock, errors));

    // all-zero words never lock and count errors
    pulse_restart();
    source = ZEROS;
    run(200);
    report("zeros_never_lock", !lock && errors >= 16'd200, $sformatf("lock %0b errors %0d", lock, errors));

    // all-zero words after lock count as bit errors
    pulse_restart();
    source = PRBS;
    run(30);
    source = ZEROS;
    run(10);
    report("zeros_after_lock", lock && errors >= 16'd20, $sformatf("lock %0b errors %0d", lock, errors));

    // the reciprocal polynomial never locks
    pulse_restart();
    source = RECIPROCAL;
    run(500);
    report("reciprocal_never_locks", !lock, "locked on x^7 + x + 1");

    // disabled: no lock, no count
    pulse_restart();
    enable = 1'b0;
    source = ZEROS;
    run(100);
    report("disabled_idle", !lock && errors == 16'd0, $sformatf("lock %0b errors %0d", lock, errors));
    enable = 1'b1;

    // the count saturates
    source = PRBS;
    run(30);
    source = RANDOM;
    run(20000);
    report("errors_saturate", errors == 16'hffff, $sformatf("errors %0d", errors));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
