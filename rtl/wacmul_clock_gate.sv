`timescale 1ns / 1ps

module wacmul_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // enable is latched while clk is low, so it can change only between edges
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
