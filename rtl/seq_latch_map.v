// Latch mapping for synthesis

// replace each seq_latch by a reset latch with D tied high
module seq_latch (
    input  wire SET,
    input  wire CLEAR_N,
    output wire Q
);

    \$_DLATCH_PN0_ _TECHMAP_REPLACE_ (.E(SET), .R(CLEAR_N), .D(1'b1), .Q(Q));

endmodule
