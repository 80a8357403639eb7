# ----------------------------------------------------------------------
# timing.tcl   Routed logic timed at one corner
# ----------------------------------------------------------------------

# One corner is loaded at a time, as sign-off times it: a generated
# clock's latency would otherwise mix the corners.
set corner  $::env(KIEBITZ_CORNER)
set results $::env(KIEBITZ_RESULTS)

read_db $results/$::env(KIEBITZ_ODB)
foreach library $::env(KIEBITZ_LIBERTY) {
  read_liberty $library
}

set ::clock_tree_built 1
read_sdc $::env(KIEBITZ_SDC)

# Extracted wires of the final block, or the global routes before it
source $::env(PLATFORM_DIR)/setRC.tcl
if { $::env(KIEBITZ_ODB) eq "6_final.odb" } {
  read_spef $results/6_final.spef
  puts "kiebitz parasitics extracted"
} else {
  estimate_parasitics -global_routing
  puts "kiebitz parasitics global_route"
}

puts "kiebitz corner $corner"

# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

puts "kiebitz begin slack_max"
report_worst_slack -max -digits 1
puts "kiebitz end slack_max"

puts "kiebitz begin slack_min"
report_worst_slack -min -digits 1
puts "kiebitz end slack_min"

# ----------------------------------------------------------------------
# Unconstrained endpoints
# ----------------------------------------------------------------------

puts "kiebitz begin unconstrained"
check_setup -unconstrained_endpoints -verbose
puts "kiebitz end unconstrained"

# ----------------------------------------------------------------------
# Input stage clock
# ----------------------------------------------------------------------

# The clocks at the capture flops that take the deserialiser's outputs
puts "kiebitz begin input_clocks"
set clock_pins {}
foreach cell [get_cells gearbox.capture*] {
  lappend clock_pins {*}[get_pins -of_objects $cell -filter "name == CLK"]
}
if { [llength $clock_pins] != 12 } {
  error "expected the 12 capture flops of the input stage, found [llength $clock_pins]"
}
foreach pin $clock_pins {
  foreach clock [get_property $pin clocks] {
    puts "kiebitz input_clock: [get_full_name $clock] [get_property $clock period]"
  }
}
puts "kiebitz end input_clocks"

# The derate as the timer holds it, written back out
write_sdc $::env(KIEBITZ_SDC_OUT)
