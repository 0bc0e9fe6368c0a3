`timescale 1ns / 1ps

module model_dc_tb;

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
    parameter POINTS = "points.txt";

    real in1_na = 0.0;
    real in2_na = 0.0;
    real out_na;

    wacmul_core_model #(
        .K_NORM(K_NORM), .OFFSET_NA(OFFSET_NA),
        .FEEDTHROUGH1_NA(FEEDTHROUGH1_NA), .FEEDTHROUGH2_NA(FEEDTHROUGH2_NA),
        .EVEN1_NA(EVEN1_NA), .EVEN2_NA(EVEN2_NA), .ODD1_NA(ODD1_NA), .ODD2_NA(ODD2_NA),
        .CUBE1_NA(CUBE1_NA), .CUBE2_NA(CUBE2_NA), .QUARTIC_NA(QUARTIC_NA),
        .BANDWIDTH_KHZ(BANDWIDTH_KHZ)
    ) core (
        .in1_na(in1_na), .in2_na(in2_na), .out_na(out_na)
    );

    // each point is held for 50 time constants of the pole
    localparam real HOLD_NS = 50.0 / (2.0 * 3.141592653589793 * BANDWIDTH_KHZ * 1e3) * 1e9;

    initial begin
        int file, count;
        real next1, next2;
        if (!(BANDWIDTH_KHZ > 0.0)) $fatal(1, "model_dc_tb: bandwidth %g kHz", BANDWIDTH_KHZ);
        file = $fopen(POINTS, "r");
        if (file == 0) $fatal(1, "model_dc_tb: cannot open %s", POINTS);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", next1, next2);
            if (count != 2) $fatal(1, "model_dc_tb: unreadable line in %s", POINTS);
            in1_na = next1;
            in2_na = next2;
            #(HOLD_NS);
            $display("point %.6e %.6e %.9e", in1_na, in2_na, out_na);
        end
        $fclose(file);
        $finish;
    end

endmodule
