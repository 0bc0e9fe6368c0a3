`timescale 1ns / 1ps

module cal_search_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] trim;
    logic       zero, half, int_rst, comp_clk, done;

    real offset_na;
    int  cycles;
    int  failures = 0;

    wacmul_cal dut (.*);

    always #500 clk = ~clk;

    // comparator model: OUT ends above VREF when the net current into SUM is negative
    always @(posedge comp_clk) comp <= (offset_na + (real'(trim) - 32.0)) < 0.0;

    task automatic search(input real offset, input int expected_code);
        offset_na = offset;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < 400) begin
            @(posedge clk);
            #1 cycles++;
        end
        if (cycles != 315 || trim != expected_code || zero || !half || int_rst) begin
            failures++;
            $display("FAIL offset %0.2f nA: code %0d (expected %0d), %0d cycles, zero %b half %b int_rst %b",
                     offset, trim, expected_code, cycles, zero, half, int_rst);
        end else begin
            $display("search offset %0.2f nA: code %0d in %0d cycles", offset, trim, cycles);
        end
    endtask

    initial begin
        search(4.6, 27);
        search(-4.6, 36);
        search(0.4, 31);
        search(-31.3, 63);
        search(40.0, 0);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
