# Sign-off timing of the routed col_bank at one corner (OpenROAD's OpenSTA)
# Env: ODB (6_final.odb), SDC (flow/col_bank.sdc, as committed), LIB_FILE (one corner's
# Liberty), RCX_RULES (the platform's OpenRCX rules), RC_FACTOR (R and C scale of the corner),
# SPEF (written here), RPT (report to write).
# One corner a session, so two corners' delays never mix in one timer.

foreach v {ODB SDC LIB_FILE RCX_RULES RC_FACTOR SPEF RPT} {
  if {![info exists ::env($v)]} { error "sta.tcl: $v not set" }
}
foreach v {ODB SDC LIB_FILE RCX_RULES} {
  if {![file exists $::env($v)]} { error "sta.tcl: $::env($v) missing" }
}

read_liberty $::env(LIB_FILE)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
# routed RC: the flow's own extraction (OpenRCX, the platform's one set of rules, as
# 6_final.spef), then scaled to the corner: the rules have no RC corners of their own
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set rc $::env(RC_FACTOR)
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $::env(SPEF)
read_spef $::env(SPEF)
# on-chip variation: 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# instances that do logic (fill left out)
set block [ord::get_db_block]
set n_cells 0
set n_fill 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] isFiller]} { incr n_fill } else { incr n_cells }
}
set die [$block getDieArea]
set um [$block getDbUnitsPerMicron]

set rpt $::env(RPT)
proc section {name} {
  sta::redirect_file_end
  set f [open $::rpt a]; puts $f "== $name"; close $f
  sta::redirect_file_append_begin $::rpt
}

set f [open $rpt w]
puts $f "== col_bank routed timing"
puts $f "liberty [file tail $::env(LIB_FILE)]"
puts $f "spef [file tail $::env(SPEF)] rc_factor $::env(RC_FACTOR)"
puts $f "cells $n_cells"
puts $f "fill_cells $n_fill"
puts $f "die_um [expr {[$die dx] / double($um)}] [expr {[$die dy] / double($um)}]"
puts $f "== units"
close $f
sta::redirect_file_append_begin $rpt
report_units
section setup
check_setup -verbose
section slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
section area
report_design_area
section power
report_power -digits 4
section limits
report_check_types -max_slew -max_capacitance -max_fanout -violators
section paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
section end
sta::redirect_file_end
