// ---------------------------------------------------------------------------
// tb_tgc_seq.sv  self-checking bench of the time-gain sequencer
// ---------------------------------------------------------------------------
// Two judges run at once: a cycle model (ramp position n since the last start
// edge) compared after every clock edge, and the directed dwell checks below.
// Prints checks, failures and unknowns (X or Z output bits once reset is
// applied), the checks and failures of the START restart cases alone
// (restart in the ramp, in the hold, START held high), and those of az alone;
// exits non-zero on any failure (with +figures: prints the counts and ends
// normally).
`timescale 1ns/1ps

module tb_tgc_seq;

    localparam real TCLK = 20.0;       // 50 MHz

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] rate = 16'd2;
    logic [15:0] hold = 16'd3;
    wire  [5:0]  code;
    wire         busy;
    wire         az;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int restart_checks = 0;            // checks and failures of the START
    int restart_failures = 0;          // restart cases alone
    int az_checks = 0;
    int az_failures = 0;
    bit judging = 1'b0;                // model judges once reset was applied

    tgc_seq dut (.clk, .rst_n, .start, .rate, .hold, .code, .busy, .az);

    always #(TCLK / 2) clk = ~clk;

    // ---- reporting ----
    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0d ns: %s (code %b busy %b az %b)", $time, what, code, busy, az);
    endtask

    task automatic expect_az(input bit a, input string what);
        checks++;
        az_checks++;
        if (az !== a) begin
            az_failures++;
            fail($sformatf("%s: expected az %b", what, a));
        end
    endtask

    task automatic expect_out(input int c, input bit b, input bit a, input string what);
        logic [7:0] outputs;
        int bad = 0;
        outputs = {az, busy, code};
        checks++;
        az_checks++;
        for (int i = 0; i < 8; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
        if (az !== a) az_failures++;
        if (bad != 0) begin
            unknowns += bad;
            fail({what, ": unknown output"});
        end else if (code !== c[5:0] || busy !== b || az !== a) begin
            fail($sformatf("%s: expected code %0d busy %b az %b", what, c, b, a));
        end
    endtask

    // ---- cycle model ----
    // n < 0: idle; else clocks since the edge that saw start rise.
    int  n = -1;
    bit  start_seen = 1'b1;            // a start high at reset release is no edge

    function automatic int model_code(input int pos, input int r);
        if (pos < 0) return 0;
        if (pos < 63 * (r + 1)) return pos / (r + 1);
        return 63;
    endfunction

    function automatic bit model_az(input int pos, input int r);
        return pos >= 63 * (r + 1);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n = -1;
            start_seen = 1'b1;
        end else begin
            if (start && !start_seen) n = 0;
            else if (n >= 0) n = n + 1;
            if (n >= 63 * (int'(rate) + 1) + int'(hold) + 1) n = -1;
            start_seen = start;
        end
    end

    always @(posedge clk) begin
        #1;
        if (judging)
            expect_out(model_code(n, int'(rate)), n >= 0, model_az(n, int'(rate)), "model");
    end

    // ---- stimulus helpers ----
    task automatic next;               // just after the next rising edge
        @(posedge clk);
        #2;
    endtask

    // start high for one clock; returns just after the edge that sees it
    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        next();
        fork
            begin @(negedge clk) start = 1'b0; end
        join_none
    endtask

    // checks one ramp from the edge that saw start, for at most 'cycles'
    // clocks (negative: the whole ramp, the hold and the return to 0)
    task automatic check_ramp(input int r, input int h, input int cycles, input string what);
        int j = 0;
        for (int c = 0; c < 63; c++)
            repeat (r + 1) begin
                if (cycles >= 0 && j >= cycles) return;
                expect_out(c, 1'b1, 1'b0, $sformatf("%s: code %0d dwell clock %0d", what, c, j));
                next();
                j++;
            end
        repeat (h + 1) begin
            if (cycles >= 0 && j >= cycles) return;
            expect_out(63, 1'b1, 1'b1, $sformatf("%s: hold clock %0d", what, j));
            next();
            j++;
        end
        if (cycles >= 0 && j >= cycles) return;
        repeat (5) begin
            expect_out(0, 1'b0, 1'b0, {what, ": idle after the hold"});
            next();
        end
    endtask

    // ---- dwell recorder: every code's run length, in clocks ----
    int dwell [0:63];
    int order [$];
    int az_dwell [0:63];               // clocks with az high, by code
    task automatic record_ramp(input int clocks);
        int last = -1;
        order.delete();
        foreach (dwell[i]) dwell[i] = 0;
        foreach (az_dwell[i]) az_dwell[i] = 0;
        repeat (clocks) begin
            if (int'(code) != last) order.push_back(int'(code));
            last = int'(code);
            dwell[code]++;
            if (az !== 1'b0) az_dwell[code]++;
            next();
        end
    endtask

    // ---- az recorder: first clock high and the run from there ----
    // Counts from just after the edge that saw start; 'high' is every clock
    // with az not low, 'run' only the unbroken run from 'rise'.
    task automatic record_az(input int clocks, output int rise, output int run, output int high);
        rise = -1;
        run = 0;
        high = 0;
        for (int j = 0; j < clocks; j++) begin
            if (az !== 1'b0) begin
                high++;
                if (rise < 0) rise = j;
                if (j == rise + run) run++;
            end
            next();
        end
    endtask

    task automatic check_az_ramp(input int r, input int h, input string what);
        int rise, run, high;
        record_az(63 * (r + 1) + h + 1 + 10, rise, run, high);
        az_checks++;
        checks++;
        if (rise != 63 * (r + 1) || run != h + 1 || high != h + 1) begin
            az_failures++;
            fail($sformatf({"%s: az rose at clock %0d for %0d clocks, %0d high in all; ",
                            "expected %0d, %0d, %0d"},
                           what, rise, run, high, 63 * (r + 1), h + 1, h + 1));
        end
    endtask

    // ---- the sequence ----
    initial begin
        // reset: outputs known with no clock edge (asynchronous)
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        judging = 1'b1;
        expect_out(0, 1'b0, 1'b0, "asynchronous reset");
        repeat (3) next();
        expect_out(0, 1'b0, 1'b0, "reset held");
        @(negedge clk) rst_n = 1'b1;
        repeat (5) next();
        expect_out(0, 1'b0, 1'b0, "idle after reset");

        // full ramp, rate 2 hold 3, every dwell checked
        rate = 16'd2;
        hold = 16'd3;
        pulse_start();
        check_ramp(2, 3, -1, "ramp r2 h3");

        // the same ramp recorded: codes in order, each dwell rate+1, hold+1 at 63
        pulse_start();
        record_ramp(63 * 3 + 4 + 6);
        if (order.size() != 65 || order[64] != 0) fail("recorded ramp: not 0..63 then 0");
        for (int i = 0; i < 64 && i < order.size(); i++)
            if (order[i] != i) fail($sformatf("recorded ramp: code %0d in place %0d", order[i], i));
        for (int c = 1; c < 63; c++)
            if (dwell[c] != 3) fail($sformatf("recorded ramp: code %0d dwell %0d", c, dwell[c]));
        if (dwell[63] != 4) fail($sformatf("recorded ramp: hold dwell %0d", dwell[63]));
        checks++;
        for (int c = 0; c < 63; c++)
            if (az_dwell[c] != 0) begin
                az_failures++;
                fail($sformatf("recorded ramp: az high for %0d clocks at code %0d", az_dwell[c], c));
            end
        if (az_dwell[63] != 4) begin
            az_failures++;
            fail($sformatf("recorded ramp: az high for %0d of the 4 hold clocks", az_dwell[63]));
        end
        checks++;
        az_checks++;

        // start again during the ramp: back to 0 at once, then a full ramp
        restart_checks = checks;
        restart_failures = failures;
        pulse_start();
        check_ramp(2, 3, 20 * 3 + 1, "before restart in ramp");
        pulse_start();
        check_ramp(2, 3, -1, "restart in ramp");

        // start again during the hold
        pulse_start();
        check_ramp(2, 3, 63 * 3 + 2, "before restart in hold");
        expect_out(63, 1'b1, 1'b1, "in the hold");
        pulse_start();
        check_ramp(2, 3, -1, "restart in hold");

        // start held high over a whole ramp and after it: one ramp only
        @(negedge clk) start = 1'b1;
        next();
        check_ramp(2, 3, -1, "start held high");
        repeat (300) begin
            expect_out(0, 1'b0, 1'b0, "start still high");
            next();
        end
        @(negedge clk) start = 1'b0;
        repeat (3) next();
        restart_checks = checks - restart_checks;
        restart_failures = failures - restart_failures;

        // rate 0 and hold 0: a code every clock, 63 for one clock
        rate = 16'd0;
        hold = 16'd0;
        pulse_start();
        check_ramp(0, 0, -1, "ramp r0 h0");

        // rate 0 with a long hold, then a long rate with hold 0
        hold = 16'd7;
        pulse_start();
        check_ramp(0, 7, -1, "ramp r0 h7");
        rate = 16'd5;
        hold = 16'd0;
        pulse_start();
        check_ramp(5, 0, -1, "ramp r5 h0");

        // start high while reset ends: no edge, so no ramp
        @(negedge clk) begin
            rst_n = 1'b0;
            start = 1'b1;
        end
        repeat (2) next();
        @(negedge clk) rst_n = 1'b1;
        repeat (10) begin
            next();
            expect_out(0, 1'b0, 1'b0, "start high through reset");
        end
        @(negedge clk) start = 1'b0;
        pulse_start();
        check_ramp(5, 0, -1, "ramp after reset");

        // reset in the middle of a ramp
        pulse_start();
        repeat (40) next();
        @(negedge clk) rst_n = 1'b0;
        #1;
        expect_out(0, 1'b0, 1'b0, "reset in the ramp");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) next();

        // az alone: low through the ramp, high for hold+1 clocks, low after
        rate = 16'd1;
        hold = 16'd9;
        pulse_start();
        check_az_ramp(1, 9, "az, rate 1 hold 9");
        rate = 16'd0;
        hold = 16'd0;
        pulse_start();
        check_az_ramp(0, 0, "az, rate 0 hold 0");

        // az low from the edge that restarts in the hold, through the new ramp
        rate = 16'd1;
        hold = 16'd9;
        pulse_start();
        repeat (63 * 2 + 4) next();
        expect_az(1'b1, "az in the hold, before the restart");
        pulse_start();
        expect_az(1'b0, "az on the edge that restarts in the hold");
        check_az_ramp(1, 9, "az after the restart in the hold");

        if (restart_checks < 2000) begin
            restart_failures++;
            fail($sformatf("only %0d restart checks ran", restart_checks));
        end
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("restart_checks = %0d", restart_checks);
        $display("restart_failures = %0d", restart_failures);
        $display("az_checks = %0d", az_checks);
        $display("az_failures = %0d", az_failures);
        // +figures: print the counts and end normally, so that a sign-off row
        // judges them; otherwise any failure ends the run with an error
        if ((failures != 0 || checks < 3000) && !$test$plusargs("figures"))
            $fatal(1, "tgc_seq bench failed");
        $finish;
    end

    initial begin
        #5ms;
        $display("failures = %0d", failures + 1);
        $fatal(1, "tgc_seq bench timed out");
    end

endmodule
