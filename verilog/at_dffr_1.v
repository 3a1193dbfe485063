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
    (posedge CLK => (Q : D)) = (0.1043, 0.1041);
    (negedge RESET_B => (Q : 1'b0)) = (0.3561, 0.3561);
    $setuphold(posedge CLK, posedge D, 0.114, 0.024);
    $setuphold(posedge CLK, negedge D, 0.042, 0.002);
    $recrem(posedge RESET_B, posedge CLK, 0.066, 0.034);
    $width(posedge CLK, 0.12);
    $width(negedge CLK, 0.266);
    $width(negedge RESET_B, 0.195);
  endspecify

endmodule
`endcelldefine
