`timescale 1ns / 1ps
module cal_seq_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [7:0]  word;
  logic [1:0]  sel;
  logic [2:0]  swap;
  logic [6:0]  code1, code2, code3;
  logic [4:0]  trim1, trim2, trim3;
  logic        busy, done, fail, e0_extrapolated;
  logic [3:0]  fail_phase;
  logic [2:0]  phase;
  logic [11:0] edge0;
  logic [10:0] edge1, edge2, edge3;
  logic [15:0] cal_clocks;

  lira_cal_seq dut (.*);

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

  lira_lane_stub lane (.clk_word(clk), .*);

  // trim of each latch as the coarse search leaves it
  logic [3:1][4:0] coarse_trim;

  always @(posedge clk)
    if (dut.state == dut.VERNIER_BEGIN)
      coarse_trim[dut.latch] <= dut.trim_q[dut.latch];

  // HELPERS
  task automatic pulse_start();
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    @(posedge clk);
    #2;
  endtask

  task automatic wait_idle(output int clocks);
    clocks = 0;
    while (busy && clocks < 8000) begin
      @(posedge clk);
      #2;
      clocks++;
    end
  endtask

  task automatic calibrate(input int symbol_start, output int clocks);
    lane.symbol_number = symbol_start;
    lane.send_prbs     = 1'b0;
    lane.stuck_zero    = 1'b0;
    pulse_start();
    wait_idle(clocks);
  endtask

  function automatic int expected_code(input int latch);
    real centre;
    centre = (lane.lane_edge[latch][latch - 1] + lane.lane_edge[latch][latch]) / 2.0;
    return int'($floor(centre + 0.5));
  endfunction

  function automatic string show_codes();
    return $sformatf("codes %0d %0d %0d trims %h %h %h fail %0b phase %0d clocks %0d",
                     code1, code2, code3, trim1, trim2, trim3, fail, fail_phase, cal_clocks);
  endfunction

  // the sequencer's two-clock centring, both halves in a row
  function automatic logic [7:0] centre_of(input logic [11:0] lower, input logic [10:0] upper);
    return dut.centre_code(lower[11:7], upper[10:7], dut.centre_low(lower[6:0], upper[6:0]));
  endfunction

  function automatic int trim_value(input logic [4:0] trim);
    return trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);
  endfunction

  function automatic int abs_int(input int value);
    return value < 0 ? -value : value;
  endfunction

  // CASES
  initial begin
    int clocks;
    int longest;
    logic [7:0] centre;
    bit ok;

    // centring arithmetic, 7.4 edges in, bit 7 of the result flags a centre below code 0
    centre = centre_of(12'd160, 11'd384);
    report("centre_10.01_24.01", centre == 8'd17, $sformatf("got %0d, expected 17", centre));
    centre = centre_of(12'd384, 11'd160);
    report("centre_24.01_10.01", centre == 8'd17, $sformatf("got %0d, expected 17", centre));
    centre = centre_of(12'd161, 11'd385);
    report("centre_rounds_down", centre == 8'd17, $sformatf("got %0d, expected 17", centre));
    centre = centre_of(12'd168, 11'd392);
    report("centre_half_up", centre == 8'd18, $sformatf("got %0d, expected 18", centre));
    centre = centre_of(12'd1400, 11'd1928);
    report("centre_88_121_sum", centre == 8'd104, $sformatf("got %0d, expected 104", centre));
    centre = centre_of(12'd2032, 11'd2016);
    report("centre_top", centre == 8'd127, $sformatf("got %0d, expected 127", centre));
    centre = centre_of(12'd127, 11'd1);
    report("centre_low_carry", centre == 8'd4, $sformatf("got %0d, expected 4", centre));
    centre = centre_of(-12'sd24, 11'd392);
    report("centre_negative_e0", centre == 8'd12, $sformatf("got %0d, expected 12", centre));
    centre = centre_of(-12'sd600, 11'd392);
    report("centre_below_code0", centre[7], $sformatf("got %h, expected bit 7 set", centre));

    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // edges 88 and 121 on latch 3 give 104
    lane.set_edges(20.5, 45.5, 87.5, 120.5);
    calibrate(0, clocks);
    report("edges_88_121", done && !fail && code3 == 7'd104 && edge3 == 11'd1928 && edge2 == 11'd1400,
           $sformatf("%s edge2 %0d edge3 %0d", show_codes(), edge2, edge3));
    report("sharp_edges_centre", code1 == 7'd33 && code2 == 7'd67,
           show_codes());

    // nominal lane with offsets, mismatch and noise, every pattern phase. A quarter
    // code a trim step is a strong trim, so the trim phases run long here.
    ok = 1'b1;
    longest = 0;
    for (int start_phase = 0; start_phase < 5; start_phase++) begin
      lane.set_nominal();
      calibrate(start_phase, clocks);
      $display("  start phase %0d: %0d word clocks", start_phase, cal_clocks);
      if (int'(cal_clocks) > longest) longest = int'(cal_clocks);
      if (!done || fail
          || abs_int(int'(code1) - expected_code(1)) > 1
          || abs_int(int'(code2) - expected_code(2)) > 1
          || abs_int(int'(code3) - expected_code(3)) > 1
          || abs_int(trim_value(trim1) + 8) > 2
          || abs_int(trim_value(trim2) - 6) > 2
          || abs_int(trim_value(trim3) + 3) > 2
          || cal_clocks >= 16'd3000) begin
        ok = 1'b0;
        $display("  start phase %0d: %s, expected codes %0d %0d %0d", start_phase, show_codes(),
                 expected_code(1), expected_code(2), expected_code(3));
      end
    end
    $display("  calibration word clocks (last run): %0d", cal_clocks);
    report("nominal_all_phases", ok, "see lines above");
    // calibration in 3500 word clocks or less keeps 15 % of the specification's 4096 in hand
    report("nominal_within_3500", longest <= 3500, $sformatf("longest %0d word clocks", longest));
    lane.noise = 0.0;

    // a latch that samples after the next rising edge reads 1 again, eight codes past E3
    lane.set_edges(20.5, 45.5, 70.5, 95.5);
    lane.wrap_code = 104.0;
    calibrate(4, clocks);
    lane.wrap_code = 200.0;
    report("wrap_past_e3", done && !fail && code1 == 7'd33 && code2 == 7'd58 && code3 == 7'd83, show_codes());

    // E0 below code 0 is extrapolated from E1 and E2
    lane.set_edges(-1.0, 30.5, 56.5, 82.5);
    calibrate(2, clocks);
    report("e0_extrapolated", done && e0_extrapolated && code1 == 7'd18 && edge0 == 11'd72,
           $sformatf("%s e0_extrapolated %0b edge0 %0d", show_codes(), e0_extrapolated, edge0));

    // evenly spaced edges put the extrapolated E0 below code 0 as well
    lane.set_edges(-2.0, 24.5, 50.5, 76.5);
    calibrate(3, clocks);
    report("e0_extrapolated_negative", done && e0_extrapolated && code1 == 7'd12 && edge0 == 12'hfe8,
           $sformatf("%s e0_extrapolated %0b edge0 %h", show_codes(), e0_extrapolated, edge0));

    // E0 below code 0 with E2 too close above E1 fails in the search of latch 1
    lane.set_edges(-1.0, 20.5, 25.5, 60.5);
    calibrate(1, clocks);
    report("e0_gap_fails", fail && !done && fail_phase == 4'd5, show_codes());

    // E3 beyond code 127 fails in the sweep and leaves reset codes
    lane.set_edges(20.5, 45.5, 87.5, 135.0);
    calibrate(1, clocks);
    report("no_e3_fails", fail && !done && fail_phase == 4'd1 && code1 == 7'd32 && code2 == 7'd64
           && code3 == 7'd96 && trim1 == 5'd0 && trim2 == 5'd0 && trim3 == 5'd0, show_codes());

    // edges closer than 8 codes fail
    lane.set_edges(20.5, 45.5, 50.5, 90.5);
    calibrate(3, clocks);
    report("close_edges_fail", fail && !done, show_codes());

    // edges out of order on latch 2 fail
    lane.set_edges(20.5, 45.5, 70.5, 95.5);
    lane.lane_edge[2][1] = 75.5;
    calibrate(0, clocks);
    report("order_fails", fail && !done, show_codes());

    // Offsets of a few hundredths of a code leave the swapped and unswapped
    // edges inside one code, so the coarse search keeps trim 0. The vernier
    // resolves them to the nearest trim step of 0.04 code.
    lane.set_edges(20.5, 45.3, 70.3, 95.3);
    lane.trim_gain = 0.04;
    lane.lane_offset[1] = 0.056;
    lane.lane_offset[2] = -0.088;
    lane.lane_offset[3] = 0.144;
    coarse_trim = '0;
    calibrate(2, clocks);
    report("vernier_subcode", done && !fail && coarse_trim == '0 && trim_value(trim1) == -1
           && trim_value(trim2) == 2 && trim_value(trim3) == -4,
           $sformatf("%s coarse %h %h %h", show_codes(), coarse_trim[1], coarse_trim[2], coarse_trim[3]));

    // an offset beyond the trim range leaves no bracket, and the coarse trim stands
    lane.set_edges(20.5, 45.3, 70.3, 95.3);
    lane.lane_offset[2] = 0.9;
    calibrate(2, clocks);
    lane.trim_gain = 0.25;
    report("vernier_out_of_range", done && !fail && trim2 == coarse_trim[2] && trim_value(trim2) < -4,
           $sformatf("%s coarse %h", show_codes(), coarse_trim[2]));

    // a trim forty times too strong runs the trim phase of latch 1 into its time-out
    lane.set_edges(20.5, 50.5, 80.5, 110.5);
    lane.trim_gain = 10.0;
    calibrate(0, clocks);
    lane.trim_gain = 0.25;
    report("trim_timeout", fail && fail_phase == 4'd2 && cal_clocks > 16'd1024 && cal_clocks < 16'd1400
           && code1 == 7'd32 && trim1 == 5'd0, show_codes());

    // a lane that reads zero everywhere fails at alignment
    lane.set_edges(20.5, 45.5, 70.5, 95.5);
    lane.symbol_number = 0;
    lane.stuck_zero = 1'b1;
    pulse_start();
    wait_idle(clocks);
    lane.stuck_zero = 1'b0;
    report("stuck_zero_fails", fail && fail_phase == 4'd1, show_codes());

    // a one-symbol slip of the divider in the middle of the search fails
    lane.set_edges(20.5, 45.5, 70.5, 95.5);
    lane.symbol_number = 0;
    pulse_start();
    repeat (900) @(posedge clk);
    lane.symbol_number = lane.symbol_number + 1;
    wait_idle(clocks);
    report("divider_slip_fails", fail && !done, show_codes());

    // PRBS arriving before the final check fails
    lane.set_edges(20.5, 45.5, 70.5, 95.5);
    lane.symbol_number = 0;
    pulse_start();
    while (busy && dut.state != dut.CHECK_BEGIN)
      @(posedge clk);
    lane.send_prbs = 1'b1;
    while (busy)
      @(posedge clk);
    lane.send_prbs = 1'b0;
    report("early_prbs_fails", fail && fail_phase == 4'd8, show_codes());

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
