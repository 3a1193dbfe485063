// Testbench for the at_dffr_1 model: capture on the rising edge and asynchronous reset.
`timescale 1ns / 1ps

module at_dffr_1_tb;
  reg CLK = 1'b0;
  reg D = 1'b0;
  reg RESET_B = 1'b1;
  wire Q;
  integer errors = 0;

  at_dffr_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));

  task expect_q(input value, input [8*32-1:0] what);
    begin
      #1;
      if (Q !== value) begin
        $display("FAIL %0s: Q is %b, expected %b at %0d ns", what, Q, value, $time);
        errors = errors + 1;
      end
    end
  endtask

  initial begin
    // RESET AT START
    // Reset is driven after time zero, because the model reacts only to its falling edge.
    #1 RESET_B = 1'b0;
    expect_q(1'b0, "reset at start");
    #2 RESET_B = 1'b1;
    expect_q(1'b0, "reset released");

    // CAPTURE ON THE RISING EDGE
    D = 1'b1;
    #3 CLK = 1'b1;
    expect_q(1'b1, "D high at rising edge");
    D = 1'b0;
    #3 CLK = 1'b0;
    expect_q(1'b1, "falling edge ignored");
    #3 CLK = 1'b1;
    expect_q(1'b0, "D low at rising edge");
    D = 1'b1;
    #3 CLK = 1'b0;
    expect_q(1'b0, "D high at falling edge");
    #3 CLK = 1'b1;
    expect_q(1'b1, "D high at rising edge again");

    // RESET WITH CLOCK HELD HIGH
    #2 RESET_B = 1'b0;
    expect_q(1'b0, "reset, clock high");
    #2 RESET_B = 1'b1;
    expect_q(1'b0, "reset released, clock high");

    // RESET WITH CLOCK HELD LOW
    #3 CLK = 1'b0;
    #3 CLK = 1'b1;
    expect_q(1'b1, "captured after reset");
    #3 CLK = 1'b0;
    #2 RESET_B = 1'b0;
    expect_q(1'b0, "reset, clock low");

    // RESET OVERRIDES THE CLOCK
    #3 CLK = 1'b1;
    expect_q(1'b0, "rising edge during reset");
    #3 CLK = 1'b0;
    RESET_B = 1'b1;
    #3 CLK = 1'b1;
    expect_q(1'b1, "first edge after reset");

    if (errors == 0)
      $display("PASS");
    else
      $display("FAIL %0d errors", errors);
    $finish;
  end
endmodule
