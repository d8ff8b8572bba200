# ---------------------------------------------------------------------------
# harness.tcl    checks, counts and scratch folder for the test files
# ---------------------------------------------------------------------------

set listed_misses {}
set passed 0
set failed 0

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# Compare exactly, by glob, or element by element within a tolerance
proc test {name script expected {match exact}} {
    global passed failed listed_misses
    if {[catch {uplevel 1 $script} result]} { set result "error: $result" }
    switch -- $match {
        exact  { set good [expr {$result eq $expected}] }
        glob   { set good [string match $expected $result] }
        default {
            set good [expr {[llength $result] == [llength $expected]}]
            if {$good} {
                foreach value $result want $expected {
                    if {![string is double -strict $value] || abs($value - $want) > $match} { set good 0 }
                }
            }
        }
    }

    set listed [expr {$name in $listed_misses}]
    if {$good && !$listed} {
        incr passed
    } elseif {$good} {
        puts "FAILED $name: listed as a miss but passes, so it must leave the list"
        incr failed
    } elseif {$listed} {
        puts "listed miss: $name: got '$result'"
    } else {
        puts "FAILED $name: got '$result', expected '$expected'"
        incr failed
    }
}

# Text of a test input in tests/cases (the test file sets cases)
proc read_case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} { return "error: $message" }
    return "ok: $message"
}

# Exit code and output of a child process
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} { set code [lindex $error 2] }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# ---------------------------------------------------------------------------
# Scratch folder
# ---------------------------------------------------------------------------

# New folder kc_NAME_PID under TMPDIR, with any subfolders given
proc scratch_folder {name args} {
    global env
    set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary kc_${name}_[pid]]
    file mkdir $folder
    foreach subfolder $args { file mkdir [file join $folder $subfolder] }
    return $folder
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ---------------------------------------------------------------------------
# Counts
# ---------------------------------------------------------------------------

# The scratch folder is kept after a failure, for its decks and logs
proc finish {} {
    global passed failed scratch
    if {[info exists scratch]} {
        if {$failed} { puts "# scratch folder kept in $scratch" } else { file delete -force $scratch }
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# ---------------------------------------------------------------------------
# Test signals
# ---------------------------------------------------------------------------

# Samples every picosecond of a signal that starts at 0 V and ramps to each
# {time volts} point over 10 ps centred on its time
proc wave {points stop} {
    set values {}
    set index 0
    set count [llength $points]
    set from 0.0
    for {set k 0} {$k * 1e-12 <= $stop + 1e-16} {incr k} {
        set time [expr {$k * 1e-12}]
        while {$index + 1 < $count && $time >= [lindex $points $index+1 0] - 5e-12} {
            set from [lindex $points $index 1]
            incr index
        }
        if {$index < $count && $time >= [lindex $points $index 0] - 5e-12} {
            lassign [lindex $points $index] at to
            set fraction [expr {min(1.0, ($time - $at + 5e-12) / 10e-12)}]
            lappend values [expr {$from + ($to - $from) * $fraction}]
        } else {
            lappend values $from
        }
    }
    return $values
}

proc sample_times {stop} {
    set times {}
    for {set k 0} {$k * 1e-12 <= $stop + 1e-16} {incr k} { lappend times [expr {$k * 1e-12}] }
    return $times
}

# ---------------------------------------------------------------------------
# Bench procedures inside a test
# ---------------------------------------------------------------------------

# bench::fail ends the process, and a test must go on, so it raises an
# error instead; notes are kept in ::notes
proc keep_bench_running {} {
    proc ::bench::fail {message} { error "bench: $message" }
    set ::notes {}
    proc ::bench::note {text} { lappend ::notes $text }
}

# Log lines as ngspice writes them for echo and for a measure
proc ngspice_log {circuit args} {
    set lines {}
    foreach {name value} $args {
        lappend lines [format "%-24s=  %s" $name $value]
    }
    return "Circuit: $circuit\n\n[join $lines \n]\n"
}
