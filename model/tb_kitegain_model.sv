// ---------------------------------------------------------------------------
// tb_kitegain_model.sv  Model figures at every code
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_kitegain_model;

    logic [5:0] code;
    real        iin = 0.0;
    real        iout, gain_db, bw_hz, noise_pa;

    kitegain_model dut (
        .code    (code),
        .iin     (iin),
        .iout    (iout),
        .gain_db (gain_db),
        .bw_hz   (bw_hz),
        .noise_pa(noise_pa)
    );

    initial begin
        #1;
        $display("code gain_db bw_hz noise_pa");
        for (int c = 0; c < 64; c++) begin
            code = c;
            #1;
            $display("%0d %.9e %.9e %.9e", c, gain_db, bw_hz, noise_pa);
        end
        $finish;
    end

endmodule
