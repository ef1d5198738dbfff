read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
read_spef $::env(CTRL_SPEF)

set ::clock_tree_built 1
source $::env(CTRL_SDC)

# loads set by the SDC are timed right only once the parasitics are read again
read_spef $::env(CTRL_SPEF)

# every driver with a load must be annotated
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0} {
    error "$name drives a load but has no parasitics"
  }
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
