`timescale 1ns / 1ps

// Every output is registered here and retimed once more in sirta_retime, so each is
// computed for the CLK period after the next: rising-edge outputs one count ahead,
// falling-edge outputs (p2, cmpck) half a period ahead.
module sirta_ctrl #(
    parameter int CHOP_CYCLES = 2500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    input  logic       set_en,
    input  logic [3:0] set_value,
    output logic       drv,
    output logic       refck,
    output logic       p1,
    output logic       p2,
    output logic       cmpck,
    output logic       rst,
    output logic       bit_out,
    output logic       bit_valid,
    output logic       chop,
    output logic [3:0] ref_setting
);

    localparam logic [3:0] RESET_SETTING = 4'd5;  // theta0 = -112.5 deg, theta1 = -67.5 deg
    localparam int RESET_CYCLES = 16;
    localparam int HALF_BITS = CHOP_CYCLES > 1 ? $clog2(CHOP_CYCLES) : 1;

    logic [3:0] count;
    logic [3:0] count_next;
    logic [3:0] pin_next;
    logic [3:0] drive_start;
    logic [3:0] drive_offset;
    logic [4:0] hold;
    logic       bit_q;
    logic       select;
    logic       rst_cycle;
    logic       running;
    logic       invert;
    logic       drive_chop;
    logic       cycle_chop;
    logic [HALF_BITS-1:0] half_count;

    assign count_next   = count + 4'd1;
    assign pin_next     = count + 4'd2;
    assign drive_start  = RESET_SETTING - ref_setting;
    assign drive_offset = pin_next - drive_start;
    assign select       = bit_q ^ drive_chop;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count       <= 4'd0;
            ref_setting <= RESET_SETTING;
            hold        <= 5'd0;
            bit_q       <= 1'b0;
            rst_cycle   <= 1'b1;
            running     <= 1'b0;
            invert      <= 1'b0;
            drive_chop  <= 1'b0;
            cycle_chop  <= 1'b0;
            half_count  <= '0;
            drv         <= 1'b0;
            refck       <= 1'b0;
            p1          <= 1'b0;
            p2          <= 1'b0;
            cmpck       <= 1'b0;
            rst         <= 1'b1;
            bit_out     <= 1'b0;
            bit_valid   <= 1'b0;
            chop        <= 1'b0;
        end else begin
            count <= count_next;

            // setting takes effect at a drive-cycle boundary
            if (set_en && count_next == 4'd14)
                ref_setting <= set_value;

            // bit taken at k = 0
            bit_valid <= 1'b0;
            if (count_next == 4'd0) begin
                bit_q     <= bit_in;
                bit_out   <= bit_in;
                bit_valid <= !rst_cycle;
                chop      <= cycle_chop;
                rst_cycle <= rst;
                cycle_chop <= drive_chop;
            end

            // chop state of the next drive cycle, set one count before its first output
            // is computed; the first half starts with the first cycle after power-up reset
            if (count_next == 4'd14) begin
                invert <= 1'b0;
                if (hold != RESET_CYCLES[4:0]) begin
                    running    <= 1'b0;
                    half_count <= '0;
                    drive_chop <= 1'b0;
                end else if (!running) begin
                    running    <= 1'b1;
                end else if (half_count == HALF_BITS'(CHOP_CYCLES - 1)) begin
                    half_count <= '0;
                    drive_chop <= !drive_chop;
                    invert     <= 1'b1;
                end else begin
                    half_count <= half_count + 1'b1;
                end
            end

            // reset held for whole drive cycles
            if (count_next == 4'd15) begin
                if (hold != RESET_CYCLES[4:0])
                    hold <= hold + 5'd1;
                rst <= hold != RESET_CYCLES[4:0] || invert;
            end

            drv <= (drive_offset < 4'd8) ^ drive_chop;
            if (select)
                refck <= pin_next >= 4'd5 && pin_next < 4'd13;
            else
                refck <= pin_next >= 4'd3 && pin_next < 4'd11;
            p1    <= pin_next >= 4'd1 && pin_next < 4'd14;
            p2    <= count_next == 4'd14;
            cmpck <= count_next == 4'd15;
        end
    end

endmodule
