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

# Latest rising or falling edge of a column before a time, or nothing
proc last_edge {table column before} {
    set last ""
    foreach time [concat [edges $table $column rise] [edges $table $column fall]] {
        if {$time < $before && ($last eq "" || $time > $last)} { set last $time }
    }
    return $last
}

# Mean power over a period of which only the first part, from to to, was
# simulated. The rest of the period is taken at the mean power of a quiet
# stretch inside that part.
proc stretched_power {times currents volts from to period quiet_from quiet_to} {
    if {!($from <= $quiet_from && $quiet_from < $quiet_to && $quiet_to <= $to)} {
        bench::fail "quiet stretch $quiet_from to $quiet_to is not inside the window $from to $to"
    }
    set simulated [expr {$to - $from}]
    if {$period < $simulated} { bench::fail "period $period is shorter than the simulated $simulated" }
    set active [measure::mean_power $times $currents $volts $from $to]
    set idle [measure::mean_power $times $currents $volts $quiet_from $quiet_to]
    return [expr {($active * $simulated + $idle * ($period - $simulated)) / $period}]
}
