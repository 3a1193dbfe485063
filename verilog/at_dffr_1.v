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
    (posedge CLK => (Q : D)) = (0.2218, 0.1948);
    (negedge RESET_B => (Q : 1'b0)) = (0.2811, 0.2811);
    $setuphold(posedge CLK, posedge D, -0.028, 0.065);
    $setuphold(posedge CLK, negedge D, 0.03, -0.005);
    $recrem(posedge RESET_B, posedge CLK, -0.077, 0.099);
    $width(posedge CLK, 0.197);
    $width(negedge CLK, 0.193);
    $width(negedge RESET_B, 0.208);
  endspecify

endmodule
`endcelldefine
