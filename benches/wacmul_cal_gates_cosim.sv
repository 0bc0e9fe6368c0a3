`timescale 1ns / 1ps

// the routed gate netlist in kit cells, with the same one input and one output vector as the RTL's
module wacmul_cal_gates_cosim (
    input  logic [2:0]  inputs,
    output logic [12:0] outputs
);

    // A bridge input caught between its thresholds reads as unknown, which the kit's cell models
    // would carry into every flop. Each input is taken as high only when it is known to be high,
    // as a threshold would read it, and as the RTL reads an unknown comparator output.
    logic clk, rst_n, comp;

    assign clk = (inputs[2] === 1'b1);
    assign rst_n = (inputs[1] === 1'b1);
    assign comp = (inputs[0] === 1'b1);

    wacmul_cal cal (
        .clk     (clk),
        .rst_n   (rst_n),
        .comp    (comp),
        .trim    (outputs[11:6]),
        .zero    (outputs[5]),
        .half    (outputs[4]),
        .int_rst (outputs[3]),
        .sample  (outputs[2]),
        .comp_clk(outputs[1]),
        .done    (outputs[0]),
        .comp_invalid(outputs[12])
    );

    // activity for the power after DONE, from 1 us after it to the end of the run
    initial begin
        $dumpfile("wacmul_cal_done.vcd");
        @(posedge outputs[0]);
        #1000;
        $dumpvars(0, cal);
    end

endmodule
