#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_flow.tcl    flow report reader against written excerpts
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow flow.tcl]
source [file join $root tests harness.tcl]

set listed_misses {}
keep_bench_running
set scratch [scratch_folder test_flow logs]


# ---------------------------------------------------------------------------
# Corner slacks
# ---------------------------------------------------------------------------
# flow_corners.rpt has its worst setup at slow and its worst hold at fast;
# flow_corners_swapped.rpt has the same paths with the corners exchanged.

set good [read_case flow_corners.rpt]
set swapped [read_case flow_corners_swapped.rpt]

test time_unit_ps      {flow::time_unit $good} 0.001
test time_unit_ns      {flow::time_unit [string map {"time 1ps" "time 1ns"} $good]} 1.0
test time_unit_missing {flow::time_unit [string map {"time 1ps" "time 1fs"} $good]} {error: bench: the corner report gives no time unit}

test slack_slow_setup  {flow::corner_slack $good slow max} 0.60653 1e-9
test slack_slow_hold   {flow::corner_slack $good slow min} 0.04552 1e-9
test slack_fast_setup  {flow::corner_slack $good fast max} 0.77114 1e-9
test slack_fast_hold   {flow::corner_slack $good fast min} 0.02597 1e-9

test worst_slow_first  {dict get [flow::worst_slacks $good] setup} 0.60653 1e-9
test worst_hold_second {dict get [flow::worst_slacks $good] hold} 0.02597 1e-9
test worst_corners     {list [dict get [flow::worst_slacks $good] setup_corner] [dict get [flow::worst_slacks $good] hold_corner]} {slow fast}
test worst_order       {dict get [flow::worst_slacks $good {fast slow}] setup} 0.60653 1e-9
test worst_swapped     {set r [flow::worst_slacks $swapped]; list [dict get $r setup] [dict get $r hold]} {0.60653 0.02597} 1e-9
test swapped_corners   {set r [flow::worst_slacks $swapped]; list [dict get $r setup_corner] [dict get $r hold_corner]} {fast slow}

# A second path group in the slow setup section, below and above the first
set second "\n\nPath Group: asynchronous\nCorner: slow\n"
test groups_lower      {flow::corner_slack [string map [list "606.53   slack (MET)\n" "606.53   slack (MET)\n${second}  590.25   slack (MET)\n"] $good] slow max} 0.59025 1e-9
test groups_higher     {flow::corner_slack [string map [list "606.53   slack (MET)\n" "606.53   slack (MET)\n${second}  990.25   slack (MET)\n"] $good] slow max} 0.60653 1e-9
test groups_first_low  {flow::corner_slack [string map [list "606.53   slack (MET)\n" "506.53   slack (MET)\n${second}  590.25   slack (MET)\n"] $good] slow max} 0.50653 1e-9
test groups_mixed      {flow::corner_slack [string map [list "606.53   slack (MET)\n" "606.53   slack (MET)\n\nCorner: fast\n  590.25   slack (MET)\n"] $good] slow max} {error: bench: the max section for corner slow holds a path of another corner}

test violated_slack    {flow::corner_slack [string map {"606.53   slack (MET)" "-12.40   slack (VIOLATED)"} $good] slow max} -0.0124 1e-9

# ---------------------------------------------------------------------------
# Corner report failures
# ---------------------------------------------------------------------------

test section_missing   {flow::worst_slacks [read_case flow_corners_missing.rpt]} {error: bench: the corner report has no min section for corner fast}
test slack_garbled     {flow::worst_slacks [read_case flow_corners_garbled.rpt]} {error: bench: the min slack at corner fast is not a number: '25,97'}
test corner_mislabel   {flow::corner_slack [string map {"Corner: fast" "Corner: slow"} $good] fast max} {error: bench: the max section for corner fast holds a path of another corner}
test no_paths          {flow::corner_slack [regsub {(-scenes fast\n-+\n).*} $good "\\1No paths found.\n"] fast max} {error: bench: no max path is timed at corner fast}
test no_slack_line     {flow::corner_slack [string map {"771.14   slack (MET)" "771.14"} $good] fast max} {error: bench: the max section for corner fast has no slack line}
test unknown_corner    {flow::corner_slack $good typical max} {error: bench: the corner report has no max section for corner typical}
test no_report         {flow::read_text [file join $scratch absent.rpt]} "error: bench: no absent.rpt at [file join $scratch absent.rpt]"

# ---------------------------------------------------------------------------
# Detailed router
# ---------------------------------------------------------------------------

set route [read_case flow_route.txt]

