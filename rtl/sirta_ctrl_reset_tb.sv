`timescale 1ns / 1ps

module sirta_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       bit_in = 1'bx;
    logic       set_en = 1'b0;
    logic [3:0] set_value = 4'd0;
    logic       drv, refck, p1, p2, cmpck, rst, bit_out, bit_valid, chop;
    logic [3:0] ref_setting;
    int         unknown = 0;
    int         checks = 0;
    int         seed = 7;

    sirta_ctrl dut (.*);

    always #62.5 clk = !clk;

    task automatic check_outputs();
        logic [12:0] sampled;
        sampled = {drv, refck, p1, p2, cmpck, rst, bit_out, bit_valid, chop, ref_setting};
        checks++;
        for (int i = 0; i < 13; i++)
            if (sampled[i] === 1'bx || sampled[i] === 1'bz)
                unknown++;
    endtask

    initial begin
        // reset asserted from power-up, inputs still unknown
        #5 rst_n = 1'b0;
        #5 check_outputs();
        repeat (3) @(negedge clk) check_outputs();

        @(negedge clk) begin
            rst_n = 1'b1;
            bit_in = 1'b0;
        end

        // a few drive cycles of alternating bits, beyond the 16 reset cycles
        repeat (40 * 16) begin
            @(negedge clk) check_outputs();
            bit_in = $random(seed) & 1;
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
