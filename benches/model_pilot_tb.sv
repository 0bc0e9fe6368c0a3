`timescale 1ns / 1ps

module model_pilot_tb;

    // core, dac and integrator at the corner, from model_dc
    parameter real K_NORM = 1.0;
    parameter real OFFSET_NA = 0.0;
    parameter real FEEDTHROUGH1_NA = 0.0;
    parameter real FEEDTHROUGH2_NA = 0.0;
    parameter real EVEN1_NA = 0.0;
    parameter real EVEN2_NA = 0.0;
    parameter real ODD1_NA = 0.0;
    parameter real ODD2_NA = 0.0;
    parameter real CUBE1_NA = 0.0;
    parameter real CUBE2_NA = 0.0;
    parameter real QUARTIC_NA = 0.0;
    parameter real BANDWIDTH_KHZ = 350.0;
    parameter real ILSB_NA = 1.0;
    parameter real HALF_LSB = 0.5;
    parameter DAC_ERROR_FILE = "";
    parameter real CAP_PF = 1.0;
    parameter real VDD_V = 1.8;

    // laser bias loop: the pilot in the monitor current is proportional to the bias error
    parameter real PILOT_KHZ = 20.0;
    parameter real REFERENCE_NA = 100.0;      // pilot reference on IN2
    parameter real SLOPE_NA_PER_UA = 40.0;    // pilot amplitude on IN1 per uA of bias error
    parameter real LOOP_UA_PER_V = 4.0;       // bias correction per volt of OUT below VREF
    parameter real START_ERROR_UA = 1.0;
    parameter real RECORD_US = 5000.0;
    parameter real PRINT_US = 10.0;

    localparam real PI = 3.141592653589793;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        in1_na = 0.0;
    real        in2_na = 0.0;
    real        out_v;
    logic [5:0] trim;
    logic       done;
    logic       comp_invalid;

    real bias_error_ua = START_ERROR_UA;
    real done_out_v;
    realtime done_time = 0.0;

    wacmul_model #(
        .K_NORM(K_NORM), .OFFSET_NA(OFFSET_NA),
        .FEEDTHROUGH1_NA(FEEDTHROUGH1_NA), .FEEDTHROUGH2_NA(FEEDTHROUGH2_NA),
        .EVEN1_NA(EVEN1_NA), .EVEN2_NA(EVEN2_NA), .ODD1_NA(ODD1_NA), .ODD2_NA(ODD2_NA),
        .CUBE1_NA(CUBE1_NA), .CUBE2_NA(CUBE2_NA), .QUARTIC_NA(QUARTIC_NA),
        .BANDWIDTH_KHZ(BANDWIDTH_KHZ), .ILSB_NA(ILSB_NA), .HALF_LSB(HALF_LSB),
        .DAC_ERROR_FILE(DAC_ERROR_FILE), .CAP_PF(CAP_PF), .VDD_V(VDD_V)
    ) dut (
        .clk(clk), .rst_n(rst_n), .in1_na(in1_na), .in2_na(in2_na),
        .out_v(out_v), .trim(trim), .done(done), .comp_invalid(comp_invalid)
    );

    always #500 clk = ~clk;

    // pilot currents run through calibration; the loop closes at DONE
    always #10 begin
        real phase;
        phase = 2.0 * PI * PILOT_KHZ * 1e3 * $realtime * 1e-9;
        if (done === 1'b1 && done_time > 0.0) bias_error_ua = START_ERROR_UA - LOOP_UA_PER_V * (done_out_v - out_v);
        in1_na = SLOPE_NA_PER_UA * bias_error_ua * $sin(phase);
        in2_na = REFERENCE_NA * $sin(phase);
    end

    initial begin
        #3000 rst_n = 1'b1;
        wait (done === 1'b1);
        done_out_v = out_v;
        done_time = $realtime;
        $display("done_us %.1f code %0d residual_na %.4f", done_time / 1000.0, trim,
                 dut.core.transfer(0.0, 0.0) + dut.trim_na);
        while ($realtime - done_time < RECORD_US * 1000.0) begin
            #(PRINT_US * 1000.0);
            $display("t_us %.1f bias_error_ua %.5f pilot_na %.4f out_v %.4f", ($realtime - done_time) / 1000.0,
                     bias_error_ua, SLOPE_NA_PER_UA * bias_error_ua, out_v);
        end
        $finish;
    end

endmodule
