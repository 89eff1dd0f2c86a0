// ---------------------------------------------------------------------------
// tb_reset.sv  reset test of the time-gain sequencer
// ---------------------------------------------------------------------------
// Prints unknowns, the X or Z bits of code, busy and az summed over every
// sample, and az_failures, the samples with az not low in reset, in idle and
// in the ramp, or not high in the hold; a non-zero count ends the run with an
// error unless +figures is given.
`timescale 1ns/1ps

module tb_reset;

    localparam real TCLK          = 20.0;   // 50 MHz
    localparam int  RESET_CLOCKS  = 4;
    localparam int  IDLE_CLOCKS   = 8;
    localparam int  HOLD_CLOCKS   = 2;            // hold 1
    localparam int  RAMP_CLOCKS   = 63 + HOLD_CLOCKS + 8;   // rate 0, then idle
    localparam int  SAMPLES       = RESET_CLOCKS + IDLE_CLOCKS + RAMP_CLOCKS;

    logic        clk   = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic [15:0] rate  = 'x;
    logic [15:0] hold  = 'x;
    wire  [5:0]  code;
    wire         busy;
    wire         az;

    int unknowns    = 0;
    int az_failures = 0;
    int samples     = 0;

    tgc_seq dut (.clk, .rst_n, .start, .rate, .hold, .code, .busy, .az);

    always #(TCLK / 2) clk = ~clk;

    // ---- sampling ----
    task automatic sample(input string where, input bit az_expected);
        int bad = 0;
        for (int i = 0; i < 6; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1) bad++;
        if (busy !== 1'b0 && busy !== 1'b1) bad++;
        if (az !== 1'b0 && az !== 1'b1) bad++;
        if (bad != 0)
            $display("unknown at %0d ns, %s: code %b busy %b az %b", $time, where, code, busy, az);
        unknowns += bad;
        if (az !== az_expected) begin
            $display("az wrong at %0d ns, %s: az %b, expected %b", $time, where, az, az_expected);
            az_failures++;
        end
        samples++;
    endtask

    task automatic clock(input string where, input bit az_expected = 1'b0);
        @(posedge clk);
        #2;
        sample(where, az_expected);
    endtask

    initial begin
        // reset asserted with every other input unknown
        #3 rst_n = 1'b0;
        repeat (RESET_CLOCKS) clock("reset held, inputs unknown");

        // inputs driven, then released
        @(negedge clk) begin
            start = 1'b0;
            rate  = 16'd0;
            hold  = 16'd1;
        end
        @(negedge clk) rst_n = 1'b1;
        repeat (IDLE_CLOCKS) clock("idle after reset");

        // one short ramp: every output bit toggles, az only in the hold
        @(negedge clk) start = 1'b1;
        clock("ramp");
        start = 1'b0;
        for (int k = 1; k < RAMP_CLOCKS; k++)
            clock(k < 63 ? "ramp" : k < 63 + HOLD_CLOCKS ? "hold" : "idle after the ramp",
                  k >= 63 && k < 63 + HOLD_CLOCKS);

        if (samples != SAMPLES)
            $fatal(1, "tb_reset: %0d samples taken, %0d planned", samples, SAMPLES);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $display("az_failures = %0d", az_failures);
        if ((unknowns != 0 || az_failures != 0) && !$test$plusargs("figures"))
            $fatal(1, "tb_reset: %0d unknown output bits, %0d wrong az samples", unknowns, az_failures);
        $finish;
    end

endmodule
