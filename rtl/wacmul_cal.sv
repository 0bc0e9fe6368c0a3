`timescale 1ns / 1ps

module wacmul_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       zero,
    output logic       half,
    output logic       int_rst,
    output logic       sample,
    output logic       comp_clk,
    output logic       done,
    output logic       comp_invalid
);

    localparam int START_CYCLES = 2;
    localparam int RESET_CYCLES = 3;
    localparam int INTEGRATE_CYCLES = 48;

    // three codes of the phase are unused
    localparam logic [2:0] START = 3'd0;
    localparam logic [2:0] RESET = 3'd1;
    localparam logic [2:0] INTEGRATE = 3'd2;
    localparam logic [2:0] STROBE = 3'd3;
    localparam logic [2:0] HANDOVER = 3'd4;

    logic [2:0] phase;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic       comp_bit;
    logic       comp_unknown;
    logic [5:0] kept;
    logic       sample_tail;
    logic       search_clk;

    // the search clock stops once DONE is high, so the logic draws no clock power in operation
    wacmul_clock_gate gate (
        .clk      (clk),
        .enable   (!done),
        .gated_clk(search_clk)
    );

    // an unknown comparator output drops the bit and raises comp_invalid until the next reset.
    // Both tests fold to constants in synthesis, where comp is always 0 or 1.
    assign comp_unknown = (comp !== 1'b0) && (comp !== 1'b1);
    assign comp_bit = (comp === 1'b1);

    // comp is read half a cycle after the strobe, which leaves the latch 500 ns to decide
    assign kept = comp_bit ? trim : (trim & ~(6'd1 << bit_index));

    // the sample stays closed half a cycle past the reset, so that it takes in the reset switch's
    // injection and the OTA's recovery tail. The strobe is taken on a falling edge as well, so that the
    // window from sample to strobe is exactly 48 cycles. Both flops make half-cycle paths from the rising edge.
    always_ff @(negedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_tail <= 1'b1;
            comp_clk    <= 1'b0;
        end else begin
            sample_tail <= int_rst;
            comp_clk    <= (phase == STROBE);
        end
    end

    assign sample = int_rst | sample_tail;

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= START;
            count        <= '0;
            bit_index    <= 3'd5;
            trim         <= 6'd32;
            zero         <= 1'b1;
            half         <= 1'b0;
            int_rst      <= 1'b1;
            done         <= 1'b0;
            comp_invalid <= 1'b0;
        end else begin
            case (phase)
                START: begin
                    if (count == START_CYCLES) begin
                        phase <= RESET;
                        count <= 6'd1;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                RESET: begin
                    if (count == RESET_CYCLES) begin
                        phase   <= INTEGRATE;
                        count   <= 6'd1;
                        int_rst <= 1'b0;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                INTEGRATE: begin
                    if (count == INTEGRATE_CYCLES) begin
                        phase <= STROBE;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                STROBE: begin
                    count <= 6'd1;
                    if (comp_unknown) comp_invalid <= 1'b1;
                    if (bit_index == 3'd0) begin
                        phase <= HANDOVER;
                        trim  <= kept;
                        zero  <= 1'b0;
                        half  <= 1'b1;
                        done  <= 1'b1;
                    end else begin
                        phase     <= RESET;
                        bit_index <= bit_index - 3'd1;
                        trim      <= kept | (6'd1 << (bit_index - 3'd1));
                        int_rst   <= 1'b1;
                    end
                end

                HANDOVER: ;

                // unused phase codes restart the search
                default: begin
                    phase     <= START;
                    count     <= '0;
                    bit_index <= 3'd5;
                    trim      <= 6'd32;
                    zero      <= 1'b1;
                    half      <= 1'b0;
                    int_rst   <= 1'b1;
                    done      <= 1'b0;
                end
            endcase
        end
    end

endmodule
