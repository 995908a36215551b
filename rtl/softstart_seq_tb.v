// Soft-start sequencer testbench
`timescale 1ns/1ps

module softstart_seq_tb;

    reg EN = 1'b0, POR_N = 1'b0, READY = 1'b0;
    reg CMP1 = 1'b0, CMP2 = 1'b0, CMP3 = 1'b0, CMP4 = 1'b0;
    wire FULL, EMPTY, CHG, RST, S1, S2, S3, HOLD, DONE;
    wire E0, E1, E2, E3, E0B, E1B, E2B, E3B, CE1, CE2, CE3, CE4;

    softstart_seq dut (
        .EN(EN), .POR_N(POR_N), .READY(READY),
        .CMP1(CMP1), .CMP2(CMP2), .CMP3(CMP3), .CMP4(CMP4),
        .FULL(FULL), .EMPTY(EMPTY), .CHG(CHG), .RST(RST),
        .S1(S1), .S2(S2), .S3(S3), .HOLD(HOLD), .DONE(DONE),
        .E0(E0), .E1(E1), .E2(E2), .E3(E3), .E0B(E0B), .E1B(E1B), .E2B(E2B), .E3B(E3B),
        .CE1(CE1), .CE2(CE2), .CE3(CE3), .CE4(CE4)
    );

    // Delay cell stand-in. Both delays are inertial, so a CHG pulse shorter than the delay never
    // reaches FULL, as a capacitor discharged at each low of CHG would behave.
    assign #(`FULL_DELAY_NS, `FULL_FALL_NS) FULL = CHG;
    assign #(`EMPTY_DELAY_NS, `EMPTY_FALL_NS) EMPTY = ~CHG;

    integer log;
    integer stimulus;
    integer found;
    reg [8*512-1:0] stimulus_path, log_path;
    real at, end_ns;
    reg [6:0] levels;

    // log every output edge as time, name and level
    always @(CHG) $fdisplay(log, "%0.3f CHG %b", $realtime, CHG);
    always @(RST) $fdisplay(log, "%0.3f RST %b", $realtime, RST);
    always @(S1) $fdisplay(log, "%0.3f S1 %b", $realtime, S1);
    always @(S2) $fdisplay(log, "%0.3f S2 %b", $realtime, S2);
    always @(S3) $fdisplay(log, "%0.3f S3 %b", $realtime, S3);
    always @(HOLD) $fdisplay(log, "%0.3f HOLD %b", $realtime, HOLD);
    always @(DONE) $fdisplay(log, "%0.3f DONE %b", $realtime, DONE);
    always @(E0) $fdisplay(log, "%0.3f E0 %b", $realtime, E0);
    always @(E1) $fdisplay(log, "%0.3f E1 %b", $realtime, E1);
    always @(E2) $fdisplay(log, "%0.3f E2 %b", $realtime, E2);
    always @(E3) $fdisplay(log, "%0.3f E3 %b", $realtime, E3);
    always @(E0B) $fdisplay(log, "%0.3f E0B %b", $realtime, E0B);
    always @(E1B) $fdisplay(log, "%0.3f E1B %b", $realtime, E1B);
    always @(E2B) $fdisplay(log, "%0.3f E2B %b", $realtime, E2B);
    always @(E3B) $fdisplay(log, "%0.3f E3B %b", $realtime, E3B);
    always @(CE1) $fdisplay(log, "%0.3f CE1 %b", $realtime, CE1);
    always @(CE2) $fdisplay(log, "%0.3f CE2 %b", $realtime, CE2);
    always @(CE3) $fdisplay(log, "%0.3f CE3 %b", $realtime, CE3);
    always @(CE4) $fdisplay(log, "%0.3f CE4 %b", $realtime, CE4);

    // apply each stimulus row at its time, then run on to the end
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("log=%s", log_path)
                || !$value$plusargs("end_ns=%f", end_ns)) begin
            $display("softstart_seq_tb: needs +stimulus=, +log= and +end_ns=");
            $finish_and_return(2);
        end
        stimulus = $fopen(stimulus_path, "r");
        log = $fopen(log_path, "w");
        if (stimulus == 0 || log == 0) begin
            $display("softstart_seq_tb: cannot open %0s or %0s", stimulus_path, log_path);
            $finish_and_return(2);
        end
        found = $fscanf(stimulus, "%f %b\n", at, levels);
        while (found == 2) begin
            if (at > $realtime)
                #(at - $realtime);
            {EN, POR_N, READY, CMP1, CMP2, CMP3, CMP4} = levels;
            found = $fscanf(stimulus, "%f %b\n", at, levels);
        end
        if (found != -1) begin
            $display("softstart_seq_tb: unreadable stimulus row after %0.3f ns", at);
            $finish_and_return(2);
        end
        #(end_ns - $realtime);
        $fclose(log);
        $finish;
    end

endmodule
