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

The tables below are from the crossings run of commit f211957 (the revised bias, the drawn array's extracted
netlist in every bench). The compliance bench was run again on commit d3d8161, where it starts from its
operating point, and the startup bench by hand with ngspice's own trtol, as it stands from commit 6e3b9e9. The
tables are written by `python3 tools/crossings_table.py build/crossings doc/crossings.md` from those runs' logs.
Every bench in those runs gave its figures and met its rows at every crossing. In the run of f211957 the compliance bench,
still on its supply ramp, stopped at ss_hv_cold during power-up (doc/failures.md, 49), and the startup bench at
xtrtol=7 stopped at ff_lv_hot and ff_hv_hot_wcs 2 ns after rst_n falls in its reset during operation
(doc/failures.md, 53).

The top bench was run at the six crossings on the benches of f3aa68f (`signoff sim crossings/duidac.toml top`,
xtrtol=7 with 200 ns steps, a stopped half rerun at ngspice's own trtol with 200 ns steps). It met the func
rows at four crossings. At ff_hv_hot_wcs the low half stopped at xtrtol=7 (214.0 us) and its rerun gave
fn_err_lsb 0.008036 and range_settle_us 14.526, but signoff voided the run because the script echoed
ngspice's stop message (doc/failures.md, 55). At ss_hv_cold both halves stopped at xtrtol=7 (86.0 and
194.0 us) and again in their reruns (91.0 and 214.0 us), and hand runs of both halves at the former
settings (ngspice's own trtol, 500 ns steps) stopped both halves too (91.0 and 196.0 us): the top bench gives no figure there
(design review R4, still open).

| crossing | fn_err_lsb | range_settle_us | rows |
|---|---|---|---|
| ff_hv_hot_wcs | 0.008036 | 14.526 | func_tt, func not measured (the echoed stop message) |
| ff_lv_cold | 0.00645 | 9.711 | func_tt, func met on the schematic |
| ff_lv_hot | 0.017751 | 13.263 | func_tt, func met on the schematic |
| ss_hv_cold | | | no figure: both halves stopped at every setting tried |
| ss_lv_cold_bcs | 0.010167 | 9.697 | func_tt, func met on the schematic |
| ss_lv_hot | 0.01467 | 13.674 | func_tt, func met on the schematic |

<!-- crossings: begin -->

### compliance

| crossing | dfs_low_lsb | dfs_high_lsb | fs_ratio | x_margin_cas_mv | x_margin_sw_mv | dump_err_mv | rows |
|---|---|---|---|---|---|---|---|
| ff_hv_hot_wcs | 0.020906 | 0.040464 | 3.9983 | 203.75 | 249.28 | 2.5039 | compliance_low met on the schematic (0.020906); compliance_high met on the schematic (0.040464); range_ratio met on the schematic (3.998347) |
| ff_lv_cold | 0.009603 | 0.015185 | 3.9974 | 170.62 | 316.27 | 1.6466 | compliance_low met on the schematic (0.009603); compliance_high met on the schematic (0.015185); range_ratio met on the schematic (3.997425) |
| ff_lv_hot | 0.042817 | 0.084827 | 3.9972 | 168.27 | 316.57 | 3.0673 | compliance_low met on the schematic (0.042817); compliance_high met on the schematic (0.084827); range_ratio met on the schematic (3.997221) |
| ss_hv_cold | 0.01176 | 0.01184 | 3.9979 | 217.35 | 228.78 | 1.3241 | compliance_low met on the schematic (0.01176); compliance_high met on the schematic (0.01184); range_ratio met on the schematic (3.997924) |
| ss_lv_cold_bcs | 0.010989 | 0.014964 | 3.9957 | 180.74 | 298.83 | 1.6538 | compliance_low met on the schematic (0.010989); compliance_high met on the schematic (0.014964); range_ratio met on the schematic (3.995673) |
| ss_lv_hot | 0.022789 | 0.04303 | 3.996 | 215.61 | 231.49 | 3.015 | compliance_low met on the schematic (0.022789); compliance_high met on the schematic (0.04303); range_ratio met on the schematic (3.99605) |

### linearity

| crossing | dnl_low_lsb | dnl_high_lsb | inl_low_lsb | inl_high_lsb | dump_off_low_mv | vdrvh_off_low_mv | rows |
|---|---|---|---|---|---|---|---|
| ff_hv_hot_wcs | 0.004356 | 0.00853 | 0.004272 | 0.008363 | 1.6377 | -5.1167 | dnl_low met on the schematic (0.004356); dnl_high met on the schematic (0.00853) |
| ff_lv_cold | 0.003889 | 0.006344 | 0.003782 | 0.006232 | 0.99418 | -4.114 | dnl_low met on the schematic (0.003889); dnl_high met on the schematic (0.006344) |
| ff_lv_hot | 0.009887 | 0.018907 | 0.009723 | 0.018534 | 1.9342 | -4.8889 | dnl_low met on the schematic (0.009887); dnl_high met on the schematic (0.018907) |
| ss_hv_cold | 0.006666 | 0.006218 | 0.006499 | 0.006079 | 0.81569 | -2.2312 | dnl_low met on the schematic (0.006666); dnl_high met on the schematic (0.006218) |
| ss_lv_cold_bcs | 0.007317 | 0.010723 | 0.007177 | 0.010541 | 0.98238 | -2.0381 | dnl_low met on the schematic (0.007317); dnl_high met on the schematic (0.010723) |
| ss_lv_hot | 0.00848 | 0.015663 | 0.008303 | 0.015378 | 1.838 | -1.4857 | dnl_low met on the schematic (0.00848); dnl_high met on the schematic (0.015663) |

### loop

| crossing | pm_reg_min_deg | pm_bias_min_deg | pm_buf_min_deg | pm_min_deg | rows |
|---|---|---|---|---|---|
| ff_hv_hot_wcs | 85.5 | 71.69 | 81.76 | 71.69 | loop_stability met on the schematic (71.69) |
| ff_lv_cold | 83.9 | 68.36 | 79.66 | 68.36 | loop_stability met on the schematic (68.36) |
| ff_lv_hot | 82.36 | 68.48 | 81.59 | 68.48 | loop_stability met on the schematic (68.48) |
| ss_hv_cold | 87.78 | 72.56 | 78.21 | 72.56 | loop_stability met on the schematic (72.56) |
| ss_lv_cold_bcs | 84.19 | 69.32 | 78.16 | 69.32 | loop_stability met on the schematic (69.32) |
| ss_lv_hot | 85.58 | 74.07 | 81.57 | 74.07 | loop_stability met on the schematic (74.07) |

### settle

| crossing | t_settle_us | rows |
|---|---|---|
| ff_hv_hot_wcs | 0.013 | settle met on the schematic (0.013) |
| ff_lv_cold | 0.0191 | settle met on the schematic (0.0191) |
| ff_lv_hot | 0.0228 | settle met on the schematic (0.0228) |
| ss_hv_cold | 0.0161 | settle met on the schematic (0.0161) |
| ss_lv_cold_bcs | 0.0128 | settle met on the schematic (0.0128) |
| ss_lv_hot | 0.0198 | settle met on the schematic (0.0198) |

### startup

| crossing | t_ready_us | reset_to_zero_us | rows |
|---|---|---|---|
| ff_hv_hot_wcs | 37.327 | 0.0367 | startup met on the schematic (37.327) |
| ff_lv_cold | 32.61 | 0.0354 | startup met on the schematic (32.61) |
| ff_lv_hot | 37.067 | 0.0372 | startup met on the schematic (37.067) |
| ss_hv_cold | 34.152 | 0.0361 | startup met on the schematic (34.152) |
| ss_lv_cold_bcs | 32.752 | 0.0373 | startup met on the schematic (32.752) |
| ss_lv_hot | 37.579 | 0.0406 | startup met on the schematic (37.579) |

<!-- crossings: end -->
