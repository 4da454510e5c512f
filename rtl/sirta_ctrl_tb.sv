`timescale 1ns / 1ps

module sirta_ctrl_tb #(
    parameter int CHOP_CYCLES = 2500
);

    localparam logic [3:0] RESET_SETTING = 4'd5;
    localparam int RESET_CYCLES = 16;
    localparam int MAX_HALVES = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       bit_in;
    logic       set_en = 1'b0;
    logic [3:0] set_value = 4'd0;
    logic       drv, refck, p1, p2, cmpck, rst, bit_out, bit_valid, chop;
    logic [3:0] ref_setting;

    logic       drv_pin, ref_pin, p1_pin, rst_pin, p2_pin, cmpck_pin;
    logic [3:0] k;
    logic [3:0] cycle_setting;
    logic       cycle_bit;
    logic       cycle_chop;
    logic       cycle_reset;
    logic       checking = 1'b0;
    logic       released = 1'b0;
    logic       started = 1'b0;
    int         cycle = -1;
    int         powerup_cycles = 0;
    int         failures = 0;
    int         slots = 0;
    int         inversions = 0;
    int         count_from_half = 0;
    int         cycles = 5200;
    int         tolerance = 4;
    int         half_bits [MAX_HALVES];
    int         half_ones [MAX_HALVES];

    sirta_ctrl #(.CHOP_CYCLES(CHOP_CYCLES)) dut (.*);

    sirta_model model (
        .clk     (clk),
        .drvd    (drv),
        .refd    (refck),
        .p1d     (p1),
        .p2d     (p2),
        .cmpckd  (cmpck),
        .rstd    (rst),
        .bit_out (bit_in)
    );

    always #62.5 clk = !clk;

    // pins after sirta_retime
    always_ff @(posedge clk) {drv_pin, ref_pin, p1_pin, rst_pin} <= {drv, refck, p1, rst};
    always_ff @(negedge clk) {p2_pin, cmpck_pin} <= {p2, cmpck};

    task automatic fail(string message);
        failures++;
        if (failures <= 20)
            $display("fail: %s (cycle %0d, k = %0d, setting %0d, bit %b, chop %b)",
                     message, cycle, k, cycle_setting, cycle_bit, cycle_chop);
    endtask

    task automatic expect_level(string name, logic seen, logic wanted, int half);
        if (seen !== wanted)
            fail($sformatf("%s is %b at k = %0d.%0d", name, seen, k, 5 * half));
    endtask

    // drive-cycle boundary at the pins
    task automatic start_cycle(logic bit_before);
        logic last_chop, last_reset;
        last_chop = cycle_chop;
        last_reset = cycle_reset;
        started = 1'b1;

        if (!released && rst_pin === 1'b1) begin
            powerup_cycles++;
        end else if (!released) begin
            released = 1'b1;
            cycle = 0;
            if (powerup_cycles != RESET_CYCLES)
                fail($sformatf("RST was high for %0d whole cycles after power-up", powerup_cycles));
        end else begin
            cycle++;
        end

        cycle_bit = bit_before;
        cycle_setting = ref_setting;
        cycle_chop = released && (cycle / CHOP_CYCLES) % 2 == 1;
        cycle_reset = !released || (cycle > 0 && cycle % CHOP_CYCLES == 0);
        if (released && cycle > 0 && cycle % CHOP_CYCLES == 0)
            inversions++;

        // the bit just taken belongs to the cycle that ended
        if (checking) begin
            if (bit_out !== bit_before)
                fail("bit_out differs from the bit taken at k = 0");
            if (bit_valid !== !last_reset)
                fail($sformatf("bit_valid is %b after a cycle with RST %b", bit_valid, last_reset));
            if (chop !== last_chop)
                fail($sformatf("chop is %b for a cycle of chop state %b", chop, last_chop));
        end

        if (checking && bit_valid === 1'b1 && cycle >= 1) begin
            int half;
            half = (cycle - 1) / CHOP_CYCLES;
            if (half >= count_from_half && half < MAX_HALVES) begin
                half_bits[half]++;
                half_ones[half] += bit_out;
            end
        end
    endtask

    always @(posedge clk) begin
        logic bit_before;
        bit_before = bit_in;
        #1 k = dut.count;
        if (k == 4'd0 && rst_n)
            start_cycle(bit_before);
        #29 check(0);
    end

    always @(negedge clk) #30 check(1);

    task automatic check(int half);
        int drive_rise;
        logic selection;
        if (!checking) return;
        drive_rise = (RESET_SETTING - cycle_setting) & 15;
        selection = cycle_bit ^ cycle_chop;
        expect_level("DRV", drv_pin, (((k - drive_rise) & 15) < 8) ^ cycle_chop, half);
        expect_level("REF", ref_pin, selection ? (k >= 5 && k < 13) : (k >= 3 && k < 11), half);
        expect_level("P1", p1_pin, k >= 1 && k < 14, half);
        expect_level("P2", p2_pin, half ? k == 14 : k == 15, half);
        expect_level("CMPCK", cmpck_pin, half ? k == 15 : k == 0, half);
        expect_level("RST", rst_pin, cycle_reset, half);
        slots++;
    endtask

    task automatic apply_setting(logic [3:0] value);
        @(negedge clk);
        set_value = value;
        set_en = 1'b1;
        wait (ref_setting == value);
        @(negedge clk) set_en = 1'b0;
    endtask

    // each pair of a normal half and the inverted half after it reads mu and 1 - mu
    task automatic compare_halves();
        int pairs = 0;
        for (int half = count_from_half; half + 1 < MAX_HALVES; half++) begin
            real mean, inverted_mean, error_counts;
            if (half % 2 != 0 || half_bits[half] < CHOP_CYCLES - 1 || half_bits[half + 1] < CHOP_CYCLES - 1)
                continue;
            mean = real'(half_ones[half]) / half_bits[half];
            inverted_mean = real'(half_ones[half + 1]) / half_bits[half + 1];
            error_counts = (mean + inverted_mean - 1.0) * CHOP_CYCLES;
            $display("halves = %0d %0d, mu = %.5f, inverted_mu = %.5f, error_counts = %.2f",
                     half, half + 1, mean, inverted_mean, error_counts);
            if (error_counts > tolerance || error_counts < -tolerance)
                fail($sformatf("halves %0d and %0d differ by %.2f counts", half, half + 1, error_counts));
            if (mean < 0.05 || mean > 0.95)
                fail($sformatf("half %0d has mean %.4f", half, mean));
            pairs++;
        end
        $display("pairs = %0d", pairs);
        if (pairs == 0)
            fail("no whole pair of halves was compared");
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("tolerance=%d", tolerance));
        for (int half = 0; half < MAX_HALVES; half++) begin
            half_bits[half] = 0;
            half_ones[half] = 0;
        end

        #5 rst_n = 1'b0;
        #300 rst_n = 1'b1;
        wait (started);
        @(negedge clk) checking = 1'b1;

        // every reference setting for a few drive cycles, then back to the reset setting
        if ($test$plusargs("settings")) begin
            wait (released);
            for (int setting = 0; setting < 16; setting++) begin
                apply_setting(setting[3:0]);
                repeat (8 * 16) @(negedge clk);
            end
            apply_setting(RESET_SETTING);
            count_from_half = cycle / CHOP_CYCLES + 1;
        end

        wait (released && cycle >= cycles);
        @(negedge clk);

        compare_halves();
        $display("whole_cycles = %0d", cycle);
        $display("inversions = %0d", inversions);
        $display("slots_checked = %0d", slots);
        if (inversions == 0)
            fail("no inversion was reached");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
