define_corners slow fast typical
foreach file $::env(SLOW_LIB_FILES) { read_liberty -corner slow $file }
foreach file $::env(FAST_LIB_FILES) { read_liberty -corner fast $file }
foreach file $::env(TC_NLDM_LIB_FILES) { read_liberty -corner typical $file }

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "== $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only
  puts "== $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only
}

puts "== cells"
report_cell_usage

set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "== core"
puts [format "core_area_um2 %.3f" [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]]

# div at its rate in lock, f_ref, and every other net toggling in a tenth of the REF cycles
create_clock -name div -period 4000 [get_ports div]
set_power_activity -global -activity 0.1
puts "== typical power"
report_power -scene typical
