// Host register file of the receiver logic.
module lira_regs (
  input  logic        clk,
  input  logic        rst_n,

  // register port
  input  logic        host_write,
  input  logic [3:0]  host_addr,
  // Bits 15:13 and 7 of a write are reserved in every register.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] host_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] host_rdata,

  // controls
  output logic [1:0]  boost,
  output logic        start_toggle,
  output logic        done,
  output logic        override,
  output logic [6:0]  override_code1,
  output logic [6:0]  override_code2,
  output logic [6:0]  override_code3,
  output logic [4:0]  override_trim1,
  output logic [4:0]  override_trim2,
  output logic [4:0]  override_trim3,

  // sequencer results, already in this clock domain; start_ack follows
  // start_toggle once the results of that start have been copied
  input  logic        start_ack,
  input  logic        sequencer_done,
  input  logic        sequencer_fail,
  input  logic [3:0]  fail_phase,
  input  logic        e0_extrapolated,
  input  logic [2:0]  phase,
  input  logic [6:0]  code1,
  input  logic [6:0]  code2,
  input  logic [6:0]  code3,
  input  logic [4:0]  trim1,
  input  logic [4:0]  trim2,
  input  logic [4:0]  trim3,
  input  logic [11:0] edge0,          // signed
  input  logic [10:0] edge1,
  input  logic [10:0] edge2,
  input  logic [10:0] edge3,
  input  logic [15:0] errors,
  input  logic [15:0] cal_clocks,
  input  logic        lock,
  input  logic        signal_lost
);

  // ADDRESSES
  localparam logic [3:0] ADDR_CONTROL    = 4'd0;
  localparam logic [3:0] ADDR_STATUS     = 4'd1;
  localparam logic [3:0] ADDR_LATCH1     = 4'd2;
  localparam logic [3:0] ADDR_LATCH2     = 4'd3;
  localparam logic [3:0] ADDR_LATCH3     = 4'd4;
  localparam logic [3:0] ADDR_ERRORS     = 4'd5;
  localparam logic [3:0] ADDR_CAL_CLOCKS = 4'd6;
  localparam logic [3:0] ADDR_PHASE      = 4'd7;
  localparam logic [3:0] ADDR_EDGE0      = 4'd8;
  localparam logic [3:0] ADDR_EDGE1      = 4'd9;
  localparam logic [3:0] ADDR_EDGE2      = 4'd10;
  localparam logic [3:0] ADDR_EDGE3      = 4'd11;

  logic busy;
  logic fail;
  logic lock_lost;
  logic [3:1][11:0] latch_reg;            // {trim, code}

  logic control_write;
  logic start_request;
  logic boost_change;
  logic finished;

  always_comb begin
    control_write = host_write && host_addr == ADDR_CONTROL;
    start_request = control_write && host_wdata[0] && !busy;
    boost_change  = control_write && !busy && host_wdata[2:1] != boost;
    finished      = busy && start_ack == start_toggle;
  end

  // CONTROL AND STATUS
  // Busy is set by the write itself and held until the results of this start
  // have been copied, so done, fail and the end of busy never show before
  // them. A boost change needs a new calibration.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      start_toggle <= 1'b0;
      boost        <= 2'd0;
      override     <= 1'b0;
      lock_lost    <= 1'b0;
      latch_reg    <= '0;
    end else begin
      if (finished) begin
        busy <= 1'b0;
        done <= sequencer_done;
        fail <= sequencer_fail;
      end

      if (boost_change) begin
        boost <= host_wdata[2:1];
        done  <= 1'b0;
      end

      if (start_request) begin
        busy         <= 1'b1;
        done         <= 1'b0;
        fail         <= 1'b0;
        start_toggle <= ~start_toggle;
      end

      if (control_write)
        override <= host_wdata[3];

      if (host_write) begin
        case (host_addr)
          ADDR_LATCH1: latch_reg[1] <= {host_wdata[12:8], host_wdata[6:0]};
          ADDR_LATCH2: latch_reg[2] <= {host_wdata[12:8], host_wdata[6:0]};
          ADDR_LATCH3: latch_reg[3] <= {host_wdata[12:8], host_wdata[6:0]};
          default: ;
        endcase
      end

      // lock stays cleared after a loss of signal until the checker reseeds
      if (signal_lost)
        lock_lost <= 1'b1;
      else if (!lock)
        lock_lost <= 1'b0;
    end
  end

  assign override_code1 = latch_reg[1][6:0];
  assign override_code2 = latch_reg[2][6:0];
  assign override_code3 = latch_reg[3][6:0];
  assign override_trim1 = latch_reg[1][11:7];
  assign override_trim2 = latch_reg[2][11:7];
  assign override_trim3 = latch_reg[3][11:7];

  // READ
  logic        lock_shown;
  logic [15:0] status;

  always_comb begin
    lock_shown = lock && done && !lock_lost && !signal_lost;
    status     = {4'd0, busy ? 4'd0 : fail_phase, 2'd0, e0_extrapolated && !busy,
                  signal_lost, lock_shown, fail, done, busy};

    case (host_addr)
      ADDR_CONTROL:    host_rdata = {12'd0, override, boost, 1'b0};
      ADDR_STATUS:     host_rdata = status;
      ADDR_LATCH1:     host_rdata = override ? {3'd0, latch_reg[1][11:7], 1'b0, latch_reg[1][6:0]}
                                             : {3'd0, trim1, 1'b0, code1};
      ADDR_LATCH2:     host_rdata = override ? {3'd0, latch_reg[2][11:7], 1'b0, latch_reg[2][6:0]}
                                             : {3'd0, trim2, 1'b0, code2};
      ADDR_LATCH3:     host_rdata = override ? {3'd0, latch_reg[3][11:7], 1'b0, latch_reg[3][6:0]}
                                             : {3'd0, trim3, 1'b0, code3};
      ADDR_ERRORS:     host_rdata = busy ? 16'd0 : errors;
      ADDR_CAL_CLOCKS: host_rdata = cal_clocks;
      ADDR_PHASE:      host_rdata = {13'd0, phase};
      ADDR_EDGE0:      host_rdata = {{4{edge0[11]}}, edge0};
      ADDR_EDGE1:      host_rdata = {5'd0, edge1};
      ADDR_EDGE2:      host_rdata = {5'd0, edge2};
      ADDR_EDGE3:      host_rdata = {5'd0, edge3};
      default:         host_rdata = 16'd0;
    endcase
  end

endmodule
