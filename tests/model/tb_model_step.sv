// ---------------------------------------------------------------------------
// tb_model_step.sv  Model figures and step response at one code
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_model_step;

    logic [5:0] code = 'x;
    real        iin  = 0.0;
    real        iout, gain_db, bw_hz, noise_pa;
    int         pick, wait_ns;

    kitegain_model dut (
        .code    (code),
        .iin     (iin),
        .iout    (iout),
        .gain_db (gain_db),
        .bw_hz   (bw_hz),
        .noise_pa(noise_pa)
    );

    initial begin
        if (!$value$plusargs("code=%d", pick) || !$value$plusargs("wait_ns=%d", wait_ns))
            $fatal(1, "tb_model_step: +code= and +wait_ns= are needed");

        // unknown code
        #5;
        $display("unknown gain_db %g iout %g", gain_db, iout);

        // 1 uA step, off the model's 0.1 ns update grid
        code = pick;
        #5.05;
        iin = 1.0e-6;
        #(wait_ns);
        $display("gain_db %.9e", gain_db);
        $display("bw_hz %.9e", bw_hz);
        $display("noise_pa %.9e", noise_pa);
        $display("iout %.9e", iout);
        $finish;
    end

endmodule
