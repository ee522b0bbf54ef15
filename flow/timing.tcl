# Timing of the routed logic at both corners with the flow's own extraction.
set results $::env(LUMIR_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# CORNERS AND DESIGN
define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(LUMIR_SDC)
read_spef $results/6_final.spef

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