test route_count       {flow::route_violations $route} 3
test route_clean       {flow::route_violations [regsub -all {Number of violations = 3\.} $route "Number of violations = 0."]} 0
test route_unfinished  {flow::route_violations [read_case flow_route_stopped.txt]} {error: bench: the detailed route log stops before the router finished}
test route_no_count    {flow::route_violations [regsub -all -line {^.*Number of violations.*$} $route ""]} {error: bench: the detailed route log gives no violation count}
test route_garbled     {flow::route_violations [string map {"violations = 3." "violations = three."} $route]} {error: bench: the violation count is not a number: 'three'}

# ---------------------------------------------------------------------------
# Stages and derate
# ---------------------------------------------------------------------------

# Stage logs as the flow leaves them, the last one cut short when asked
proc stage_logs {folder last {cut ""}} {
    file delete -force $folder
    file mkdir $folder
    foreach stage $flow::stages {
        set handle [open [file join $folder $stage.log] w]
        puts $handle "Running $stage"
        if {$stage ne $cut} {
            puts $handle "Elapsed time: 0:10.00\[h:\]min:sec. CPU time: user 8.50 sys 0.50 (90%). Peak memory: 300000KB."
        }
        close $handle
        if {$stage eq $last} { break }
    }
    return $folder
}

set logs [file join $scratch logs]
test stages_complete   {flow::check_stages [stage_logs $logs 6_report]} {}
test stages_cpu        {flow::cpu_seconds [stage_logs $logs 6_report]} [expr {9.0 * [llength $flow::stages]}] 1e-9
test stages_no_route   {flow::check_stages [stage_logs $logs 5_1_grt]} {error: bench: the flow stopped before 5_2_route: no 5_2_route.log}
test stages_cut        {flow::check_stages [stage_logs $logs 6_report 5_2_route]} {error: bench: the flow stopped inside 5_2_route}

# Stage logs of a real run stopped after global routing, and the same with a
# detailed route log cut short
set stopped [file join $cases flow_stopped]
set cut [file join $scratch cut]
file delete -force $cut
file copy $stopped $cut
file copy [file join $cases flow_route_stopped.txt] [file join $cut 5_2_route.log]

test stopped_no_route  {flow::check_stages $stopped} {error: bench: the flow stopped before 5_2_route: no 5_2_route.log}
test stopped_inside    {flow::check_stages $cut} {error: bench: the flow stopped inside 5_2_route}
test stopped_cpu       {flow::cpu_seconds $stopped} 565.11 1e-6

test time_minutes      {flow::stage_time [read_case flow_stopped/5_1_grt.log]} {184.63 299.54} 1e-6
test time_hours        {flow::stage_time "Elapsed time: 1:08:09.50\[h:\]min:sec. CPU time: user 1562.30 sys 9.81 (120%)."} {4089.5 1572.11} 1e-6
test time_zero_padded  {flow::stage_time "Elapsed time: 1:09:08.00\[h:\]min:sec. CPU time: user 9.00 sys 0.00 (1%)."} {4148.0 9.0} 1e-6
test time_last_line    {flow::stage_time "Elapsed time: 0:05.00\[h:\]min:sec. CPU time: user 1.00 sys 0.00 (20%).\nElapsed time: 0:07.00\[h:\]min:sec. CPU time: user 3.00 sys 1.00 (57%)."} {7.0 4.0} 1e-6
test time_missing      {flow::stage_time [read_case flow_route_stopped.txt]} {error: bench: a stage log gives no elapsed and CPU time}
test time_garbled      {flow::stage_time "Elapsed time: 0:1O.00\[h:\]min:sec. CPU time: user 1.00 sys 0.00 (10%)."} {error: bench: a stage log gives no elapsed and CPU time}

# Stages shown as they end: a stage still writing its .tmp log and one
# without its time line yet are left for a later call
set running [stage_logs [file join $scratch running] 4_1_cts 4_1_cts]
close [open [file join $running 5_1_grt.tmp.log] w]
set first [flow::show_stages $running {}]
test show_finished     {llength $first} [expr {[lsearch $flow::stages 4_1_cts]}]
test show_not_running  {expr {"4_1_cts" in $first || "5_1_grt.tmp" in $first}} 0
test show_once         {flow::show_stages $running $first} $first
test show_later        {
    set handle [open [file join $running 4_1_cts.log] a]
    puts $handle "Elapsed time: 0:12.00\[h:\]min:sec. CPU time: user 20.00 sys 1.00 (170%). Peak memory: 300000KB."
    close $handle
    lindex [flow::show_stages $running $first] end
} 4_1_cts

set sdc "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
test derate_kept       {flow::check_derate $sdc} {}
test derate_missing    {flow::check_derate [lindex [split $sdc \n] 0]} {error: bench: the final SDC has no -late derate of 1.05}
test derate_wrong      {flow::check_derate [string map {0.9500 0.9000} $sdc]} {error: bench: the final SDC has no -early derate of 0.95}

finish
