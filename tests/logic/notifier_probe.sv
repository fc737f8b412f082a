`timescale 1ns / 1ps
// Does the simulator run the kit's timing checks? One sky130hd flop gets a 0.3 ns clock pulse,
// narrower than its 1 ns width check. A simulator that runs the check moves the flop's notifier.
module notifier_probe;
  logic clk = 1'b0, d = 1'b0, reset_b = 1'b0;
  wire q;

  sky130_fd_sc_hd__dfrtp_1 flop (.Q(q), .CLK(clk), .D(d), .RESET_B(reset_b));

  initial begin
    #5 reset_b = 1'b1;
    #5 d = 1'b1;
    #5 clk = 1'b1;
    #0.3 clk = 1'b0;
    #2;
    if ($isunknown(flop.notifier))
      $display("timing checks: not run by this simulator (the flop's notifier stayed unknown after a width violation)");
    else
      $display("timing checks: run by this simulator (the flop's notifier moved on a width violation)");
    $finish;
  end
endmodule
