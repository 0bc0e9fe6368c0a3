`timescale 1ns / 1ps

module model_calibration_tb;

    // offset before trim and read-path offset, drawn for each seed
    parameter real OFFSET_MEAN_NA = 0.0;
    parameter real OFFSET_SIGMA_NA = 3.0;
    parameter real READ_SIGMA_NA = 0.1;
    parameter int SEEDS = 200;
    parameter int FIRST_SEED = 1;

    parameter real ILSB_NA = 1.0;
    parameter real HALF_LSB = 0.5;
    parameter real CAP_PF = 1.0;
    parameter real VDD_V = 1.8;

    // dac error sets, one per transistor sample, taken in turn
    parameter DAC_ERRORS = "dac_errors.txt";
    parameter int DAC_SETS = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        zero_input_na = 0.0;
    real        out_v;
    logic [5:0] trim;
    logic       done;
    logic       comp_invalid;

    real search_offset_na = 0.0;
    real dac_errors_na [];

    wacmul_model #(.ILSB_NA(ILSB_NA), .HALF_LSB(HALF_LSB), .CAP_PF(CAP_PF), .VDD_V(VDD_V)) dut (
        .clk(clk), .rst_n(rst_n), .in1_na(zero_input_na), .in2_na(zero_input_na),
        .out_v(out_v), .trim(trim), .done(done), .comp_invalid(comp_invalid)
    );

    always #500 clk = ~clk;

    // the search sees the offset plus the read path's own, the residual only the offset
    initial force dut.core.out_na = search_offset_na;

    initial begin
        int file, count, cycles;
        int seed;
        real offset_na, read_na, residual_na, value_na;

        dac_errors_na = new[DAC_SETS * 64];
        file = $fopen(DAC_ERRORS, "r");
        if (file == 0) $fatal(1, "model_calibration_tb: cannot open %s", DAC_ERRORS);
        foreach (dac_errors_na[index]) begin
            count = $fscanf(file, "%f", value_na);
            if (count != 1) $fatal(1, "model_calibration_tb: %s ends at line %0d", DAC_ERRORS, index + 1);
            dac_errors_na[index] = value_na;
        end
        $fclose(file);

        for (int index = 0; index < SEEDS; index++) begin
            seed = FIRST_SEED + index;
            // unit normal draws in millionths
            offset_na = OFFSET_MEAN_NA + OFFSET_SIGMA_NA * $dist_normal(seed, 0, 1000000) / 1.0e6;
            read_na = READ_SIGMA_NA * $dist_normal(seed, 0, 1000000) / 1.0e6;
            for (int code = 0; code < 64; code++)
                dut.dac.code_error_na[code] = dac_errors_na[(index % DAC_SETS) * 64 + code];

            search_offset_na = offset_na + read_na;
            @(negedge clk) rst_n = 1'b0;
            repeat (3) @(negedge clk);
            rst_n = 1'b1;
            cycles = 0;
            while (done !== 1'b1 && cycles < 400) begin
                @(posedge clk);
                #1 cycles++;
            end
            if (done !== 1'b1) $fatal(1, "model_calibration_tb: seed %0d did not finish", FIRST_SEED + index);
            residual_na = offset_na + dut.trim_na;
            $display("seed %0d offset_na %.4f read_na %.4f code %0d cycles %0d residual_na %.4f invalid %b",
                     FIRST_SEED + index, offset_na, read_na, trim, cycles, residual_na, comp_invalid);
        end
        $finish;
    end

endmodule
