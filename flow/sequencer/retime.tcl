# LOAD
set results $::env(SEQUENCER_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_spef $results/6_final.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
foreach corner {slow fast} {
  foreach side {max min} {
    puts "slack $side $corner = [worst_slack -$side -corner $corner]"
  }
}
