// ============================================================================
// biafad_enc.sv   BIAFAD thermometer to two's complement encoder
// ============================================================================

module biafad_enc (
    input  logic [19:0] din,
    output logic [5:0]  dout
);

    // ------------------------------------------------------------------------
    // Input vector
    // ------------------------------------------------------------------------

    logic [7:0] fine;
    logic [8:0] coarse;
    logic       clock;
    logic       enable;
    logic       reset_n;

    assign fine    = din[7:0];
    assign coarse  = din[16:8];
    assign clock   = din[17];
    assign enable  = din[18];
    assign reset_n = din[19];

    // ------------------------------------------------------------------------
    // Fine code
    // ------------------------------------------------------------------------

    // The fine outputs form a cyclic thermometer code whose ring continues
    // through their inverses (F7, then not F0). Each output takes the
    // majority of itself and its two ring neighbours, which removes a single
    // bubble and leaves every valid pattern as it is.
    logic [9:0] fine_ring;
    logic [7:0] fine_voted;
    logic       fine_msb;
    logic [3:0] fine_ones;
    logic [3:0] fine_code;

    assign fine_ring = {~fine[0], fine, ~fine[7]};

    assign fine_voted = (fine_ring[7:0] & fine_ring[8:1])
                      | (fine_ring[8:1] & fine_ring[9:2])
                      | (fine_ring[7:0] & fine_ring[9:2]);

    assign fine_msb = fine_voted[7];

    always_comb begin
        fine_ones = 4'd0;
        for (int j = 0; j < 8; j++)
            fine_ones = fine_ones + {3'd0, fine_voted[j]};
    end

    assign fine_code = fine_msb ? 4'(5'd16 - 5'(fine_ones)) : fine_ones;

    // ------------------------------------------------------------------------
    // Coarse period
    // ------------------------------------------------------------------------

    // The mid-fold count is certain near a fold boundary (k = 12..15, 0..3)
    // and the boundary count elsewhere, so each is used only where certain.
    logic [2:0]        boundary_count;
    logic [2:0]        midfold_count;
    logic              near_boundary;
    logic signed [3:0] period;

    assign boundary_count = {2'd0, coarse[0]} + {2'd0, coarse[2]} + {2'd0, coarse[4]}
                          + {2'd0, coarse[6]} + {2'd0, coarse[8]};
    assign midfold_count  = {2'd0, coarse[1]} + {2'd0, coarse[3]} + {2'd0, coarse[5]}
                          + {2'd0, coarse[7]};

    assign near_boundary = ~(fine_code[3] ^ fine_code[2]);

    assign period = near_boundary ? $signed({1'b0, midfold_count}) - $signed({3'd0, fine_msb})
                                  : $signed({1'b0, boundary_count}) - 4'sd1;

    // ------------------------------------------------------------------------
    // Clamp and offset binary to two's complement
    // ------------------------------------------------------------------------

    logic [5:0] code;
    logic [5:0] code_twos;

    assign code = (period < 0) ? 6'd0
                : (period > 3) ? 6'd63
                :                {period[1:0], fine_code};

    assign code_twos = {~code[5], code[4:0]};

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // Registers take the falling CLK edge, so the gate runs on the inverted
    // clock. The enable latch is open while CLK is high and holds while it is
    // low, so the gated clock can neither glitch nor clip a pulse.
    logic clock_n;
    logic enable_latched;
    logic gated_clock_n;

    assign clock_n = ~clock;

    always_latch
        if (!clock_n)
            enable_latched = enable;

    assign gated_clock_n = clock_n & enable_latched;

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------

    always_ff @(posedge gated_clock_n or negedge reset_n)
        if (!reset_n)
            dout <= 6'd0;
        else
            dout <= code_twos;

endmodule
