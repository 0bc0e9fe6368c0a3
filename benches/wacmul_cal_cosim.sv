`timescale 1ns / 1ps

// d_cosim wants one input vector and one output vector
module wacmul_cal_cosim (
    input  logic [2:0]  inputs,
    output logic [12:0] outputs
);

    wacmul_cal cal (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .comp    (inputs[0]),
        .trim    (outputs[11:6]),
        .zero    (outputs[5]),
        .half    (outputs[4]),
        .int_rst (outputs[3]),
        .sample  (outputs[2]),
        .comp_clk(outputs[1]),
        .done    (outputs[0]),
        .comp_invalid(outputs[12])
    );

endmodule
