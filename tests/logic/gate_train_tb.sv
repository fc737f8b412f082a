`timescale 1ns / 1ps
module gate_train_tb;

  logic        clk_word = 1'b0;
  logic        clk_host = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  word = 8'd0;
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

  string sdf_file;
  initial
    if ($value$plusargs("sdf=%s", sdf_file)) begin
      $sdf_annotate(sdf_file, dut);
      $display("delays: %s", sdf_file);
    end

  // CLOCKS
  // The clocks are asynchronous, so with the 10 ns host clock a synchroniser can take a change one
  // cycle later on gates than in the RTL, which is legal but would shift the two traces apart. Here
  // clk_host runs at 16 ns, two word periods, rising 4 ns after clk_word rises and falling 4 ns
  // before. Every synchroniser's first flop then samples a change launched half a word period
  // earlier, on the RTL and on the netlist alike, so the traces can be compared clock for clock.
  // The handshake buses are held for two cycles before they are read, and the host paths, timed
  // for 10 ns, have room at 16 ns.
  localparam realtime WORD_PERIOD = 8.0;
  localparam realtime HOST_PERIOD = 16.0;

  always #(WORD_PERIOD / 2) clk_word = ~clk_word;
  always #(HOST_PERIOD / 2) clk_host = ~clk_host;

  // LANE
  // The stub reads the controls 1 ns after its own clock edge, here 0.1 ns before the next clk_word
  // edge, where the constraints guarantee them (5.85 ns after the edge that changed them). Its word
  // is held and given to the logic 3.85 ns after clk_word rises, at the input delay of the
  // constraints. The word sampled on the second edge after a change is then the mixed one, as on
  // the lane, and the sequencer drops it with the first.
  logic       lane_clk = 1'b0;
  logic [7:0] lane_word;

  always @(clk_word) lane_clk <= #6.9 clk_word;
  always @(posedge clk_word) word <= #3.85 lane_word;

  lira_lane_stub lane (
    .clk_word (lane_clk),
    .sel      (sel),
    .swap     (swap),
    .code1    (code1),
    .code2    (code2),
    .code3    (code3),
    .trim1    (trim1),
    .trim2    (trim2),
    .trim3    (trim3),
    .word     (lane_word)
  );

  // TRACE
  // Controls are sampled 0.1 ns before each clk_word edge, host_rdata and boost 0.1 ns before
  // each clk_host edge, from the second host cycle of the reset on.
  localparam realtime BEFORE_EDGE = 0.1;

  int          trace;
  bit          recording = 1'b0;
  int          word_samples = 0;
  int          host_samples = 0;
  logic [15:0] host_sample;
  event        host_sampled;

  always @(posedge clk_word) begin
    #(WORD_PERIOD - BEFORE_EDGE);
    if (recording) begin
      $fdisplay(trace, "w %0d %b %b %b %b %b %b %b %b", word_samples, code1, code2, code3, trim1, trim2, trim3,
                swap, sel);
      word_samples++;
    end
  end

  always @(posedge clk_host) begin
    #(HOST_PERIOD - BEFORE_EDGE);
    host_sample = host_rdata;
    if (recording) begin
      $fdisplay(trace, "h %0d %h %b %b %b", host_samples, host_addr, host_write, host_rdata, boost);
      host_samples++;
    end
    -> host_sampled;
  end

  // HOST PORT
  // Inputs change on the falling clk_host edge, 8 ns before the edge that takes them, and a write
  // strobe stays set until the next access.
  localparam logic [3:0] CONTROL = 4'd0, STATUS = 4'd1, LATCH1 = 4'd2, CAL_CLOCKS = 4'd6;

  task automatic access(input logic write, input logic [3:0] addr, input logic [15:0] data,
                        output logic [15:0] read_data);
    @(negedge clk_host);
    host_write = write;
    host_addr  = addr;
    host_wdata = data;
    @(host_sampled);
    read_data = host_sample;
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    logic [15:0] ignored;
    access(1'b1, addr, data, ignored);
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    access(1'b0, addr, 16'd0, data);
  endtask

  // 12000 word clocks, more than the eleven phases of the sequencer take if every one times out
  localparam int POLL_LIMIT = 6000;

  function automatic bit finished(input logic [15:0] status);
    return status[0] === 1'b0 && (status[1] === 1'b1 || status[2] === 1'b1);
  endfunction

  // Training on the pattern 0, 1, 2, 3, 3 through the lane's offsets and mismatch. The stub draws its
  // noise for every latch and symbol on every clock, whatever the controls, so both runs see the
  // same draws.
  initial begin
    string       trace_file;
    logic [15:0] value, status, cal_clocks;
    int          polls = 0;

    if (!$value$plusargs("trace=%s", trace_file)) begin
      $display("gate_train_tb: no +trace=FILE");
      $finish;
    end
    trace = $fopen(trace_file, "w");
    if (trace == 0) begin
      $display("gate_train_tb: cannot write %s", trace_file);
      $finish;
    end
    $fdisplay(trace, "gate_train_trace 1");

    lane.set_nominal();

    // reset, asserted and released on falling clk_host edges, 4 ns from every clk_word edge
    repeat (2) @(negedge clk_host);
    rst_n = 1'b0;
    @(negedge clk_host);
    recording = 1'b1;
    repeat (2) @(negedge clk_host);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_host);

    // register write and read back, the override taken to the slice while idle
    write_reg(CONTROL, 16'h000c);
    write_reg(LATCH1, 16'h1a55);
    read_reg(CONTROL, value);
    $display("read: CONTROL = %h", value);
    read_reg(LATCH1, value);
    $display("read: LATCH1 = %h", value);
    // a few host clocks for the override to reach the slice through the handshake
    for (int k = 0; k < 4; k++)
      read_reg(STATUS, value);

    // calibration, override off, boost kept
    write_reg(CONTROL, 16'h0005);
    read_reg(STATUS, status);
    while (!finished(status) && polls < POLL_LIMIT) begin
      read_reg(STATUS, status);
      polls++;
    end
    if (!finished(status)) begin
      $fdisplay(trace, "unfinished");
      $display("gate_train_tb: no done or fail after %0d host clocks", polls);
      $fclose(trace);
      $finish;
    end

    for (int addr = 0; addr < 16; addr++) begin
      read_reg(4'(addr), value);
      $display("read: address %0d = %h", addr, value);
      if (addr == STATUS) status = value;
      if (addr == CAL_CLOCKS) cal_clocks = value;
    end
    $fdisplay(trace, "end %0d %0d %b %0d", word_samples, host_samples, status, cal_clocks);
    $fclose(trace);
    $display("calibration: status %b, %0d word clocks, %0d host polls", status, cal_clocks, polls);
    $finish;
  end

endmodule
