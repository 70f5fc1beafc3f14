// duidac real-number model

`timescale 1ns/1ps

module duidac_model #(
    parameter string PARAMS  = "",     // parameter file (tools/model_params.py); "" keeps the nominal currents
    parameter real   TAU_US  = 1.78,   // range change: 10.6 us to 0.5 LSB of a 12 uA step (top bench, tt) is 10.6 / ln(384) us
    parameter real   STEP_NS = 100.0   // update interval while the bias settles
) (
    input  real         vdd,
    input  real         vss,
    input  real         iref,
    input  real         vcm,
    input  logic        rng,
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] t,
    input  logic [3:0]  b,
    output real         iout
);

    localparam int  CELLS    = 19;
    localparam real IREF_NOM = 1.0e-6;

    // units of each cell: 15 thermometer cells of 16, then b3..b0
    function automatic int units(int k);
        return k <= 15 ? 16 : 1 << (19 - k);
    endfunction

    // currents of each range (index 0 low, 1 high), nominal until a parameter file is read
    real unit_current [0:1];
    real zero_current [0:1];
    real cell_error   [0:1][1:CELLS];
    real iref_run;

    logic [CELLS:1] cells;      // retimed cell states, 1 = to the output
    real            bias;       // bias state: 0 settled in the low range, 1 in the high
    real            target;
    realtime        updated;
    bit             warned_supply, warned_vcm;

    // load the parameters
    initial begin : load
        string file;
        unit_current[0] = 4.0e-6 / 255;
        unit_current[1] = 16.0e-6 / 255;
        zero_current    = '{0.0, 0.0};
        iref_run        = IREF_NOM;
        for (int k = 1; k <= CELLS; k++) cell_error[0][k] = 0.0;
        for (int k = 1; k <= CELLS; k++) cell_error[1][k] = 0.0;
        file = PARAMS;
        void'($value$plusargs("duidac_params=%s", file));
        if (file != "") read_params(file);
    end

    // Each key once: unit_low, unit_high, zero_low, zero_high, iref, and err_low K, err_high K for K = 1..19.
    task automatic read_params(input string file);
        int    fd, count, cell_number, range_index;
        string line, key;
        real   value;
        bit    seen_key [0:4];
        bit    seen_error [0:1][1:CELLS];
        int    key_index;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "duidac_model: cannot open parameter file '%s'", file);
        count = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
            if ($sscanf(line, "%s", key) != 1) $fatal(1, "duidac_model: unreadable line '%s' in %s", line, file);
            if (key == "err_low" || key == "err_high") begin
                if ($sscanf(line, "%s %d %f", key, cell_number, value) != 3 || cell_number < 1 || cell_number > CELLS)
                    $fatal(1, "duidac_model: bad line '%s' in %s", line, file);
                range_index = key == "err_high";
                if (seen_error[range_index][cell_number]) $fatal(1, "duidac_model: '%s %0d' twice in %s", key, cell_number, file);
                seen_error[range_index][cell_number] = 1;
                cell_error[range_index][cell_number] = value;
            end else begin
                if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "duidac_model: bad line '%s' in %s", line, file);
                if      (key == "unit_low")  begin unit_current[0] = value; key_index = 0; end
                else if (key == "unit_high") begin unit_current[1] = value; key_index = 1; end
                else if (key == "zero_low")  begin zero_current[0] = value; key_index = 2; end
                else if (key == "zero_high") begin zero_current[1] = value; key_index = 3; end
                else if (key == "iref")      begin iref_run        = value; key_index = 4; end
                else $fatal(1, "duidac_model: unknown key '%s' in %s", key, file);
                if (seen_key[key_index]) $fatal(1, "duidac_model: '%s' twice in %s", key, file);
                seen_key[key_index] = 1;
            end
            count++;
        end
        $fclose(fd);
        if (count != 5 + 2 * CELLS) $fatal(1, "duidac_model: %0d of %0d parameters in %s", count, 5 + 2 * CELLS, file);
        if (unit_current[0] <= 0.0 || unit_current[1] <= 0.0 || iref_run <= 0.0)
            $fatal(1, "duidac_model: unit currents and iref must be positive in %s", file);
        $display("duidac_model: %0d parameters from %s", count, file);
    endtask

    // retime the cells on the falling edge; reset sends every cell to the dump side at once
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) cells <= '0;
        else        cells <= {b[0], b[1], b[2], b[3], t};   // cell k = t[k], then cells 16..19 = b3..b0
    end

    // I = iref / iref_run x sum over the cells on of (units x unit current + own error), plus the code-0 current;
    // during a range change the two ranges' currents mix as the bias settles
    function automatic real range_current(int r, logic [CELLS:1] on);
        real sum = zero_current[r];
        for (int k = 1; k <= CELLS; k++)
            if (on[k]) sum += units(k) * unit_current[r] + cell_error[r][k];
        return sum;
    endfunction

    function automatic real not_a_number();
        real zero = 0.0;
        return zero / zero;
    endfunction

    // bring the bias state up to now: first order towards the range selected
    task automatic settle_bias();
        real elapsed_us = ($realtime - updated) * 1.0e-3;
        bias    = target + (bias - target) * $exp(-elapsed_us / TAU_US);
        updated = $realtime;
    endtask

    task automatic update();
        settle_bias();
        if ($isunknown(cells) || $isunknown(rng))
            iout = not_a_number();
        else
            iout = iref / iref_run * ((1.0 - bias) * range_current(0, cells) + bias * range_current(1, cells));
    endtask

    // start settled in the low range, with the cells unknown until reset or the first falling edge
    initial begin
        bias    = 0.0;
        target  = 0.0;
        updated = 0;
        iout    = not_a_number();
    end

    // a new range: the bias settles from where it is
    always @(rng) begin
        settle_bias();
        target = rng === 1'b1 ? 1.0 : 0.0;
        update();
    end

    always @(cells or iref) update();

    // step the output while the bias settles
    always begin
        wait (bias != target);
        #(STEP_NS);
        update();
        if (bias > target - 1.0e-9 && bias < target + 1.0e-9) bias = target;
    end

    // warn once outside the operating conditions
    always @(vdd) if (!warned_supply && (vdd - vss < 1.08 || vdd - vss > 1.32)) begin
        $warning("duidac_model: supply %.3f V is outside 1.08 to 1.32 V", vdd - vss);
        warned_supply = 1;
    end

    always @(vcm) if (!warned_vcm && (vcm < 0.65 || vcm > 0.9)) begin
        $warning("duidac_model: vcm %.3f V is outside 0.65 to 0.9 V", vcm);
        warned_vcm = 1;
    end

endmodule
