read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# 5% derate on cells and wires, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# figures per path group, in ns
foreach group [sta::path_group_names] {
  if { $group eq "unconstrained" } {
    continue
  }
  foreach {delay check} {max setup min hold} {
    set ends [find_timing_paths -path_delay $delay -path_group [list $group] -group_path_count 1000 -sort_by_slack]
    if { [llength $ends] == 0 } {
      puts "group {$group} $check 0 none"
    } else {
      set slack [expr {[[lindex $ends 0] slack] * 1e9}]
      puts [format "group {%s} %s %d %.4f" $group $check [llength $ends] $slack]
    }
  }
}

if { [info exists ::env(STA_ANTENNAS)] } {
  check_antennas -report_file $::env(STA_ANTENNAS)
}
