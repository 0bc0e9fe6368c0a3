`timescale 1ns / 1ps

// currents in nA, inputs normalised to the 100 nA full scale (x = I / 100 nA)
module wacmul_core_model #(
    parameter real K_NORM = 1.0,           // gain k times 400 nA (core_dc k_norm)
    parameter real OFFSET_NA = 0.0,        // output at zero input (core_dc offset_na)
    parameter real FEEDTHROUGH1_NA = 0.0,  // terms linear in one input, at full scale
    parameter real FEEDTHROUGH2_NA = 0.0,
    parameter real EVEN1_NA = 0.0,         // terms in x1^2 and x2^2, the square that does not cancel
    parameter real EVEN2_NA = 0.0,
    parameter real ODD1_NA = 0.0,          // third order: x1^2 x2 and x1 x2^2
    parameter real ODD2_NA = 0.0,
    parameter real CUBE1_NA = 0.0,         // third order in one input: x1^3 and x2^3
    parameter real CUBE2_NA = 0.0,
    parameter real QUARTIC_NA = 0.0,       // fourth order: x1^2 x2^2
    parameter real BANDWIDTH_KHZ = 350.0,  // -3 dB of the product (core_ac bw_khz)
    parameter real STEP_NS = 10.0
) (
    input  real in1_na,
    input  real in2_na,
    output real out_na
);

    localparam real FULL_SCALE_NA = 100.0;
    localparam real PI = 3.141592653589793;

    real x1, x2, static_na, pole_fraction;

    // Iout = k I1 I2 + offset + feedthrough + distortion, with k I1 I2 = 25 nA K_NORM x1 x2
    function automatic real transfer(input real x1, input real x2);
        return OFFSET_NA
            + FEEDTHROUGH1_NA * x1 + FEEDTHROUGH2_NA * x2
            + 25.0 * K_NORM * x1 * x2
            + EVEN1_NA * x1 * x1 + EVEN2_NA * x2 * x2
            + ODD1_NA * x1 * x1 * x2 + ODD2_NA * x1 * x2 * x2
            + CUBE1_NA * x1 * x1 * x1 + CUBE2_NA * x2 * x2 * x2
            + QUARTIC_NA * x1 * x1 * x2 * x2;
    endfunction

    // one pole, stepped exactly: y += (u - y) (1 - exp(-step / tau))
    initial begin
        pole_fraction = 1.0 - $exp(-2.0 * PI * BANDWIDTH_KHZ * 1e3 * STEP_NS * 1e-9);
        out_na = OFFSET_NA;
    end

    always #(STEP_NS) begin
        x1 = in1_na / FULL_SCALE_NA;
        x2 = in2_na / FULL_SCALE_NA;
        static_na = transfer(x1, x2);
        out_na = out_na + (static_na - out_na) * pole_fraction;
    end

endmodule
