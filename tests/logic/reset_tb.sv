`timescale 1ns / 1ps
module reset_tb;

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

  // clk_word runs while word_running is set and stops low otherwise, as a dead lane leaves it.
  logic word_running = 1'b1;
  always #4 clk_word = word_running ? ~clk_word : 1'b0;
  always #5 clk_host = ~clk_host;

  // On the routed netlist, the flow's SDF for one corner gives the cells their delays.
  string sdf_file;
  initial
    if ($value$plusargs("sdf=%s", sdf_file)) begin
      $sdf_annotate(sdf_file, dut);
      $display("delays: %s", sdf_file);
    end

  // training pattern 0, 1, 2, 3, 3 on the word input
  int symbol = 0;

  always @(posedge clk_word) begin
    logic [7:0] next_word;
    for (int p = 0; p < 4; p++) begin
      next_word[7 - 2 * p -: 2] = (symbol % 5 == 4) ? 2'd3 : 2'(symbol % 5);
      symbol++;
    end
    word <= next_word;
  end

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count;
    count = 0;
    for (int b = 0; b < width; b++)
      if ($isunknown(value[b]))
        count++;
    return count;
  endfunction

  task automatic check_port(input string name, input logic [15:0] value, input int width, inout int total);
    int count;
    count = unknown_bits(value, width);
    if (count != 0)
      $display("unknown: %s = %b (%0d bits wide)", name, value, width);
    total += count;
  endtask

  // host_rdata is read 9 ns after its address is set: on the routed netlist at the slow corner the
  // read path takes about 4 ns, and the constraints give it 8 ns of the host's 10.
  localparam realtime READ_WAIT = 9.0;

  // Every output bit once; host_rdata at every address, a bit counting once if unknown at any.
  task automatic check_outputs(input string when, inout int total);
    logic [15:0] read_unknown;
    read_unknown = 16'd0;
    check_port({when, ": code1"}, 16'(code1), 7, total);
    check_port({when, ": code2"}, 16'(code2), 7, total);
    check_port({when, ": code3"}, 16'(code3), 7, total);
    check_port({when, ": trim1"}, 16'(trim1), 5, total);
    check_port({when, ": trim2"}, 16'(trim2), 5, total);
    check_port({when, ": trim3"}, 16'(trim3), 5, total);
    check_port({when, ": swap"}, 16'(swap), 3, total);
    check_port({when, ": sel"}, 16'(sel), 2, total);
    check_port({when, ": boost"}, 16'(boost), 2, total);
    for (int addr = 0; addr < 16; addr++) begin
      host_addr = 4'(addr);
      #(READ_WAIT);
      for (int b = 0; b < 16; b++)
        if ($isunknown(host_rdata[b]))
          read_unknown[b] = 1'b1;
      if ($isunknown(host_rdata))
        $display("unknown: %s: host_rdata at address %0d = %b", when, addr, host_rdata);
    end
    for (int b = 0; b < 16; b++)
      total += int'(read_unknown[b]);
  endtask

  // The status register's loss-of-signal bit (bit 4) must read set while clk_word is stopped.
  task automatic check_signal_lost(input string when, inout int mismatches);
    host_addr = 4'd1;
    #(READ_WAIT);
    if (host_rdata[4] !== 1'b1) begin
      $display("mismatch: %s: status = %b, loss of signal not shown", when, host_rdata);
      mismatches++;
    end
  endtask

  // Every register read while clk_word is stopped must give what it gave just before, the last
  // results crossed from the word side, and STATUS the same with loss of signal set and lock clear.
  logic [15:0] running_read [0:15];

  task automatic record_reads();
    for (int addr = 0; addr < 16; addr++) begin
      host_addr = 4'(addr);
      #(READ_WAIT);
      running_read[addr] = host_rdata;
    end
  endtask

  task automatic check_stopped_reads(input string when, inout int mismatches);
    logic [15:0] want;
    for (int addr = 0; addr < 16; addr++) begin
      host_addr = 4'(addr);
      #(READ_WAIT);
      want = addr == 1 ? (running_read[addr] | 16'h0010) & ~16'h0008 : running_read[addr];
      if (host_rdata !== want) begin
        $display("mismatch: %s: address %0d reads %b, %b with clk_word running", when, addr, host_rdata,
                 running_read[addr]);
        mismatches++;
      end
    end
  endtask

  // Reset asserted and released between host clock edges, then settle host clocks.
  task automatic reset_pulse(input int settle);
    #3 rst_n = 1'b0;
    repeat (10) @(posedge clk_host);
    #3 rst_n = 1'b1;
    repeat (settle) @(posedge clk_host);
    #2;
  endtask

  // Power up with unknown state, assert reset with both clocks running, release it between clock
  // edges, and check every output bit. Then stop clk_word, as a dead lane does, and check again;
  // then reset and release again with clk_word still stopped, and check again.
  initial begin
    int total;
    int mismatches;

    total = 0;
    mismatches = 0;
    repeat (5) @(posedge clk_host);
    reset_pulse(20);
    check_outputs("after reset", total);
    record_reads();

    // 33 host clocks without a clk_word/8 edge set loss of signal; 60 leave room for the synchroniser
    word_running = 1'b0;
    repeat (60) @(posedge clk_host);
    #2;
    check_outputs("clk_word stopped", total);
    check_signal_lost("clk_word stopped", mismatches);
    check_stopped_reads("clk_word stopped", mismatches);

    reset_pulse(60);
    check_outputs("reset with clk_word stopped", total);
    check_signal_lost("reset with clk_word stopped", mismatches);

    $display("reset_unknown_outputs = %0d", total);
    $display("stopped_clock_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
