# One corner alone: its own Liberty, the routed design and the flow's extracted parasitics.
foreach name {STA_CORNER STA_LIB STA_ODB STA_SPEF STA_SDC STA_PATHS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set corner $::env(STA_CORNER)

# DESIGN AND CONSTRAINTS
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# The derates are set here as well, so that the figures never rest on the SDC holding them.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PARASITICS
# Drivers that the extraction left out must have no load: CTS dummy loads, unused adder outputs and
# unused tie outputs drive no net.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded 0
foreach line [split $annotation "\n"] {
  if {![string match " *" $line]} continue
  set net [get_nets -quiet -of_objects [get_pins [string trim $line]]]
  if {$net eq "" || $net eq "NULL"} continue
  if {[llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0
      || [llength [get_ports -quiet -of_objects $net]] > 0} {
    puts "no parasitics on loaded net [get_full_name $net]"
    incr loaded
  }
}
puts "loaded drivers without parasitics $loaded"

# CONSTRAINTS
# Every input, output and endpoint must be constrained, or the slack below leaves paths out.
sta::redirect_string_begin
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops
set gaps [sta::redirect_string_end]
puts -nonewline $gaps
puts "constraint warnings [regexp -all -line {^Warning: } $gaps]"

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

# WORST PATHS
set paths $::env(STA_PATHS)
file delete $paths
report_checks -path_delay max -format summary -group_path_count 400 -endpoint_path_count 1 -digits 3 >> $paths
report_checks -path_delay min -format summary -group_path_count 20 -endpoint_path_count 1 -digits 3 >> $paths
report_checks -path_delay max -group_path_count 3 -endpoint_path_count 1 -digits 3 -fields {fanout cap slew} >> $paths
