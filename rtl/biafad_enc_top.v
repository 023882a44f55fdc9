// ============================================================================
// biafad_enc_top.v   Encoder top for the Verilator co-simulation library
// ============================================================================

module biafad_enc_top (
    input  [19:0] din,
    output [5:0]  dout
);

    biafad_enc encoder (
        .din  (din),
        .dout (dout)
    );

endmodule
