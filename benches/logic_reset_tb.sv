`timescale 1ns / 1ps

module logic_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       comp = 1'bx;
    logic [5:0] trim;
    logic       zero, half, int_rst, sample, comp_clk, done, comp_invalid;

    int unknown_outputs = 0;
    int checkpoints = 0;

    wacmul_cal dut (.*);

    // every output bit that is x or z at a checkpoint counts once
    task automatic count_unknowns(input string where);
        logic [15:0] outputs;
        int unknown = 0;
        outputs = {trim, zero, half, int_rst, sample, comp_clk, done, comp_invalid, 3'b000};
        foreach (outputs[index])
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
        checkpoints++;
        unknown_outputs += unknown;
        if (unknown != 0) $display("unknown outputs: %0d %s, %b", unknown, where, outputs);
    endtask

    task automatic cycles(input int count, input string where);
        repeat (count) begin
            #500 clk = 1'b1;
            #1 count_unknowns(where);
            #499 clk = 1'b0;
            #1 count_unknowns(where);
            #0;
        end
    endtask

    // the comparator's latch settles to a known level once strobed
    always @(posedge comp_clk) comp <= #200 ~comp;

    initial begin
        // reset from power-up with the clock stopped, then with it running
        #5 rst_n = 1'b0;
        #1 count_unknowns("in reset, clock stopped");
        cycles(3, "in reset");
        comp = 1'b0;
        rst_n = 1'b1;
        cycles(330, "after release");

        // a second search with the comparator unknown, reset in its third bit
        rst_n = 1'b0;
        #1 count_unknowns("in the second reset");
        cycles(2, "in the second reset");
        comp = 1'bx;
        rst_n = 1'b1;
        cycles(120, "in a search with the comparator unknown");
        rst_n = 1'b0;
        #1 count_unknowns("reset during the search");
        cycles(2, "in the third reset");
        comp = 1'b1;
        rst_n = 1'b1;
        cycles(330, "after the third release");

        $display("checkpoints = %0d", checkpoints);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
