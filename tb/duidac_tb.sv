// duidac logic and model testbench

`timescale 1ns/1ps

module duidac_tb;

    localparam real HALF_NS        = 500.0;
    localparam real TAU_US         = 1.78;
    localparam real FULL_LOW       = 4.0e-6;
    localparam real FULL_HIGH      = 16.0e-6;
    localparam real TOLERANCE      = 1.0e-3 * FULL_LOW / 255;
    localparam int  SETTLE_PERIODS = 300;
    localparam int  RANDOM_PERIODS = 520;
    localparam int  RESETS         = 24;

    // The model brings iout up to date at least every 100 ns while the bias settles, so a current
    // checked during a range change may be that of up to LAG_NS earlier.
    localparam real LAG_NS = 100.0;

    logic        clk, rst_n, rng;
    logic [7:0]  code;
    logic [15:1] t;
    logic [3:0]  b;
    logic        rngq;
    real         vdd, vss, iref, vcm, iout;

    int          checks, failures, resets;
    integer      stimulus_seed = 1;
    integer      reset_seed    = 2;
    realtime     last_rise, last_reset;

    `include "duidac_pair.svh"

    // supplies and reference
    initial begin
        vdd  = 1.2;
        vss  = 0.0;
        iref = 1.0e-6;
        vcm  = 0.75;
    end

    // clock, rising edges at 0.5 us + k us
    initial begin
        clk = 1'b0;
        forever begin
            #(HALF_NS);
            last_rise = $realtime;
            clk = 1'b1;
            #(HALF_NS);
            clk = 1'b0;
        end
    end

    // count one check
    task automatic check(input bit pass, input string what, input string expected, input string got);
        checks++;
        if (!pass) begin
            failures++;
            $display("duidac_tb: FAIL at %.3f us: %s, expected %s, got %s", $realtime / 1.0e3, what,
                     expected, got);
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic string microamps(real value);
        return $sformatf("%.6f uA", value * 1.0e6);
    endfunction

    function automatic logic [15:1] thermometer(int value);
        return 15'((16'd1 << (value / 16)) - 16'd1);
    endfunction

    function automatic real nominal(int value, real bias);
        return value / 255.0 * ((1.0 - bias) * FULL_LOW + bias * FULL_HIGH);
    endfunction

    // Reference: the code and range applied at each rising edge, the code retimed at the falling
    // edge, and the bias as a first-order step from each change of the registered range.
    int      held_code, cell_code;
    bit      held_range;
    real     bias_from, bias_to;
    realtime bias_since;

    function automatic real bias_at(realtime at);
        return bias_to + (bias_from - bias_to) * $exp(-(at - bias_since) / (TAU_US * 1.0e3));
    endfunction

    task automatic hold_range(input bit range);
        if (range != held_range) begin
            bias_from  = bias_at($realtime);
            bias_to    = range;
            bias_since = $realtime;
            held_range = range;
        end
    endtask

    initial begin
        held_code  = 0;
        cell_code  = 0;
        held_range = 0;
        bias_from  = 0.0;
        bias_to    = 0.0;
        bias_since = 0;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_code = 0;
            hold_range(1'b0);
        end else begin
            held_code = code;
            hold_range(rng);
        end
    end

    always @(negedge clk or negedge rst_n)
        cell_code = rst_n ? held_code : 0;

    // compare every output with the reference
    task automatic check_outputs(input string label);
        realtime back;
        real     now_current, back_current, low, high;
        string   expected;

        check(t === thermometer(held_code), {"t ", label},
              $sformatf("%h", thermometer(held_code)), $sformatf("%h", t));
        check(b === 4'(held_code % 16), {"b ", label}, $sformatf("%h", 4'(held_code % 16)), $sformatf("%h", b));
        check(rngq === held_range, {"rngq ", label}, $sformatf("%0d", held_range), $sformatf("%b", rngq));

        back         = $realtime - LAG_NS < bias_since ? bias_since : $realtime - LAG_NS;
        now_current  = nominal(cell_code, bias_at($realtime));
        back_current = nominal(cell_code, bias_at(back));
        low          = (now_current < back_current ? now_current : back_current) - TOLERANCE;
        high         = (now_current < back_current ? back_current : now_current) + TOLERANCE;
        if (high - low > 3.0 * TOLERANCE) expected = {microamps(low), " to ", microamps(high)};
        else                              expected = microamps(now_current);
        check(iout >= low && iout <= high, {"iout ", label}, expected, microamps(iout));
    endtask

    // sample three times a period
    always @(posedge clk) begin
        #10 check_outputs("after the rising edge");
    end

    always @(negedge clk) begin
        #10  check_outputs("after the falling edge");
        #480 check_outputs("before the rising edge");
    end

    // flag a logic output that moves away from a rising edge or a reset
    always @(t or b or rngq) begin
        if ($realtime > 0) begin
            check($realtime == last_rise || $realtime == last_reset, "logic output change",
                  "at a rising edge or a reset", $sformatf("%.3f us after the last rising edge",
                  ($realtime - last_rise) / 1.0e3));
        end
    end

    // drive the inputs a quarter period before the rising edge
    task automatic apply(input int value, input bit range);
        @(negedge clk);
        #(HALF_NS / 2);
        code = 8'(value);
        rng  = range;
    endtask

    function automatic string range_name(bit range);
        return range ? "high" : "low";
    endfunction

    task automatic progress(input string what);
        $display("duidac_tb: %s at %.1f us, %0d checks, %0d failures", what, $realtime / 1.0e3, checks, failures);
    endtask

    // sweep every code; code k reaches iout at the falling edge after the rising edge that takes it
    task automatic sweep(input bit range);
        real full, want;
        full = range ? FULL_HIGH : FULL_LOW;
        progress({range_name(range), " range sweep started"});
        for (int step = 0; step <= 256; step++) begin
            @(negedge clk);
            #20;
            if (step > 0) begin
                want = (step - 1) * full / 255;
                check(magnitude(iout - want) <= TOLERANCE,
                      $sformatf("settled iout at code %0d, %s range", step - 1, range_name(range)),
                      microamps(want), microamps(iout));
            end
            #(HALF_NS / 2 - 20);
            if (step < 256) begin
                code = 8'(step);
                rng  = range;
            end
        end
        progress({range_name(range), " range sweep done"});
    endtask

    // Change the range with the code held, from a settled bias. iout must move monotonically towards
    // the new current and be within 0.5 LSB of it by TAU_US x ln(2 x step / LSB) + LAG_NS after the
    // rising edge that takes the new range, and not 1 us before that bound.
    task automatic change_range(input int value, input bit range);
        real     from_current, to_current, last_current, lsb, bound_ns, distance, low, high;
        realtime taken_at, elapsed;
        bit      bound_checked;

        from_current  = nominal(value, !range);
        to_current    = nominal(value, range);
        lsb           = (range ? FULL_HIGH : FULL_LOW) / 255;
        bound_ns      = TAU_US * 1.0e3 * $ln(2.0 * magnitude(to_current - from_current) / lsb) + LAG_NS;
        bound_checked = 0;
        $display("duidac_tb: range change to %s at code %0d, within 0.5 LSB by %.1f us after the rising edge",
                 range_name(range), value, bound_ns / 1.0e3);

        apply(value, range);
        #(HALF_NS / 2 - 10);
        check(rngq === !range, "rngq 10 ns before the rising edge that takes rng", $sformatf("%0d", !range),
              $sformatf("%b", rngq));
        @(posedge clk);
        taken_at = $realtime;
        #10;
        check(rngq === range, "rngq 10 ns after the rising edge that takes rng", $sformatf("%0d", range),
              $sformatf("%b", rngq));

        last_current = from_current;
        for (int period = 0; period < SETTLE_PERIODS; period++) begin
            @(negedge clk);
            #50;
            elapsed = $realtime - taken_at;

            // between the last sample and the new current
            low  = (last_current < to_current ? last_current : to_current) - TOLERANCE;
            high = (last_current < to_current ? to_current : last_current) + TOLERANCE;
            check(iout >= low && iout <= high, "iout during the range change",
                  {microamps(last_current), " to ", microamps(to_current)}, microamps(iout));

            // outside 0.5 LSB until 1 us before the bound, inside from the bound on
            distance = magnitude(iout - to_current);
            if (elapsed <= bound_ns - 1.0e3)
                check(distance > lsb / 2, $sformatf("iout %.2f us after the range change", elapsed / 1.0e3),
                      "over 0.5 LSB from the new current", microamps(iout));
            else if (elapsed >= bound_ns && !bound_checked) begin
                check(distance <= lsb / 2, $sformatf("iout %.2f us after the range change", elapsed / 1.0e3),
                      {microamps(to_current), " within 0.5 LSB"}, microamps(iout));
                bound_checked = 1;
            end
            last_current = iout;
        end
        check(bound_checked, "range change bound", "reached within the run", "not reached");
        progress({"range change to ", range_name(range), " done"});
    endtask

    // random codes with a range change one period in 32 on average
    task automatic random_codes();
        bit range;
        range = rng;
        for (int period = 0; period < RANDOM_PERIODS; period++) begin
            if ($dist_uniform(stimulus_seed, 0, 31) == 0) range = !range;
            apply($dist_uniform(stimulus_seed, 0, 255), range);
        end
    endtask

    // every output is zero: t, b and rngq cleared, iout at code 0
    task automatic check_zero(input string label);
        check(t === '0, {"t ", label}, "0000", $sformatf("%h", t));
        check(b === '0, {"b ", label}, "0", $sformatf("%h", b));
        check(rngq === 1'b0, {"rngq ", label}, "0", $sformatf("%b", rngq));
        check(magnitude(iout) <= TOLERANCE, {"iout ", label}, microamps(0.0), microamps(iout));
    endtask

    // pulse rst_n low from start_ns after the present time for width_ns
    task automatic reset_pulse(input real start_ns, input real width_ns);
        realtime next_rise;

        #(start_ns);
        last_reset = $realtime;
        rst_n = 1'b0;
        #0.001 check_zero("at reset");
        #(width_ns / 2 - 0.001) check_zero("during reset");
        #(width_ns / 2 - 0.001) check_zero("just before release");
        #0.001;
        rst_n = 1'b1;
        resets++;

        // code 0 in the low range until the next rising edge
        #0.001 check_zero("just after release");
        next_rise = last_rise + 2 * HALF_NS;
        #(next_rise - $realtime - 1.0) check_zero("1 ns before the first rising edge after release");
        @(posedge clk);
        #10;
        check(t === thermometer(code) && b === code[3:0] && rngq === rng,
              "outputs after the first rising edge after release",
              $sformatf("%h %h %b", thermometer(code), code[3:0], rng), $sformatf("%h %h %b", t, b, rngq));
        check(magnitude(iout) <= TOLERANCE, "iout before the first falling edge after release",
              microamps(0.0), microamps(iout));
    endtask

    // Resets at random points: a quarter stay within half a period, the rest span 1, 2 or 3 to 6
    // clock edges. Both edges of a pulse stay 20 ns or more from a clock edge, because a release at
    // a clock edge is a race in simulation (and a recovery violation in silicon).
    task automatic random_resets();
        int edges, start, finish;
        for (int index = 0; index < RESETS; index++) begin
            edges   = index % 4 == 3 ? $dist_uniform(reset_seed, 3, 6) : index % 4;
            start   = $dist_uniform(reset_seed, 20, 470);
            finish  = edges == 0 ? $dist_uniform(reset_seed, start + 5, 480)
                                 : $dist_uniform(reset_seed, 20, 480);
            repeat ($dist_uniform(reset_seed, 6, 14)) @(posedge clk);
            if ($dist_uniform(reset_seed, 0, 1) == 1) @(negedge clk);
            $display("duidac_tb: reset %0d at %.3f us, %0d ns long across %0d clock edges", index + 1,
                     ($realtime + start) / 1.0e3, edges * 500 + finish - start, edges);
            reset_pulse(start, edges * HALF_NS + finish - start);
        end
        progress($sformatf("%0d resets done", resets));
    endtask

    // run the sequence
    initial begin
        checks     = 0;
        failures   = 0;
        resets     = 0;
        last_rise  = -1.0;
        last_reset = -1.0;
        code  = 8'd0;
        rng   = 1'b0;
        rst_n = 1'b1;

        // reset after power-up, released between a falling and a rising edge
        #200;
        last_reset = $realtime;
        rst_n = 1'b0;
        #2100;
        rst_n = 1'b1;
        progress("power-up reset released");

        sweep(1'b0);
        change_range(255, 1'b1);
        sweep(1'b1);
        change_range(255, 1'b0);
        repeat (4) apply(100, 1'b0);
        change_range(100, 1'b1);

        progress("random codes and resets started");
        fork
            random_codes();
            random_resets();
        join
        progress("random codes and resets done");

        repeat (3) @(posedge clk);
        check(resets >= 20, "resets applied", "at least 20", $sformatf("%0d", resets));
        $display("duidac_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
