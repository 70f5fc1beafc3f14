# Corner crossings

The three sign-off corners pair the slow process with the low supply and the cold end, and the fast
process with the high supply and the hot end. The crossings below pair them the other ways, and also
give the passives the opposite spread. Each block's shortest bench (compliance, linearity, loop, settle,
startup) is run once at each crossing, on the schematics with estimated wire loads, by `make crossings`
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

The tables below are from the crossings run of commit 5014204 (schematics; its benches are those of de0f543:
1 ns clock edges, and the loop bench with its starting guess and straight gmin stepping), written by
`python3 tools/crossings_table.py build/crossings doc/crossings.md` from that run's logs. Every bench gave
its figures and met its rows at every crossing. In the run before (8a44f33, 5 ns edges, no starting guess)
the loop bench's operating point of one condition fell back to a transient one at ss_hv_cold and ff_lv_cold,
and tools/loops.py refused those runs (doc/failures.md, 27); now they read 68.57 and 65.92 deg.

<!-- crossings: begin -->

### compliance

| crossing | dfs_low_lsb | dfs_high_lsb | fs_ratio | x_margin_cas_mv | x_margin_sw_mv | dump_err_mv | rows |
|---|---|---|---|---|---|---|---|
| ff_hv_hot_wcs | 0.029319 | 0.027749 | 3.9703 | 237.1 | 193.1 | 2.5052 | compliance_low met on the schematic (0.029319); compliance_high met on the schematic (0.027749); range_ratio met on the schematic (3.970314) |
| ff_lv_cold | 0.014527 | 0.014721 | 3.9822 | 186.66 | 290.19 | 1.6466 | compliance_low met on the schematic (0.014527); compliance_high met on the schematic (0.014721); range_ratio met on the schematic (3.982169) |
| ff_lv_hot | 0.035362 | 0.069895 | 3.9801 | 187.42 | 285.82 | 3.0742 | compliance_low met on the schematic (0.035362); compliance_high met on the schematic (0.069895); range_ratio met on the schematic (3.980104) |
| ss_hv_cold | 0.018151 | 0.015347 | 3.9926 | 236.96 | 196.35 | 1.3214 | compliance_low met on the schematic (0.018151); compliance_high met on the schematic (0.015347); range_ratio met on the schematic (3.992643) |
| ss_lv_cold_bcs | 0.015985 | 0.016735 | 3.9949 | 185.88 | 291.17 | 1.6556 | compliance_low met on the schematic (0.015985); compliance_high met on the schematic (0.016735); range_ratio met on the schematic (3.994853) |
| ss_lv_hot | 0.018309 | 0.040798 | 4.0006 | 225.16 | 216.49 | 3.0182 | compliance_low met on the schematic (0.018309); compliance_high met on the schematic (0.040798); range_ratio met on the schematic (4.000599) |

### linearity

| crossing | dnl_low_lsb | dnl_high_lsb | inl_low_lsb | inl_high_lsb | dump_off_low_mv | vdrvh_off_low_mv | rows |
|---|---|---|---|---|---|---|---|
| ff_hv_hot_wcs | 0.00316 | 0.004734 | 0.003108 | 0.004659 | 1.6338 | -4.8963 | dnl_low met on the schematic (0.00316); dnl_high met on the schematic (0.004734) |
| ff_lv_cold | 0.003506 | 0.004469 | 0.003451 | 0.004399 | 0.99423 | -4.0438 | dnl_low met on the schematic (0.003506); dnl_high met on the schematic (0.004469) |
| ff_lv_hot | 0.007317 | 0.014399 | 0.007201 | 0.014174 | 1.9344 | -4.7289 | dnl_low met on the schematic (0.007317); dnl_high met on the schematic (0.014399) |
| ss_hv_cold | 0.006587 | 0.006053 | 0.006484 | 0.005959 | 0.81377 | -2.1241 | dnl_low met on the schematic (0.006587); dnl_high met on the schematic (0.006053) |
| ss_lv_cold_bcs | 0.007078 | 0.009852 | 0.006968 | 0.009698 | 0.98616 | -2.0081 | dnl_low met on the schematic (0.007078); dnl_high met on the schematic (0.009852) |
| ss_lv_hot | 0.007565 | 0.013768 | 0.007445 | 0.013552 | 1.8412 | -1.371 | dnl_low met on the schematic (0.007565); dnl_high met on the schematic (0.013768) |

### loop

| crossing | pm_reg_min_deg | pm_bias_min_deg | pm_buf_min_deg | pm_min_deg | rows |
|---|---|---|---|---|---|
| ff_hv_hot_wcs | 85.42 | 65.17 | 82.19 | 65.17 | loop_stability met on the schematic (65.17) |
| ff_lv_cold | 83.89 | 65.92 | 79.97 | 65.92 | loop_stability met on the schematic (65.92) |
| ff_lv_hot | 82.41 | 61.77 | 81.88 | 61.77 | loop_stability met on the schematic (61.77) |
| ss_hv_cold | 87.64 | 68.57 | 78.68 | 68.57 | loop_stability met on the schematic (68.57) |
| ss_lv_cold_bcs | 84.22 | 65.59 | 78.41 | 65.59 | loop_stability met on the schematic (65.59) |
| ss_lv_hot | 85.52 | 64.08 | 81.99 | 64.08 | loop_stability met on the schematic (64.08) |

### settle

| crossing | t_settle_us | rows |
|---|---|---|
| ff_hv_hot_wcs | 0.0175 | settle met on the schematic (0.0175) |
| ff_lv_cold | 0.0124 | settle met on the schematic (0.0124) |
| ff_lv_hot | 0.0085 | settle met on the schematic (0.0085) |
| ss_hv_cold | 0.0171 | settle met on the schematic (0.0171) |
| ss_lv_cold_bcs | 0.0176 | settle met on the schematic (0.0176) |
| ss_lv_hot | 0.0235 | settle met on the schematic (0.0235) |

### startup

| crossing | t_ready_us | reset_to_zero_us | rows |
|---|---|---|---|
| ff_hv_hot_wcs | 87.205 | 0.037 | startup met on the schematic (87.205) |
| ff_lv_cold | 56.241 | 0.0357 | startup met on the schematic (56.241) |
| ff_lv_hot | 80.818 | 0.037 | startup met on the schematic (80.818) |
| ss_hv_cold | 62.361 | 0.0366 | startup met on the schematic (62.361) |
| ss_lv_cold_bcs | 56.277 | 0.0376 | startup met on the schematic (56.277) |
| ss_lv_hot | 87.086 | 0.0413 | startup met on the schematic (87.086) |

<!-- crossings: end -->
