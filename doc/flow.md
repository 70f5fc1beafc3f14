# The logic through the OpenROAD flow

The logic of duidac (rtl/duidac_logic.sv: the input register, its reset and the thermometer decoder)
is taken from SystemVerilog to a routed layout by the kit's stock OpenROAD-flow-scripts on
ihp-sg13g2. Yosys reads the source with read_slang. `make flow` runs flow/flow.tcl, which starts the
flow from an empty build/flow on flow/config.mk and flow/constraint.sdc and writes every file there.
The flow bench does the same and then times the routed design:

    signoff sim signoff/duidac.toml flow --corner tt --samples 0

benches/flow.sh runs flow/flow.tcl, then flow/report.tcl, then tools/flow_report.py. The report
reads 6_final.odb with the flow's 6_final.spef and the committed SDC, once with the slow Liberty
and once with the fast Liberty, each in an openroad process of its own. It applies the 5 % derates
(0.95 early, 1.05 late, on cells and nets) and fails on any unconstrained endpoint. It then writes
build/flow/timing.txt. tools/flow_report.py prints the worst of the two corners. It also counts the
violations in the router's 5_route_drc.rpt, which must agree with the router's own metrics.

## Constraints

The clock is 1 MHz. Every port is driven by an sg13g2_buf_4 and every output carries 20 fF.

| ports | against | max | min | why |
|---|---|---|---|---|
| clk | | period 1000 ns | | uncertainty 0.2 ns for setup, 0.05 ns for hold |
| code[7:0], rng | clk rising | 600 ns | 0 | the digital side gets 60 % of the period, because this block's input path is one register |
| rst_n | clk rising | 600 ns | 0 | asserted asynchronously, released by the digital side's reset synchroniser |
| t[15:1], b[3:0] | clk falling | 2 ns | -2 ns | the analog latches' setup and hold margin at their falling edge |
| rngq | clk rising | 502 ns | 0 | settles before the falling edge at which the latches take the code registered with it |

No credit is taken for the launching register's clock-to-output time, so the flow adds a delay cell
on each input to meet hold at the fast corner. The reset's input delay gives the registers'
recovery and removal checks, which count as setup and hold below. OpenSTA does not time the clear
arcs through to the outputs, and no such path is wanted, because the analog latches take rst_n
directly. The SDC holds the sign-off derates too, so the flow repairs against the same timing as the
report.

## Flow settings

The die is 140 x 140 um with a 100 x 100 um core, the least that the kit's power ring needs. The
flow repairs at the slow and fast Liberty corners together (CORNERS), with a hold margin of 0.1 ns.
The clock tree is built with at most 8 sinks a cluster, to keep within the Liberty fanout limit.
flow/tracks.tcl puts Metal1 to Metal5 on the cells' 0.48 x 0.42 um grid, and flow/fastroute.tcl
leaves 30 % of each routing layer free. Only sg13g2_fill_1 and sg13g2_fill_2 are used as fill,
because the decap cells break rule M1.b. OR_SEED is 7 and the flow runs on 2 cores.

## Results

Every figure below comes from one run of the flow bench (the `signoff sim` command above). The
cell counts and area are from that run's 6_report.json. Three runs of the same tree gave identical
databases at every step and the same figures, and so did the flow bench in the CI runs of 3e24e2f and
516dfea.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 398.71 ns | 399.35 ns |
| worst hold slack | 0.347 ns | 0.115 ns |

| figure | value |
|---|---|
| violations after detailed routing | 0 |
| setup_slack_ns (worst of both corners) | 398.71 |
| hold_slack_ns (worst of both corners) | 0.115 |
| cells after synthesis | 38 (695 um2) |
| cells in the routed design | 79 (1087 um2), fill aside |
| registers | 9 sg13g2_dfrbpq_1 |
| port buffers | 30 sg13g2_buf_1 |
| hold delay cells | 10 sg13g2_dlygate4sd3_1, one on each input |
| clock tree | 3 sg13g2_buf_4 |
| core utilisation | 11.5 % |
| flow bench time | 46.5 s wall, 43.1 s user and 12.9 s system CPU |

The worst setup slack is that of the reset's recovery check at the slow corner, with 400 ns of the
period left to the block. The worst hold slack is that of code[0] at the fast corner, just over the
flow's 0.1 ns margin.

## Limits of the timing

The kit's Liberty corners are slow at 1.08 V and 125 C and fast at 1.32 V and -40 C. They bound the
specification's slow_cold and fast_hot corners but are not the same. The flow's extraction rules
have one corner, so both timing runs use the same 6_final.spef. The wires of a block this small
carry a small part of each delay, which the 5 % net derate covers.
