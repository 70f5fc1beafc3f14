# Corner crossings

The three sign-off corners pair the slow process with the low supply and the cold end, and the fast
process with the high supply and the hot end. The crossings below pair them the other ways, and also
give the passives the opposite spread. Each block's shortest bench (compliance, linearity, loop, settle,
startup) is run once at each crossing, with the array extracted from its layout and the other blocks as
schematics with estimated wire loads, by `make crossings`
(configuration crossings/duidac.toml, which CI does not run). Every row of the specification that has no
corner list of its own is judged there as at the sign-off corners.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.32 V | -20 C | wcs |
| ff_lv_hot | ff | 1.08 V | 85 C | bcs |
| ff_lv_cold | ff | 1.08 V | -20 C | bcs |
| ss_lv_hot | ss | 1.08 V | 85 C | wcs |
| ss_lv_cold_bcs | ss | 1.08 V | -20 C | bcs |
| ff_hv_hot_wcs | ff | 1.32 V | 85 C | wcs |

The tables below are from the crossings run of commit 0a2e525 (the drawn array's extracted netlist in every
bench), with the settle and startup benches run again with xtrtol=7 as they now stand; they are written by
`python3 tools/crossings_table.py build/crossings doc/crossings.md` from that run's logs. Every bench gave its
figures and met its rows at every crossing. Without xtrtol the settle bench stopped at ss_lv_cold_bcs
("timestep too small" 4 ns after a rising clock edge) and read within 0.0008 us of the xtrtol runs at the five
others; the startup bench read within 0.03 us of them (doc/failures.md, 46). The extracted array's wiring
shows most in the startup bench, which takes 0.5 to 0.7 us longer than in the schematic run of 5014204, whose
tables this run replaces.

<!-- crossings: begin -->

### compliance

| crossing | dfs_low_lsb | dfs_high_lsb | fs_ratio | x_margin_cas_mv | x_margin_sw_mv | dump_err_mv | rows |
|---|---|---|---|---|---|---|---|
| ff_hv_hot_wcs | 0.032178 | 0.027697 | 3.9703 | 237.1 | 193.1 | 2.5053 | compliance_low met on the schematic (0.032178); compliance_high met on the schematic (0.027697); range_ratio met on the schematic (3.970311) |
| ff_lv_cold | 0.014284 | 0.014948 | 3.9822 | 186.66 | 290.19 | 1.6466 | compliance_low met on the schematic (0.014284); compliance_high met on the schematic (0.014948); range_ratio met on the schematic (3.982169) |
| ff_lv_hot | 0.032501 | 0.069575 | 3.9801 | 187.42 | 285.82 | 3.0743 | compliance_low met on the schematic (0.032501); compliance_high met on the schematic (0.069575); range_ratio met on the schematic (3.980104) |
| ss_hv_cold | 0.018497 | 0.015318 | 3.9927 | 236.96 | 196.35 | 1.3214 | compliance_low met on the schematic (0.018497); compliance_high met on the schematic (0.015318); range_ratio met on the schematic (3.992675) |
| ss_lv_cold_bcs | 0.015664 | 0.017214 | 3.9949 | 185.88 | 291.17 | 1.6556 | compliance_low met on the schematic (0.015664); compliance_high met on the schematic (0.017214); range_ratio met on the schematic (3.994873) |
| ss_lv_hot | 0.017596 | 0.041186 | 4.0006 | 225.16 | 216.49 | 3.0182 | compliance_low met on the schematic (0.017596); compliance_high met on the schematic (0.041186); range_ratio met on the schematic (4.000605) |

### linearity

| crossing | dnl_low_lsb | dnl_high_lsb | inl_low_lsb | inl_high_lsb | dump_off_low_mv | vdrvh_off_low_mv | rows |
|---|---|---|---|---|---|---|---|
| ff_hv_hot_wcs | 0.003244 | 0.004789 | 0.003128 | 0.004685 | 1.6301 | -4.8963 | dnl_low met on the schematic (0.003244); dnl_high met on the schematic (0.004789) |
| ff_lv_cold | 0.003941 | 0.004712 | 0.00403 | 0.004404 | 0.99157 | -4.0438 | dnl_low met on the schematic (0.003941); dnl_high met on the schematic (0.004712) |
| ff_lv_hot | 0.007406 | 0.01441 | 0.007184 | 0.014127 | 1.93 | -4.7289 | dnl_low met on the schematic (0.007406); dnl_high met on the schematic (0.01441) |
| ss_hv_cold | 0.007068 | 0.00633 | 0.006491 | 0.005958 | 0.81165 | -2.1241 | dnl_low met on the schematic (0.007068); dnl_high met on the schematic (0.00633) |
| ss_lv_cold_bcs | 0.008292 | 0.010234 | 0.006977 | 0.009689 | 0.9835 | -2.0081 | dnl_low met on the schematic (0.008292); dnl_high met on the schematic (0.010234) |
| ss_lv_hot | 0.007936 | 0.013878 | 0.007385 | 0.013524 | 1.837 | -1.371 | dnl_low met on the schematic (0.007936); dnl_high met on the schematic (0.013878) |

### loop

| crossing | pm_reg_min_deg | pm_bias_min_deg | pm_buf_min_deg | pm_min_deg | rows |
|---|---|---|---|---|---|
| ff_hv_hot_wcs | 85.5 | 65.33 | 81.66 | 65.33 | loop_stability met on the schematic (65.33) |
| ff_lv_cold | 83.88 | 65.74 | 79.43 | 65.74 | loop_stability met on the schematic (65.74) |
| ff_lv_hot | 82.39 | 61.92 | 81.4 | 61.92 | loop_stability met on the schematic (61.92) |
| ss_hv_cold | 87.71 | 68.37 | 77.98 | 68.37 | loop_stability met on the schematic (68.37) |
| ss_lv_cold_bcs | 84.19 | 65.38 | 77.79 | 65.38 | loop_stability met on the schematic (65.38) |
| ss_lv_hot | 85.58 | 64.23 | 81.42 | 64.23 | loop_stability met on the schematic (64.23) |

### settle

| crossing | t_settle_us | rows |
|---|---|---|
| ff_hv_hot_wcs | 0.0139 | settle met on the schematic (0.0139) |
| ff_lv_cold | 0.0184 | settle met on the schematic (0.0184) |
| ff_lv_hot | 0.0123 | settle met on the schematic (0.0123) |
| ss_hv_cold | 0.0156 | settle met on the schematic (0.0156) |
| ss_lv_cold_bcs | 0.0126 | settle met on the schematic (0.0126) |
| ss_lv_hot | 0.02 | settle met on the schematic (0.02) |

### startup

| crossing | t_ready_us | reset_to_zero_us | rows |
|---|---|---|---|
| ff_hv_hot_wcs | 87.887 | 0.0348 | startup met on the schematic (87.887) |
| ff_lv_cold | 56.792 | 0.0335 | startup met on the schematic (56.792) |
| ff_lv_hot | 81.542 | 0.0355 | startup met on the schematic (81.542) |
| ss_hv_cold | 63.015 | 0.0341 | startup met on the schematic (63.015) |
| ss_lv_cold_bcs | 56.848 | 0.0353 | startup met on the schematic (56.848) |
| ss_lv_hot | 87.874 | 0.039 | startup met on the schematic (87.874) |

<!-- crossings: end -->
