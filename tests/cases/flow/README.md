# Report texts for tests/test_flow_report.py

Short reports in the form that flow/sta.tcl (design col_bank) and the detailed router write, with
known answers:

- sta_slow.rpt, sta_fast.rpt: setup slack 78.25 ns slow, 79.5 ns fast; hold slack 0.5 ns slow,
  0.125 ns fast; check_setup clean; one fanout violator at fast; 300 cells, 5000 um2; 30 uW slow, 50 uW fast.
- route_drc.rpt, route.log: two violations left by the router; the last antenna check finds
  3 nets.

So violations = 2 + 3 + 1 = 6, setup_slack_ns = 78.25, hold_slack_ns = 0.125 (flow.* in signoff).
