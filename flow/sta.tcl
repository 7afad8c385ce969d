# Worst setup and hold slack of the routed clkctl at one corner, with its extracted parasitics
foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "sta: $name is not set or not readable"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

puts "clocks = [llength [all_clocks]]"
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
