// ---------------------------------------------------------------------------
// kitegain_model.sv  Real-number model of the Kitegain channel
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module kitegain_model #(
    parameter string TABLE  = "model.tab",
    parameter real   STEP_S = 100e-12
) (
    input  logic [5:0] code,
    input  real        iin,
    output real        iout,
    output real        gain_db,
    output real        bw_hz,
    output real        noise_pa
);

    localparam int  CODES = 64;
    localparam real PI    = 3.141592653589793;

    // ---- Parameters from the corner benches ---------------------------------

    real x [CODES];          // multiplier gain at each code
    real k;                  // loop gain per unit of x
    real a;                  // feed-forward of i_s
    real b;                  // feed-forward copy over feedback copy
    real pole_hz;            // single-pole equivalent of the loop
    real noise_c0;           // input noise, pA/rtHz
    real noise_c32;
    real noise_c63;
    bit  loaded = 1'b0;

    // ---- Equations ----------------------------------------------------------

    function automatic real loop_gain(input int c);
        return k * x[c];
    endfunction

    function automatic real gain(input int c);
        real t = loop_gain(c);
        return (a + b * t) / (1.0 - t);
    endfunction

    // The loop is taken as one pole p, so the channel's pole sits at p (1 - T).
    // The table's p is fitted to the channel's bandwidth at code 63.
    function automatic real bandwidth(input int c);
        return pole_hz * (1.0 - loop_gain(c));
    endfunction

    function automatic real noise_density(input int c);
        if (c <= 32)
            return noise_c0 + (noise_c32 - noise_c0) * c / 32.0;
        return noise_c32 + (noise_c63 - noise_c32) * (c - 32) / 31.0;
    endfunction

    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // ---- Table --------------------------------------------------------------

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    task automatic read_table();
        int    fd, count, c;
        real   value;
        string key, rest;
        bit    seen_x [CODES];
        bit    seen_k, seen_a, seen_b, seen_pole, seen_n0, seen_n32, seen_n63;

        fd = $fopen(TABLE, "r");
        if (fd == 0)
            $fatal(1, "kitegain_model: cannot open table %s", TABLE);

        forever begin
            count = $fscanf(fd, "%s", key);
            if (count != 1)
                break;

            // comment to the end of the line
            if (key.substr(0, 0) == "#") begin
                count = $fgets(rest, fd);
                continue;
            end

            if (!(key == "x" || key == "noise" || key == "k" || key == "a" || key == "b" || key == "pole_hz"))
                $fatal(1, "kitegain_model: %s: unknown key '%s'", TABLE, key);

            if (key == "x" || key == "noise")
                count = $fscanf(fd, "%d %f", c, value) - 1;
            else
                count = $fscanf(fd, "%f", value);
            if (count != 1 || !finite(value))
                $fatal(1, "kitegain_model: %s: unreadable value after '%s'", TABLE, key);

            if (key == "x") begin
                if (c < 0 || c >= CODES || seen_x[c])
                    $fatal(1, "kitegain_model: %s: x line for code %0d out of range or repeated", TABLE, c);
                x[c]      = value;
                seen_x[c] = 1'b1;
            end else if (key == "noise") begin
                if (c == 0 && !seen_n0) begin
                    noise_c0  = value;
                    seen_n0   = 1'b1;
                end else if (c == 32 && !seen_n32) begin
                    noise_c32 = value;
                    seen_n32  = 1'b1;
                end else if (c == 63 && !seen_n63) begin
                    noise_c63 = value;
                    seen_n63  = 1'b1;
                end else
                    $fatal(1, "kitegain_model: %s: noise line for code %0d repeated or not at 0, 32, 63", TABLE, c);
            end else if (key == "k" && !seen_k) begin
                k       = value;
                seen_k  = 1'b1;
            end else if (key == "a" && !seen_a) begin
                a       = value;
                seen_a  = 1'b1;
            end else if (key == "b" && !seen_b) begin
                b       = value;
                seen_b  = 1'b1;
            end else if (key == "pole_hz" && !seen_pole) begin
                pole_hz   = value;
                seen_pole = 1'b1;
            end else
                $fatal(1, "kitegain_model: %s: %s repeated", TABLE, key);
        end
        $fclose(fd);

        // completeness
        for (int i = 0; i < CODES; i++)
            if (!seen_x[i])
                $fatal(1, "kitegain_model: %s: no x line for code %0d", TABLE, i);
        if (!(seen_k && seen_a && seen_b && seen_pole))
            $fatal(1, "kitegain_model: %s: k, a, b and pole_hz are each needed once", TABLE);
        if (!(seen_n0 && seen_n32 && seen_n63))
            $fatal(1, "kitegain_model: %s: noise is needed at codes 0, 32 and 63", TABLE);

        // physical sense
        if (pole_hz <= 0.0)
            $fatal(1, "kitegain_model: %s: pole_hz must be positive", TABLE);
        if (noise_c0 < 0.0 || noise_c32 < 0.0 || noise_c63 < 0.0)
            $fatal(1, "kitegain_model: %s: a noise density is negative", TABLE);
        for (int i = 0; i < CODES; i++)
            if (loop_gain(i) >= 1.0)
                $fatal(1, "kitegain_model: %s: loop gain %g at code %0d, the loop latches", TABLE, loop_gain(i), i);
    endtask

    initial begin
        read_table();
        loaded = 1'b1;
    end

    // ---- Static figures -----------------------------------------------------

    always @(code, loaded) begin
        if (!loaded || $isunknown(code)) begin
            gain_db  = not_a_number();
            bw_hz    = not_a_number();
            noise_pa = not_a_number();
        end else begin
            gain_db  = 20.0 * $log10(gain(code) < 0.0 ? -gain(code) : gain(code));
            bw_hz    = bandwidth(code);
            noise_pa = noise_density(code);
        end
    end

    // ---- Output current -----------------------------------------------------

    // First-order low-pass at the code's bandwidth, exact for an input held over
    // the step. It reads the equations, not the outputs above, which may not yet
    // have seen a code change made in the same time step. An unknown code gives
    // no output.
    localparam real STEP_NS = STEP_S * 1.0e9;

    initial iout = 0.0;

    always begin
        #(STEP_NS);
        if (!loaded || $isunknown(code))
            iout = 0.0;
        else
            iout = iout + (gain(code) * iin - iout) * (1.0 - $exp(-2.0 * PI * bandwidth(code) * STEP_S));
    end

endmodule
