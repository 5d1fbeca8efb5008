# Routed design check and extraction

read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]

# Count signal nets left without wires
set open_nets 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "open net [$net getName]"
    incr open_nets
  }
}
puts "open_nets = $open_nets"

# Check the routing against the design rules
drt::check_drc -output_file $::env(CHECK_DIR)/route_drc.rpt
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  puts "route_violations = 0"
} else {
  puts "route_violations = [$category getMarkerCount]"
}

# Extract with the platform's via resistances
# The extraction rules carry no via resistance, so the cuts get the values
# that the platform gives the router's estimates (ohms per cut).
foreach {layer ohms} {Via1 2.0 Via2 2.0 Via3 2.0 Via4 2.0 TopVia1 0.4 TopVia2 0.22} {
  [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $::env(CHECK_DIR)/nominal.spef
