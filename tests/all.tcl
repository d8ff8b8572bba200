#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# all.tcl    runs every test file and adds up the counts
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set limit 300
cd $root

set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set broken {}
set misses {}

foreach file $files {
    set name [file tail $file]
    set started [clock milliseconds]
    set status [catch {exec timeout -k 10 $limit [info nameofexecutable] $file 2>@1} output options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Exit status of the test file
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} { set code [lindex $error 2] }
        regsub {\n?child process exited abnormally$} $output {} output
    }

    set counts {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> good bad]} {
            lappend counts [list $good $bad]
            continue
        }
        if {[string match "listed miss: *" $line]} {
            lappend misses "$name: [string range $line 13 end]"
            continue
        }
        puts $line
    }

    # A file that crashed, ran out of time or gave no single count fails
    if {$code == 124 || $code == 137} {
        set problem "timed out after $limit s"
    } elseif {[llength $counts] != 1} {
        set problem "printed [llength $counts] count lines, not one"
    } elseif {$code != 0 && [lindex $counts 0 1] == 0} {
        set problem "exited with $code"
    } else {
        set problem ""
    }
    if {[llength $counts] == 1} {
        lassign [lindex $counts 0] good bad
        incr passed $good
        incr failed $bad
    }
    if {$problem ne ""} {
        incr failed
        lappend broken "$name $problem"
        puts [format "%-22s %s (%.1f s)" $name $problem $seconds]
    } else {
        puts [format "%-22s %4d passed, %2d failed (%.1f s)" $name $good $bad $seconds]
    }
}

puts ""
foreach miss $misses { puts "listed miss: $miss" }
foreach item $broken { puts "broken: $item" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
