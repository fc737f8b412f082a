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
                         ERRORS = 4'd5, CAL_CLOCKS = 4'd6;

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
    int cycles;
    bit ok;

    lane.set_edges(20.5, 45.5, 70.5, 95.5);
    repeat (4) @(posedge clk_host);
    rst_n = 1'b1;
    repeat (10) @(posedge clk_host);

    read_reg(STATUS, status);
    report("reset_status", status == 16'd0, $sformatf("STATUS %h", status));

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

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
