`timescale 1ns / 1ps

// core, trim DAC, integrator and comparator as real-number models around the calibration RTL
module wacmul_model #(
    parameter real K_NORM = 1.0,
    parameter real OFFSET_NA = 0.0,
    parameter real FEEDTHROUGH1_NA = 0.0,
    parameter real FEEDTHROUGH2_NA = 0.0,
    parameter real EVEN1_NA = 0.0,
    parameter real EVEN2_NA = 0.0,
    parameter real ODD1_NA = 0.0,
    parameter real ODD2_NA = 0.0,
    parameter real CUBE1_NA = 0.0,
    parameter real CUBE2_NA = 0.0,
    parameter real QUARTIC_NA = 0.0,
    parameter real BANDWIDTH_KHZ = 350.0,
    parameter real ILSB_NA = 1.0,
    parameter real HALF_LSB = 0.5,
    parameter DAC_ERROR_FILE = "",
    parameter real CAP_PF = 1.0,
    parameter real VDD_V = 1.8,
    parameter real READ_OFFSET_NA = 0.0,  // read-path offset referred to SUM (comp_offset offset_na)
    parameter real STEP_NS = 10.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        in1_na,
    input  real        in2_na,
    output real        out_v,
    output logic [5:0] trim,
    output logic       done,
    output logic       comp_invalid
);

    // 48 us from sample to strobe turns a current at SUM into a voltage at the comparator
    localparam real WINDOW_US = 48.0;
    localparam real OFFSET_MV = READ_OFFSET_NA * WINDOW_US / CAP_PF;

    logic zero, half, int_rst, sample, comp_clk, comp;
    real  core_in1_na, core_in2_na, core_na, trim_na, sum_na, hold_v;

    // zeroing leaves the squarer inputs at exactly zero signal
    assign core_in1_na = zero ? 0.0 : in1_na;
    assign core_in2_na = zero ? 0.0 : in2_na;

    wacmul_core_model #(
        .K_NORM(K_NORM), .OFFSET_NA(OFFSET_NA),
        .FEEDTHROUGH1_NA(FEEDTHROUGH1_NA), .FEEDTHROUGH2_NA(FEEDTHROUGH2_NA),
        .EVEN1_NA(EVEN1_NA), .EVEN2_NA(EVEN2_NA), .ODD1_NA(ODD1_NA), .ODD2_NA(ODD2_NA),
        .CUBE1_NA(CUBE1_NA), .CUBE2_NA(CUBE2_NA), .QUARTIC_NA(QUARTIC_NA),
        .BANDWIDTH_KHZ(BANDWIDTH_KHZ), .STEP_NS(STEP_NS)
    ) core (
        .in1_na(core_in1_na), .in2_na(core_in2_na), .out_na(core_na)
    );

    wacmul_dac_model #(
        .ILSB_NA(ILSB_NA), .HALF_LSB(HALF_LSB), .ERROR_FILE(DAC_ERROR_FILE)
    ) dac (
        .code(trim), .half(half), .out_na(trim_na)
    );

    assign sum_na = core_na + trim_na;

    wacmul_integ_model #(
        .CAP_PF(CAP_PF), .VREF_V(VDD_V / 2.0), .VDD_V(VDD_V), .STEP_NS(STEP_NS)
    ) integ (
        .sum_na(sum_na), .reset(int_rst), .sample(sample), .out_v(out_v), .hold_v(hold_v)
    );

    wacmul_comp_model #(
        .OFFSET_MV(OFFSET_MV)
    ) comparator (
        .clk(comp_clk), .inp_v(out_v), .inn_v(hold_v), .out(comp)
    );

    wacmul_cal cal (
        .clk(clk), .rst_n(rst_n), .comp(comp),
        .trim(trim), .zero(zero), .half(half), .int_rst(int_rst), .sample(sample),
        .comp_clk(comp_clk), .done(done), .comp_invalid(comp_invalid)
    );

endmodule
