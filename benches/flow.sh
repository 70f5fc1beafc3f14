# flow: the logic through the stock OpenROAD flow, then its slack and route violations

set -u
report=build/flow/reports/ihp-sg13g2/duidac_logic/base/5_route_drc.rpt

tclsh flow/flow.tcl || { echo "flow: the flow failed (build/flow/flow.log)"; exit 1; }
openroad -exit -no_init flow/report.tcl || { echo "flow: the timing report failed"; exit 1; }
exec python3 tools/flow_report.py build/flow/timing.txt "$report"
