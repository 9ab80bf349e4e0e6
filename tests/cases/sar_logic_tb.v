// Testbench of sar_logic that replays sar_stimulus.vh and writes every port change to trace.txt.
`timescale 1ns / 1ps

module sar_logic_tb;

    reg               CLK = 1'b0;
    reg               EN = 1'b0;
    reg signed [31:0] input_mlsb = 0;
    wire              RDY;
    wire              OUTP;
    wire              OUTN;
    wire              SAMPLE;
    wire              CKC;
    wire              PD;
    wire       [8:0]  DP;
    wire       [8:0]  DN;
    wire       [9:0]  DOUT;
    wire              DONE;
    integer           trace;

    sar_logic logic_under_test (
        .CLK(CLK), .EN(EN), .RDY(RDY), .OUTP(OUTP), .OUTN(OUTN),
        .SAMPLE(SAMPLE), .CKC(CKC), .PD(PD), .DP(DP), .DN(DN), .DOUT(DOUT), .DONE(DONE)
    );

    sar_comparator_model comparator (
        .CKC(CKC), .DP(DP), .DN(DN), .input_mlsb(input_mlsb), .OUTP(OUTP), .OUTN(OUTN), .RDY(RDY)
    );

    // TRACE
    // Changes at time zero are left out, and the state at 1 ps is written whole instead.
    initial begin
        trace = $fopen("trace.txt", "w");
        #0.001;
        $fdisplay(trace, "%0.3f EN %0d", $realtime, EN);
        $fdisplay(trace, "%0.3f CLK %0d", $realtime, CLK);
        $fdisplay(trace, "%0.3f RDY %0d", $realtime, RDY);
        $fdisplay(trace, "%0.3f OUTP %0d", $realtime, OUTP);
        $fdisplay(trace, "%0.3f SAMPLE %0d", $realtime, SAMPLE);
        $fdisplay(trace, "%0.3f CKC %0d", $realtime, CKC);
        $fdisplay(trace, "%0.3f PD %0d", $realtime, PD);
        $fdisplay(trace, "%0.3f DP %0d", $realtime, DP);
        $fdisplay(trace, "%0.3f DN %0d", $realtime, DN);
        $fdisplay(trace, "%0.3f DOUT %0d", $realtime, DOUT);
        $fdisplay(trace, "%0.3f DONE %0d", $realtime, DONE);
    end

    always @(EN) if ($realtime > 0.0)     $fdisplay(trace, "%0.3f EN %0d", $realtime, EN);
    always @(CLK) if ($realtime > 0.0)    $fdisplay(trace, "%0.3f CLK %0d", $realtime, CLK);
    always @(RDY) if ($realtime > 0.0)    $fdisplay(trace, "%0.3f RDY %0d", $realtime, RDY);
    always @(OUTP) if ($realtime > 0.0)   $fdisplay(trace, "%0.3f OUTP %0d", $realtime, OUTP);
    always @(SAMPLE) if ($realtime > 0.0) $fdisplay(trace, "%0.3f SAMPLE %0d", $realtime, SAMPLE);
    always @(CKC) if ($realtime > 0.0)    $fdisplay(trace, "%0.3f CKC %0d", $realtime, CKC);
    always @(PD) if ($realtime > 0.0)     $fdisplay(trace, "%0.3f PD %0d", $realtime, PD);
    always @(DP) if ($realtime > 0.0)     $fdisplay(trace, "%0.3f DP %0d", $realtime, DP);
    always @(DN) if ($realtime > 0.0)     $fdisplay(trace, "%0.3f DN %0d", $realtime, DN);
    always @(DOUT) if ($realtime > 0.0)   $fdisplay(trace, "%0.3f DOUT %0d", $realtime, DOUT);
    always @(DONE) if ($realtime > 0.0)   $fdisplay(trace, "%0.3f DONE %0d", $realtime, DONE);

    // STIMULUS
    initial begin
        `include "sar_stimulus.vh"
        $fdisplay(trace, "%0.3f END", $realtime);
        $fclose(trace);
        $finish;
    end

endmodule
