`timescale 1ns / 1ps

module cal_search_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] trim;
    logic       zero, half, int_rst, sample, comp_clk, done, comp_invalid;

    real offset_na;
    int  cycles;
    int  failures = 0;

    realtime reset_end, sample_end;
    int      openings;
    int      sample_errors;

    wacmul_cal dut (.*);

    always #500 clk = ~clk;

    // comparator model: OUT ends above the sampled reset level when the net current into SUM is negative
    always @(posedge comp_clk) comp <= (offset_na + (real'(trim) - 32.0)) < 0.0;

    // sample timing
    always @(negedge int_rst) if (rst_n) reset_end = $realtime;

    always @(negedge sample) begin
        if (rst_n) begin
            openings++;
            sample_end = $realtime;
            if (sample_end - reset_end != 500.0) begin
                sample_errors++;
                $display("FAIL sample opened %0.1f ns after INT_RST fell", sample_end - reset_end);
            end
        end
    end

    always @(posedge comp_clk) begin
        if (sample || $realtime - sample_end != 47500.0) begin
            sample_errors++;
            $display("FAIL strobe %0.1f ns after the sample opened, sample %b", $realtime - sample_end, sample);
        end
    end

    always @(clk) begin
        #1 if (int_rst && !sample) begin
            sample_errors++;
            $display("FAIL sample open while INT_RST is high at %0.1f ns", $realtime);
        end
    end

    task automatic search(input real offset, input int expected_code);
        offset_na = offset;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        if (!sample || !int_rst) begin
            failures++;
            $display("FAIL in reset: sample %b int_rst %b", sample, int_rst);
        end
        openings = 0;
        sample_errors = 0;
        rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < 400) begin
            @(posedge clk);
            #1 cycles++;
        end
        repeat (2) @(posedge clk);
        if (cycles != 315 || trim != expected_code || zero || !half || int_rst || sample
                || openings != 6 || sample_errors != 0) begin
            failures++;
            $display("FAIL offset %0.2f nA: code %0d (expected %0d), %0d cycles, zero %b half %b int_rst %b",
                     offset, trim, expected_code, cycles, zero, half, int_rst);
            $display("     sample %b, %0d sample openings, %0d sample errors", sample, openings, sample_errors);
        end else begin
            $display("search offset %0.2f nA: code %0d in %0d cycles, %0d samples", offset, trim, cycles,
                     openings);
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
