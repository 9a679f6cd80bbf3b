// ==============================================================================
// model_macro_top.sv   Read checks of the CITAR macro model
// ==============================================================================

`timescale 1ns / 1ps

module model_macro_top;

    // ==========================================================================
    // Macro under test
    // ==========================================================================

    localparam realtime     PHASE       = 50.0;
    localparam logic [15:0] CHALLENGE_A = 16'h0F0F;
    localparam logic [15:0] CHALLENGE_B = 16'h0FF0;
    localparam logic [15:0] TEST_ONE    = 16'hFF01;
    localparam logic [15:0] TEST_ZERO   = 16'h01FF;
    localparam logic [15:0] ALL_UNKNOWN = {16{1'bx}};
    localparam logic [15:0] RELEASED    = {16{1'bz}};

    typedef enum {CLEAN, READ_WITH_EVAL, CHALLENGE_MOVES} read_kind_t;

    logic [15:0] CH   = 16'h0000;
    logic        CEN  = 1'b0;
    logic [2:0]  ROW  = 3'd0;
    logic        EVAL = 1'b0;
    logic        READ = 1'b0;
    logic        OE   = 1'b0;
    wire  [15:0] RESP;

    citar_macro_model #(.SEED(7)) macro (.*);

    int passed = 0;
    int failed = 0;

    task automatic check(string name, logic [15:0] got, logic [15:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: RESP %h, expected %h", name, got, want);
        end
    endtask

    // ==========================================================================
    // One read
    // ==========================================================================

    // RESP is sampled 1 ns before the edge that ends READ.
    task automatic read_row(input logic [15:0] challenge, input logic [2:0] row,
                            input read_kind_t kind, output logic [15:0] word);
        // precharge, new challenge and row while CEN is low
        CEN  = 1'b0;
        EVAL = 1'b0;
        READ = 1'b0;
        OE   = 1'b0;
        #(PHASE / 2);
        CH  = challenge;
        ROW = row;
        #(PHASE / 2);

        // configure
        CEN = 1'b1;
        #(PHASE);

        // evaluate
        EVAL = 1'b1;
        if (kind == READ_WITH_EVAL) begin
            READ = 1'b1;
            OE   = 1'b1;
        end
        #(PHASE / 2);
        if (kind == CLEAN)
            check($sformatf("bus released in EVALUATE, row %0d", row), RESP, RELEASED);
        if (kind == CHALLENGE_MOVES)
            CH = challenge ^ 16'h0001;
        #(PHASE / 2);

        // read
        READ = 1'b1;
        OE   = 1'b1;
        #(PHASE - 1.0);
        word = RESP;
        #1.0;
        EVAL = 1'b0;
        READ = 1'b0;
        OE   = 1'b0;
        CEN  = 1'b0;
        #0.1;
        if (kind == CLEAN)
            check($sformatf("bus released after READ, row %0d", row), RESP, RELEASED);
    endtask

    // ==========================================================================
    // Checks
    // ==========================================================================

    initial begin
        logic [15:0] word;
        logic [15:0] repeat_word;
        int          ones;

        // clean reads and a repeat
        read_row(CHALLENGE_A, 3'd3, CLEAN, word);
        check("A on row 3", word, macro.expected(3, CHALLENGE_A));
        read_row(CHALLENGE_A, 3'd3, CLEAN, repeat_word);
        check("A on row 3 read again", repeat_word, word);
        read_row(CHALLENGE_B, 3'd5, CLEAN, word);
        check("B on row 5", word, macro.expected(5, CHALLENGE_B));

        // spoiled reads, then a clean read again
        read_row(CHALLENGE_A, 3'd3, READ_WITH_EVAL, word);
        check("READ raised with EVAL", word, ALL_UNKNOWN);
        read_row(CHALLENGE_A, 3'd3, CHALLENGE_MOVES, word);
        check("CH moved in EVALUATE", word, ALL_UNKNOWN);
        read_row(CHALLENGE_B, 3'd1, CLEAN, word);
        check("B on row 1 after spoiled reads", word, macro.expected(1, CHALLENGE_B));

        // test mode on every row
        for (int row = 0; row < 8; row++) begin
            read_row(TEST_ONE, row[2:0], CLEAN, word);
            check($sformatf("T1 on row %0d", row), word, 16'hFFFF);
            read_row(TEST_ZERO, row[2:0], CLEAN, word);
            check($sformatf("T0 on row %0d", row), word, 16'h0000);
        end

        // A answers with both values across the array
        ones = 0;
        for (int row = 0; row < 8; row++)
            ones += $countones(macro.expected(row, CHALLENGE_A));
        if (ones > 16 && ones < 112) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL A reads %0d ones of 128 across the array", ones);
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
