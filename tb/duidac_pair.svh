// duidac logic and model pair

// The including module declares clk, rst_n, rng, code, t, b, rngq, vdd, vss, iref, vcm and iout.
duidac_logic u_logic (.clk, .rst_n, .rng, .code, .t, .b, .rngq);
duidac_model u_model (.vdd, .vss, .iref, .vcm, .rng(rngq), .clk, .rst_n, .t, .b, .iout);
