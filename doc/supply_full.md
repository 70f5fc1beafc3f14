# Supply current over all 256 codes (make supply-full)

The supply bench in CI (benches/supply_a.sp and supply_b.sp, side by side) steps through 36 codes: every bit alone and every MSB carry.
`make supply-full` runs the same circuit and logic over all 256 codes in ascending order, in one transient
with ngspice's default solver where the CI bench uses KLU (benches/supply_full.sp), a longer sweep kept
outside CI. Its one recorded run:

| run | corner | codes | idd_max_ua (code) | idd_min_ua | CPU |
|---|---|---|---|---|---|
| `signoff sim signoff/duidac.toml supply_full --corner tt --samples 0`, schematic, 2026-12-22 | tt | 256 | 12.489 (16) | 11.911 | about 73 min |

The CI bench's 36 codes read 12.490 uA at most (code 32) in its own run at tt, so the subset reaches the
full sweep's worst within 0.01 uA. Limit: 40 uA (row supply). The supply current counted is the IP's,
less the array's dump current read through VDMP (F11); the logic's and the reference's supplies are apart.

That run predates the revised bias, which draws about 17 uA more: the CI run of 6e3b9e9 reads idd_max_ua
29.235 over the CI bench's 36 codes at tt. The 256-code sweep has not been run on the revised bias.
