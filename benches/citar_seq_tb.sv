// ==============================================================================
// citar_seq_tb.sv   Self-checking testbench of the CITAR sequencer
// ==============================================================================

`timescale 1ns / 1ps

module citar_seq_tb;

    // ==========================================================================
    // Settings
    // ==========================================================================

    localparam realtime     PERIOD    = 50.0;
    localparam realtime     SETTLE    = 1.0;
    localparam real         RESOLVE   = 20.0;
    localparam logic [15:0] TEST_ONE  = 16'hFF01;
    localparam logic [15:0] TEST_ZERO = 16'h01FF;
    localparam int          SEED      = 20240611;
    localparam real         NOISE_MF  = 40.0e-3;

    // ==========================================================================
    // Sequencer under test
    // ==========================================================================

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start_read;
    logic        start_test;
    logic [15:0] request_challenge;
    logic [2:0]  request_row;
    logic [1:0]  votes;
    wire         busy;
    wire  [15:0] CH;
    wire         CEN;
    wire  [2:0]  ROW;
    wire         EVAL;
    wire         READ;
    wire         OE;
    wire  [15:0] RESP;
    wire  [15:0] response;
    wire         response_valid;
    wire         refused;
    wire  [15:0] test_fail;
    wire         test_pass;
    wire         test_done;

    citar_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Macro
    // ==========================================================================

    wire  [15:0] macro_resp;
    wire  [15:0] noisy_resp;
    logic        use_noisy    = 1'b0;
    int          stuck_column = -1;
    logic        stuck_value  = 1'b0;

    citar_macro_model #(.SEED(SEED), .RESOLVE_NS(RESOLVE)) macro (
        .CH   (CH),
        .CEN  (CEN),
        .ROW  (ROW),
        .EVAL (EVAL),
        .READ (READ),
        .OE   (OE),
        .RESP (macro_resp)
    );

    // The same array with read noise of about the MF sigma, so that single
    // reads of a majority request differ.
    citar_macro_model #(.SEED(SEED), .RESOLVE_NS(RESOLVE), .NOISE(NOISE_MF)) noisy (
        .CH   (CH),
        .CEN  (CEN),
        .ROW  (ROW),
        .EVAL (EVAL),
        .READ (READ),
        .OE   (OE),
        .RESP (noisy_resp)
    );

    // A stuck column is forced on the bus only while the macro drives it, so
    // the sequencer still sees Z outside READ.
    for (genvar column = 0; column < 16; column++) begin : stuck_bus
        wire driven = use_noisy ? noisy_resp[column] : macro_resp[column];
        assign RESP[column] = (stuck_column == column && driven !== 1'bz) ? stuck_value : driven;
    end

    function automatic logic [15:0] with_stuck(input logic [15:0] word);
        if (stuck_column >= 0) word[stuck_column] = stuck_value;
        return word;
    endfunction

    function automatic logic [15:0] expected_word(input logic [2:0] row, input logic [15:0] challenge);
        return with_stuck(macro.expected(int'(row), challenge));
    endfunction

    // ==========================================================================
    // Check counting
    // ==========================================================================

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %0.1f ns  %s", $realtime, what);
        end
    endtask

    // ==========================================================================
    // Edge monitors
    // ==========================================================================

    realtime     last_rise       = -1.0;
    realtime     last_fall       = -1.0;
    realtime     cen_rise        = -1.0;
    realtime     cen_fall        = -1.0;
    realtime     eval_rise       = -1.0;
    realtime     read_rise       = -1.0;
    realtime     read_fall       = -1.0;
    realtime     capture_time    = -1.0;
    realtime     ch_time         = -1.0;
    realtime     row_time        = -1.0;
    int          ch_changes      = 0;
    int          ch_changes_old  = 0;
    int          row_changes     = 0;
    int          row_changes_old = 0;
    logic [15:0] ch_old          = 16'h0000;
    logic [2:0]  row_old         = 3'd0;
    int          off_edge        = 0;
    int          cen_off_edge    = 0;
    int          ch_off_edge     = 0;
    int          row_off_edge    = 0;
    int          eval_pulses     = 0;
    int          strobes         = 0;
    int          refusals        = 0;
    int          requests_lost   = 0;
    int          requests_stolen = 0;
    logic [15:0] captured [$];

    function automatic bit balanced(input logic [15:0] challenge);
        return challenge[7:0] != 8'h00 && $countones(challenge[7:0]) == $countones(challenge[15:8]);
    endfunction

    // Sampled ahead of the flop updates, so these hold the values just
    // before the latest rising edge. The words on RESP at the edges that end
    // READ are the ones the sequencer captures.
    logic request_taken;
    logic request_refused;
    logic busy_before;

    always @(posedge clk) begin
        last_rise       = $realtime;
        ch_old          = CH;
        row_old         = ROW;
        ch_changes_old  = ch_changes;
        row_changes_old = row_changes;
        if (READ === 1'b1) captured.push_back(RESP);
        request_taken   = rst_n === 1'b1 && busy === 1'b0
                          && (start_test === 1'b1 || (start_read === 1'b1 && balanced(request_challenge)));
        request_refused = rst_n === 1'b1 && busy === 1'b0 && start_test === 1'b0
                          && start_read === 1'b1 && !balanced(request_challenge);
        busy_before     = busy;
    end

    // A request raised while busy is low must be taken or refused at that
    // edge, and nothing else may start a read or pulse refused.
    always @(posedge clk) begin
        #SETTLE;
        if (rst_n === 1'b1) begin
            if (request_taken && busy !== 1'b1) begin
                requests_lost++;
                $display("FAIL  %0.1f ns  a request raised while busy was low was lost", $realtime);
            end
            if (!request_taken && busy_before === 1'b0 && busy === 1'b1) begin
                requests_stolen++;
                $display("FAIL  %0.1f ns  the sequencer started without a request", $realtime);
            end
            if (refused !== request_refused) begin
                requests_stolen++;
                $display("FAIL  %0.1f ns  refused = %b, expected %b", $realtime, refused, request_refused);
            end
        end
    end

    always @(negedge clk) last_fall = $realtime;

    always @(posedge CEN)            cen_rise     = $realtime;
    always @(negedge CEN)            cen_fall     = $realtime;
    always @(posedge EVAL)           eval_rise    = $realtime;
    always @(posedge READ)           read_rise    = $realtime;
    always @(negedge READ)           read_fall    = $realtime;
    always @(posedge response_valid) capture_time = $realtime;

    always @(posedge EVAL)           if (rst_n === 1'b1) eval_pulses++;
    always @(posedge response_valid) if (rst_n === 1'b1) strobes++;
    always @(posedge refused)        if (rst_n === 1'b1) refusals++;

    // CH and ROW may only change on the falling edge half a period into
    // PRECHARGE, with CEN low since the rising edge before it. Busy with CEN
    // low marks PRECHARGE.
    function automatic bit precharge_fall();
        return $realtime == last_fall && $realtime - last_rise == PERIOD / 2
               && busy === 1'b1 && CEN === 1'b0 && EVAL === 1'b0 && cen_fall <= last_rise;
    endfunction

    always @(CH) begin
        if (rst_n === 1'b1) begin
            ch_changes++;
            ch_time = $realtime;
            if (!precharge_fall()) begin
                ch_off_edge++;
                $display("FAIL  %0.1f ns  CH changed away from the falling edge inside PRECHARGE",
                         $realtime);
            end
        end
    end

    always @(ROW) begin
        if (rst_n === 1'b1) begin
            row_changes++;
            row_time = $realtime;
            if (!precharge_fall()) begin
                row_off_edge++;
                $display("FAIL  %0.1f ns  ROW changed away from the falling edge inside PRECHARGE",
                         $realtime);
            end
        end
    end

    always @(CEN) begin
        if (rst_n === 1'b1 && $realtime != last_rise) begin
            cen_off_edge++;
            $display("FAIL  %0.1f ns  CEN changed away from a rising clock edge", $realtime);
        end
    end

    always @(EVAL, READ, OE, busy, response, response_valid, refused,
             test_fail, test_pass, test_done) begin
        if (rst_n === 1'b1 && $realtime != last_rise) begin
            off_edge++;
            $display("FAIL  %0.1f ns  output changed away from a rising clock edge", $realtime);
        end
    end

    // ==========================================================================
    // Phase checks
    // ==========================================================================

    task automatic expect_pins(input string label, input logic cen_pin, input logic eval_pin,
                               input logic read_pin, input logic oe_pin, input logic busy_pin);
        check(CEN === cen_pin && EVAL === eval_pin && READ === read_pin && OE === oe_pin
              && busy === busy_pin,
              $sformatf("%s: CEN EVAL READ OE busy = %b %b %b %b %b, expected %b %b %b %b %b",
                        label, CEN, EVAL, READ, OE, busy,
                        cen_pin, eval_pin, read_pin, oe_pin, busy_pin));
    endtask

    // Entered at the falling edge inside PRECHARGE, left at the falling edge
    // after READ. A chained read starts on the edge that ends the read before
    // it, and only the last read of a request carries the strobe.
    task automatic follow_read(input string       label,
                               input logic [15:0] challenge,
                               input logic [2:0]  row,
                               input bit          chained,
                               input bit          last);
        logic [15:0] previous;
        int          changes_before;
        int          changes_applied;
        int          row_changes_before;
        int          row_changes_applied;
        realtime     precharge_start;
        realtime     configure_start;
        realtime     evaluate_start;
        realtime     read_start;
        realtime     read_end;

        previous           = ch_old;
        changes_before     = ch_changes_old;
        row_changes_before = row_changes_old;
        precharge_start    = last_rise;

        // CH and ROW are loaded on this falling edge, so the PRECHARGE checks
        // wait until they have settled.
        #SETTLE;
        expect_pins({label, " PRECHARGE"}, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
        check(response_valid === 1'b0 && refused === 1'b0, {label, " PRECHARGE: no strobe"});
        check(CH === challenge, $sformatf("%s PRECHARGE: CH = %h, expected %h", label, CH, challenge));
        check(ROW === row, $sformatf("%s PRECHARGE: ROW = %0d, expected %0d", label, ROW, row));
        if (challenge != previous) begin
            check(ch_changes == changes_before + 1, {label, ": CH changes once"});
            check(ch_time == precharge_start + PERIOD / 2,
                  {label, ": CH changes at the falling edge inside PRECHARGE"});
        end else begin
            check(ch_changes == changes_before, {label, ": CH holds for a repeated challenge"});
        end
        if (row != row_old) begin
            check(row_changes == row_changes_before + 1, {label, ": ROW changes once"});
            check(row_time == precharge_start + PERIOD / 2,
                  {label, ": ROW changes at the falling edge inside PRECHARGE"});
        end else begin
            check(row_changes == row_changes_before, {label, ": ROW holds for a repeated row"});
        end
        changes_applied     = ch_changes;
        row_changes_applied = row_changes;
        if (chained) check(cen_fall == precharge_start, {label, ": CEN falls at the start of PRECHARGE"});

        @(negedge clk);
        configure_start = last_rise;
        expect_pins({label, " CONFIGURE"}, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1);
        check(configure_start - precharge_start == PERIOD, {label, " PRECHARGE lasts one period"});
        check(cen_rise == configure_start, {label, ": CEN rises at the start of CONFIGURE"});
        check(CH === challenge && ROW === row, {label, " CONFIGURE: CH and ROW held"});
        check(ch_changes == changes_applied, {label, ": CH holds at the start of CONFIGURE"});
        check(row_changes == row_changes_applied, {label, ": ROW holds into CONFIGURE"});

        @(negedge clk);
        evaluate_start = last_rise;
        expect_pins({label, " EVALUATE"}, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1);
        check(eval_rise == evaluate_start, {label, ": EVAL rises at the start of EVALUATE"});
        check(cen_rise == configure_start, {label, ": CEN stays up into EVALUATE"});
        check(evaluate_start - configure_start == PERIOD, {label, " CONFIGURE lasts one period"});
        check(CH === challenge && ROW === row && ch_changes == changes_applied
              && row_changes == row_changes_applied,
              {label, " EVALUATE: CH and ROW held"});

        @(negedge clk);
        read_start = last_rise;
        expect_pins({label, " READ"}, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1);
        check(read_rise == read_start, {label, ": READ rises at the start of READ"});
        check(read_start - evaluate_start == PERIOD, {label, " EVALUATE lasts one period"});
        check(response_valid === 1'b0, {label, " READ: no strobe yet"});
        check(cen_rise == configure_start, {label, ": CEN stays up into READ"});
        check(CH === challenge && ROW === row && ch_changes == changes_applied
              && row_changes == row_changes_applied,
              {label, " READ: CH and ROW held since PRECHARGE"});

        @(negedge clk);
        read_end = last_rise;
        expect_pins({label, " after READ"}, 1'b0, 1'b0, 1'b0, 1'b0, !last);
        check(read_end - read_start == PERIOD, {label, " READ lasts one period"});
        check(read_fall == read_end, {label, ": READ falls one period after it rose"});
        check(cen_fall == read_end, {label, ": CEN falls on the edge ending READ"});
        if (last)
            check(response_valid === 1'b1 && capture_time == read_end,
                  {label, ": strobe on the edge ending the last READ"});
        else
            check(response_valid === 1'b0, {label, ": no strobe before the last READ"});

        // The next PRECHARGE of a chained read owns this falling edge, so CH
        // and ROW are checked only after the last read.
        if (last) begin
            check(CH === challenge && ROW === row, {label, ": CH and ROW stay applied"});
            check(ch_changes == changes_applied && row_changes == row_changes_applied,
                  {label, ": no other CH or ROW change"});
        end
    endtask

    // ==========================================================================
    // Requests
    // ==========================================================================

    // The request lines are scrambled after the accepting edge, so a read can
    // only pass if the sequencer holds its own copy.
    task automatic request_read(input logic [15:0] challenge, input logic [2:0] row,
                                input logic [1:0] vote_code);
        @(negedge clk);
        start_read        = 1'b1;
        request_challenge = challenge;
        request_row       = row;
        votes             = vote_code;
        @(negedge clk);
        start_read        = 1'b0;
        request_challenge = ~challenge;
        request_row       = ~row;
        votes             = ~vote_code;
    endtask

    task automatic request_test(input logic [2:0] row);
        @(negedge clk);
        start_test  = 1'b1;
        request_row = row;
        @(negedge clk);
        start_test  = 1'b0;
        request_row = ~row;
    endtask

    function automatic int read_count(input logic [1:0] vote_code);
        return vote_code == 2'd3 ? 5 : vote_code == 2'd2 ? 3 : 1;
    endfunction

    function automatic logic [15:0] majority_word(input int reads);
        logic [15:0] word;
        logic [15:0] read_word;
        int          ones;
        for (int column = 0; column < 16; column++) begin
            ones = 0;
            for (int index = 0; index < reads; index++) begin
                read_word = captured[index];
                ones += int'(read_word[column]);
            end
            word[column] = 2 * ones > reads;
        end
        return word;
    endfunction

    int          majority_requests = 0;
    int          majority_spread   = 0;

    task automatic run_majority(input string label, input logic [15:0] challenge, input logic [2:0] row,
                                input logic [1:0] vote_code);
        int          reads;
        int          pulses;
        int          strobes_before;
        logic [15:0] expected;

        reads          = read_count(vote_code);
        request_read(challenge, row, vote_code);
        pulses         = eval_pulses;
        strobes_before = strobes;
        captured.delete();
        for (int index = 0; index < reads; index++)
            follow_read($sformatf("%s read %0d", label, index + 1), challenge, row, index > 0,
                        index == reads - 1);
        check(eval_pulses - pulses == reads && captured.size() == reads,
              $sformatf("%s: %0d EVAL pulses and %0d captures, expected %0d", label,
                        eval_pulses - pulses, captured.size(), reads));
        check(strobes - strobes_before == 1, {label, ": one strobe for the request"});
        check(test_done === 1'b0, {label, ": test_done cleared by a read"});
        expected = use_noisy ? majority_word(reads) : expected_word(row, challenge);
        check(response === expected,
              $sformatf("%s: response = %h, expected %h", label, response, expected));
        if (use_noisy && reads > 1) begin
            majority_requests++;
            for (int index = 1; index < reads; index++)
                if (captured[index] !== captured[0]) begin
                    majority_spread++;
                    break;
                end
        end
    endtask

    task automatic run_read(input string label, input logic [15:0] challenge, input logic [2:0] row);
        run_majority(label, challenge, row, 2'd0);
    endtask

    // The strobe comes once, after T0, with the T0 word on response.
    task automatic run_test(input string label, input logic [2:0] row, input logic [15:0] expected_fail);
        int strobes_before;
        strobes_before = strobes;
        request_test(row);
        check(test_done === 1'b0, {label, ": done cleared by the request"});
        follow_read({label, " T1"}, TEST_ONE, row, 1'b0, 1'b0);
        check(test_done === 1'b0, {label, ": not done after T1"});
        follow_read({label, " T0"}, TEST_ZERO, row, 1'b1, 1'b1);
        check(test_done === 1'b1, {label, ": done after T0"});
        check(strobes - strobes_before == 1, {label, ": one strobe for the request"});
        check(response === with_stuck(16'h0000),
              $sformatf("%s: response = %h, expected the T0 word", label, response));
        check(test_fail === expected_fail,
              $sformatf("%s: fail vector = %h, expected %h", label, test_fail, expected_fail));
        check(test_pass === (expected_fail == 16'h0000),
              $sformatf("%s: pass = %b", label, test_pass));
    endtask

    // A refused read pulses refused on the edge that samples it and leaves
    // every macro pin where it was.
    task automatic run_refused(input string label, input logic [15:0] challenge, input logic [2:0] row);
        int          pulses;
        int          strobes_before;
        int          changes_before;
        int          row_changes_before;

        pulses             = eval_pulses;
        strobes_before     = strobes;
        changes_before     = ch_changes;
        row_changes_before = row_changes;
        request_read(challenge, row, 2'd3);
        check(refused === 1'b1 && response_valid === 1'b0,
              $sformatf("%s: refused = %b, response_valid = %b", label, refused, response_valid));
        expect_pins({label, " refused"}, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
        repeat (2) begin
            @(negedge clk);
            check(refused === 1'b0, {label, ": refused lasts one cycle"});
            expect_pins({label, " after refusal"}, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
        end
        check(eval_pulses == pulses && strobes == strobes_before, {label, ": no EVAL and no strobe"});
        check(ch_changes == changes_before && row_changes == row_changes_before,
              {label, ": CH and ROW untouched"});
    endtask

    // challenge with the given ones on the left and on the right
    int random_state = SEED;

    function automatic logic [15:0] spread_challenge(input int left, input int right);
        logic [15:0] word;
        int          bit_index;
        word = 16'h0000;
        while ($countones(word[7:0]) < left) begin
            bit_index = $unsigned($random(random_state)) % 8;
            word[bit_index] = 1'b1;
        end
        while ($countones(word[15:8]) < right) begin
            bit_index = $unsigned($random(random_state)) % 8;
            word[8 + bit_index] = 1'b1;
        end
        return word;
    endfunction

    task automatic idle_cycles(input string label, input int cycles);
        logic [15:0] held;
        logic [2:0]  held_row;
        held     = CH;
        held_row = ROW;
        repeat (cycles) begin
            @(negedge clk);
            expect_pins({label, " idle"}, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
            check(response_valid === 1'b0 && refused === 1'b0, {label, " idle: strobe lasts one cycle"});
            check(CH === held && ROW === held_row, {label, " idle: challenge and row stay applied"});
        end
    endtask

    // Icarus misreads $isunknown on a concatenation, so the outputs are
    // copied into plain vectors first.
    task automatic check_known(input string label);
        logic [23:0] macro_pins;
        logic [18:0] read_outputs;
        logic [17:0] test_outputs;
        macro_pins   = {CH, CEN, ROW, EVAL, READ, OE};
        read_outputs = {busy, response, response_valid, refused};
        test_outputs = {test_fail, test_pass, test_done};
        check(!$isunknown(macro_pins), {label, ": macro pins known"});
        check(!$isunknown(read_outputs), {label, ": read outputs known"});
        check(!$isunknown(test_outputs), {label, ": test outputs known"});
    endtask

    // In reset every output holds its reset value and busy is high. After
    // the release busy stays high for two rising edges and falls on the third.
    task automatic check_reset_values(input string label);
        expect_pins({label, " in reset"}, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
        check(CH === 16'h0000 && ROW === 3'd0 && response === 16'h0000 && response_valid === 1'b0
              && refused === 1'b0 && test_fail === 16'h0000 && test_pass === 1'b0 && test_done === 1'b0,
              {label, ": reset values"});
    endtask

    task automatic release_reset(input string label, input bit request_in_release);
        int pulses;
        pulses = eval_pulses;
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        for (int edge_index = 1; edge_index <= 2; edge_index++) begin
            if (request_in_release) begin
                start_read        = 1'b1;
                request_challenge = 16'h0F0F;
                request_row       = 3'd1;
                votes             = 2'd0;
            end
            @(negedge clk);
            check(busy === 1'b1, $sformatf("%s: busy high after rising edge %0d of the release",
                                          label, edge_index));
            expect_pins($sformatf("%s release %0d", label, edge_index), 1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
        end
        start_read = 1'b0;
        @(negedge clk);
        check(busy === 1'b0, {label, ": busy falls on the third rising edge of the release"});
        check(eval_pulses == pulses, {label, ": nothing taken while busy"});
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    initial begin : sequence_main
        int          seed;
        int          pulses;
        int          strobes_before;
        logic [15:0] challenge;
        logic [2:0]  row;

        seed = SEED;

        // test words of the macro itself, and rows that differ, so a wrong
        // ROW cannot pass unseen
        for (int index = 0; index < 8; index++) begin
            check(macro.expected(index, TEST_ONE) === 16'hFFFF,
                  $sformatf("macro: T1 on row %0d reads all ones", index));
            check(macro.expected(index, TEST_ZERO) === 16'h0000,
                  $sformatf("macro: T0 on row %0d reads all zeros", index));
        end
        check(macro.expected(0, 16'h0F0F) !== macro.expected(1, 16'h0F0F)
              || macro.expected(0, 16'h0FF0) !== macro.expected(1, 16'h0FF0),
              "macro: rows 0 and 1 answer A and B differently");

        rst_n             = 1'b1;
        start_read        = 1'b0;
        start_test        = 1'b0;
        request_challenge = 16'h0000;
        request_row       = 3'd0;
        votes             = 2'd0;

        // reset, asserted between edges and released between edges
        #1 rst_n = 1'b0;
        #1 check_known("reset asserted");
        check_reset_values("reset asserted");
        repeat (2) @(negedge clk);
        release_reset("first reset", 1'b0);
        check_known("reset released");
        idle_cycles("after reset", 2);
        check_known("idle after reset");

        // reads of the row bench
        run_read("read A", 16'h0F0F, 3'd0);
        idle_cycles("read A", 2);
        run_read("read B", 16'h0FF0, 3'd0);
        run_read("read C", 16'h0101, 3'd0);
        run_read("repeat C", 16'h0101, 3'd0);

        // Random reads over all rows use balanced challenges, since the
        // sequencer refuses the others.
        for (int index = 0; index < 12; index++) begin
            do challenge = 16'($random(seed));
            while (!balanced(challenge));
            row = 3'($random(seed));
            run_read($sformatf("random %0d", index), challenge, row);
        end

        // request while busy is ignored
        request_read(16'h1224, 3'd6, 2'd0);
        start_read        = 1'b1;
        request_challenge = 16'hBEEF;
        request_row       = 3'd1;
        follow_read("busy request", 16'h1224, 3'd6, 1'b0, 1'b1);
        check(response === expected_word(3'd6, 16'h1224), "busy request: response of the first request");
        start_read = 1'b0;
        idle_cycles("busy request", 2);

        // unbalanced reads at every difference of ones, each followed by a good read
        for (int difference = -8; difference <= 8; difference++) begin
            if (difference == 0) continue;
            if (difference > 0)
                challenge = spread_challenge((8 - difference) / 2, (8 - difference) / 2 + difference);
            else
                challenge = spread_challenge((8 + difference) / 2 - difference, (8 + difference) / 2);
            check($countones(challenge[15:8]) - $countones(challenge[7:0]) == difference,
                  $sformatf("refusal case: %h has right less left %0d", challenge, difference));
            run_refused($sformatf("refused %h", challenge), challenge, 3'($random(seed)));
            run_read($sformatf("read after refused %h", challenge), 16'h3C3C, 3'd2);
        end
        run_refused("no inverter", 16'h0000, 3'd4);
        run_read("read after no inverter", 16'h0F0F, 3'd4);
        run_refused("all eight left", 16'h00FF, 3'd5);
        run_refused("all eight right", 16'hFF00, 3'd5);
        run_read("read after all eight on one side", 16'h0FF0, 3'd5);

        // majority reads, noise-free and then with read noise
        run_majority("three votes", 16'h0F0F, 3'd1, 2'd2);
        run_majority("five votes", 16'h0FF0, 3'd3, 2'd3);
        run_majority("votes 1", 16'h0101, 3'd2, 2'd1);
        use_noisy = 1'b1;
        for (int index = 0; index < 6; index++) begin
            do challenge = 16'($random(seed));
            while (!balanced(challenge));
            row = 3'($random(seed));
            run_majority($sformatf("noisy five votes %0d", index), challenge, row, 2'd3);
            run_majority($sformatf("noisy three votes %0d", index), challenge, row, 2'd2);
        end
        check(majority_spread > 0, $sformatf("noisy reads differed in %0d of %0d majority requests",
                                            majority_spread, majority_requests));
        use_noisy = 1'b0;

        // test mode on a good row, then one stuck column each way; votes is ignored
        votes = 2'd3;
        run_test("test row 5", 3'd5, 16'h0000);
        idle_cycles("test row 5", 1);
        stuck_column = 9;
        stuck_value  = 1'b0;
        run_test("test column 9 stuck at 0", 3'd0, 16'h0200);
        stuck_column = 2;
        stuck_value  = 1'b1;
        run_test("test column 2 stuck at 1", 3'd3, 16'h0004);
        stuck_column = -1;
        run_read("read after test", 16'hA5C3, 3'd7);

        // both requests in one cycle: the test wins and the read is dropped
        for (int index = 0; index < 2; index++) begin
            pulses         = eval_pulses;
            strobes_before = strobes;
            @(negedge clk);
            start_read        = 1'b1;
            start_test        = 1'b1;
            request_challenge = index == 0 ? 16'h0F0F : 16'h0F00;
            request_row       = 3'd6;
            votes             = 2'd3;
            @(negedge clk);
            start_read        = 1'b0;
            start_test        = 1'b0;
            request_row       = 3'd1;
            check(refused === 1'b0, "both requests: no refusal");
            follow_read("both requests T1", TEST_ONE, 3'd6, 1'b0, 1'b0);
            follow_read("both requests T0", TEST_ZERO, 3'd6, 1'b1, 1'b1);
            check(test_done === 1'b1 && test_pass === 1'b1, "both requests: test done and passed");
            check(eval_pulses - pulses == 2 && strobes - strobes_before == 1,
                  "both requests: two EVAL pulses and one strobe");
            idle_cycles("both requests", 3);
        end

        // reset in the middle of a five-vote read
        strobes_before = strobes;
        request_read(16'h5A5A, 3'd2, 2'd3);
        follow_read("reset during majority read 1", 16'h5A5A, 3'd2, 1'b0, 1'b0);
        @(negedge clk);
        #5 check(CEN === 1'b1, "reset during a majority read: CEN up in CONFIGURE of read 2");
        rst_n = 1'b0;
        #1 check_known("reset during a majority read");
        check_reset_values("reset during a majority read");
        @(negedge clk);
        check_reset_values("reset held");
        release_reset("second reset", 1'b1);
        check(strobes == strobes_before, "reset during a majority read: no strobe");
        idle_cycles("after second reset", 2);
        check_known("after second reset");
        run_read("read after reset", 16'h0F0F, 3'd4);

        check(off_edge == 0, "every output but CH and ROW changes on a rising clock edge");
        check(cen_off_edge == 0, "CEN changes only on rising clock edges");
        check(ch_off_edge == 0, "CH changes only at the falling edge inside PRECHARGE");
        check(row_off_edge == 0, "ROW changes only at the falling edge inside PRECHARGE");
        check(requests_lost == 0, "no request raised while busy was low was lost");
        check(requests_stolen == 0, "no read started and no refusal without its request");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

endmodule
