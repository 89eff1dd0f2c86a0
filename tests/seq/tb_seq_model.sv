// ---------------------------------------------------------------------------
// tb_seq_model.sv  sequencer driving the channel model, self-checking
// ---------------------------------------------------------------------------
// Prints every failed check as a FAIL line, then checks and failures; any
// failure ends the run with an error unless +figures is given, in which case
// the counts are left for a sign-off row to judge.
`timescale 1ns/1ps

// Icarus cannot hand a string parameter on to an instance, so the model's
// table comes in as a macro (iverilog -DMODEL_TABLE='"path"').
`ifndef MODEL_TABLE
`define MODEL_TABLE "tests/cases/model_ideal.tab"
`endif

module tb_seq_model;

    localparam real TCLK        = 20.0;   // 50 MHz
    localparam real STEP_MIN_DB = 0.2;
    localparam real STEP_MAX_DB = 0.6;
    localparam int  MIN_CHECKS  = 3000;
    localparam int  CLOCK_LIMIT = 20000;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] rate  = '0;
    logic [15:0] hold  = '0;
    wire  [5:0]  code;
    wire         busy;
    wire         az;

    real iin = 1e-6;
    real iout, gain_db, bw_hz, noise_pa;

    int  checks   = 0;
    int  failures = 0;
    int  clocks   = 0;
    real idle_db;

    tgc_seq dut (.clk, .rst_n, .start, .rate, .hold, .code, .busy, .az);

    kitegain_model #(.TABLE(`MODEL_TABLE)) channel (
        .code, .iin, .iout, .gain_db, .bw_hz, .noise_pa
    );

    always #(TCLK / 2) clk = ~clk;

    // A stuck sequencer must end the run, not hang it.
    always @(posedge clk) begin
        clocks++;
        if (clocks > CLOCK_LIMIT) begin
            $display("FAIL: no end after %0d clocks", CLOCK_LIMIT);
            $display("failures = %0d", failures + 1);
            $fatal(1, "tb_seq_model: clock limit");
        end
    end

    // ---- reporting ----
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0d ns: %s (code %0d busy %b gain %.3f dB)",
                     $time, what, code, busy, gain_db);
        end
    endtask

    // ---- stimulus ----
    task automatic next;
        @(posedge clk);
        #2;
    endtask

    // START high for one clock; returns just after the edge that samples it
    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        next();
        start <= #(TCLK / 4) 1'b0;
    endtask

    task automatic reset_idle(input string what);
        @(negedge clk) rst_n = 1'b0;
        repeat (3) next();
        @(negedge clk) rst_n = 1'b1;
        repeat (8) begin
            next();
            check(code === 6'd0 && busy === 1'b0, {what, ": idle at code 0 after reset"});
        end
        idle_db = gain_db;
    endtask

    // ---- one ramp ----
    // Starts just after the edge that saw START rise. With stop_code >= 0 it
    // returns stop_clocks clocks into that code, for a restart.
    task automatic ramp(input int r, input int h, input string what,
                        input int stop_code = -1, input int stop_clocks = 0);
        real last_db, step;
        int  dwell, expected;

        for (int c = 0; c < 64; c++) begin
            expected = c < 63 ? r + 1 : h + 1;
            check(code === c[5:0] && busy === 1'b1,
                  $sformatf("%s: code %0d reached while busy", what, c));
            if (code !== c[5:0] || busy !== 1'b1) return;

            // gain step at the code change
            if (c > 0) begin
                step = gain_db - last_db;
                check(step > 0.0,
                      $sformatf("%s: gain rises at code %0d (%.4f dB)", what, c, step));
                check(step >= STEP_MIN_DB && step <= STEP_MAX_DB,
                      $sformatf("%s: gain step at code %0d is %.4f dB, not %.1f to %.1f dB",
                                what, c, step, STEP_MIN_DB, STEP_MAX_DB));
            end
            last_db = gain_db;

            if (c == stop_code) begin
                repeat (stop_clocks) next();
                check(code === c[5:0] && busy === 1'b1,
                      $sformatf("%s: still at code %0d after %0d clocks", what, c, stop_clocks));
                return;
            end

            // dwell
            dwell = 0;
            while (code === c[5:0] && busy === 1'b1 && dwell <= expected) begin
                dwell++;
                next();
            end
            check(dwell == expected,
                  $sformatf("%s: code %0d held %0d clocks, expected %0d", what, c, dwell, expected));
            if (dwell != expected) return;
        end

        // return to 0
        check(code === 6'd0 && busy === 1'b0, {what, ": back to code 0, not busy, after the hold"});
        check(gain_db == idle_db,
              $sformatf("%s: gain back at %.4f dB, idle gain %.4f dB", what, gain_db, idle_db));
        repeat (5) begin
            next();
            check(code === 6'd0 && busy === 1'b0, {what, ": idle after the ramp"});
        end
    endtask

    // ---- one rate and hold: ramp, restart in the ramp, restart in the hold ----
    task automatic run_case(input int r, input int h);
        string name = $sformatf("rate %0d hold %0d", r, h);

        rate = r[15:0];
        hold = h[15:0];
        reset_idle(name);

        pulse_start();
        ramp(r, h, {name, ", ramp"});

        // restart on the last clock of code 20, where the step to 21 is due
        pulse_start();
        ramp(r, h, {name, ", before the restart in the ramp"}, 20, r);
        pulse_start();
        ramp(r, h, {name, ", restart in the ramp"});

        pulse_start();
        ramp(r, h, {name, ", before the restart in the hold"}, 63, h / 2);
        pulse_start();
        ramp(r, h, {name, ", restart in the hold"});
    endtask

    initial begin
        run_case(2, 3);
        run_case(5, 8);
        run_case(0, 0);

        if (checks < MIN_CHECKS) begin
            failures++;
            $display("FAIL: only %0d checks ran, at least %0d expected", checks, MIN_CHECKS);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0 && !$test$plusargs("figures"))
            $fatal(1, "tb_seq_model: %0d failures", failures);
        $finish;
    end

endmodule
