// ==============================================================================
// citar_seq_formal.sv   Formal harness of the CITAR sequencer
// ==============================================================================

// The sequencer is read with read_slang, as for lint. The harness is read
// with read_verilog -formal instead, because read_slang does not accept
// $global_clock. Each property is placed behind its own define and proved
// by its own sby task.

module citar_seq_formal (
    input logic        rst_n,
    input logic        start_read,
    input logic        start_test,
    input logic [15:0] request_challenge,
    input logic [2:0]  request_row,
    input logic [1:0]  votes,
    input logic [15:0] RESP
);

    // ==========================================================================
    // Clock and sequencer
    // ==========================================================================

    localparam logic [15:0] TEST_ONE     = 16'hFF01;
    localparam logic [15:0] TEST_ZERO    = 16'h01FF;
    localparam logic [4:0]  READ_PERIODS = 5'd20;
    localparam logic [4:0]  TEST_PERIODS = 5'd8;

    // two formal steps a clock period
    reg clk = 1'b0;

    always @($global_clock) clk <= !clk;

    wire        busy;
    wire [15:0] CH;
    wire        CEN;
    wire [2:0]  ROW;
    wire        EVAL;
    wire        READ;
    wire        OE;
    wire [15:0] response;
    wire        response_valid;
    wire        refused;
    wire [15:0] test_fail;
    wire        test_pass;
    wire        test_done;

    citar_seq sequencer (
        .clk               (clk),
        .rst_n             (rst_n),
        .start_read        (start_read),
        .start_test        (start_test),
        .request_challenge (request_challenge),
        .request_row       (request_row),
        .votes             (votes),
        .busy              (busy),
        .CH                (CH),
        .CEN               (CEN),
        .ROW               (ROW),
        .EVAL              (EVAL),
        .READ              (READ),
        .OE                (OE),
        .RESP              (RESP),
        .response          (response),
        .response_valid    (response_valid),
        .refused           (refused),
        .test_fail         (test_fail),
        .test_pass         (test_pass),
        .test_done         (test_done)
    );

    // ==========================================================================
    // Values of the previous step
    // ==========================================================================

    // A rising edge takes the values of the step before it, as the flops of
    // the sequencer do. Requests are decoded before they are kept, because
    // the model needs the decision and not the challenge.
    wire       balanced = request_challenge[7:0] != 8'h00
                          && $countones(request_challenge[7:0]) == $countones(request_challenge[15:8]);
    wire [2:0] pulses   = start_test    ? 3'd2 :
                          votes == 2'd3 ? 3'd5 :
                          votes == 2'd2 ? 3'd3 : 3'd1;

    reg        clk_before;
    reg        busy_before;
    reg [15:0] CH_before;
    reg        CEN_before;
    reg [2:0]  ROW_before;
    reg        EVAL_before;
    reg        READ_before;
    reg        OE_before;
    reg        valid_before;
    reg        refused_before;
    reg        test_done_before;
    reg        test_before;
    reg        read_before;
    reg        refuse_before;
    reg [2:0]  pulses_before;
    reg [2:0]  row_before;

    always @($global_clock) begin
        clk_before       <= clk;
        busy_before      <= busy;
        CH_before        <= CH;
        CEN_before       <= CEN;
        ROW_before       <= ROW;
        EVAL_before      <= EVAL;
        READ_before      <= READ;
        OE_before        <= OE;
        valid_before     <= response_valid;
        refused_before   <= refused;
        test_done_before <= test_done;
        test_before      <= start_test;
        read_before      <= start_read && !start_test && balanced;
        refuse_before    <= start_read && !start_test && !balanced;
        pulses_before    <= pulses;
        row_before       <= request_row;
    end

    // ==========================================================================
    // Assumptions
    // ==========================================================================

    // Power comes up with rst_n low. Without it the first step would start
    // from an arbitrary sequencer state that no real part can reach.
    initial assume (!rst_n);

    // No timing is assumed for the requests. A host on clk changes them just
    // after a rising edge, but the sequencer and the model both take the
    // value of the step before an edge, so requests free at every step cover
    // that host. rst_n and RESP are free as well.

    // ==========================================================================
    // Reference model of acceptance
    // ==========================================================================

    // events of this step
    wire rising     = clk && !clk_before;
    wire taking     = rising && rst_n && !busy_before;
    wire take_test  = taking && test_before;
    wire take_read  = taking && read_before;
    wire refuse     = taking && refuse_before;
    wire eval_rise  = EVAL && !EVAL_before;
    wire valid_seen = rising && valid_before;
    wire idle_seen  = rising && !busy_before;

    // A request stays open from acceptance until the host sees its
    // response_valid. Its time is bounded by four clock periods a read, which
    // makes the single response_valid a safety property.
    reg       open        = 1'b0;
    reg       testing     = 1'b0;
    reg [2:0] remaining   = 3'd0;
    reg [2:0] row_taken   = 3'd0;
    reg [4:0] periods     = 5'd0;
    reg       refusal_due = 1'b0;

    always @($global_clock) begin
        if (!rst_n) begin
            open        <= 1'b0;
            testing     <= 1'b0;
            remaining   <= 3'd0;
            row_taken   <= 3'd0;
            periods     <= 5'd0;
            refusal_due <= 1'b0;
        end else begin
            if (valid_seen)
                open <= 1'b0;
            if (eval_rise)
                remaining <= remaining - 3'd1;
            if (rising)
                refusal_due <= refuse;
            if (rising && open && periods != 5'd31)
                periods <= periods + 5'd1;

            if (take_test || take_read) begin
                open      <= 1'b1;
                testing   <= take_test;
                remaining <= pulses_before;
                row_taken <= row_before;
                periods   <= 5'd0;
            end
        end
    end

    // ==========================================================================
    // Properties
    // ==========================================================================

`ifdef CH_ROW_STABLE
    // CEN must be low on both sides of the step that moves CH or ROW. A reset
    // clears them together with CEN, which can only end a pulse on CH AND CEN.
    always @($global_clock)
        if (rst_n && (CH != CH_before || ROW != ROW_before))
            assert (!CEN && !CEN_before);
`endif

`ifdef PIN_NESTING
    // A pin may fall together with the one around it, but it rises only once
    // that one has been high for a step, which keeps EVALUATE and READ apart.
    always @* begin
        assert ((!READ || EVAL) && (!OE || EVAL) && (!EVAL || CEN));
        if (READ && !READ_before)
            assert (EVAL_before);
        if (OE && !OE_before)
            assert (EVAL_before);
        if (EVAL && !EVAL_before)
            assert (CEN_before);
    end
`endif

`ifdef READ_VOTES
    // pulse count and response of a read, refusal
    always @* begin
        if (eval_rise || (CEN && !CEN_before))
            assert (open);
        if (eval_rise && !testing)
            assert (remaining != 3'd0);
        if (valid_seen)
            assert (open);
        if (valid_seen && !testing)
            assert (remaining == 3'd0);
        if (idle_seen && open && !testing)
            assert (valid_before);
        if (open && !testing)
            assert (periods <= READ_PERIODS);
        if (rising)
            assert (refused_before == refusal_due);
        assert (!(refused && response_valid));
    end
`endif

`ifdef TEST_ORDER
    // T1 then T0 on the requested row, one response
    always @* begin
        if (eval_rise && open && testing) begin
            assert (remaining != 3'd0);
            assert (CH == (remaining == 3'd2 ? TEST_ONE : TEST_ZERO));
            assert (ROW == row_taken);
        end
        if (valid_seen && testing)
            assert (remaining == 3'd0 && test_done_before);
        if (idle_seen && open && testing)
            assert (valid_before);
        if (open && testing)
            assert (periods <= TEST_PERIODS);
    end
`endif

`ifdef REACH
    // Both ends must be reachable, or the properties above hold vacuously.
    reg five_open = 1'b0;
    reg five_done = 1'b0;
    reg test_seen = 1'b0;

    always @($global_clock) begin
        if (!rst_n) begin
            five_open <= 1'b0;
            five_done <= 1'b0;
            test_seen <= 1'b0;
        end else begin
            if (take_read || take_test) five_open <= take_read && pulses_before == 3'd5;
            if (valid_seen && five_open) five_done <= 1'b1;
            if (valid_seen && testing)   test_seen <= 1'b1;
        end
    end

    always @* begin
        cover (five_done);
        cover (test_seen);
    end
`endif

endmodule
