// duidac_logic: input register and thermometer decoder of the duidac DAC.
//
// The code and the range select are registered on the RISING edge of clk; the analog retiming
// latches (dac_latch) resample t and b on the falling edge, half a period later, so a decoder
// glitch after the rising edge never reaches the array. rngq goes to the bias directly, so the range
// changes at the rising edge, half a period before the code registered with it; the bias then takes
// 70 to 81 us to settle (range_settle_us), against which the half period does not count. rst_n is an
// asynchronous active-low reset to code 0 and the low range (every cell to the dump side), so a reset
// in the high range is followed by that range change after release.
//
//   t[k] = 1 for k <= code[7:4]  (k = 1..15): unary MSB cells, each 16 LSB
//   b    = code[3:0]             binary LSB cells 8, 4, 2, 1 LSB
//   rngq = rng, registered, so a range change never lands mid-period
//
// Every output comes from a register (rngq, b) or from the decoder of registered bits (t).

`timescale 1ns/1ps

module duidac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rng,
    input  logic [7:0]  code,
    output logic [15:1] t,
    output logic [3:0]  b,
    output logic        rngq
);

    logic [7:0] code_q;
    logic [3:0] msb;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= 8'd0;
            rngq   <= 1'b0;
        end else begin
            code_q <= code;
            rngq   <= rng;
        end
    end

    // thermometer decode of the registered MSB nibble
    assign msb = code_q[7:4];

    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            t[k] = (msb >= 4'(k));
        end
    end

    assign b = code_q[3:0];

endmodule
