// duidac model runs

`timescale 1ns/1ps

module duidac_model_tb;

    logic        clk = 1'b0, rst_n = 1'b0, rng = 1'b0;
    logic [7:0]  code = 8'd0;
    logic [15:1] t;
    logic [3:0]  b;
    logic        rngq;
    real         iout;
    real         vdd = 1.2, vss = 0.0, iref = 1.0e-6, vcm = 0.75;

    `include "duidac_pair.svh"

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

    // +codes: every code in both ranges (make model-records); otherwise code 255 on the timing of the
    // model bench's whole-DAC run, read before the range change and 105 us after it
    initial begin
        #1200 rst_n = 1'b1;
        if ($test$plusargs("codes")) begin
            sweep("low");
            rng = 1'b1;
            #300000;
            sweep("high");
        end else begin
            code = 8'd255;
            #22300;
            $display("model_fs_low_a = %.9e", iout);
            rng = 1'b1;
            #106000;
            $display("model_fs_high_a = %.9e", iout);
        end
        $finish;
    end

endmodule
