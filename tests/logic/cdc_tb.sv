`timescale 1ns / 1ps
module cdc_tb;

  logic        clk_word = 1'b0;
  logic        clk_host = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  word;
  logic [6:0]  code1, code2, code3;
  logic [4:0]  trim1, trim2, trim3;
  logic [2:0]  swap;
  logic [1:0]  sel;
  logic [1:0]  boost;
  logic        host_write = 1'b0;
  logic [3:0]  host_addr = 4'd0;
  logic [15:0] host_wdata = 16'd0;
  logic [15:0] host_rdata;

  lira_rx_logic dut (.*);
  lira_lane_stub lane (.*);

  // CLOCKS
  // clk_word can be stopped at either level to model a dead lane.
  bit word_running = 1'b1;
  bit stop_level = 1'b0;

  always begin
    #4;
    if (word_running)
      clk_word = ~clk_word;
    else
      clk_word = stop_level;
  end

  always #5 clk_host = ~clk_host;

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

  // REGISTER PORT
  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk_host);
    host_write = 1'b1;
    host_addr  = addr;
    host_wdata = data;
    @(negedge clk_host);
    host_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    host_addr = addr;
    #1;
    data = host_rdata;
  endtask

  localparam logic [3:0] CONTROL = 4'd0, STATUS = 4'd1, LATCH1 = 4'd2, LATCH2 = 4'd3, LATCH3 = 4'd4,
                         ERRORS = 4'd5, CAL_CLOCKS = 4'd6, PHASE = 4'd7, EDGE0 = 4'd8, EDGE1 = 4'd9,
                         EDGE2 = 4'd10, EDGE3 = 4'd11;

  // WHAT EACH REGISTER HOLDS
  // Read across the hierarchy from the sequencer's and the checker's own registers and the host's
  // controls, for an idle sequencer. Lock shows with done while the lane is alive.
  function automatic logic [15:0] expected_reg(input logic [3:0] addr, input bit lost);
    logic lock_shown;
    lock_shown = dut.check_lock && dut.seq_done && !lost;
    case (addr)
      CONTROL:    return {12'd0, dut.override, boost, 1'b0};
      STATUS:     return {4'd0, dut.seq_fail_phase, 2'd0, dut.seq_e0_extrapolated, lost, lock_shown,
                          dut.seq_fail, dut.seq_done, 1'b0};
      LATCH1:     return dut.override ? {3'd0, dut.override_trim1, 1'b0, dut.override_code1}
                                      : {3'd0, dut.seq_trim1, 1'b0, dut.seq_code1};
      LATCH2:     return dut.override ? {3'd0, dut.override_trim2, 1'b0, dut.override_code2}
                                      : {3'd0, dut.seq_trim2, 1'b0, dut.seq_code2};
      LATCH3:     return dut.override ? {3'd0, dut.override_trim3, 1'b0, dut.override_code3}
                                      : {3'd0, dut.seq_trim3, 1'b0, dut.seq_code3};
      ERRORS:     return dut.check_errors;
      CAL_CLOCKS: return dut.seq_cal_clocks;
      PHASE:      return {13'd0, dut.seq_phase};
      EDGE0:      return {{4{dut.seq_edge0[11]}}, dut.seq_edge0};
      EDGE1:      return {5'd0, dut.seq_edge1};
      EDGE2:      return {5'd0, dut.seq_edge2};
      EDGE3:      return {5'd0, dut.seq_edge3};
      default:    return 16'd0;
    endcase
  endfunction

  // Reads every address once and compares it with what its register holds; the reason names the
  // first address that reads otherwise.
  task automatic read_all(input bit lost, inout bit ok, inout string reason);
    logic [15:0] value, want;
    for (int a = 0; a < 16; a++) begin
      read_reg(4'(a), value);
      want = expected_reg(4'(a), lost);
      if (value !== want && ok) begin
        ok     = 1'b0;
        reason = $sformatf("at %0t address %0d reads %h, its register holds %h", $time, a, value, want);
      end
    end
  endtask

  // A read of the wrong register shows only if the registers hold different values, so the cases
  // that read them all first require every address from CONTROL to EDGE3 to hold its own.
  task automatic require_distinct(input bit lost, inout bit ok, inout string reason);
    for (int a = 0; a <= 11; a++)
      for (int b = a + 1; b <= 11; b++)
        if (expected_reg(4'(a), lost) == expected_reg(4'(b), lost) && ok) begin
          ok     = 1'b0;
          reason = $sformatf("setup: addresses %0d and %0d both hold %h", a, b, expected_reg(4'(a), lost));
        end
  endtask

  task automatic show_all(input bit lost);
    string line;
    line = "  registers:";
    for (int a = 0; a <= 11; a++)
      line = {line, $sformatf(" %h", expected_reg(4'(a), lost))};
    $display("%s", line);
  endtask

  task automatic wait_not_busy(input int limit, output int cycles);
    logic [15:0] status;
    cycles = 0;
    read_reg(STATUS, status);
    while (status[0] && cycles < limit) begin
      @(negedge clk_host);
      cycles++;
      read_reg(STATUS, status);
    end
  endtask

  task automatic cycles_to_signal_lost(input bit level, output int cycles);
    logic [15:0] status;
    @(posedge clk_word);
    stop_level   = level;
    word_running = 1'b0;
    cycles = 0;
    read_reg(STATUS, status);
    while (!status[4] && cycles < 1000) begin
      @(negedge clk_host);
      cycles++;
      read_reg(STATUS, status);
    end
  endtask

  // CASES
  initial begin
    logic [15:0] status, value, latch_value;
    logic [15:0] old_value [0:15];
    int cycles;
    bit ok;
    string reason;

    lane.set_edges(20.5, 45.5, 70.5, 95.5);
    repeat (4) @(posedge clk_host);
    rst_n = 1'b1;
    repeat (10) @(posedge clk_host);

    read_reg(STATUS, status);
    report("reset_status", status == 16'd0, $sformatf("STATUS %h", status));

    // the sequencer's reset values cross once after reset
    ok = 1'b1;
    reason = "";
    read_all(1'b0, ok, reason);
    read_reg(LATCH3, latch_value);
    report("reset_reads_all", ok && latch_value == 16'd96, reason);

    // start: busy reads 1 on the next host cycle
    write_reg(CONTROL, 16'h0001);
    read_reg(STATUS, status);
    report("busy_on_start", status[0] && !status[1] && !status[2], $sformatf("STATUS %h", status));

    // a second start and a boost write while busy are ignored
    repeat (50) @(negedge clk_host);
    write_reg(CONTROL, 16'h0005);
    read_reg(CONTROL, value);
    report("boost_ignored_while_busy", boost == 2'd0 && value[2:1] == 2'd0, $sformatf("boost %0d", boost));

    wait_not_busy(20000, cycles);
    read_reg(STATUS, status);
    ok = status[1] && !status[2];
    read_reg(LATCH1, latch_value);
    ok = ok && latch_value[6:0] == code1 && latch_value[12:8] == trim1;
    read_reg(LATCH3, latch_value);
    ok = ok && latch_value[6:0] == code3 && code3 == 7'd83;
    report("done_with_final_codes", ok, $sformatf("STATUS %h LATCH3 %h code3 %0d", status, latch_value, code3));
    read_reg(CAL_CLOCKS, value);
    report("cal_clocks", value > 16'd100 && value < 16'd4096, $sformatf("CAL_CLOCKS %0d", value));

    // no second run follows the ignored start
    repeat (300) @(negedge clk_host);
    read_reg(STATUS, status);
    report("start_ignored_while_busy", !status[0] && status[1], $sformatf("STATUS %h", status));

    // PRBS after done locks with no errors
    lane.send_prbs = 1'b1;
    repeat (400) @(negedge clk_host);
    read_reg(STATUS, status);
    read_reg(ERRORS, value);
    report("prbs_lock", status[3] && value == 16'd0, $sformatf("STATUS %h ERRORS %0d", status, value));

    // Before lock the checker counts every run of seven zeros, and PRBS7 from its seed starts with
    // six, so a switch after a symbol 0 can count one at the seam. The count after lock must stay.
    repeat (400) @(negedge clk_host);
    read_reg(STATUS, status);
    read_reg(ERRORS, latch_value);
    report("prbs_no_errors_after_lock", status[3] && latch_value == value,
           $sformatf("STATUS %h ERRORS %0d at lock, %0d 400 host cycles later", status, value, latch_value));

    // loss of signal within 64 host cycles, clock stopped high, and lock cleared
    cycles_to_signal_lost(1'b1, cycles);
    read_reg(STATUS, status);
    report("signal_lost_high", cycles <= 64 && !status[3], $sformatf("%0d host cycles, STATUS %h", cycles, status));
    word_running = 1'b1;
    repeat (40) @(negedge clk_host);
    read_reg(STATUS, status);
    report("signal_back", !status[4], $sformatf("STATUS %h", status));
    repeat (400) @(negedge clk_host);
    read_reg(STATUS, status);
    report("relock", status[3], $sformatf("STATUS %h", status));

    // clock stopped low
    cycles_to_signal_lost(1'b0, cycles);
    report("signal_lost_low", cycles <= 64, $sformatf("%0d host cycles", cycles));
    $display("  loss of signal after %0d host cycles", cycles);
    word_running = 1'b1;
    repeat (40) @(negedge clk_host);

    // boost write while idle is taken and clears done
    write_reg(CONTROL, 16'h0004);
    read_reg(STATUS, status);
    report("boost_clears_done", boost == 2'd2 && !status[1] && !status[3], $sformatf("boost %0d STATUS %h", boost, status));

    // failed calibration, then a start clears fail at once
    lane.send_prbs  = 1'b0;
    lane.stuck_zero = 1'b1;
    write_reg(CONTROL, 16'h0005);
    wait_not_busy(20000, cycles);
    read_reg(STATUS, status);
    report("fail_phase_reported", status[2] && !status[1] && status[11:8] == 4'd1
           && code1 == 7'd32 && code2 == 7'd64 && code3 == 7'd96, $sformatf("STATUS %h", status));
    write_reg(CONTROL, 16'h0005);
    read_reg(STATUS, status);
    report("start_clears_fail", status[0] && !status[2] && status[11:8] == 4'd0, $sformatf("STATUS %h", status));
    wait_not_busy(20000, cycles);
    lane.stuck_zero = 1'b0;

    // a start written while the lane is dead waits for it
    @(posedge clk_word);
    word_running = 1'b0;
    repeat (100) @(negedge clk_host);
    write_reg(CONTROL, 16'h0005);
    repeat (500) @(negedge clk_host);
    read_reg(STATUS, status);
    ok = status[0] && status[4];
    word_running = 1'b1;
    wait_not_busy(20000, cycles);
    read_reg(STATUS, status);
    report("start_before_lane", ok && status[1] && !status[2], $sformatf("STATUS %h", status));

    // override drives the slice while idle
    write_reg(LATCH2, 16'h1a11);
    write_reg(CONTROL, 16'h000c);
    repeat (20) @(negedge clk_host);
    read_reg(LATCH2, latch_value);
    report("override", code2 == 7'h11 && trim2 == 5'h1a && latch_value == 16'h1a11,
           $sformatf("code2 %h trim2 %h LATCH2 %h", code2, trim2, latch_value));
    write_reg(CONTROL, 16'h0004);
    repeat (20) @(negedge clk_host);
    report("override_off", code2 == 7'd58, $sformatf("code2 %0d", code2));

    // The error count follows the checker while PRBS7 runs with errors: each read gives a count
    // that the checker held within the handshake's round trip, about 6 host and 4 word clocks.
    lane.send_prbs = 1'b1;
    repeat (400) @(negedge clk_host);
    read_reg(STATUS, status);
    ok = status[3];
    reason = $sformatf("setup: no lock, STATUS %h", status);
    lane.noise = 5.0;
    begin
      logic [15:0] recent [$];
      logic [15:0] last_read;
      int changes;
      changes = 0;
      last_read = 16'd0;
      for (int cycle = 0; cycle < 3000 && ok; cycle++) begin
        @(negedge clk_host);
        recent.push_back(dut.check_errors);
        if (recent.size() > 12)
          void'(recent.pop_front());
        read_reg(ERRORS, value);
        if (value > dut.check_errors || (recent.size() == 12 && value < recent[0])) begin
          ok = 1'b0;
          reason = $sformatf("ERRORS %0d while the checker held %0d to %0d over 12 host clocks", value,
                             recent[0], dut.check_errors);
        end
        if (value != last_read)
          changes++;
        last_read = value;
      end
      lane.noise = 0.0;
      repeat (20) @(negedge clk_host);
      read_reg(ERRORS, value);
      if (ok && (changes < 20 || value != dut.check_errors)) begin
        ok = 1'b0;
        reason = $sformatf("%0d changes, ERRORS %0d, checker %0d", changes, value, dut.check_errors);
      end
      $display("  error count moved %0d times, to %0d", changes, value);
    end
    report("errors_follow_checker", ok, reason);

    // (a) every register while the lane runs, at every phase of the two clocks over 200 host clocks
    repeat (400) @(negedge clk_host);
    ok = 1'b1;
    reason = "";
    show_all(1'b0);
    require_distinct(1'b0, ok, reason);
    read_reg(STATUS, status);
    if (ok && !(status[1] && status[3])) begin
      ok = 1'b0;
      reason = $sformatf("setup: STATUS %h, not done and locked", status);
    end
    for (int cycle = 0; cycle < 200 && ok; cycle++) begin
      #(0.37);
      read_all(1'b0, ok, reason);
    end
    report("read_all_running", ok, reason);
    for (int a = 0; a < 16; a++)
      read_reg(4'(a), old_value[a]);

    // (b) every register while clk_word is stopped at either level: the last results, with loss
    // of signal set and lock cleared, and never another register's data
    for (int level = 0; level < 2; level++) begin
      cycles_to_signal_lost(level[0], cycles);
      ok = cycles <= 64;
      reason = $sformatf("loss of signal after %0d host cycles", cycles);
      require_distinct(1'b1, ok, reason);
      for (int cycle = 0; cycle < 200 && ok; cycle++) begin
        #(0.37);
        read_all(1'b1, ok, reason);
      end
      for (int a = 0; a < 16 && ok; a++) begin
        read_reg(4'(a), value);
        if (a == STATUS ? value != ((old_value[a] | 16'h0010) & ~16'h0008) : value != old_value[a]) begin
          ok = 1'b0;
          reason = $sformatf("address %0d reads %h stopped, %h running", a, value, old_value[a]);
        end
      end
      report(level ? "read_all_stopped_high" : "read_all_stopped_low", ok, reason);
      word_running = 1'b1;
      repeat (400) @(negedge clk_host);
    end

    // A count that moves as clk_word stops: the host keeps one that the checker held within the
    // last round trip, and holds it while the clock is stopped.
    lane.noise = 5.0;
    repeat (200) @(negedge clk_host);
    begin
      logic [15:0] recent [$];
      logic [15:0] frozen;
      logic [15:0] previous;
      ok = 1'b0;
      reason = "setup: the count did not move";
      for (int cycle = 0; cycle < 2000 && !ok; cycle++) begin
        previous = dut.check_errors;
        @(negedge clk_host);
        recent.push_back(dut.check_errors);
        if (recent.size() > 12)
          void'(recent.pop_front());
        ok = recent.size() == 12 && dut.check_errors != previous;
      end
      cycles_to_signal_lost(1'b0, cycles);
      frozen = dut.check_errors;
      read_reg(ERRORS, value);
      if (ok && !(value <= frozen && value >= recent[0])) begin
        ok = 1'b0;
        reason = $sformatf("ERRORS %0d, checker %0d at the stop and %0d 12 host clocks before", value,
                           frozen, recent[0]);
      end
      $display("  count %0d 12 host clocks before the stop, %0d at it, %0d read", recent[0], frozen, value);
      repeat (200) @(negedge clk_host) begin
        read_reg(ERRORS, latch_value);
        if (latch_value != value && ok) begin
          ok = 1'b0;
          reason = $sformatf("ERRORS moved from %0d to %0d while clk_word was stopped", value, latch_value);
        end
      end
    end
    report("errors_held_when_stopped", ok, reason);
    lane.noise = 0.0;
    word_running = 1'b1;
    repeat (40) @(negedge clk_host);

    // A new calibration: while busy every result register reads the results of the run before,
    // until all of them change at once to the results of this run, at most a host clock before
    // busy clears; and busy clears, with done, only together with them, never before.
    // Offsets on the latches give trims other than 0, so that the trim fields are read too.
    lane.send_prbs = 1'b0;
    lane.set_edges(24.5, 49.5, 74.5, 99.5);
    lane.lane_offset[1] = 1.0;
    lane.lane_offset[2] = -0.75;
    lane.lane_offset[3] = 0.5;
    for (int a = 0; a < 16; a++)
      read_reg(4'(a), old_value[a]);
    write_reg(CONTROL, 16'h0005);
    begin
      logic [15:0] seen [LATCH1:EDGE3];
      logic [15:0] first_new [LATCH1:EDGE3];
      bit busy_ok;
      bit mixed;
      string busy_reason;
      int busy_polls, new_polls;
      bit is_old, is_first_new;
      ok = 1'b0;
      reason = "busy never cleared";
      busy_ok = 1'b1;
      mixed = 1'b0;
      busy_reason = "";
      busy_polls = 0;
      new_polls = 0;
      // each poll reads STATUS and every result register within the low half of one host clock
      for (int cycle = 0; cycle < 20000; cycle++) begin
        @(negedge clk_host);
        host_addr = STATUS;
        #0.4 status = host_rdata;
        for (int a = LATCH1; a <= EDGE3; a++) begin
          host_addr = 4'(a);
          #0.4 seen[a] = host_rdata;
        end
        if (status[0]) begin
          // while busy: the results before, or a set that stays until busy clears
          busy_polls++;
          is_old = 1'b1;
          is_first_new = 1'b1;
          for (int a = LATCH1; a <= EDGE3; a++)
            if (a != ERRORS) begin
              is_old = is_old && seen[a] == old_value[a];
              is_first_new = is_first_new && seen[a] == first_new[a];
            end
          if (!is_old) begin
            if (new_polls == 0)
              for (int a = LATCH1; a <= EDGE3; a++)
                first_new[a] = seen[a];
            else if (!is_first_new)
              mixed = 1'b1;
            new_polls++;
          end else if (new_polls != 0) begin
            mixed = 1'b1;
          end
        end else begin
          ok = status[1] && !status[2];
          reason = $sformatf("STATUS %h as busy clears", status);
          show_all(1'b0);
          read_all(1'b0, ok, reason);
          if (ok && seen[LATCH1] == old_value[LATCH1]) begin
            ok = 1'b0;
            reason = $sformatf("LATCH1 %h, the same as the run before", seen[LATCH1]);
          end
          break;
        end
      end
      is_first_new = 1'b1;
      for (int a = LATCH1; a <= EDGE3; a++)
        if (a != ERRORS)
          is_first_new = is_first_new && seen[a] == first_new[a];
      if (busy_polls < 100) begin
        busy_ok = 1'b0;
        busy_reason = $sformatf("%0d polls while busy", busy_polls);
      end else if (mixed || (new_polls != 0 && !is_first_new)) begin
        busy_ok = 1'b0;
        busy_reason = "while busy the results read neither those before nor those after";
      end else if (new_polls > 1) begin
        busy_ok = 1'b0;
        busy_reason = $sformatf("the new results showed %0d host clocks before busy cleared", new_polls);
      end
      $display("  %0d polls while busy, the new results in the last %0d of them", busy_polls, new_polls);
      report("busy_reads_last_results", busy_ok, busy_reason);
      report("finish_with_own_results", ok, reason);
    end

    // A start written right after reset, while the sequencer's reset values are still crossing,
    // is not finished by them: the start waits for them, and busy holds with the reset values in
    // the registers. The reset and the write are swept over the phases of the two clocks.
    ok = 1'b1;
    reason = "";
    cycles = 0;
    for (int shift = 0; shift < 8; shift++)
      for (int delay = 0; delay < 8; delay++) begin
        @(negedge clk_host);
        rst_n = 1'b0;
        repeat (4) @(negedge clk_host);
        #(shift) rst_n = 1'b1;
        @(posedge dut.rst_host_n);
        repeat (delay) @(negedge clk_host);
        if (!dut.cdc.result_request_host)
          cycles++;
        write_reg(CONTROL, 16'h0001);
        repeat (100) @(negedge clk_host);
        read_reg(STATUS, status);
        read_reg(LATCH1, value);
        read_reg(LATCH3, latch_value);
        if (ok && (status != 16'h0001 || value != 16'd32 || latch_value != 16'd96)) begin
          ok = 1'b0;
          reason = $sformatf("reset released %0d ns after a host clock, start %0d host clocks after: STATUS %h LATCH1 %h LATCH3 %h",
                             shift, delay, status, value, latch_value);
        end
      end
    if (ok && cycles == 0) begin
      ok = 1'b0;
      reason = "setup: the reset values had always crossed before the start";
    end
    $display("  %0d of 64 starts written before the reset values had crossed", cycles);
    report("start_waits_for_reset_values", ok, reason);

    // and the start is then finished with its own results
    @(negedge clk_host);
    rst_n = 1'b0;
    repeat (4) @(negedge clk_host);
    rst_n = 1'b1;
    @(posedge dut.rst_host_n);
    ok = !dut.cdc.result_request_host;
    reason = "setup: the reset values had crossed before the start";
    write_reg(CONTROL, 16'h0001);
    wait_not_busy(20000, cycles);
    read_reg(STATUS, status);
    if (ok && !(status[1] && !status[2] && code1 != 7'd32)) begin
      ok = 1'b0;
      reason = $sformatf("STATUS %h, code1 %0d", status, code1);
    end
    read_all(1'b0, ok, reason);
    report("start_right_after_reset", ok, reason);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
