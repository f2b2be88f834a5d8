# rt_search: timing of the routed layout at the slow and fast corners, with the SDC's 5% derate.
# Run by flow/run_flow.sh in OpenROAD; flow/flow_report.py reads what it prints between
# "== rt_sta begin" and "== rt_sta end". Environment: RT_ODB (the routed database), RT_SDC,
# RT_SPEF (written here), RT_WRITTEN_SDC (the constraints as the timer holds them, written here),
# SLOW_LIB_FILES, FAST_LIB_FILES, RCX_RULES.

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RT_ODB)
read_sdc $::env(RT_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed wires (OpenRCX with the platform's rules), the same at both corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RT_SPEF)
read_spef -corner slow $::env(RT_SPEF)
read_spef -corner fast $::env(RT_SPEF)

write_sdc $::env(RT_WRITTEN_SDC)

puts "== rt_sta begin"
puts "== scenes"
foreach lib $::env(SLOW_LIB_FILES) { puts "slow $lib" }
foreach lib $::env(FAST_LIB_FILES) { puts "fast $lib" }

# the derates as the timer holds them
puts "== derate"
set f [open $::env(RT_WRITTEN_SDC) r]
foreach line [split [read $f] "\n"] {
  if {[string match "set_timing_derate*" $line]} { puts $line }
}
close $f

# unconstrained endpoints, unclocked registers, loops: nothing may be printed here
puts "== check_setup"
check_setup -verbose

# driver pins that load nothing (their nets carry no parasitics)
puts "== dangling"
foreach p [get_pins -hierarchical *] {
  if {[get_property $p direction] != "output"} { continue }
  set net [get_nets -quiet -of_objects $p]
  set loads 0
  if {$net != "" && $net != "NULL"} {
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction==input"]]
    incr loads [llength [get_ports -quiet -of_objects $net]]
  }
  if {$loads == 0} { puts [get_full_name $p] }
}

puts "== unannotated"
report_parasitic_annotation -report_unannotated

foreach scene {slow fast} {
  foreach kind {max min} {
    puts "== slack $scene $kind"
    report_checks -path_delay $kind -scenes $scene -format slack_only -digits 4
  }
}
puts "== worst max"
report_worst_slack -max -digits 4
puts "== worst min"
report_worst_slack -min -digits 4
puts "== rt_sta end"

# the worst paths, for the log
foreach scene {slow fast} {
  report_checks -path_delay max -scenes $scene -digits 3
  report_checks -path_delay min -scenes $scene -digits 3
}
