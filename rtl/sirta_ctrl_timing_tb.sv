`timescale 1ns / 1ps

module sirta_ctrl_timing_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       bit_in = 1'b0;
    logic       set_en = 1'b0;
    logic [3:0] set_value = 4'd0;
    logic       drv, refck, p1, p2, cmpck, rst, bit_out, bit_valid, chop;
    logic [3:0] ref_setting;

    logic       drv_pin, ref_pin, p1_pin, rst_pin, p2_pin, cmpck_pin;
    logic [3:0] k;
    logic [3:0] cycle_setting;
    logic       cycle_bit;
    logic       checking = 1'b0;
    int         failures = 0;
    int         slots = 0;
    int         seed = 11;

    sirta_ctrl dut (.*);

    always #62.5 clk = !clk;

    // sirta_retime
    always_ff @(posedge clk) {drv_pin, ref_pin, p1_pin, rst_pin} <= {drv, refck, p1, rst};
    always_ff @(negedge clk) {p2_pin, cmpck_pin} <= {p2, cmpck};

    // k of the pins is the count just after each rising edge
    always @(posedge clk) begin
        logic bit_before;
        bit_before = bit_in;
        #1 k = dut.count;
        if (k == 4'd0) begin
            cycle_bit = bit_before;
            cycle_setting = ref_setting;
        end
        #29 check(0);
    end

    always @(negedge clk) #30 check(1);

    task automatic expect_level(string name, logic seen, logic wanted, int half);
        if (seen !== wanted) begin
            failures++;
            if (failures <= 10)
                $display("fail: %s is %b at k = %0d.%0d, setting %0d, bit %b", name, seen, k, 5 * half, cycle_setting, cycle_bit);
        end
    endtask

    task automatic check(int half);
        int drive_rise;
        if (!checking) return;
        drive_rise = (5 - cycle_setting) & 15;
        expect_level("DRV", drv_pin, ((k - drive_rise) & 15) < 8, half);
        expect_level("REF", ref_pin, cycle_bit ? (k >= 5 && k < 13) : (k >= 3 && k < 11), half);
        expect_level("P1", p1_pin, k >= 1 && k < 14, half);
        expect_level("P2", p2_pin, half ? k == 14 : k == 15, half);
        expect_level("CMPCK", cmpck_pin, half ? k == 15 : k == 0, half);
        slots++;
    endtask

    initial begin
        #5 rst_n = 1'b0;
        #300 rst_n = 1'b1;
        // the outputs of the first, partial cycle were set during reset
        repeat (17) @(posedge clk);
        @(negedge clk) checking = 1'b1;

        // every reference setting, with random bits, for a few drive cycles each
        for (int setting = 0; setting < 16; setting++) begin
            @(negedge clk);
            set_value = setting[3:0];
            set_en = 1'b1;
            wait (ref_setting == setting[3:0]);
            @(negedge clk) set_en = 1'b0;
            repeat (4 * 16) @(negedge clk) bit_in = $random(seed) & 1;
        end

        $display("slots_checked = %0d", slots);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
