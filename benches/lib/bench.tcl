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

# Run a deck; any sign of a bad run stops the bench. ngspice runs in the
# deck's own folder, so that relative wrdata files land beside the deck.
proc bench::run {deck {timeout 1800}} {
    set deck [file normalize $deck]
    if {![file isfile $deck] || ![file readable $deck]} { fail "no deck $deck" }
    set log [file rootname $deck].log
    file delete $log
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec timeout $timeout ngspice -b $deck >& $log} message options]
    cd $here

    set text ""
    if {[file readable $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS" && [lindex $error 2] == 124} {
            fail "ngspice ran out of its $timeout s on [file tail $deck]; see $log"
        }
        fail "ngspice failed on [file tail $deck] ($message); see $log"
    }
    if {[string trim $text] eq ""} { fail "ngspice wrote no log for [file tail $deck]" }

    # An aborted run, a failed measure or an ignored line can still exit 0
    foreach pattern {
        {(?in)doAnalyses: .*$} {(?n)^.*Timestep too small.*$} {(?in)simulation\(s\) aborted}
        {(?n)^[ \t]*(Error|ERROR|Fatal)\M.*$} {(?in)measure[ \t]+\S+.*failed} {(?n)^[ \t]*\.?meas\S*[ \t].*failed}
        {(?n)^[ \t]*\S+[ \t]*=[ \t]*failed} {(?in)no such vector} {(?in)simulation interrupted} {(?in)no simulations run}
        {(?n)^.*is not a valid \S+ instance line.*$} {(?in)^.*unsupported \S+.*$}
    } {
        if {[regexp -- $pattern $text found]} { fail "[file tail $deck]: '[string trim $found]'; see $log" }
    }
    return $text
}

# The value of 'name = number' in a log, which must be there once at least
proc bench::value {text name} {
    set key [regsub -all {[][\\.^$*+?(){}|]} $name {\\&}]
    set pattern "(?mi)^\[ \t\]*$key\[ \t\]*=\[ \t\]*(\[^ \t\n\]+)"
    if {![regexp -- $pattern $text -> value]} { fail "the log has no value for $name" }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { fail "$name is not a number: $value" }
    return $value
}

proc bench::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || $value ne $value} { fail "figure $name is not a number: $value" }
    puts "$name = [format $format $value]"
}

proc bench::note {text} {
    puts "# $text"
}
