// at_dffr_1: D flip-flop, rising edge, asynchronous active-low reset. Written by python -m atchain.verilog from the cell table.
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
endmodule
`endcelldefine
