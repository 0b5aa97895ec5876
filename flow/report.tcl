# ==============================================================================
#  report.tcl   slack, START order and violations at one corner
# ==============================================================================

set corner   $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  results/ihp-sg13g2/veecap_ctrl/base
set reports  reports/ihp-sg13g2/veecap_ctrl/base
set library  [dict get {slow sg13g2_stdcell_slow_1p08V_125C fast sg13g2_stdcell_fast_1p32V_m40C} $corner]

read_liberty $platform/lib/$library.lib
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

proc arrival {path_end} {
    return [get_property [lindex [get_property $path_end points] end] arrival]
}

proc worst {paths} {
    set found 1e9
    foreach path $paths {
        set found [expr {min($found, [get_property $path slack])}]
    }
    return $found
}

# ------------------------------------------------------------------------------
#  Slack
# ------------------------------------------------------------------------------

set setup [worst [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]]
set hold  [worst [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1]]

# ------------------------------------------------------------------------------
#  START order
# ------------------------------------------------------------------------------

# START's earliest arrival less the latest arrival of what it enables
set early [arrival [lindex [find_timing_paths -to [get_ports start] -path_delay min] 0]]
set late -1e9
foreach path [find_timing_paths -to [get_ports {we mode_r row_addr[*] col_addr[*] write_data[*]}] \
                  -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    set late [expr {max($late, [arrival $path])}]
}
puts "$corner: START earliest $early ns, address and data latest $late ns"

# ------------------------------------------------------------------------------
#  Violations
# ------------------------------------------------------------------------------

set drc [open $reports/5_route_drc.rpt]
set markers [regexp -all -line {^\s*violation type} [read $drc]]
close $drc

puts "setup_slack_ns_$corner = $setup"
puts "hold_slack_ns_$corner = $hold"
puts "start_lead_ns_$corner = [expr {$early - $late}]"
puts "route_markers_$corner = $markers"
puts "antenna_violations_$corner = [check_antennas]"
