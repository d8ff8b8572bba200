# ---------------------------------------------------------------------------
# shot.tcl    detector bench edges, pulses and samples
# ---------------------------------------------------------------------------

proc edges {table column direction} {
    global half
    return [measure::crossings [measure::column $table time] [measure::column $table $column] $half $direction]
}

# Pulses of a signal as {rise fall} pairs from after a time
proc pulses {table column after} {
    set rises [edges $table $column rise]
    set falls [edges $table $column fall]
    set found {}
    foreach rise $rises {
        if {$rise < $after} continue
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} { set fall $candidate; break }
        }
        if {$fall eq ""} { bench::fail "$column rises at $rise and never falls" }
        lappend found [list $rise $fall]
    }
    return $found
}

proc edge_after {table column direction after} {
    foreach time [edges $table $column $direction] {
        if {$time > $after} { return $time }
    }
    bench::fail "no $direction edge of $column after $after"
}

# Value of a column at a time, linearly interpolated
proc value_at {table column at} {
    set times [measure::column $table time]
    set values [measure::column $table $column]
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} { return $value }
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    bench::fail "$column has no sample at $at"
}
