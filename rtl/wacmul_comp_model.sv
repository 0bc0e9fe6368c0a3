`timescale 1ns / 1ps

// strobed decision, held by the output latch until the next strobe
module wacmul_comp_model #(
    parameter real OFFSET_MV = 0.0
) (
    input  logic clk,
    input  real  inp_v,
    input  real  inn_v,
    output logic out
);

    initial out = 1'b0;

    always @(posedge clk) out <= (inp_v - inn_v) * 1e3 > OFFSET_MV;

endmodule
