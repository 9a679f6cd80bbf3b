// ==============================================================================
// row_host.sv   Sequencer host for the transistor row bench
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim takes the ports in declaration order, inputs first, then outputs,
// and every vector most significant bit first. Each port must stay within
// 32 bits.
module row_host (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] RESP,

    output logic [15:0] CH,
    output logic        CEN,
    output logic [2:0]  ROW,
    output logic        EVAL,
    output logic        READ,
    output logic        OE,
    output logic [15:0] response_a,
    output logic [15:0] response_b,
    output logic [15:0] response_c,
    output logic [15:0] response_d,
    output logic        test_pass,
    output logic [15:0] test_fail,
    output logic        done
);

    // ==========================================================================
    // Request list
    // ==========================================================================

    // C and D each follow a test request, which leaves RESP at 0x0000, the
    // history that costs the read buffers the most.
    localparam logic [15:0] CHALLENGE_A = 16'h0F0F;
    localparam logic [15:0] CHALLENGE_B = 16'h0FF0;
    localparam logic [15:0] CHALLENGE_C = 16'h0180;
    localparam logic [15:0] CHALLENGE_D = 16'h0101;
    localparam logic [2:0]  BENCH_ROW   = 3'd0;

    typedef enum logic [2:0] {
        STEP_READ_A,
        STEP_READ_B,
        STEP_TEST_FIRST,
        STEP_READ_C,
        STEP_TEST_SECOND,
        STEP_READ_D,
        STEP_FINISHED
    } step_t;

    step_t       step;
    logic        issued;
    logic        start_read;
    logic        start_test;
    logic [15:0] request_challenge;
    logic        busy;
    logic [15:0] response;
    logic        response_valid;
    logic        test_done;
    logic        test_request;
    logic        sequencer_pass;
    logic [15:0] sequencer_fail;
    logic [1:0]  tests_passed;

    always_comb begin
        case (step)
            STEP_READ_A: request_challenge = CHALLENGE_A;
            STEP_READ_B: request_challenge = CHALLENGE_B;
            STEP_READ_C: request_challenge = CHALLENGE_C;
            default:     request_challenge = CHALLENGE_D;
        endcase
    end

    assign test_request = (step == STEP_TEST_FIRST) || (step == STEP_TEST_SECOND);
    assign test_pass    = (tests_passed == 2'd2);

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    citar_seq sequencer (
        .clk               (clk),
        .rst_n             (rst_n),
        .start_read        (start_read),
        .start_test        (start_test),
        .request_challenge (request_challenge),
        .request_row       (BENCH_ROW),
        .votes             (2'd0),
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
        .refused           (),
        .test_fail         (sequencer_fail),
        .test_pass         (sequencer_pass),
        .test_done         (test_done)
    );

    // ==========================================================================
    // Request stepping
    // ==========================================================================

    // A test request ends on its one strobe, after T0, with test_done set.
    // test_pass and test_fail gather both test requests.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= STEP_READ_A;
            issued       <= 1'b0;
            start_read   <= 1'b0;
            start_test   <= 1'b0;
            response_a   <= 16'h0000;
            response_b   <= 16'h0000;
            response_c   <= 16'h0000;
            response_d   <= 16'h0000;
            tests_passed <= 2'd0;
            test_fail    <= 16'h0000;
            done         <= 1'b0;
        end else begin
            start_read <= 1'b0;
            start_test <= 1'b0;

            if (step != STEP_FINISHED && !issued && !busy) begin
                issued <= 1'b1;
                if (test_request) start_test <= 1'b1;
                else              start_read <= 1'b1;
            end

            if (issued && response_valid && (!test_request || test_done)) begin
                issued <= 1'b0;
                case (step)
                    STEP_READ_A: begin
                        response_a <= response;
                        step       <= STEP_READ_B;
                    end
                    STEP_READ_B: begin
                        response_b <= response;
                        step       <= STEP_TEST_FIRST;
                    end
                    STEP_TEST_FIRST: begin
                        tests_passed <= tests_passed + {1'b0, sequencer_pass};
                        test_fail    <= test_fail | sequencer_fail;
                        step         <= STEP_READ_C;
                    end
                    STEP_READ_C: begin
                        response_c <= response;
                        step       <= STEP_TEST_SECOND;
                    end
                    STEP_TEST_SECOND: begin
                        tests_passed <= tests_passed + {1'b0, sequencer_pass};
                        test_fail    <= test_fail | sequencer_fail;
                        step         <= STEP_READ_D;
                    end
                    STEP_READ_D: begin
                        response_d <= response;
                        step       <= STEP_FINISHED;
                        done       <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
