// ---------------------------------------------------------------------------
// tgc_seq.sv  time-gain sequencer: ramps the 6-bit gain code
// ---------------------------------------------------------------------------
// Idle and reset at code 0 (minimum gain, for the transmit pulse). A rising
// edge of start, in any state, restarts: code 0 for rate+1 clocks, then +1
// every rate+1 clocks up to 63, 63 for hold+1 clocks, then back to 0.
// start is sampled on clk and edge-detected against its previous sample; a
// start already high when reset ends is no edge: it must be seen low first.
// az is high exactly while the code is held at 63.
`timescale 1ns/1ps

module tgc_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] rate,
    input  logic [15:0] hold,
    output logic [5:0]  code,
    output logic        busy,
    output logic        az
);

    logic        start_q;   // previous start sample
    logic        ramping;
    logic        holding;
    logic [15:0] cnt;       // clocks spent at this code, less one

    wire start_edge = start & ~start_q;

    // az drives the servo's integrate switch, so it is taken straight from
    // the holding flop, not decoded from the code, to avoid glitches.
    assign az = holding;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_q <= 1'b1;
            ramping <= 1'b0;
            holding <= 1'b0;
            busy    <= 1'b0;
            cnt     <= '0;
            code    <= '0;
        end else begin
            start_q <= start;
            if (start_edge) begin
                ramping <= 1'b1;
                holding <= 1'b0;
                busy    <= 1'b1;
                cnt     <= '0;
                code    <= '0;
            end else if (ramping) begin
                // >= so that a rate lowered mid-step ends the step
                if (cnt >= rate) begin
                    cnt  <= '0;
                    code <= code + 6'd1;
                    if (code == 6'd62) begin
                        ramping <= 1'b0;
                        holding <= 1'b1;
                    end
                end else begin
                    cnt <= cnt + 16'd1;
                end
            end else if (holding) begin
                if (cnt >= hold) begin
                    cnt     <= '0;
                    code    <= '0;
                    holding <= 1'b0;
                    busy    <= 1'b0;
                end else begin
                    cnt <= cnt + 16'd1;
                end
            end
        end
    end

endmodule
