# Final timing, power and size of the routed logic at one corner
# benches/flow_bench.py parses the report lines of OpenSTA and OpenROAD as
# they are, and the two lines printed here that begin with "figure".

foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "report.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# constraints as read
check_setup -verbose

# slack
puts "figure corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# power and size
report_power -digits 6
report_design_area

set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if { [[$instance getMaster] isCore] && ![[$instance getMaster] isFiller]
       && ![string match "*tapvpwrvgnd*" [[$instance getMaster] getName]] } {
    incr cells
  }
}
puts "figure cells $cells"

# antennas of the routed nets
check_antennas
