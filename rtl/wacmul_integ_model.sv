`timescale 1ns / 1ps

// a net current into SUM makes OUT fall at I / C, clamped short of the rails
module wacmul_integ_model #(
    parameter real CAP_PF = 1.0,       // cap_mim value at the corner (0.88 pF fast, 1.12 pF slow)
    parameter real VREF_V = 0.9,
    parameter real VDD_V = 1.8,
    parameter real CLAMP_V = 0.3,      // clamp margin from each rail
    parameter real STEP_NS = 10.0
) (
    input  real  sum_na,
    input  logic reset,
    input  logic sample,
    output real  out_v,
    output real  hold_v
);

    initial begin
        out_v = VREF_V;
        hold_v = VREF_V;
    end

    // the reset level's own offset cancels against the held sample, so the model resets to VREF
    always #(STEP_NS) begin
        if (reset !== 1'b0) out_v = VREF_V;
        else out_v = out_v - sum_na * 1e-9 * STEP_NS * 1e-9 / (CAP_PF * 1e-12);
        if (out_v < CLAMP_V) out_v = CLAMP_V;
        if (out_v > VDD_V - CLAMP_V) out_v = VDD_V - CLAMP_V;
        if (sample !== 1'b0) hold_v = out_v;
    end

endmodule
