// ============================================================================
// encoder_tb.sv   Self-checking encoder bench and reset test
// ============================================================================

`timescale 1ns / 1ps

module encoder_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real PERIOD         = 10.0;
    localparam real SWEEP_LOW      = -12.0;
    localparam real SWEEP_HIGH     = 76.0;
    localparam real SWEEP_STEP     = 0.25;
    localparam real DISPLACEMENT   = 3.0;
    localparam int  RANDOM_VECTORS = 2000;
    localparam int  GATING_VECTORS = 400;
    localparam int  MISMATCH_PRINT = 10;

    // ------------------------------------------------------------------------
    // Encoder with its comparator model
    // ------------------------------------------------------------------------

    logic        clock   = 1'b0;
    logic        enable  = 1'b1;
    logic        reset_n = 1'b1;
    logic        drive_model = 1'b1;
    logic [16:0] model_outputs;
    logic [16:0] forced_comparators;
    logic [16:0] comparators;
    logic [5:0]  dout;

    real  position = 0.0;
    real  coarse_offset [0:8];
    logic null_msb = 1'b0;
    int   seed     = 20231;

    comparator_model model (
        .position      (position),
        .coarse_offset (coarse_offset),
        .null_msb      (null_msb),
        .comparators   (model_outputs)
    );

    assign comparators = drive_model ? model_outputs : forced_comparators;

    biafad_enc encoder (
        .din  ({reset_n, enable, clock, comparators}),
        .dout (dout)
    );

    always #(PERIOD / 2.0) clock = ~clock;

    // ------------------------------------------------------------------------
    // Groups of checks
    // ------------------------------------------------------------------------

    string   group_name     = "";
    int      group_vectors  = 0;
    int      group_failures = 0;
    logic    edge_checking  = 1'b0;
    realtime last_falling_edge = 0.0;

    task automatic start_group (input string name, input logic check_edges);
        group_name     = name;
        group_vectors  = 0;
        group_failures = 0;
        edge_checking  = check_edges;
    endtask

    task automatic end_group;
        edge_checking = 1'b0;
        $display("group %s vectors %0d failures %0d", group_name, group_vectors, group_failures);
    endtask

    task automatic fail (input string text);
        group_failures++;
        if (group_failures <= MISMATCH_PRINT)
            $display("mismatch %s %s", group_name, text);
    endtask

    // Outside reset DOUT may change only at a falling CLK edge.
    always @(negedge clock)
        last_falling_edge = $realtime;

    always @(dout)
        if (edge_checking && $realtime - last_falling_edge > 0.5)
            fail($sformatf("change at %0.2f ns away from a falling edge", $realtime));

    // ------------------------------------------------------------------------
    // Expected code
    // ------------------------------------------------------------------------

    function automatic logic signed [5:0] expected_code (input real x);
        int code;
        code = $rtoi($floor(x));
        if (code < 0)  code = 0;
        if (code > 63) code = 63;
        return 6'(code - 32);
    endfunction

    function automatic real random_between (input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1000000.0;
    endfunction

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------

    // The comparators change just after CLK rises, where the StrongARMs
    // strobe. DOUT must hold the previous code up to the falling edge and
    // carry the new one just after it.
    logic signed [5:0] previous_code;

    task automatic check_edge (input logic signed [5:0] wanted, input string text);
        logic signed [5:0] before_edge;
        logic signed [5:0] after_edge;

        @(negedge clock);
        before_edge = dout;
        #1 after_edge = dout;

        group_vectors++;
        if (before_edge !== previous_code || after_edge !== wanted)
            fail($sformatf("%s expected %0d got %0d held %0d",
                           text, wanted, after_edge, before_edge));
        previous_code = wanted;
    endtask

    task automatic convert (input real x, input string label);

        @(posedge clock);
        #1 position = x;
        check_edge(expected_code(x), $sformatf("%s x %0.2f null_msb %0d", label, x, null_msb));
    endtask

    task automatic set_offsets (input real value);
        for (int i = 0; i < 9; i++)
            coarse_offset[i] = value;
    endtask

    task automatic sweep (input string label);
        int steps;
        steps = $rtoi((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP);
        for (int msb = 0; msb < 2; msb++) begin
            null_msb = msb[0];
            for (int n = 0; n <= steps; n++)
                convert(SWEEP_LOW + n * SWEEP_STEP, label);
        end
        null_msb = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Fine bubbles
    // ------------------------------------------------------------------------

    // One fine output flipped alone, two places or more from either edge of
    // its run: the code must not move. The ring closes through the inverses
    // (F7, then not F0). A bubble next to an edge is ambiguous and may move
    // the code by one LSB, so it is not part of this group.
    function automatic logic ring_bit (input logic [7:0] fine, input int i);
        if (i < 0)
            return ~fine[i + 8];
        if (i > 7)
            return ~fine[i - 8];
        return fine[i];
    endfunction

    function automatic logic inside_run (input logic [7:0] fine, input int j);
        for (int k = j - 2; k <= j + 2; k++)
            if (ring_bit(fine, k) != fine[j])
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic bubble_conversion (input real x);
        logic [16:0] clean;

        for (int j = 0; j < 8; j++) begin
            @(posedge clock);
            #1 position = x;
            #0.1 clean = model_outputs;
            forced_comparators = clean;
            if (inside_run(clean[7:0], j))
                forced_comparators[j] = ~clean[j];
            drive_model = 1'b0;
            check_edge(expected_code(x), $sformatf("x %0.2f flipped F%0d fine %b",
                                                   x, j, forced_comparators[7:0]));
            drive_model = 1'b1;
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock gating
    // ------------------------------------------------------------------------

    // EN toggles at any phase except within 0.2 ns of the falling edge, the
    // setup window of the enable latch. A falling edge with EN high loads the
    // new code, one with EN low keeps the old.
    task automatic gated_conversion (input real x, input logic toggle, input real toggle_delay);
        logic              enable_at_edge;
        logic signed [5:0] wanted;
        logic signed [5:0] before_edge;
        logic signed [5:0] after_edge;

        @(posedge clock);
        #1 position = x;
        fork
            if (toggle)
                #(toggle_delay) enable = ~enable;
            begin
                @(negedge clock);
                enable_at_edge = enable;
                before_edge    = dout;
                #1 after_edge  = dout;
            end
        join

        wanted = enable_at_edge ? expected_code(x) : previous_code;
        group_vectors++;
        if (before_edge !== previous_code || after_edge !== wanted)
            fail($sformatf("x %0.2f enable %0d expected %0d got %0d held %0d",
                           x, enable_at_edge, wanted, after_edge, before_edge));
        previous_code = wanted;
    endtask

    // ------------------------------------------------------------------------
    // Reset and power-down
    // ------------------------------------------------------------------------

    // From the moment RST_N is first asserted, any X or Z on DOUT marks its
    // clock cycle as unknown. Inputs, EN and RST_N start at X.
    logic counting_unknowns  = 1'b0;
    logic unknown_this_cycle = 1'b0;
    int   reset_cycles       = 0;
    int   unknown_cycles     = 0;

    always @(dout)
        if (counting_unknowns && $isunknown(dout))
            unknown_this_cycle = 1'b1;

    always @(posedge clock)
        if (counting_unknowns) begin
            reset_cycles++;
            if (unknown_this_cycle || $isunknown(dout))
                unknown_cycles++;
            unknown_this_cycle = 1'b0;
        end

    task automatic random_cycles (input int count);
        for (int n = 0; n < count; n++) begin
            @(posedge clock);
            #1 forced_comparators = 17'($random(seed));
        end
    endtask

    task automatic check_reset_code (input string label);
        if ($isunknown(dout))
            unknown_this_cycle = 1'b1;
        group_vectors++;
        if (dout !== 6'd0)
            fail($sformatf("%s got %b", label, dout));
    endtask

    task automatic reset_test;
        drive_model        = 1'b0;
        forced_comparators = 'x;
        enable             = 1'bx;
        reset_n            = 1'bx;
        repeat (3) @(posedge clock);

        #3.3 reset_n = 1'b0;
        counting_unknowns = 1'b1;
        #0.5 check_reset_code("asserted");
        repeat (2) @(posedge clock);
        check_reset_code("inputs unknown");

        // defined inputs and EN while still in reset
        #1 enable = 1'b0;
        random_cycles(2);
        #1 enable = 1'b1;
        random_cycles(3);
        check_reset_code("inputs defined");

        // release away from either clock edge
        #2.7 reset_n = 1'b1;
        random_cycles(40);

        // power-down with the comparators unknown
        #1 enable = 1'b0;
        random_cycles(1);
        for (int n = 0; n < 20; n++) begin
            @(posedge clock);
            #1 forced_comparators = 'x;
        end
        random_cycles(1);

        // wake
        #1 enable = 1'b1;
        random_cycles(20);

        // reset asserted in power-down
        #1 enable = 1'b0;
        random_cycles(2);
        #2.2 reset_n = 1'b0;
        #0.5 check_reset_code("asserted in power-down");
        random_cycles(2);
        #1 reset_n = 1'b1;
        random_cycles(2);
        check_reset_code("released in power-down");
        #1 enable = 1'b1;
        random_cycles(10);

        counting_unknowns = 1'b0;
        drive_model       = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        set_offsets(0.0);

        start_group("reset_value", 1'b0);
        reset_test();
        end_group();
        $display("reset cycles %0d unknown %0d", reset_cycles, unknown_cycles);

        // start from the reset code, with an input far from it
        reset_n  = 1'b0;
        position = 5.5;
        @(negedge clock);
        #1 reset_n = 1'b1;
        previous_code = 6'sd0;

        // every code at its centre
        start_group("code_centres", 1'b1);
        for (int code = 0; code < 64; code++)
            convert(code + 0.5, "nominal");
        end_group();

        // whole range and beyond, null MSB both ways
        start_group("range_sweep", 1'b1);
        sweep("nominal");
        end_group();

        // each coarse trip point displaced alone, then all together
        start_group("coarse_displaced", 1'b1);
        for (int sign = -1; sign <= 1; sign += 2) begin
            for (int i = 0; i < 9; i++) begin
                set_offsets(0.0);
                coarse_offset[i] = sign * DISPLACEMENT;
                sweep($sformatf("c%0d_%s", i, sign > 0 ? "late" : "early"));
            end
            set_offsets(sign * DISPLACEMENT);
            sweep(sign > 0 ? "all_late" : "all_early");
            for (int i = 0; i < 9; i++)
                coarse_offset[i] = (i % 2 == 0 ? sign : -sign) * DISPLACEMENT;
            sweep(sign > 0 ? "boundary_late_midfold_early" : "boundary_early_midfold_late");
        end
        set_offsets(0.0);
        end_group();

        // random trip points within the correction range
        start_group("random_offsets", 1'b1);
        for (int n = 0; n < RANDOM_VECTORS; n++) begin
            for (int i = 0; i < 9; i++)
                coarse_offset[i] = random_between(-DISPLACEMENT, DISPLACEMENT);
            null_msb = $random(seed);
            convert(random_between(SWEEP_LOW, SWEEP_HIGH), "random");
        end
        set_offsets(0.0);
        null_msb = 1'b0;
        end_group();

        // a single fine bubble at every code
        start_group("fine_bubbles", 1'b1);
        for (int code = 0; code < 64; code++)
            bubble_conversion(code + 0.5);
        end_group();

        // EN toggled at random phases
        start_group("clock_gating", 1'b1);
        for (int n = 0; n < GATING_VECTORS; n++) begin
            real toggle_delay;
            toggle_delay = 0.1 * ($unsigned($random(seed)) % 86);
            if (toggle_delay > 3.7)
                toggle_delay += 0.5;
            gated_conversion(random_between(SWEEP_LOW, SWEEP_HIGH), $random(seed), toggle_delay);
        end
        end_group();

        $display("end of bench");
        $finish(0);
    end

endmodule
