// duidac_logic: input register and thermometer decoder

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
