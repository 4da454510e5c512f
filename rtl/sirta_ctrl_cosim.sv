`timescale 1ns / 1ps

// ngspice d_cosim takes one input and one output vector, and lists each with
// the leftmost bit first, so the vectors count upwards from the left
module sirta_ctrl_cosim #(
    parameter int CHOP_CYCLES = 2500
) (
    input  logic [0:2] inputs,
    output logic [0:7] outputs
);

    sirta_ctrl #(.CHOP_CYCLES(CHOP_CYCLES)) ctrl (
        .clk        (inputs[0]),
        .rst_n      (inputs[1]),
        .bit_in     (inputs[2]),
        .set_en     (1'b0),
        .set_value  (4'd0),
        .drv        (outputs[0]),
        .refck      (outputs[1]),
        .p1         (outputs[2]),
        .p2         (outputs[3]),
        .cmpck      (outputs[4]),
        .rst        (outputs[5]),
        .bit_out    (outputs[6]),
        .bit_valid  (outputs[7]),
        .chop       (),
        .ref_setting()
    );

endmodule
