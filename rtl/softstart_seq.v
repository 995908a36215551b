// Soft-start sequencer
`timescale 1ns/1ps

// Every state is held by a level-sensitive latch. The sets follow the comparators while the latch
// below is set, so no order of comparator edges can stall or skip the chain.
module softstart_seq (
    input  wire EN,
    input  wire POR_N,
    input  wire READY,
    input  wire CMP1,
    input  wire CMP2,
    input  wire CMP3,
    input  wire CMP4,
    input  wire FULL,
    input  wire EMPTY,
    output wire CHG,
    output wire RST,
    output wire S1,
    output wire S2,
    output wire S3,
    output wire HOLD,
    output wire DONE,
    output wire E0,
    output wire E1,
    output wire E2,
    output wire E3,
    output wire E0B,
    output wire E1B,
    output wire E2B,
    output wire E3B,
    output wire CE1,
    output wire CE2,
    output wire CE3,
    output wire CE4
);

    wire go = EN & POR_N & READY;

    // Store a reset request from any low of EN, POR_N or READY, however short. The request is
    // dropped only once the delay capacitor reads empty, so the delay restarts from below the
    // capacitor's sense threshold.
    wire request_n;
    seq_latch request (.SET(EMPTY), .CLEAR_N(go), .Q(request_n));

    // charge the delay capacitor while no request is stored, release RST once it reads full
    assign CHG = request_n;
    wire run = request_n & FULL;
    assign RST = ~run;

    // segment latches, each set by its comparator once the one below is set
    wire s1_q, s2_q, s3_q, hold_q;
    seq_latch segment1 (.SET(CMP1), .CLEAR_N(run), .Q(s1_q));
    seq_latch segment2 (.SET(CMP2 & s1_q), .CLEAR_N(run), .Q(s2_q));
    seq_latch segment3 (.SET(CMP3 & s2_q), .CLEAR_N(run), .Q(s3_q));
    seq_latch final_segment (.SET(CMP4 & s3_q), .CLEAR_N(run), .Q(hold_q));

    assign S1 = s1_q;
    assign S2 = s2_q;
    assign S3 = s3_q;
    assign HOLD = hold_q;
    assign DONE = hold_q;

    // Steer the first unit between the release and HOLD, the others from their latch. Each term
    // carries run, which falls ahead of the latches it clears, so no enable pulses as they clear.
    assign E0 = run & ~hold_q;
    assign E1 = run & s1_q & ~hold_q;
    assign E2 = run & s2_q & ~hold_q;
    assign E3 = run & s3_q & ~hold_q;
    assign E0B = ~E0;
    assign E1B = ~E1;
    assign E2B = ~E2;
    assign E3B = ~E3;

    // comparator power, two at a time, each at its trickle once its own latch is set
    assign CE1 = READY & ~s1_q;
    assign CE2 = READY & ~s2_q;
    assign CE3 = run & s1_q & ~s3_q;
    assign CE4 = run & s2_q & ~hold_q;

endmodule

// Latch that sets while SET is high and clears while CLEAR_N is low, clear first. Synthesis maps it
// to one sg13g2_dlhrq_1 with D tied high, so the release of CLEAR_N cannot race a D input.
/* verilator lint_off LATCH */
module seq_latch (
    input  wire SET,
    input  wire CLEAR_N,
    output reg  Q
);

    always @*
        if (!CLEAR_N)
            Q = 1'b0;
        else if (SET)
            Q = 1'b1;

endmodule
