`timescale 1ns / 1ps

module logic_tb;

    localparam real ILSB_NA = 1.0;
    localparam int SEARCH_CYCLES = 315;
    localparam int CYCLE_LIMIT = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        in1_na = 0.0;
    real        in2_na = 0.0;
    real        out_v;
    logic [5:0] trim;
    logic       done;
    logic       comp_invalid;

    int checks = 0;
    int failures = 0;

    // the core's output at zero input, set by each case
    real core_offset_na = 0.0;

    // ideal dac and read path, so that every expected code follows from the offset alone
    wacmul_model #(.ILSB_NA(ILSB_NA), .HALF_LSB(0.5)) dut (
        .clk(clk), .rst_n(rst_n), .in1_na(in1_na), .in2_na(in2_na),
        .out_v(out_v), .trim(trim), .done(done), .comp_invalid(comp_invalid)
    );

    always #500 clk = ~clk;

    task automatic check(input logic pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s at %0t ns", what, $time / 1000);
        end
    endtask

    // the largest code that still leaves a negative net current, 0 if none does
    function automatic int expected_code(input real offset_na);
        int code = 0;
        for (int candidate = 0; candidate < 64; candidate++)
            if (offset_na + (candidate - 32) * ILSB_NA < 0.0) code = candidate;
        return code;
    endfunction

    function automatic logic outputs_known();
        return (^{trim, done, comp_invalid, dut.zero, dut.half, dut.int_rst, dut.sample, dut.comp_clk}) !== 1'bx;
    endfunction

    task automatic expect_reset_state(input string where);
        check(trim === 6'd32 && dut.zero === 1'b1 && dut.half === 1'b0 && dut.int_rst === 1'b1
              && dut.sample === 1'b1 && dut.comp_clk === 1'b0 && done === 1'b0 && comp_invalid === 1'b0,
              {"reset state ", where});
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_reset_state("while reset is held");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // counts rising clock edges from reset release until DONE
    task automatic run_search(output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
            if (!outputs_known()) begin
                check(1'b0, "outputs known during the search");
                break;
            end
        end
    endtask

    task automatic search(input real offset_na, input string what);
        int cycles;
        int expected;
        real residual_na;
        core_offset_na = offset_na;
        expected = expected_code(offset_na);
        apply_reset();
        run_search(cycles);
        check(cycles === SEARCH_CYCLES, $sformatf("%s: %0d cycles to DONE", what, cycles));
        check(trim === 6'(expected), $sformatf("%s: code %0d, expected %0d", what, trim, expected));
        check(dut.zero === 1'b0 && dut.half === 1'b1 && dut.int_rst === 1'b0 && dut.sample === 1'b0
              && comp_invalid === 1'b0, $sformatf("%s: handover outputs", what));
        #1;
        residual_na = dut.sum_na;
        if (expected > 0 && expected < 63)
            check(residual_na >= -0.5 * ILSB_NA - 1e-9 && residual_na <= 0.5 * ILSB_NA + 1e-9,
                  $sformatf("%s: residual %.3f nA within half an LSB", what, residual_na));
    endtask

    // every code as a result: each bit is kept and dropped at every position
    task automatic every_code();
        for (int code = 0; code < 64; code++)
            search(32.0 - code - 0.5 * ILSB_NA, $sformatf("code %0d", code));
    endtask

    // an offset swept across one LSB, in tenths, around mid-scale and near each end
    task automatic sweep_one_lsb();
        real starts [3] = '{-0.2, 13.0, -29.6};
        real offset_na;
        foreach (starts[index])
            for (int step = 0; step <= 10; step++) begin
                offset_na = starts[index] + 0.1 * step * ILSB_NA;
                search(offset_na, $sformatf("sweep %.2f nA", offset_na));
            end
    endtask

    // offsets beyond the trim range end on the range's own codes
    task automatic range_ends();
        search(40.0, "offset above the range");
        check(trim === 6'd0, "code 0 above the range");
        search(-40.0, "offset below the range");
        check(trim === 6'd63, "code 63 below the range");
    endtask

    task automatic reset_during_search();
        int cycles;
        core_offset_na = 4.6;
        apply_reset();
        repeat (120) @(posedge clk);
        check(dut.cal.bit_index !== 3'd5, "reset lands after the first bit");
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_reset_state("right after reset in the search");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        run_search(cycles);
        check(cycles === SEARCH_CYCLES && trim === 6'd27, $sformatf("search after a reset: code %0d in %0d cycles",
              trim, cycles));
    endtask

    // the comparator's output is unknown at the read of bit 3
    task automatic unknown_comparator();
        int cycles;
        core_offset_na = -4.6;
        apply_reset();
        do @(posedge dut.comp_clk); while (dut.cal.bit_index !== 3'd3);
        force dut.cal.comp = 1'bx;
        @(posedge clk);
        #1 release dut.cal.comp;
        check(comp_invalid === 1'b1, "unknown comparator output flagged");
        check((^trim) !== 1'bx, "trim known after an unknown comparator output");
        check(trim[3] === 1'b0, "unknown comparator output drops the bit");
        run_search(cycles);
        check(done === 1'b1 && comp_invalid === 1'b1, "flag held to DONE");
        apply_reset();
        check(comp_invalid === 1'b0, "flag cleared by reset");
    endtask

    // each unused phase code goes back to the start and the search then ends as usual
    task automatic unused_phases();
        int cycles;
        core_offset_na = 4.6;
        for (int code = 5; code < 8; code++) begin
            apply_reset();
            repeat (100) @(posedge clk);
            @(negedge clk);
            dut.cal.phase = 3'(code);
            @(posedge clk);
            #1 check(dut.cal.phase === dut.cal.START && trim === 6'd32 && dut.zero === 1'b1
                     && dut.int_rst === 1'b1 && done === 1'b0, $sformatf("phase %0d returns to the start", code));
            run_search(cycles);
            check(done === 1'b1 && trim === 6'd27, $sformatf("search after phase %0d: code %0d", code, trim));
        end
    endtask

    // the search clock is stopped once DONE is high, and the outputs hold
    task automatic clock_stops();
        int edges = 0;
        logic [5:0] held;
        int cycles;
        core_offset_na = 4.6;
        apply_reset();
        run_search(cycles);
        held = trim;
        fork
            begin : count_edges
                forever @(posedge dut.cal.search_clk) edges++;
            end
            repeat (50) @(posedge clk);
        join_any
        disable count_edges;
        check(edges === 0, $sformatf("%0d search clock edges after DONE", edges));
        check(trim === held && done === 1'b1 && dut.half === 1'b1, "outputs hold after DONE");
    endtask

    // sample opens on the falling edge half a cycle after INT_RST falls, and the strobe comes on a falling
    // edge 48 us later, one strobe for each bit
    localparam realtime WINDOW_NS = 48000.0;
    realtime reset_end, sample_end, strobe_start;
    int strobes = 0;
    always @(negedge rst_n or dut.cal.phase) if (dut.cal.phase === dut.cal.START) strobes = 0;
    always @(negedge dut.int_rst) if (rst_n) reset_end = $realtime;
    always @(negedge dut.sample) if (rst_n) begin
        sample_end = $realtime;
        check(clk === 1'b0 && sample_end - reset_end == 500.0,
              $sformatf("sample opens %0.1f ns after INT_RST falls, clock %b", sample_end - reset_end, clk));
    end
    always @(posedge dut.comp_clk) if (rst_n) begin
        strobe_start = $realtime;
        strobes++;
        check(clk === 1'b0 && dut.sample === 1'b0 && strobe_start - sample_end == WINDOW_NS,
              $sformatf("strobe %0.1f ns after the sample opens, clock %b", strobe_start - sample_end, clk));
    end
    always @(negedge dut.comp_clk) if (rst_n)
        check($realtime - strobe_start == 1000.0, $sformatf("strobe %0.1f ns long", $realtime - strobe_start));
    always @(posedge done) if (rst_n)
        check(strobes == 6, $sformatf("%0d strobes before DONE", strobes));

    // a search that never ends stops the bench at a fixed simulated time
    initial begin
        #60ms;
        $fatal(1, "logic_tb: still running after 60 ms");
    end

    initial begin
        force dut.core.out_na = core_offset_na;
        every_code();
        sweep_one_lsb();
        range_ends();
        reset_during_search();
        unknown_comparator();
        unused_phases();
        clock_stops();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
