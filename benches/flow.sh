# flow: the logic through the kit's stock OpenROAD flow, its slack at slow and fast, its route violations

# usage: sh benches/flow.sh   (from the project's root)
#   runs flow/flow.tcl, then flow/report.tcl on the routed design, then prints the figures of
#   tools/flow_report.py; exits non-zero when any step fails
set -u
report=build/flow/reports/ihp-sg13g2/duidac_logic/base/5_route_drc.rpt

tclsh flow/flow.tcl || { echo "flow: the flow failed (build/flow/flow.log)"; exit 1; }
openroad -exit -no_init flow/report.tcl || { echo "flow: the timing report failed"; exit 1; }
exec python3 tools/flow_report.py build/flow/timing.txt "$report"
