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

  always #4 clk_word = ~clk_word;
  always #5 clk_host = ~clk_host;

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

  // Power up with unknown state, assert reset with both clocks running,
  // release it between clock edges, then check every output bit.
  initial begin
    int total;
    logic [15:0] read_unknown;

    total = 0;
    read_unknown = 16'd0;
    repeat (5) @(posedge clk_host);
    #3 rst_n = 1'b0;
    repeat (10) @(posedge clk_host);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk_host);
    #2;

    check_port("code1", 16'(code1), 7, total);
    check_port("code2", 16'(code2), 7, total);
    check_port("code3", 16'(code3), 7, total);
    check_port("trim1", 16'(trim1), 5, total);
    check_port("trim2", 16'(trim2), 5, total);
    check_port("trim3", 16'(trim3), 5, total);
    check_port("swap", 16'(swap), 3, total);
    check_port("sel", 16'(sel), 2, total);
    check_port("boost", 16'(boost), 2, total);

    // host_rdata at every address; a bit counts once if unknown at any
    for (int addr = 0; addr < 16; addr++) begin
      host_addr = 4'(addr);
      #1;
      for (int b = 0; b < 16; b++)
        if ($isunknown(host_rdata[b]))
          read_unknown[b] = 1'b1;
      if ($isunknown(host_rdata))
        $display("unknown: host_rdata at address %0d = %b", addr, host_rdata);
    end
    for (int b = 0; b < 16; b++)
      total += int'(read_unknown[b]);

    $display("reset_unknown_outputs = %0d", total);
    $finish;
  end

endmodule
