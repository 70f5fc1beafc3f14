// duidac reset test

`timescale 1ns/1ps

module duidac_reset_tb;

    localparam int SCENARIOS = 6;

    int checks, failures, finished;

    // count one check
    task automatic check(input bit pass, input string what, input string expected, input string got);
        checks++;
        if (!pass) begin
            failures++;
            $display("duidac_reset_tb: FAIL at %.3f us: %s, expected %s, got %s", $realtime / 1.0e3, what,
                     expected, got);
        end
    endtask

    function automatic bit is_number(real value);
        return value == value && value - value == 0.0;
    endfunction

    // known outputs, cleared and iout at 0 while rst_n is low
    task automatic check_known(input string scenario, input string label, input bit in_reset,
                               input logic [15:1] t, input logic [3:0] b, input logic rngq, input real iout);
        string where;
        where = {scenario, ", ", label};
        if (in_reset) begin
            check(t === '0, {"t ", where}, "0000", $sformatf("%h", t));
            check(b === '0, {"b ", where}, "0", $sformatf("%h", b));
            check(rngq === 1'b0, {"rngq ", where}, "0", $sformatf("%b", rngq));
            check(iout == 0.0, {"iout ", where}, "0", $sformatf("%g", iout));
        end else begin
            check(!$isunknown(t), {"t ", where}, "known", $sformatf("%h", t));
            check(!$isunknown(b), {"b ", where}, "known", $sformatf("%h", b));
            check(!$isunknown(rngq), {"rngq ", where}, "known", $sformatf("%b", rngq));
            check(is_number(iout), {"iout ", where}, "a number", $sformatf("%g", iout));
        end
    endtask

    // One logic and model pair a scenario: the clock stopped low, stopped high or running, with code
    // and rng known or unknown while rst_n is low.
    for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
        localparam int CLOCK   = s / 2;
        localparam bit UNKNOWN = s % 2;

        // The clock takes its level from its declaration, with no edge at power-up, or the
        // stopped-high clock would load the registers at once.
        logic        clk = CLOCK == 1;

        logic        rst_n, rng;
        logic [7:0]  code;
        logic [15:1] t;
        logic [3:0]  b;
        logic        rngq;
        real         vdd, vss, iref, vcm, iout;
        bit          running;
        string       name;

        `include "duidac_pair.svh"

        // clock, toggled every 0.5 us while running
        initial begin
            forever begin
                #500;
                if (running) clk = !clk;
            end
        end

        // drive code and rng, unknown while rst_n is low in an unknown-input scenario
        task automatic inputs(input logic [7:0] value, input logic range, input bit in_reset);
            code = UNKNOWN && in_reset ? 8'bx : value;
            rng  = UNKNOWN && in_reset ? 1'bx : range;
        endtask

        task automatic at(input realtime when);
            #(when - $realtime);
        endtask

        task automatic sample(input string label, input bit in_reset);
            check_known(name, label, in_reset, t, b, rngq, iout);
        endtask

        initial begin
            if (CLOCK == 0)      name = "clock stopped low";
            else if (CLOCK == 1) name = "clock stopped high";
            else                 name = "clock running";
            if (UNKNOWN) name = {name, ", inputs unknown in reset"};
            else         name = {name, ", inputs known"};
            vdd     = 1.2;
            vss     = 0.0;
            iref    = 1.0e-6;
            vcm     = 0.75;
            running = CLOCK == 2;
            rst_n   = 1'bx;
            inputs(8'hA5, 1'b1, 1'b1);

            // power-up, before any rising edge: the registers hold no value yet
            at(200);
            check(t === 'x && b === 'x, {"t and b at power-up, ", name}, "unknown", $sformatf("%h %h", t, b));

            // reset from power-up
            at(1230);
            rst_n = 1'b0;
            at(1230.001); sample("at reset from power-up", 1);
            at(1330);    sample("0.1 us into reset", 1);
            at(3230);    sample("2 us into reset", 1);
            at(6230);    sample("5 us into reset", 1);
            at(8000);    inputs(8'hA5, 1'b1, 1'b0);
            at(8200);    sample("just before release", 1);
            at(8300);
            rst_n = 1'b1;
            at(8300.001); sample("just after release", 0);
            at(9300);    sample("1 us after release", 0);
            at(11300);   sample("3 us after release", 0);

            // start a stopped clock; its first edge comes at 12 us
            at(11750);
            running = 1;
            at(13950); sample("2.2 us after the clock starts", 0);
            at(15350); sample("3.6 us after the clock starts", 0);
            at(16850); sample("5.1 us after the clock starts", 0);

            // stop it again after an even number of edges, at the level it had
            at(19750);
            running = CLOCK == 2;

            // reset from operation, inputs unknown from just before
            at(20600); inputs(8'h5A, 1'b1, 1'b1);
            at(20770);
            rst_n = 1'b0;
            at(20770.001); sample("at reset from operation", 1);
            at(20970);    sample("0.2 us into reset", 1);
            at(23770);    sample("3 us into reset", 1);
            at(26570);    inputs(8'h5A, 1'b1, 1'b0);
            at(26770);    sample("just before the second release", 1);
            at(26870);
            rst_n = 1'b1;
            at(26870.001); sample("just after the second release", 0);
            at(28870);    sample("2 us after the second release", 0);
            at(30570);
            running = 1;
            at(32770); sample("2.2 us after the clock starts again", 0);
            at(34270); sample("3.7 us after the clock starts again", 0);

            $display("duidac_reset_tb: %s done at %.1f us, %0d checks, %0d failures", name, $realtime / 1.0e3,
                     checks, failures);
            finished++;
        end
    end

    // progress, then the summary once every scenario is done
    initial begin
        checks   = 0;
        failures = 0;
        finished = 0;
        #8300.5;
        $display("duidac_reset_tb: reset from power-up released, %0d checks, %0d failures", checks, failures);
        #12469.5;
        $display("duidac_reset_tb: reset from operation asserted, %0d checks, %0d failures", checks, failures);
        wait (finished == SCENARIOS);
        $display("duidac_reset_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
