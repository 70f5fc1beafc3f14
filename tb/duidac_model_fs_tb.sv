// duidac model full scale

`timescale 1ns/1ps

module duidac_model_fs_tb;

    logic        clk = 1'b0, rst_n = 1'b0, rng = 1'b0;
    logic [7:0]  code = 8'd0;
    logic [15:1] t;
    logic [3:0]  b;
    logic        rngq;
    real         iout;
    real         vdd = 1.2, vss = 0.0, iref = 1.0e-6, vcm = 0.75;

    duidac_logic logic_block (.clk, .rst_n, .rng, .code, .t, .b, .rngq);
    duidac_model model (.vdd, .vss, .iref, .vcm, .rng(rngq), .clk, .rst_n, .t, .b, .iout);

    always #500 clk = ~clk;

    // release between edges, code 255 in the low range, then the high range read 105 us after its change
    initial begin
        #1200 rst_n = 1'b1;
        code = 8'd255;
        #22300;
        $display("model_fs_low_a = %.9e", iout);
        rng = 1'b1;
        #106000;
        $display("model_fs_high_a = %.9e", iout);
        $finish;
    end

endmodule
