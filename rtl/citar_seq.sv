// ==============================================================================
// citar_seq.sv   Read and test-mode sequencer of the CITAR macro
// ==============================================================================

`timescale 1ns / 1ps

module citar_seq (
    input  logic        clk,
    input  logic        rst_n,

    // requests
    input  logic        start_read,
    input  logic        start_test,
    input  logic [15:0] request_challenge,
    input  logic [2:0]  request_row,
    input  logic [1:0]  votes,
    output logic        busy,

    // macro pins
    output logic [15:0] CH,
    output logic        CEN,
    output logic [2:0]  ROW,
    output logic        EVAL,
    output logic        READ,
    output logic        OE,
    input  logic [15:0] RESP,

    // results
    output logic [15:0] response,
    output logic        response_valid,
    output logic        refused,
    output logic [15:0] test_fail,
    output logic        test_pass,
    output logic        test_done
);

    // ==========================================================================
    // Constants and state
    // ==========================================================================

    localparam logic [15:0] TEST_ONE  = 16'hFF01;
    localparam logic [15:0] TEST_ZERO = 16'h01FF;

    typedef enum logic [2:0] {
        PHASE_IDLE,
        PHASE_PRECHARGE,
        PHASE_CONFIGURE,
        PHASE_EVALUATE,
        PHASE_READ
    } phase_t;

    phase_t      phase;
    phase_t      phase_next;
    logic [1:0]  release_sync;
    logic        reset_n;
    logic        test_active;
    logic        test_second;
    logic [15:0] challenge_accepted;
    logic [2:0]  row_accepted;
    logic [2:0]  reads_left;
    logic [1:0]  majority;
    logic [2:0]  ones [16];

    // ==========================================================================
    // Reset release
    // ==========================================================================

    // rst_n clears everything at once. Its release reaches the other flops
    // two edges later, so it needs no timing against the clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // ==========================================================================
    // Request decode
    // ==========================================================================

    function automatic logic [3:0] popcount(input logic [7:0] bits);
        logic [3:0] count;
        count = 4'd0;
        for (int index = 0; index < 8; index++)
            count = count + {3'd0, bits[index]};
        return count;
    endfunction

    // A read must enable as many inverters on the right as on the left, and
    // at least one, or its response follows from the popcount alone.
    logic balanced;
    logic idle;
    logic take_test;
    logic take_read;
    logic refuse;

    assign balanced  = request_challenge[7:0] != 8'h00
                       && popcount(request_challenge[7:0]) == popcount(request_challenge[15:8]);
    assign idle      = phase == PHASE_IDLE && !busy;
    assign take_test = idle && start_test;
    assign take_read = idle && start_read && !start_test && balanced;
    assign refuse    = idle && start_read && !start_test && !balanced;

    // ==========================================================================
    // Phase sequence
    // ==========================================================================

    always_comb begin
        phase_next = phase;
        case (phase)
            PHASE_IDLE:      if (take_read || take_test) phase_next = PHASE_PRECHARGE;
            PHASE_PRECHARGE: phase_next = PHASE_CONFIGURE;
            PHASE_CONFIGURE: phase_next = PHASE_EVALUATE;
            PHASE_EVALUATE:  phase_next = PHASE_READ;
            PHASE_READ:      if (test_active ? !test_second : reads_left != 3'd0) phase_next = PHASE_PRECHARGE;
                             else                                                 phase_next = PHASE_IDLE;
            default:         phase_next = PHASE_IDLE;
        endcase
    end

    // ==========================================================================
    // Registers
    // ==========================================================================

    // Macro controls other than CH and ROW are decoded from phase_next into
    // flops, so they change on the rising edge and cannot glitch.
    //
    // CEN is dropped for every PRECHARGE and while idle. A stack node inside
    // the cell keeps a charge set by the previous challenge unless each
    // enabled switch is turned on afresh in every read.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase              <= PHASE_IDLE;
            busy               <= 1'b1;
            EVAL               <= 1'b0;
            READ               <= 1'b0;
            OE                 <= 1'b0;
            CEN                <= 1'b0;
            challenge_accepted <= 16'h0000;
            row_accepted       <= 3'd0;
            reads_left         <= 3'd0;
            majority           <= 2'd1;
            response           <= 16'h0000;
            response_valid     <= 1'b0;
            refused            <= 1'b0;
            test_active        <= 1'b0;
            test_second        <= 1'b0;
            test_fail          <= 16'h0000;
            test_pass          <= 1'b0;
            test_done          <= 1'b0;
            for (int column = 0; column < 16; column++) ones[column] <= 3'd0;
        end else begin
            phase          <= phase_next;
            busy           <= (phase_next != PHASE_IDLE);
            CEN            <= (phase_next == PHASE_CONFIGURE) || (phase_next == PHASE_EVALUATE)
                              || (phase_next == PHASE_READ);
            EVAL           <= (phase_next == PHASE_EVALUATE) || (phase_next == PHASE_READ);
            READ           <= (phase_next == PHASE_READ);
            OE             <= (phase_next == PHASE_READ);
            response_valid <= 1'b0;
            refused        <= refuse;

            // edge that starts PRECHARGE of a new request
            if (take_test) begin
                challenge_accepted <= TEST_ONE;
                row_accepted       <= request_row;
                reads_left         <= 3'd0;
                test_active        <= 1'b1;
                test_second        <= 1'b0;
                test_fail          <= 16'h0000;
                test_pass          <= 1'b0;
                test_done          <= 1'b0;
            end else if (take_read) begin
                challenge_accepted <= request_challenge;
                row_accepted       <= request_row;
                test_done          <= 1'b0;
                case (votes)
                    2'd2:    begin reads_left <= 3'd2; majority <= 2'd2; end
                    2'd3:    begin reads_left <= 3'd4; majority <= 2'd3; end
                    default: begin reads_left <= 3'd0; majority <= 2'd1; end
                endcase
                for (int column = 0; column < 16; column++) ones[column] <= 3'd0;
            end

            // edge that ends READ, and starts the next PRECHARGE of a chain
            if (phase == PHASE_READ) begin
                if (test_active && !test_second) begin
                    challenge_accepted <= TEST_ZERO;
                    test_fail          <= ~RESP;
                    test_second        <= 1'b1;
                end else if (test_active) begin
                    response       <= RESP;
                    response_valid <= 1'b1;
                    test_fail      <= test_fail | RESP;
                    test_pass      <= ((test_fail | RESP) == 16'h0000);
                    test_done      <= 1'b1;
                    test_active    <= 1'b0;
                end else if (reads_left != 3'd0) begin
                    reads_left <= reads_left - 3'd1;
                    for (int column = 0; column < 16; column++)
                        ones[column] <= ones[column] + {2'd0, RESP[column]};
                end else begin
                    for (int column = 0; column < 16; column++)
                        response[column] <= ones[column] + {2'd0, RESP[column]} >= {1'b0, majority};
                    response_valid <= 1'b1;
                end
            end
        end
    end

    // ==========================================================================
    // Challenge and row select
    // ==========================================================================

    // CH and ROW are loaded on the falling edge inside PRECHARGE, half a
    // period after CEN has dropped. The macro gates every challenge line with
    // CEN (CG = CH AND CEN) and the row select, so a change on the rising
    // edge that drops CEN could pulse a line while CEN is still high inside
    // the drivers.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            CH  <= 16'h0000;
            ROW <= 3'd0;
        end else if (phase == PHASE_PRECHARGE) begin
            CH  <= challenge_accepted;
            ROW <= row_accepted;
        end
    end

endmodule
