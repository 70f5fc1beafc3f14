* linearity: static INL and DNL, both ranges, or the low range alone in a mismatch sample

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../spice/duidac_core.sp
* lin_ranges, written by benches/linearity.sh
.include $SIGNOFF_DIR/ranges.inc
.include static_codes.inc
.end
