// ---------------------------------------------------------------------------
// model_standin.sv  stand-in channel model for the bench's own tests
// ---------------------------------------------------------------------------
// Reads the table format of model/kitegain_model.sv and gives its gain law,
// G(c) = (a + b T) / (1 - T) with T = k x(c). The sequencer bench's unit
// tests run against it, so that their known answers do not move with the
// channel's own model.
`timescale 1ns/1ps

module kitegain_model #(
    parameter string TABLE = "model.tab"
) (
    input  logic [5:0] code,
    input  real        iin,
    output real        iout,
    output real        gain_db,
    output real        bw_hz,
    output real        noise_pa
);

    real x [0:63];
    real k, a, b, pole_hz;
    real noise [0:63];
    real gain;
    bit  loaded = 1'b0;

    // ---- table ----
    initial begin
        int    file, count, index, lines;
        string line, key, rest;
        real   value;
        bit    seen_x [0:63];
        bit    seen_noise [0:63];
        bit    seen_k, seen_a, seen_b, seen_pole;

        file = $fopen(TABLE, "r");
        if (file == 0) $fatal(1, "kitegain_model: cannot open %s", TABLE);
        lines = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            lines++;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
            if (key == "x" || key == "noise") begin
                rest = "";
                count = $sscanf(line, "%s %d %f %s", key, index, value, rest);
                if (!(count == 3 || (count == 4 && rest.substr(0, 0) == "#")) || index < 0 || index > 63)
                    $fatal(1, "kitegain_model: %s line %0d unread: %s", TABLE, lines, line);
                if (key == "x") begin
                    x[index] = value;
                    seen_x[index] = 1'b1;
                end else begin
                    noise[index] = value;
                    seen_noise[index] = 1'b1;
                end
            end else if (key == "k" || key == "a" || key == "b" || key == "pole_hz") begin
                rest = "";
                count = $sscanf(line, "%s %f %s", key, value, rest);
                if (!(count == 2 || (count == 3 && rest.substr(0, 0) == "#")))
                    $fatal(1, "kitegain_model: %s line %0d unread: %s", TABLE, lines, line);
                if (key == "k") begin
                    k = value;
                    seen_k = 1'b1;
                end else if (key == "a") begin
                    a = value;
                    seen_a = 1'b1;
                end else if (key == "b") begin
                    b = value;
                    seen_b = 1'b1;
                end else begin
                    pole_hz = value;
                    seen_pole = 1'b1;
                end
            end else begin
                $fatal(1, "kitegain_model: %s line %0d unread: %s", TABLE, lines, line);
            end
        end
        $fclose(file);

        foreach (seen_x[c])
            if (!seen_x[c]) $fatal(1, "kitegain_model: %s has no x for code %0d", TABLE, c);
        if (!(seen_k && seen_a && seen_b && seen_pole))
            $fatal(1, "kitegain_model: %s lacks k, a, b or pole_hz", TABLE);
        if (!(seen_noise[0] && seen_noise[32] && seen_noise[63]))
            $fatal(1, "kitegain_model: %s lacks noise at codes 0, 32 and 63", TABLE);

        // noise between the three tabulated codes, linear
        for (int c = 1; c < 63; c++)
            if (c != 32)
                noise[c] = c < 32 ? noise[0] + (noise[32] - noise[0]) * c / 32.0
                                  : noise[32] + (noise[63] - noise[32]) * (c - 32) / 31.0;
        loaded = 1'b1;
        update();
    end

    // ---- gain law ----
    function automatic real law(input int c);
        real t = k * x[c];
        return (a + b * t) / (1.0 - t);
    endfunction

    task automatic update;
        if ($isunknown(code)) return;
        gain     = law(int'(code));
        gain_db  = 20.0 * $log10(gain);
        bw_hz    = pole_hz;
        noise_pa = noise[code];
    endtask

    always @(code) if (loaded) update();

    assign iout = gain * iin;

endmodule
