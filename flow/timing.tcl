foreach library $::env(CORNER_LIBERTY) {
  read_liberty $library
}
read_db $::env(ROUTED_ODB)
read_spef $::env(ROUTED_SPEF)

set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)

# The SDC sets its loads after the parasitics, and OpenSTA times them only
# once the SPEF is read again.
read_spef $::env(ROUTED_SPEF)

# DERATES
# Set here as well, so that the figures do not depend on the SDC keeping them.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# CHECKS
if {![check_setup -verbose]} {
  error "the constraints leave paths or ports untimed"
}
report_parasitic_annotation -report_unannotated

# REPORTS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACKS
# OpenSTA gives a slack of about 1e30 where nothing is timed.
foreach {name side} {setup_ns max hold_ns min} {
  set slack [worst_slack -$side]
  if {$slack > 1e6} {
    error "no $side path is timed"
  }
  puts "$name = [format %.4f $slack]"
}
