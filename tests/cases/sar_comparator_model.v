// Ideal array and comparator for the SAR logic testbench, with the input in thousandths of an LSB.
`timescale 1ns / 1ps

module sar_comparator_model #(
    parameter real DECISION_NS = 3.0,
    parameter real RESET_NS = 0.5
) (
    input  wire               CKC,
    input  wire        [8:0]  DP,
    input  wire        [8:0]  DN,
    input  wire signed [31:0] input_mlsb,
    output reg                OUTP,
    output reg                OUTN,
    output wire               RDY
);

    reg signed [31:0] difference_mlsb;
    integer           bit_index;

    assign RDY = OUTP | OUTN;

    initial begin
        OUTP = 1'b0;
        OUTN = 1'b0;
    end

    // DECISION
    always @(posedge CKC) begin
        difference_mlsb = input_mlsb;
        for (bit_index = 0; bit_index < 9; bit_index = bit_index + 1) begin
            if (DP[bit_index])
                difference_mlsb = difference_mlsb - 1000 * (1 << bit_index);
            if (DN[bit_index])
                difference_mlsb = difference_mlsb + 1000 * (1 << bit_index);
        end
        #(DECISION_NS);
        if (CKC) begin
            OUTP = difference_mlsb > 0;
            OUTN = !(difference_mlsb > 0);
        end
    end

    // RESET
    always @(negedge CKC) begin
        #(RESET_NS);
        if (!CKC) begin
            OUTP = 1'b0;
            OUTN = 1'b0;
        end
    end

endmodule
