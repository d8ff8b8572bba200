#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cpu_table.tcl    CPU of every bench run of a sign-off run
# ---------------------------------------------------------------------------

namespace eval cpu {
    variable closing {# CPU: bench with every child process}
}

proc cpu::fail {message} {
    error "cpu table: $message"
}

# Seconds on the bench's closing line, or empty for a log without one (a
# bench that stopped early). A closing line that does not parse is an error.
proc cpu::seconds {text} {
    variable closing
    set found ""
    foreach line [split $text "\n"] {
        if {![string match "$closing*" $line]} continue
        if {![regexp {^# CPU: bench with every child process ([0-9]+(?:\.[0-9]*)?) s at corner (\S+)$} [string trim $line] -> seconds]} {
            fail "closing line not understood: '[string trim $line]'"
        }
        set found $seconds
    }
    return $found
}

# Runs below a sign-off output folder as {group bench point seconds}. The
# group is "rows" for the run itself and the fault's name for a fault run.
proc cpu::runs {root} {
    if {![file isdirectory $root]} { fail "no sign-off output folder $root" }
    set runs {}
    foreach log [lsort [glob -nocomplain [file join $root spec * * command.log]]] {
        lappend runs [run_of rows $log]
    }
    foreach fault [lsort [glob -nocomplain -directory [file join $root faults] -type d *]] {
        foreach log [lsort [glob -nocomplain [file join $fault run spec * * command.log]]] {
            lappend runs [run_of [file tail $fault] $log]
        }
    }
    if {![llength $runs]} { fail "no bench logs below $root" }
    return $runs
}

proc cpu::run_of {group log} {
    set point [file tail [file dirname $log]]
    set bench [file tail [file dirname [file dirname $log]]]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return [list $group $bench $point [seconds $text]]
}

# Table in CPU-minutes, with a sum for the rows, each fault and in all
proc cpu::table {runs} {
    set lines [list [format "%-22s %-12s %-18s %10s" group bench point CPU-minutes]]
    set sums [dict create]
    set missing 0
    foreach run $runs {
        lassign $run group bench point seconds
        if {$seconds eq ""} {
            lappend lines [format "%-22s %-12s %-18s %10s" $group $bench $point "no closing line"]
            incr missing
            continue
        }
        set minutes [expr {$seconds / 60.0}]
        lappend lines [format "%-22s %-12s %-18s %10.1f" $group $bench $point $minutes]
        if {![dict exists $sums $group]} { dict set sums $group 0.0 }
        dict set sums $group [expr {[dict get $sums $group] + $minutes}]
    }
    set all 0.0
    dict for {group minutes} $sums {
        lappend lines [format "%-22s %-12s %-18s %10.1f" $group "" sum $minutes]
        set all [expr {$all + $minutes}]
    }
    lappend lines [format "%-22s %-12s %-18s %10.1f" "in all" "" "" $all]
    if {$missing} { lappend lines "$missing runs gave no closing line and are not in the sums" }
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/cpu_table.tcl SIGNOFF_OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {cpu::table [cpu::runs [lindex $argv 0]]} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
