// ==============================================================================
// citar_seq_reset_tb.sv   Reset test of the CITAR sequencer
// ==============================================================================

`timescale 1ns / 1ps

module citar_seq_reset_tb;

    // ==========================================================================
    // Settings
    // ==========================================================================

    localparam realtime PERIOD = 50.0;
    localparam realtime SETTLE = 1.0;
    localparam int      CYCLES = 8;

    // ==========================================================================
    // Sequencer under test
    // ==========================================================================

    // Every input starts at X and stays there until reset is released.
    logic        clk;
    logic        rst_n;
    logic        start_read;
    logic        start_test;
    logic [15:0] request_challenge;
    logic [2:0]  request_row;
    logic [1:0]  votes;
    logic [15:0] RESP;
    wire         busy;
    wire  [15:0] CH;
    wire         CEN;
    wire  [2:0]  ROW;
    wire         EVAL;
    wire         READ;
    wire         OE;
    wire  [15:0] response;
    wire         response_valid;
    wire         refused;
    wire  [15:0] test_fail;
    wire         test_pass;
    wire         test_done;

    citar_seq dut (.*);

    // ==========================================================================
    // Unknown output count
    // ==========================================================================

    localparam int OUTPUT_BITS = 60;

    wire [OUTPUT_BITS-1:0] outputs = {busy, CH, CEN, ROW, EVAL, READ, OE, response,
                                      response_valid, refused, test_fail, test_pass, test_done};

    function automatic int unknown_bits();
        int count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) count++;
        return count;
    endfunction

    // ==========================================================================
    // Sequence
    // ==========================================================================

    initial begin : sequence_main
        int unknown_before_reset;
        int unknown_in_reset;
        int unknown_outputs;
        int samples;

        // Before reset nothing is known, which shows that the count sees X.
        #SETTLE unknown_before_reset = unknown_bits();

        // reset with the clock and every other input at X
        rst_n = 1'b0;
        #SETTLE unknown_in_reset = unknown_bits();
        #(PERIOD) unknown_in_reset += unknown_bits();

        // reset with the clock running and the other inputs still at X
        clk = 1'b0;
        repeat (3) begin
            #(PERIOD / 2 - SETTLE) clk = 1'b1;
            #SETTLE unknown_in_reset += unknown_bits();
            #(PERIOD / 2 - SETTLE) clk = 1'b0;
            #SETTLE unknown_in_reset += unknown_bits();
        end

        // release between a falling and a rising edge, idle inputs
        #(PERIOD / 4 - SETTLE);
        start_read        = 1'b0;
        start_test        = 1'b0;
        request_challenge = 16'h0000;
        request_row       = 3'd0;
        votes             = 2'd0;
        RESP              = 16'hzzzz;
        rst_n             = 1'b1;
        #SETTLE unknown_outputs = unknown_bits();
        samples = 1;
        #(PERIOD / 4 - SETTLE);

        // each edge of the cycles after release
        repeat (CYCLES) begin
            clk = 1'b1;
            #SETTLE unknown_outputs += unknown_bits();
            #(PERIOD / 2 - SETTLE) clk = 1'b0;
            #SETTLE unknown_outputs += unknown_bits();
            #(PERIOD / 2 - SETTLE);
            samples += 2;
        end

        $display("output_bits = %0d", OUTPUT_BITS);
        $display("samples = %0d", samples);
        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("unknown_in_reset = %0d", unknown_in_reset);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
