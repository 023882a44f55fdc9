// ============================================================================
// comparator_model.sv   Behavioural fine and coarse comparators for the encoder
// ============================================================================

module comparator_model (
    input  real         position,
    input  real         coarse_offset [0:8],
    input  logic        null_msb,
    output logic [16:0] comparators
);

    // ------------------------------------------------------------------------
    // Folding range
    // ------------------------------------------------------------------------

    // Beyond the end pairs the fine signals stop folding and rest where they
    // were just past the last crossing, and the fine MSB has no input at all.
    localparam real FOLD_LOW    = -7.0;
    localparam real FOLD_HIGH   = 71.0;
    localparam real FREEZE_LOW  = FOLD_LOW - 0.5;
    localparam real FREEZE_HIGH = FOLD_HIGH + 0.5;

    // ------------------------------------------------------------------------
    // Fine signals
    // ------------------------------------------------------------------------

    // Signal j crosses at x = j + 1 + 8i and rises at even i, so it is high
    // when an even number of crossing spans lies below x.
    function automatic logic fine_state (input int j, input real x);
        int span;
        span = $rtoi($floor((x - (j + 1)) / 8.0));
        return ((span % 2) + 2) % 2 == 0;
    endfunction

    function automatic logic [7:0] fine_outputs (input real x, input logic msb_without_input);
        logic [7:0] fine;
        if (x < FOLD_LOW || x > FOLD_HIGH) begin
            for (int j = 0; j < 7; j++)
                fine[j] = fine_state(j, x < FOLD_LOW ? FREEZE_LOW : FREEZE_HIGH);
            fine[7] = msb_without_input;
        end else begin
            for (int j = 0; j < 8; j++)
                fine[j] = fine_state(j, x);
        end
        return fine;
    endfunction

    // ------------------------------------------------------------------------
    // Comparator outputs
    // ------------------------------------------------------------------------

    always_comb begin
        comparators[7:0] = fine_outputs(position, null_msb);
        for (int i = 0; i < 9; i++)
            comparators[8 + i] = position > 8.0 * i + coarse_offset[i];
    end

endmodule
