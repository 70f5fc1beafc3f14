// duidac model code sweep

`timescale 1ns/1ps

module duidac_model_codes_tb;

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

    // Codes change after each rising edge and are read just before the next one, half a period after the
    // falling edge that takes them. The high range is read from 300 us (22 time constants) after its change.
    task automatic sweep(input string label);
        for (int c = 0; c < 256; c++) begin
            code = 8'(c);
            #1000;
            $display("%s %0d %.12e", label, c, iout);
        end
    endtask

    initial begin
        #1200 rst_n = 1'b1;
        sweep("low");
        rng = 1'b1;
        #300000;
        sweep("high");
        $finish;
    end

endmodule
