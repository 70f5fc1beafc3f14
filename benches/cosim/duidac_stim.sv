// duidac_stim: code sequencer for co-simulation

`timescale 1ns/1ps

`ifndef CODES
  `define CODES ""
`endif

module duidac_stim (
    input  logic [1:0]  din,
    output logic [19:0] dout
);

    localparam int DEPTH = 4096;

    logic        clk, rst_n;
    logic [8:0]  mem [0:DEPTH-1];
    int          n;                 // number of entries in the code file
    logic [11:0] idx;
    logic        rng_s;
    logic [7:0]  code_s;
    logic [15:1] t;
    logic [3:0]  b;
    logic        rngq;

    assign clk   = din[1];
    assign rst_n = din[0];

    // count and check the entries line by line, then load them with $readmemh
    initial begin : load
        int    fd, r;
        string line;
        int    v;
        n  = 0;
        fd = $fopen(`CODES, "r");
        if (fd == 0) $fatal(1, "duidac_stim: cannot open code file '%s'", `CODES);
        while (!$feof(fd)) begin
            line = "";
            r = $fgets(line, fd);
            if (r > 0 && !is_blank(line)) begin
                if ($sscanf(line, "%h", v) != 1 || !is_hex_word(line) || v > 'h1FF)
                    $fatal(1, "duidac_stim: bad entry '%s' at entry %0d of %s", line, n, `CODES);
                n++;
            end
        end
        $fclose(fd);
        if (n == 0)     $fatal(1, "duidac_stim: no entry in %s", `CODES);
        if (n > DEPTH)  $fatal(1, "duidac_stim: %0d entries in %s, at most %0d", n, `CODES, DEPTH);
        $readmemh(`CODES, mem, 0, n - 1);
        for (int i = 0; i < n; i++)
            if ($isunknown(mem[i])) $fatal(1, "duidac_stim: entry %0d of %s did not load", i, `CODES);
        $display("duidac_stim: %0d entries from %s", n, `CODES);
        if ($test$plusargs("check_codes")) $finish;   // build-time check (mk/cosim.mk)
    end

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    // blank or comment-only line
    function automatic bit is_blank(string s);
        for (int i = 0; i < s.len(); i++) begin
            if (s[i] == "/" && i + 1 < s.len() && s[i+1] == "/") return 1;
            if (!is_space(s[i])) return 0;
        end
        return 1;
    endfunction

    // one word of 1 to 3 hex digits, optionally followed by a // comment
    function automatic bit is_hex_word(string s);
        int nd = 0;
        bit done = 0;
        for (int i = 0; i < s.len(); i++) begin
            if (s[i] == "/" && i + 1 < s.len() && s[i+1] == "/") break;
            if (is_space(s[i])) begin
                if (nd > 0) done = 1;
            end else if (!done && ((s[i] >= "0" && s[i] <= "9") || (s[i] >= "a" && s[i] <= "f")
                                   || (s[i] >= "A" && s[i] <= "F"))) begin
                nd++;
            end else begin
                return 0;
            end
        end
        return nd >= 1 && nd <= 3;
    endfunction

    // sequencer: next entry on each rising edge after reset, the last one held
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)            idx <= '0;
        else if (idx < n - 1)  idx <= idx + 1'b1;
    end

    assign {rng_s, code_s} = mem[idx];

    // report each entry as it reaches the logic, flushed so that a log shows the run's progress
    always @(idx) if (n > 0) begin
        $display("duidac_stim: entry %0d of %0d (%03h) at %0.3f us", idx, n, mem[idx], $realtime / 1000.0);
        $fflush();
    end

    duidac_logic u_logic (
        .clk  (clk),
        .rst_n(rst_n),
        .rng  (rng_s),
        .code (code_s),
        .t    (t),
        .b    (b),
        .rngq (rngq)
    );

    assign dout = {t, b, rngq};

endmodule
