`timescale 1ns / 1ps
module lira_lane_stub (
  input  logic       clk_word,
  input  logic [1:0] sel,
  input  logic [2:0] swap,
  input  logic [6:0] code1, code2, code3,
  input  logic [4:0] trim1, trim2, trim3,
  output logic [7:0] word
);

  // LANE STUB
  // Latch i reads 1 while its sampling code is below the falling edge of the
  // symbol. The offset moves the unswapped edge one way and the swapped edge
  // the other, and a positive trim moves the unswapped edge later.
  real    lane_edge [1:3][0:3];
  real    lane_offset [1:3];
  real    trim_gain = 0.25;
  real    noise = 0.0;
  real    wrap_code = 200.0;
  int     seed = 1;
  int     symbol_number = 0;
  bit     send_prbs = 1'b0;
  logic [6:0] prbs = 7'h7f;
  bit     stuck_zero = 1'b0;

  initial word = 8'd0;

  logic [1:0]       last_sel;
  logic [2:0]       last_swap;
  logic [3:1][6:0]  last_code;
  logic [3:1][4:0]  last_trim;

  function automatic real signed_trim(input logic [4:0] trim);
    return trim[4] ? -real'(trim[3:0]) : real'(trim[3:0]);
  endfunction

  function automatic bit latch_high(input int latch, input int symbol, input logic [6:0] code,
                                    input logic [4:0] trim, input bit swapped);
    real shift;
    real instant;
    shift = lane_offset[latch] + trim_gain * signed_trim(trim);
    if (swapped)
      shift = -shift;
    instant = real'(code);
    if (noise > 0.0)
      instant = instant + noise * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    return instant < lane_edge[latch][symbol] + shift || instant > wrap_code;
  endfunction

  function automatic logic [1:0] receive(input int symbol, input logic [1:0] s, input logic [2:0] sw,
                                         input logic [3:1][6:0] codes, input logic [3:1][4:0] trims);
    bit [3:1] t;
    for (int i = 1; i <= 3; i++)
      t[i] = latch_high(i, symbol, codes[i], trims[i], sw[i - 1]);
    if (s == 2'd0)
      return {(t[1] & t[2]) | (t[1] & t[3]) | (t[2] & t[3]), t[1] ^ t[2] ^ t[3]};
    else
      return {t[s], t[s]};
  endfunction

  function automatic int next_symbol();
    int value;
    if (send_prbs) begin
      value = 0;
      for (int b = 0; b < 2; b++) begin
        prbs  = {prbs[5:0], prbs[5] ^ prbs[6]};
        value = value * 2 + int'(prbs[0]);
      end
    end else begin
      value = symbol_number % 5;
      if (value == 4)
        value = 3;
    end
    symbol_number++;
    return value;
  endfunction

  // The first two symbols of a word were decided with the settings from
  // before the clock edge, so the word after a change is mixed.
  always @(posedge clk_word) begin
    logic [3:1][6:0] codes;
    logic [3:1][4:0] trims;
    logic [7:0]      next_word;
    #1;
    codes = {code3, code2, code1};
    trims = {trim3, trim2, trim1};
    for (int p = 0; p < 4; p++) begin
      if (p < 2)
        next_word[7 - 2 * p -: 2] = receive(next_symbol(), last_sel, last_swap, last_code, last_trim);
      else
        next_word[7 - 2 * p -: 2] = receive(next_symbol(), sel, swap, codes, trims);
    end
    word      <= stuck_zero ? 8'd0 : next_word;
    last_sel  <= sel;
    last_swap <= swap;
    last_code <= codes;
    last_trim <= trims;
  end

  task automatic set_edges(input real e0, input real e1, input real e2, input real e3);
    for (int i = 1; i <= 3; i++) begin
      lane_edge[i][0] = e0;
      lane_edge[i][1] = e1;
      lane_edge[i][2] = e2;
      lane_edge[i][3] = e3;
      lane_offset[i]  = 0.0;
    end
  endtask

  // nominal lane with edge mismatch between latches, offsets and noise
  task automatic set_nominal();
    set_edges(20.3, 45.6, 70.2, 95.8);
    for (int k = 0; k < 4; k++) begin
      lane_edge[2][k] = lane_edge[2][k] + 1.3;
      lane_edge[3][k] = lane_edge[3][k] - 0.8;
    end
    lane_offset[1] = 2.0;
    lane_offset[2] = -1.5;
    lane_offset[3] = 0.7;
    noise = 0.6;
  endtask

endmodule
