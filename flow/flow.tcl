#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl    OpenROAD flow on kc_logic and its figures
# ---------------------------------------------------------------------------

namespace eval flow {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname $here]
    variable corners {slow fast}
    variable threads 2
    variable stages  {1_2_yosys 2_1_floorplan 3_3_place_gp 3_4_place_resized 3_5_place_dp 4_1_cts 5_1_grt 5_2_route 6_report}
}

source [file join $flow::root benches lib bench.tcl]

# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------

proc flow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} { bench::fail "no [file tail $path] at $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::number {text what} {
    if {![string is double -strict $text]} { bench::fail "$what is not a number: '$text'" }
    return $text
}

# Nanoseconds in one time unit of a report, from its report_units lines
proc flow::time_unit {text} {
    if {![regexp -line {^\s*time\s+1(ps|ns)\s*$} $text -> unit]} {
        bench::fail "the corner report gives no time unit"
    }
    return [expr {$unit eq "ps" ? 1e-3 : 1.0}]
}

# Slack in ns of the worst path of one corner, max for setup and min for hold
proc flow::corner_slack {text corner delay} {
    set title "report_checks -path_delay $delay -scenes $corner"
    set start [string first $title $text]
    if {$start < 0} { bench::fail "the corner report has no $delay section for corner $corner" }
    set body [string range $text [expr {$start + [string length $title]}] end]
    set end [string first "\n=====" $body]
    if {$end >= 0} { set body [string range $body 0 $end] }

    if {[string match "*No paths found*" $body]} { bench::fail "no $delay path is timed at corner $corner" }
    set labels [regexp -all -inline -line {^Corner: (\S+)\s*$} $body]
    if {[llength $labels] == 0 || [lsort -unique [dict values $labels]] ne [list $corner]} {
        bench::fail "the $delay section for corner $corner holds a path of another corner"
    }

    # One path for each path group, so the worst is the least of them
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $body]
    if {[llength $slacks] == 0} { bench::fail "the $delay section for corner $corner has no slack line" }
    set worst ""
    foreach {- slack} $slacks {
        number $slack "the $delay slack at corner $corner"
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    return [expr {$worst * [time_unit $text]}]
}

# Worst setup and hold slack in ns over the corners, with the corner of each
proc flow::worst_slacks {text {corners ""}} {
    if {$corners eq ""} { set corners $flow::corners }
    set result {}
    foreach {name delay} {setup max hold min} {
        set worst ""
        foreach corner $corners {
            set slack [corner_slack $text $corner $delay]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
                set worst_corner $corner
            }
        }
        dict set result $name $worst
        dict set result ${name}_corner $worst_corner
    }
    return $result
}

# Violations left after the last iteration of the detailed router
proc flow::route_violations {text} {
    if {![regexp -line {^Elapsed time: } $text]} { bench::fail "the detailed route log stops before the router finished" }
    set counts [regexp -all -inline -line {Number of violations = (\S+?)\.?\s*$} $text]
    if {[llength $counts] == 0} { bench::fail "the detailed route log gives no violation count" }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} { bench::fail "the violation count is not a number: '$count'" }
    return $count
}

# Every stage must have a log that ends in its elapsed time
proc flow::check_stages {logs} {
    variable stages
    foreach stage $stages {
        set path [file join $logs $stage.log]
        if {![file readable $path]} { bench::fail "the flow stopped before $stage: no $stage.log" }
        if {![regexp -line {^Elapsed time: } [read_text $path]]} { bench::fail "the flow stopped inside $stage" }
    }
}

# Wall and CPU seconds of one stage, from the last time line of its log
proc flow::stage_time {text} {
    set pattern {^Elapsed time: (?:(\d+):)?(\d+):([0-9.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)}
    set lines [regexp -all -inline -line $pattern $text]
    if {[llength $lines] == 0} { bench::fail "a stage log gives no elapsed and CPU time" }
    lassign [lrange $lines end-5 end] - hours minutes seconds user system
    if {$hours eq ""} { set hours 0 }
    scan "$hours $minutes" {%d %d} hours minutes
    return [list [expr {3600 * $hours + 60 * $minutes + $seconds}] [expr {$user + $system}]]
}

# Notes each finished stage log not yet shown, and returns those shown
proc flow::show_stages {logs shown} {
    foreach path [lsort [glob -nocomplain -directory $logs *.log]] {
        set stage [file rootname [file tail $path]]
        if {[string match *.tmp $stage] || $stage in $shown} continue
        set text [read_text $path]
        if {![regexp -line {^Elapsed time: } $text]} continue
        lassign [stage_time $text] stage_wall stage_cpu
        bench::note [format "%-26s %7.1f s wall %7.1f s CPU" $stage $stage_wall $stage_cpu]
        lappend shown $stage
    }
    return $shown
}

# Seconds of user and system time summed over the stage logs
proc flow::cpu_seconds {logs} {
    set total 0.0
    foreach path [glob -nocomplain -directory $logs *.log] {
        foreach {- user system} [regexp -all -inline -line {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read_text $path]] {
            set total [expr {$total + $user + $system}]
        }
    }
    return $total
}

# The final SDC must still carry the derate of constraint.sdc
proc flow::check_derate {text} {
    foreach {edge factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$edge (\\S+)\\s*\$" $text -> value] || abs($value - $factor) > 1e-6} {
            bench::fail "the final SDC has no -$edge derate of $factor"
        }
    }
}

# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

proc flow::run {} {
    variable root
    variable stages
    variable threads

    if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
        bench::fail "FLOW_HOME does not hold the OpenROAD flow's Makefile"
    }
    fconfigure stdout -buffering line
    set ::env(TMPDIR) /tmp

    # Idle OpenMP threads sleep at once, so that on a loaded machine their
    # spinning is not added to the flow's CPU
    set ::env(OMP_WAIT_POLICY) PASSIVE

    # A fresh folder every run, so that no stage is taken from an earlier one
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    set logs [file join $work logs asap7 kc_logic base]
    set reports [file join $work reports asap7 kc_logic base]
    set results [file join $work results asap7 kc_logic base]

    # Each stage is logged with its wall and CPU time as it ends
    bench::note "OpenROAD flow on kc_logic in $work"
    set started [clock seconds]
    set pipe [open |[list bash -c {cd "$1" && make -f "$2/Makefile" DESIGN_CONFIG="$3" WORK_HOME="$1" NUM_CORES="$5" finish > "$4" 2>&1} \
        flow $work $::env(FLOW_HOME) [file join $root flow config.mk] $log $threads] r]
    fconfigure $pipe -blocking 0
    set shown {}
    while {1} {
        read $pipe
        set ended [eof $pipe]
        set shown [show_stages $logs $shown]
        if {$ended} break
        after 5000
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set wall [expr {[clock seconds] - $started}]

    if {$status} { bench::fail "the flow failed after $wall s ($message); see $log" }
    check_stages $logs
    bench::note [format "flow finished in %d s of wall time, %.0f s of CPU at %d threads" $wall [cpu_seconds $logs] $threads]

    check_derate [read_text [file join $results 6_final.sdc]]
    set slacks [worst_slacks [read_text [file join $reports 6_finish_corners.rpt]]]
    set violations [route_violations [read_text [file join $logs 5_2_route.log]]]
    bench::note [format "worst setup at corner %s, worst hold at corner %s" \
        [dict get $slacks setup_corner] [dict get $slacks hold_corner]]

    bench::figure setup_slack_ns [dict get $slacks setup] %.4f
    bench::figure hold_slack_ns [dict get $slacks hold] %.4f
    bench::figure route_violations $violations %d
    bench::cpu_total_note
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::run
}
