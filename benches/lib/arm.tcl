# ---------------------------------------------------------------------------
# arm.tcl    test pump charge events from filter waveforms
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------

# Linear interpolation of a sampled waveform at one instant, which must lie
# inside the samples
proc value_at {times values at} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        bench::fail "times and values differ in length or are too short"
    }
    if {![string is double -strict $at]} { bench::fail "sample instant '$at' is not a number" }
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        bench::fail "sample instant $at lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 <= $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Filter charge C1 VC1 + C2 VCTRL at each instant
proc filter_charges {times vc1 vctrl c1 c2 instants} {
    if {$c1 <= 0 || $c2 < 0} { bench::fail "filter capacitances must be positive" }
    set charges {}
    foreach at $instants {
        lappend charges [expr {$c1 * [value_at $times $vc1 $at] + $c2 * [value_at $times $vctrl $at]}]
    }
    return $charges
}

# One instant a fixed delay after each FB rising edge, dropping those past
# the end of the run
proc sample_instants {rises delay stop} {
    set instants {}
    foreach edge $rises {
        set at [expr {$edge + $delay}]
        if {$at <= $stop} { lappend instants $at }
    }
    return $instants
}

# ---------------------------------------------------------------------------
# Events
# ---------------------------------------------------------------------------

# Charge steps between successive samples larger in size than the threshold
proc charge_events {charges threshold} {
    if {$threshold <= 0} { bench::fail "event threshold must be positive" }
    if {[llength $charges] < 2} { bench::fail "need two charge samples at least" }
    set events {}
    foreach before [lrange $charges 0 end-1] after [lrange $charges 1 end] {
        set step [expr {$after - $before}]
        if {abs($step) > $threshold} { lappend events $step }
    }
    return $events
}

# Events before and after T0ARM rose, as {unarmed armed}. Intervals that
# end before the rise are unarmed, and the one holding the rise opens the
# armed side. Each side must hold the given number of intervals at least.
proc split_events {instants charges threshold arm unarmed_least armed_least} {
    if {[llength $instants] != [llength $charges]} { bench::fail "sample instants and charges differ in length" }
    if {![string is double -strict $arm]} { bench::fail "T0ARM rise '$arm' is not a number" }
    foreach before [lrange $instants 0 end-1] after [lrange $instants 1 end] {
        if {$after <= $before} { bench::fail "sample instants do not rise" }
    }
    set last -1
    foreach at $instants {
        if {$at <= $arm} { incr last }
    }
    set unarmed [expr {max($last, 0)}]
    set armed [expr {[llength $instants] - 1 - $unarmed}]
    if {$unarmed < $unarmed_least} { bench::fail "$unarmed sampled FB cycles before T0ARM rose, $unarmed_least are needed" }
    if {$armed < $armed_least} { bench::fail "$armed sampled FB cycles after T0ARM rose, $armed_least are needed" }
    set sides {}
    foreach from [list 0 $unarmed] to [list $unarmed end] count [list $unarmed $armed] {
        lappend sides [expr {$count ? [charge_events [lrange $charges $from $to] $threshold] : {}}]
    }
    return $sides
}

# Error in percent of the summed event charge against the expected charge.
# No event at all is a 100% error.
proc charge_error_pct {events expected} {
    if {$expected <= 0} { bench::fail "expected charge must be positive" }
    set total 0.0
    foreach step $events { set total [expr {$total + $step}] }
    return [expr {100.0 * abs($total / $expected - 1.0)}]
}

# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

# Checks that T0ARM rose after at least two FB edges, within the given
# window after the last of them, and that enough FB edges followed.
# Returns the number of FB edges after the rise.
proc arm_placement {rises arm earliest latest following} {
    set before 0
    set last ""
    foreach edge $rises {
        if {$edge < $arm} { incr before; set last $edge }
    }
    if {$before < 2} { bench::fail "T0ARM rose after $before FB edges, two are needed" }
    set lag [expr {$arm - $last}]
    if {$lag < $earliest || $lag > $latest} {
        bench::fail "T0ARM rose [format %.3g [expr {$lag * 1e9}]] ns after an FB edge, outside the window"
    }
    set after [expr {[llength $rises] - $before}]
    if {$after < $following} { bench::fail "only $after FB edges after T0ARM rose, $following are needed" }
    return $after
}

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

# Node voltages from an ngspice 'print all' for the nodes inside the given
# instances and for the given top nets, as a dictionary
proc idle_nodes {log instances nets} {
    set nodes [dict create]
    foreach line [split $log "\n"] {
        if {![regexp {^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        set inside [expr {[lindex [split $name .] 0] in $instances && [string first . $name] > 0}]
        if {!$inside && $name ni $nets} continue
        if {![string is double -strict $value]} { bench::fail "node $name holds '$value'" }
        dict set nodes $name $value
    }
    foreach net $nets {
        if {![dict exists $nodes $net]} { bench::fail "the operating point has no node $net" }
    }
    foreach instance $instances {
        if {[llength [dict keys $nodes $instance.*]] == 0} { bench::fail "the operating point has no node inside $instance" }
    }
    return $nodes
}
