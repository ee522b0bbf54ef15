# Timing of the routed logic at both corners with the flow's own extraction.
set results $::env(LUMIR_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
if {![file isfile $rules]} {
  error "no OpenRCX rules at $rules"
}

# CORNERS AND DESIGN
define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/5_route.odb

set ::clock_tree_built 1
read_sdc $::env(LUMIR_SDC)

# EXTRACTION
# OpenRCX on the routed database with the platform's rules, as the flow's final stage runs it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $::env(LUMIR_SPEF)
read_spef $::env(LUMIR_SPEF)

# ANNOTATION
# Drivers without parasitics are allowed only where nothing loads them (the tree's dummy loads
# and unused tie outputs), so a net that the extraction missed stops the bench.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
  error "no parasitic annotation report"
}
set loaded 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set nets [get_nets -quiet -of_objects [get_pins $name]]
  if {[llength $nets] == 0 || $nets eq "NULL"} {
    continue
  }
  set loads [get_pins -quiet -of_objects $nets -filter "direction == input"]
  set ports [get_ports -quiet -of_objects $nets -filter "direction == output"]
  if {[llength $loads] + [llength $ports] > 0} {
    incr loaded
  }
}
puts "annotation unannotated $unannotated loaded $loaded partial $partial"

# SLACK
foreach corner {slow fast} {
  puts "corner $corner setup_slack_ns [format %.4f [worst_slack -corner $corner -max]]"
  puts "corner $corner hold_slack_ns [format %.4f [worst_slack -corner $corner -min]]"
}

# CELLS
# Fill and well taps are left out, as they carry no logic.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
puts "cell_count $cells"
puts "area_um2 [format %.1f $area]"

# WORST PATHS
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -sort_by_slack -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -sort_by_slack -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -violators
check_setup -verbose

# FAST CORNER UNDER DAC_OVERRIDE
# An override code above 64 runs the ring up to 1043 MHz at code 127 at ff_cold, so the fast
# corner is timed again at that rate. The ss rings stay below 660 MHz at any code.
set ::lumir_ring_period 0.959
read_sdc $::env(LUMIR_SDC)
puts "corner fast_override setup_slack_ns [format %.4f [worst_slack -corner fast -max]]"
puts "corner fast_override hold_slack_ns [format %.4f [worst_slack -corner fast -min]]"
report_checks -corner fast -path_delay max -sort_by_slack -format full_clock_expanded -digits 3
unset ::lumir_ring_period
