# ---------------------------------------------------------------------------
# bench.tcl    ngspice runs for the command benches
# ---------------------------------------------------------------------------

namespace eval bench {
    variable dir ""
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc bench::fail {message} {
    puts stderr "bench: $message"
    exit 1
}

# Corner settings from signoff
proc bench::setup {} {
    variable dir
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set: run the bench through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    return $dir
}

proc bench::corner {} { return $::env(SIGNOFF_CORNER) }
proc bench::vdd {} { return $::env(SIGNOFF_VDD) }
proc bench::temp {} { return $::env(SIGNOFF_TEMP) }

proc bench::param {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)]} { fail "the corner sets no $name" }
    return $::env($key)
}

proc bench::path {relative} {
    variable root
    return [file join $root $relative]
}

# Deck text around a body: header, cells, kit cells
proc bench::deck {name title body {temp ""}} {
    variable dir
    set lines [list "* $title"]
    lappend lines ".include \"$::env(SIGNOFF_HEADER)\""
    lappend lines ".include \"$::env(SIGNOFF_NETLIST)\""
    set kit [path build/kit/kitcells.spice]
    if {![file readable $kit]} { fail "no $kit: run make first" }
    lappend lines ".include \"$kit\""
    if {$temp ne ""} { lappend lines ".temp $temp" }
    lappend lines $body ".end"
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# Run a deck; any sign of a bad run stops the bench
proc bench::run {deck {timeout 1800}} {
    variable dir
    set log [file rootname $deck].log
    set status [catch {exec timeout $timeout ngspice -b $deck >& $log} message]
    set text ""
    if {[file readable $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    if {$status} { fail "ngspice failed on [file tail $deck] ($message); see $log" }
    foreach pattern {
        {(?i)simulation\(s\) aborted} {Timestep too small} {(?m)^\s*(Error|ERROR|Fatal)\b}
        {(?i)measure\s+\S+.*failed} {(?m)^\s*\S+\s*=\s*failed} {(?i)no such vector} {(?i)doAnalyses: .*}
    } {
        if {[regexp -- $pattern $text found]} { fail "[file tail $deck]: '[string trim $found]'; see $log" }
    }
    return $text
}

# The value of 'name = number' in a log, which must be there once at least
proc bench::value {text name} {
    set pattern "(?m)^\\s*[string tolower $name]\\s*=\\s*(\[-+0-9.eE\]+)"
    if {![regexp -nocase -- $pattern $text -> value]} { fail "the log has no value for $name" }
    if {![string is double -strict $value]} { fail "$name is not a number: $value" }
    return $value
}

proc bench::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || $value ne $value} { fail "figure $name is not a number: $value" }
    puts "$name = [format $format $value]"
}

proc bench::note {text} {
    puts "# $text"
}
