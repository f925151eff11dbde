read_liberty $::env(DECIMATOR_LIBERTY)
read_db $::env(DECIMATOR_ODB)
read_sdc $::env(DECIMATOR_SDC)
read_spef $::env(DECIMATOR_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
# The tree's dummy loads drive no net, so they have no parasitics and are listed apart.
report_parasitic_annotation -report_unannotated
foreach inst [[ord::get_db_block] getInsts] {
  foreach term [$inst getITerms] {
    if {[$term isOutputSignal] && [$term getNet] eq "NULL"} {
      puts "open output [$inst getName]/[[$term getMTerm] getName]"
    }
  }
}

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
