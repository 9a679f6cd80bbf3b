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

    // ==========================================================================
    // Sequencer under test
    // ==========================================================================

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start_read;
    logic        start_test;
    logic [15:0] request_challenge;
    logic [2:0]  request_row;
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
    wire  [15:0] test_fail;
    wire         test_pass;
    wire         test_done;

    citar_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Macro
    // ==========================================================================

    wire  [15:0] macro_resp;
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

    // A stuck column is forced on the bus only while the macro drives it, so
    // the sequencer still sees Z outside READ.
    for (genvar column = 0; column < 16; column++) begin : stuck_bus
        assign RESP[column] = (stuck_column == column && macro_resp[column] !== 1'bz)
                              ? stuck_value : macro_resp[column];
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

    // Sampled ahead of the flop updates, so these hold CH and ROW as they
    // were just before the latest rising edge.
    always @(posedge clk) begin
        last_rise       = $realtime;
        ch_old          = CH;
        row_old         = ROW;
        ch_changes_old  = ch_changes;
        row_changes_old = row_changes;
    end

    always @(negedge clk) last_fall = $realtime;

    always @(posedge CEN)            cen_rise     = $realtime;
    always @(negedge CEN)            cen_fall     = $realtime;
    always @(posedge EVAL)           eval_rise    = $realtime;
    always @(posedge READ)           read_rise    = $realtime;
    always @(negedge READ)           read_fall    = $realtime;
    always @(posedge response_valid) capture_time = $realtime;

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

    always @(EVAL, READ, OE, busy, response, response_valid,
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
    // after READ. A chained read starts in the cycle that carries the strobe
    // of the read before it, and its PRECHARGE edge also ends that read.
    task automatic follow_read(input string       label,
                               input logic [15:0] challenge,
                               input logic [2:0]  row,
                               input logic [15:0] expected,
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
        check(response_valid === chained, {label, " PRECHARGE: strobe only after a chained read"});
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
        check(response_valid === 1'b1 && capture_time == read_end,
              {label, ": strobe on the edge ending READ"});
        check(response === expected,
              $sformatf("%s: response = %h, expected %h", label, response, expected));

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
    task automatic request_read(input logic [15:0] challenge, input logic [2:0] row);
        @(negedge clk);
        start_read        = 1'b1;
        request_challenge = challenge;
        request_row       = row;
        @(negedge clk);
        start_read        = 1'b0;
        request_challenge = ~challenge;
        request_row       = ~row;
    endtask

    task automatic request_test(input logic [2:0] row);
        @(negedge clk);
        start_test  = 1'b1;
        request_row = row;
        @(negedge clk);
        start_test  = 1'b0;
        request_row = ~row;
    endtask

    task automatic run_read(input string label, input logic [15:0] challenge, input logic [2:0] row);
        request_read(challenge, row);
        follow_read(label, challenge, row, expected_word(row, challenge), 1'b0, 1'b1);
    endtask

    task automatic run_test(input string label, input logic [2:0] row, input logic [15:0] expected_fail);
        request_test(row);
        check(test_done === 1'b0, {label, ": done cleared by the request"});
        follow_read({label, " T1"}, TEST_ONE, row, with_stuck(16'hFFFF), 1'b0, 1'b0);
        check(test_done === 1'b0, {label, ": not done after T1"});
        follow_read({label, " T0"}, TEST_ZERO, row, with_stuck(16'h0000), 1'b1, 1'b1);
        check(test_done === 1'b1, {label, ": done after T0"});
        check(test_fail === expected_fail,
              $sformatf("%s: fail vector = %h, expected %h", label, test_fail, expected_fail));
        check(test_pass === (expected_fail == 16'h0000),
              $sformatf("%s: pass = %b", label, test_pass));
    endtask

    task automatic idle_cycles(input string label, input int cycles);
        logic [15:0] held;
        logic [2:0]  held_row;
        held     = CH;
        held_row = ROW;
        repeat (cycles) begin
            @(negedge clk);
            expect_pins({label, " idle"}, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
            check(response_valid === 1'b0, {label, " idle: strobe lasts one cycle"});
            check(CH === held && ROW === held_row, {label, " idle: challenge and row stay applied"});
        end
    endtask

    // Icarus misreads $isunknown on a concatenation, so the outputs are
    // copied into plain vectors first.
    task automatic check_known(input string label);
        logic [23:0] macro_pins;
        logic [17:0] read_outputs;
        logic [17:0] test_outputs;
        macro_pins   = {CH, CEN, ROW, EVAL, READ, OE};
        read_outputs = {busy, response, response_valid};
        test_outputs = {test_fail, test_pass, test_done};
        check(!$isunknown(macro_pins), {label, ": macro pins known"});
        check(!$isunknown(read_outputs), {label, ": read outputs known"});
        check(!$isunknown(test_outputs), {label, ": test outputs known"});
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    initial begin : sequence_main
        int          seed;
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

        // reset, asserted between edges and released between edges
        #1 rst_n = 1'b0;
        #1 check_known("reset asserted");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        check_known("reset released");
        check(CH === 16'h0000 && CEN === 1'b0 && ROW === 3'd0 && busy === 1'b0
              && test_done === 1'b0, "reset values");
        idle_cycles("after reset", 2);
        check_known("idle after reset");

        // reads of the row bench
        run_read("read A", 16'h0F0F, 3'd0);
        idle_cycles("read A", 2);
        run_read("read B", 16'h0FF0, 3'd0);
        run_read("read C", 16'h0101, 3'd0);
        run_read("repeat C", 16'h0101, 3'd0);

        // Random reads over all rows use balanced challenges, since an
        // unbalanced one pulls every row towards all ones or all zeros.
        for (int index = 0; index < 12; index++) begin
            do challenge = 16'($random(seed));
            while (challenge[7:0] == 8'h00 || $countones(challenge[7:0]) != $countones(challenge[15:8]));
            row = 3'($random(seed));
            run_read($sformatf("random %0d", index), challenge, row);
        end

        // request while busy is ignored
        request_read(16'h1234, 3'd6);
        start_read        = 1'b1;
        request_challenge = 16'hBEEF;
        request_row       = 3'd1;
        follow_read("busy request", 16'h1234, 3'd6,
                    expected_word(3'd6, 16'h1234), 1'b0, 1'b1);
        start_read = 1'b0;
        idle_cycles("busy request", 2);

        // test mode on a good row, then one stuck column each way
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

        // reset in the middle of a read
        request_read(16'h5A5A, 3'd2);
        @(negedge clk);
        #5 check(CEN === 1'b1, "reset during a read: CEN up in CONFIGURE");
        rst_n = 1'b0;
        #1 check_known("reset during a read");
        expect_pins("reset during a read", 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
        check(CH === 16'h0000 && ROW === 3'd0 && response_valid === 1'b0,
              "reset during a read: reset values");
        @(negedge clk);
        rst_n = 1'b1;
        idle_cycles("after second reset", 2);
        check_known("after second reset");
        run_read("read after reset", 16'h0F0F, 3'd4);

        check(off_edge == 0, "every output but CH and ROW changes on a rising clock edge");
        check(cen_off_edge == 0, "CEN changes only on rising clock edges");
        check(ch_off_edge == 0, "CH changes only at the falling edge inside PRECHARGE");
        check(row_off_edge == 0, "ROW changes only at the falling edge inside PRECHARGE");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

endmodule

