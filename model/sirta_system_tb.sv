`timescale 1ns / 1ps

module sirta_system_tb #(
    parameter int CHOP_CYCLES = 2500
);

    logic clk = 1'b0;

    always #62.5 clk = !clk;

    sirta_system #(.CHOP_CYCLES(CHOP_CYCLES)) system (.clk(clk));

endmodule
