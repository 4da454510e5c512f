`timescale 1ns / 1ps

module sirta_system #(
    parameter int CHOP_CYCLES = 2500
) (
    input logic clk
);

    localparam int RESET_CLOCKS = 4;
    localparam int MAX_SEEDS = 4096;

    logic       rst_n = 1'b0;
    logic       bit_in;
    logic       drv, refck, p1, p2, cmpck, rst, bit_out, bit_valid, chop;
    logic [3:0] ref_setting;

    int      cycles = 64;
    int      conversions = 1;
    longint  seeds [MAX_SEEDS];
    bit      seeded = 1'b0;
    int      conversion = 0;
    int      reset_clocks = 0;
    bit      released = 1'b0;
    int      ticks = 0;
    int      rows = 0;

    sirta_ctrl #(.CHOP_CYCLES(CHOP_CYCLES)) ctrl (
        .clk         (clk),
        .rst_n       (rst_n),
        .bit_in      (bit_in),
        .set_en      (1'b0),
        .set_value   (4'd0),
        .drv         (drv),
        .refck       (refck),
        .p1          (p1),
        .p2          (p2),
        .cmpck       (cmpck),
        .rst         (rst),
        .bit_out     (bit_out),
        .bit_valid   (bit_valid),
        .chop        (chop),
        .ref_setting (ref_setting)
    );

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

    // one seed a line; without a list, one conversion with the model's own +seed
    initial begin
        string path;
        void'($value$plusargs("cycles=%d", cycles));
        if ($value$plusargs("seeds=%s", path)) begin
            int file;
            longint seed;
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "sirta_system: cannot open the seed list %s", path);
            conversions = 0;
            while ($fscanf(file, "%d", seed) == 1) begin
                if (conversions == MAX_SEEDS)
                    $fatal(1, "sirta_system: more than %0d seeds in %s", MAX_SEEDS, path);
                seeds[conversions] = seed;
                conversions++;
            end
            $fclose(file);
            if (conversions == 0)
                $fatal(1, "sirta_system: no seed in %s", path);
            seeded = 1'b1;
        end
        if (cycles < 1)
            $fatal(1, "sirta_system: +cycles must be at least 1");
    end

    // the logic's outputs read here are those of the previous edge, so a drive cycle's
    // bit, chop and valid are read one edge after it ends
    always @(posedge clk) begin
        if (!rst_n) begin
            if (reset_clocks == 0 && seeded)
                model.reseed(seeds[conversion]);
            reset_clocks++;
            if (reset_clocks == RESET_CLOCKS)
                rst_n <= 1'b1;
        end else if (!released) begin
            if (!rst) begin
                released = 1'b1;
                ticks = 0;
            end
        end else begin
            ticks++;
            if (ticks > 1 && ticks % 16 == 1) begin
                $write("%0d %0d %0d\n", bit_out, chop, bit_valid);
                rows++;
                if (rows == cycles) begin
                    conversion++;
                    if (conversion == conversions)
                        $finish;
                    rows = 0;
                    released = 1'b0;
                    reset_clocks = 0;
                    rst_n <= 1'b0;
                end
            end
        end
    end

endmodule
