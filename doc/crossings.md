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

The tables are written by `python3 tools/crossings_table.py build/crossings doc/crossings.md` from the
logs of that run.

<!-- crossings: begin -->
<!-- crossings: end -->
