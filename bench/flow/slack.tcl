# Worst setup and hold slack of each clock on the placed logic, at one Liberty corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
estimate_parasitics -placement

# Print one line per clock and check, and fail where a clock has no path
set clocks {}
foreach clock [all_clocks] {
  lappend clocks [get_name $clock]
}
foreach clock [lsort $clocks] {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -group_path_count 1 -path_group $clock]
    if {[llength $paths] == 0} {
      puts "flow-place: $::env(FLOW_CORNER) $clock $check no path"
      exit 1
    }
    set path [lindex $paths 0]
    puts [format "flow-place: %s %s %s %.3f ns at %s" $::env(FLOW_CORNER) $clock $check \
            [get_property $path slack] [get_full_name [get_property $path endpoint]]]
  }
}

# Show the worst setup path
report_checks -path_delay max -group_path_count 1 -fields {fanout} -digits 3
