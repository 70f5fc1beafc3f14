* model cells: each cell's current from the analog blocks, codes held from static sources

* the corner's models and the leaf cells, from sign-off
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/duidac_core.sp
.param lin_ranges = 2
.include static_codes.inc
.end
