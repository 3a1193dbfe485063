// at_dffr_1: D flip-flop, rising edge, asynchronous active-low reset. Written by python -m atchain.verilog from the cell table and the typical Liberty.
`timescale 1ns / 1ps
`celldefine
module at_dffr_1 (CLK, D, RESET_B, Q);
  input CLK, D, RESET_B;
  output Q;
  reg iq;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) iq <= 1'b0;
    else iq <= D;

  assign Q = iq;

  specify
    (posedge CLK => (Q : D)) = (0.07442, 0.09578);
    (negedge RESET_B => (Q : 1'b0)) = (0.08306, 0.08306);
    $setuphold(posedge CLK, posedge D, 0.084, -0.027);
    $setuphold(posedge CLK, negedge D, 0.034, -0.004);
    $recrem(posedge RESET_B, posedge CLK, 0.048, -0.011);
    $width(posedge CLK, 0.08);
    $width(negedge CLK, 0.109);
    $width(negedge RESET_B, 0.094);
  endspecify

endmodule
`endcelldefine
