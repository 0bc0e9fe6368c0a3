`timescale 1ns / 1ps

// current into SUM in nA: (code - 32) ILSB + the code's own error, plus half an LSB with HALF
module wacmul_dac_model #(
    parameter real ILSB_NA = 1.0,      // average step over the 63 steps (dac_dc)
    parameter real HALF_LSB = 0.5,     // HALF step in LSB (dac_dc half_lsb)
    parameter ERROR_FILE = ""          // 64 lines, each code's departure from the straight line, nA
) (
    input  logic [5:0] code,
    input  logic       half,
    output real        out_na
);

    real code_error_na [64];

    initial begin
        int file, count;
        foreach (code_error_na[index]) code_error_na[index] = 0.0;
        if (ERROR_FILE != "") begin
            file = $fopen(ERROR_FILE, "r");
            if (file == 0) $fatal(1, "wacmul_dac_model: cannot open %s", ERROR_FILE);
            foreach (code_error_na[index]) begin
                count = $fscanf(file, "%f", code_error_na[index]);
                if (count != 1) $fatal(1, "wacmul_dac_model: %s ends before code %0d", ERROR_FILE, index);
            end
            $fclose(file);
        end
    end

    // an unknown code bit makes the current unknown rather than a plausible number
    always @(code, half) begin
        if ((^{code, half}) === 1'bx) out_na = 0.0 / 0.0;
        else out_na = (real'(code) - 32.0) * ILSB_NA + code_error_na[code] + (half ? HALF_LSB * ILSB_NA : 0.0);
    end

endmodule
