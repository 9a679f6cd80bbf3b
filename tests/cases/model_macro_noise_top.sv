// ==============================================================================
// model_macro_noise_top.sv   Noise parameter of the CITAR macro model
// ==============================================================================

`timescale 1ns / 1ps

module model_macro_noise_top;

    localparam realtime     PHASE     = 50.0;
    localparam int          READS     = 20;
    localparam logic [15:0] CHALLENGE = 16'h0FF0;

    logic [15:0] CH   = 16'h0000;
    logic        CEN  = 1'b0;
    logic [2:0]  ROW  = 3'd0;
    logic        EVAL = 1'b0;
    logic        READ = 1'b0;
    logic        OE   = 1'b0;
    wire  [15:0] quiet_resp;
    wire  [15:0] noisy_resp;

    // same cells, one with 30 mV of MF noise a read
    citar_macro_model #(.SEED(7))              quiet (.CH, .CEN, .ROW, .EVAL, .READ, .OE, .RESP(quiet_resp));
    citar_macro_model #(.SEED(7), .NOISE(0.03)) noisy (.CH, .CEN, .ROW, .EVAL, .READ, .OE, .RESP(noisy_resp));

    logic [15:0] quiet_word;
    logic [15:0] noisy_word;
    int          quiet_changes = 0;
    int          noisy_changes = 0;
    int          passed        = 0;
    int          failed        = 0;

    task automatic read_once();
        CEN = 1'b0; EVAL = 1'b0; READ = 1'b0; OE = 1'b0;
        #(PHASE / 2);
        CH = CHALLENGE;
        #(PHASE / 2);
        CEN = 1'b1;
        #(PHASE);
        EVAL = 1'b1;
        #(PHASE);
        READ = 1'b1; OE = 1'b1;
        #(PHASE - 1.0);
    endtask

    initial begin
        for (int read = 0; read < READS; read++) begin
            read_once();
            if (read > 0) begin
                quiet_changes += $countones(quiet_resp ^ quiet_word);
                noisy_changes += $countones(noisy_resp ^ noisy_word);
            end
            quiet_word = quiet_resp;
            noisy_word = noisy_resp;
            if ($isunknown(quiet_resp) || $isunknown(noisy_resp)) begin
                failed++;
                $display("FAIL read %0d: RESP %h %h", read, quiet_resp, noisy_resp);
            end
            #1.0;
        end

        if (quiet_changes == 0) passed++;
        else begin failed++; $display("FAIL the quiet macro changed %0d bits", quiet_changes); end
        if (noisy_changes > 0) passed++;
        else begin failed++; $display("FAIL the noisy macro never changed a bit"); end
        if (quiet.expected(0, CHALLENGE) === noisy.expected(0, CHALLENGE)) passed++;
        else begin failed++; $display("FAIL the two macros hold different cells"); end

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
