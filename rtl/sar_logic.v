// Self-timed successive-approximation logic of sar10, with its delays taken from sar_timing.vh.
`timescale 1ns / 1ps

module sar_logic (
    input  wire       CLK,
    input  wire       EN,
    input  wire       RDY,
    input  wire       OUTP,
    input  wire       OUTN,
    output reg        SAMPLE,
    output reg        CKC,
    output wire       PD,
    output reg  [8:0] DP,
    output reg  [8:0] DN,
    output reg  [9:0] DOUT,
    output reg        DONE
);

    `include "sar_timing.vh"

    reg       requested;        // accepted CLK whose track has not started
    reg       busy;             // from the accepted CLK to the rising DONE
    reg [9:0] code;
    real      clk_rise_ns;
    integer   decision;

    assign PD = ~EN;

    // One constant delay per bit, because Verilator must treat a computed delay as a possible #0.
    task settle(input integer bit_index);
        case (bit_index)
            8: #(T_SETTLE_BIT8_NS);
            7: #(T_SETTLE_BIT7_NS);
            6: #(T_SETTLE_BIT6_NS);
            5: #(T_SETTLE_BIT5_NS);
            4: #(T_SETTLE_BIT4_NS);
            3: #(T_SETTLE_BIT3_NS);
            2: #(T_SETTLE_BIT2_NS);
            1: #(T_SETTLE_BIT1_NS);
            default: #(T_SETTLE_BIT0_NS);
        endcase
    endtask

    task accept;
        begin
            requested = 1'b1;
            busy = 1'b1;
            DONE = 1'b0;
            DP = 9'd0;
            DN = 9'd0;
        end
    endtask

    task quiet;
        begin
            requested = 1'b0;
            busy = 1'b0;
            SAMPLE = 1'b0;
            CKC = 1'b0;
            DP = 9'd0;
            DN = 9'd0;
            DONE = 1'b0;
        end
    endtask

    // REQUESTS
    // A CLK edge in the same time step as the rising EN is taken on whichever of the two is seen last.
    always @(posedge CLK) begin
        clk_rise_ns = $realtime;
        if (EN && !busy)
            accept;
    end

    // CONVERSION
    task convert;
        begin
            SAMPLE = 1'b1;
            #(T_TRACK_NS);
            SAMPLE = 1'b0;
            #(T_HOLD_NS);

            for (decision = 0; decision < 10; decision = decision + 1) begin
                CKC = 1'b1;
                wait (RDY);
                code[9 - decision] = OUTP;
                CKC = 1'b0;
                if (decision < 9) begin
                    if (OUTP)
                        DP[8 - decision] = 1'b1;
                    else
                        DN[8 - decision] = 1'b1;
                    settle(8 - decision);
                    wait (!RDY);
                end
            end

            DOUT = code;
            #(T_SETUP_NS);
            DONE = 1'b1;
            busy = 1'b0;
        end
    endtask

    task awake;
        begin
            #(T_WAKE_NS);
            forever begin
                wait (requested);
                requested = 1'b0;
                convert;
            end
        end
    endtask

    // POWER DOWN AND WAKE
    initial begin
        quiet;
        DOUT = 10'd0;
        code = 10'd0;
        clk_rise_ns = -1.0;
        forever begin
            wait (EN);
            if (clk_rise_ns == $realtime && !busy)
                accept;
            fork
                awake;
                @(negedge EN);
            join_any
            disable fork;
            quiet;
        end
    end

endmodule
