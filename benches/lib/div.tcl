# ---------------------------------------------------------------------------
# div.tcl    divider bench measurements
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Schedules
# ---------------------------------------------------------------------------

# Time at which RSTN releases the divider, in seconds
proc release {controls} {
    return [expr {[lindex [dict get $controls rstn] 1 0] * 1e-9}]
}

# Value of a schedule at a time
proc level_at {schedule time} {
    set value [lindex $schedule 0 1]
    foreach point $schedule {
        lassign $point start level
        if {$start <= $time} { set value $level }
    }
    return $value
}

# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

# Divide ratio for a P and S pair
proc ratio {controls time} {
    set p 0
    foreach pin {p3 p2 p1 p0} weight {8 4 2 1} {
        incr p [expr {$weight * [level_at [dict get $controls $pin] $time]}]
    }
    return [expr {2 * $p + [level_at [dict get $controls s] $time]}]
}

# Times at which any of the given controls change, after reset
proc changes {controls pins} {
    set times {}
    foreach pin $pins {
        foreach point [lrange [dict get $controls $pin] 1 end] { lappend times [lindex $point 0] }
    }
    return $times
}

# CK cycles between FB rising edges against the expected ratio. P and S are
# loaded in the counter cycle that ends at the FB falling edge, so the ratio
# is read there, and no change may fall between the terminal count and that
# load. An interval in which TDEL rises must hold one extra cycle, and one
# in which it falls one cycle fewer.
proc count_errors {table controls period} {
    global vdd duty_range
    set time [measure::column $table time]
    set ck [measure::crossings $time [measure::column $table v(ck)] [expr {$vdd / 2}] rise]
    set fb [measure::column $table v(fb)]
    set rises {}
    foreach edge [measure::crossings $time $fb [expr {$vdd / 2}] rise] {
        if {$edge > [release $controls]} { lappend rises $edge }
    }
    set falls [measure::crossings $time $fb [expr {$vdd / 2}] fall]
    if {[llength $rises] < 2} { bench::fail "FB rose [llength $rises] times, too few to count" }
    set worst 0
    set report {}
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        set fall ""
        foreach edge $falls {
            if {$edge > $start && $edge < $end} { set fall $edge; break }
        }
        if {$fall eq ""} { bench::fail "no FB falling edge between [expr {$start * 1e9}] and [expr {$end * 1e9}] ns" }
        set tc [expr {$start * 1e9 + 2 * $period}]
        foreach change [changes $controls {p3 p2 p1 p0 s}] {
            if {$change >= $tc && $change <= $fall * 1e9 + $period} {
                bench::fail "a P or S change at $change ns lies too near the load at [expr {$fall * 1e9}] ns"
            }
        }
        set expected [ratio $controls [expr {$fall * 1e9}]]
        set schedule [dict get $controls tdel]
        set shift [expr {[level_at $schedule [expr {$end * 1e9}]] - [level_at $schedule [expr {$start * 1e9}]]}]
        if {$shift != 0} {
            foreach change [changes $controls tdel] {
                if {$change > $start * 1e9 && $change < $end * 1e9 &&
                    ($change < $start * 1e9 + $period || $change > $end * 1e9 - $period)} {
                    bench::fail "TDEL changes at $change ns, within a CK period of an FB edge"
                }
            }
            incr expected $shift
        }
        set cycles 0
        foreach edge $ck {
            if {$edge > $start && $edge <= $end} { incr cycles }
        }
        set duty [expr {100.0 * ($fall - $start) / ($end - $start)}]
        set duty_range [list [expr {min([lindex $duty_range 0], $duty)}] [expr {max([lindex $duty_range 1], $duty)}]]
        set error [expr {abs($cycles - $expected)}]
        if {$error > $worst} { set worst $error }
        lappend report "$cycles/$expected"
    }
    bench::note "CK cycles per FB cycle, seen/expected: [join $report { }]"
    return [list $worst $rises $ck]
}

# FB delay from the last CK rising edge before it
proc fb_delays {rises ck} {
    set delays {}
    foreach edge $rises {
        set last ""
        foreach clock $ck {
            if {$clock < $edge} { set last $clock }
        }
        if {$last eq ""} { bench::fail "FB rose before the first CK edge" }
        lappend delays [expr {$edge - $last}]
    }
    return $delays
}

proc mean {values} {
    if {[llength $values] == 0} { bench::fail "mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# T0P pulses after reset as {start rise fall}, counted at 30% of the supply
# so that a runt counts as a pulse. A runt has no rise or fall, and the
# search stops at the next pulse to avoid lending it that pulse's edges.
proc pulses {table controls} {
    global vdd
    set time [measure::column $table time]
    set t0p [measure::column $table v(t0p)]
    set low [measure::crossings $time $t0p [expr {0.3 * $vdd}] rise]
    set rises [measure::crossings $time $t0p [expr {$vdd / 2}] rise]
    set falls [measure::crossings $time $t0p [expr {$vdd / 2}] fall]
    set found {}
    foreach start $low next [lrange $low 1 end] {
        if {$start < [release $controls]} continue
        set rise ""
        set fall ""
        foreach edge $rises {
            if {$edge >= $start} {
                if {$next eq "" || $edge < $next} { set rise $edge }
                break
            }
        }
        if {$rise ne ""} {
            foreach edge $falls {
                if {$edge > $rise} { set fall $edge; break }
            }
        }
        lappend found [list $start $rise $fall]
    }
    return $found
}

# ---------------------------------------------------------------------------
# Arm sweep
# ---------------------------------------------------------------------------

# T0ARM arrivals in ns at four phases of FB, from an FB rise, the fall
# after it and the FB cycle. Early and edge leave the source 40 and 22 ps
# before an FB rise, fall on an FB fall, and after 10 ps before a rise, so
# that it reaches the cell just after the rise. T0P fires only when arm2
# goes from low to high, so every arrival must find arm2 cleared by an
# armck after the window before it closed. With windows of three FB
# cycles that puts the arrivals at FB cycles 0, 5, 9 and 13.
proc arm_phases {fb_rise fb_fall cycle} {
    foreach value [list $fb_rise $fb_fall $cycle] {
        if {![string is double -strict $value]} { bench::fail "FB time '$value' is not a number" }
    }
    if {$cycle <= 0} { bench::fail "FB cycle $cycle must be positive" }
    if {$fb_fall <= $fb_rise || $fb_fall >= $fb_rise + $cycle} {
        bench::fail "FB fall at $fb_fall ns does not follow the rise at $fb_rise ns within a cycle"
    }
    return [list \
        early [expr {$fb_rise - 0.040}] \
        edge  [expr {$fb_rise + 5 * $cycle - 0.022}] \
        fall  [expr {$fb_fall + 9 * $cycle}] \
        after [expr {$fb_rise + 13 * $cycle - 0.010}]]
}

# T0ARM schedule in ns for arrivals held high for a window each and low in
# between. Each arrival must come after the window before it has closed.
proc arm_schedule {arrivals hold} {
    if {![string is double -strict $hold] || $hold <= 0} { bench::fail "arm window '$hold' must be a positive number" }
    if {[llength $arrivals] == 0} { bench::fail "no T0ARM arrival to schedule" }
    set schedule {{0 0}}
    set closed 0
    foreach at $arrivals {
        if {![string is double -strict $at]} { bench::fail "T0ARM arrival '$at' is not a number" }
        if {$at <= $closed} { bench::fail "T0ARM arrival at $at ns comes before the window before it closes at $closed ns" }
        set closed [expr {$at + $hold}]
        lappend schedule [list $at 1] [list $closed 0]
    }
    return [lrange $schedule 0 end-1]
}

# Pulses {start rise fall} sorted into windows {from to}, as a list of the
# pulses of each window followed by the list of pulses outside every window
proc window_pulses {pulses windows} {
    set inside [lrepeat [llength $windows] {}]
    set outside {}
    foreach pulse $pulses {
        set start [lindex $pulse 0]
        set found -1
        set index 0
        foreach window $windows {
            lassign $window from to
            if {$start >= $from && $start <= $to} { set found $index; break }
            incr index
        }
        if {$found < 0} {
            lappend outside $pulse
        } else {
            lset inside $found [concat [lindex $inside $found] [list $pulse]]
        }
    }
    return [concat $inside [list $outside]]
}

# Which FB rise after an arrival a T0P pulse starts on, counting the rise
# nearest the pulse's start, in seconds. T0P can lead FB by a gate delay,
# so the pulse is matched to the nearest rise and not the last one before
# it. The pulse comes on the second FB rise after T0ARM, or on the third
# when T0ARM reaches the arm latch just after it has closed.
proc pulse_rise {edges arrival start} {
    foreach value [list $arrival $start] {
        if {![string is double -strict $value]} { bench::fail "time '$value' is not a number" }
    }
    if {[llength $edges] == 0} { bench::fail "no FB rise to place a T0P pulse on" }
    set nearest ""
    foreach edge $edges {
        if {![string is double -strict $edge]} { bench::fail "FB edge '$edge' is not a number" }
        if {$nearest eq "" || abs($edge - $start) < abs($nearest - $start)} { set nearest $edge }
    }
    set count 0
    foreach edge $edges {
        if {$edge > $arrival && $edge <= $nearest} { incr count }
    }
    return $count
}

# Largest distance from each expected edge to the nearest edge seen
proc edge_drift {seen expected} {
    if {[llength $seen] == 0} { bench::fail "no edge seen to compare" }
    set worst 0.0
    foreach edge $expected {
        set nearest ""
        foreach found $seen {
            set distance [expr {abs($found - $edge)}]
            if {$nearest eq "" || $distance < $nearest} { set nearest $distance }
        }
        set worst [expr {max($worst, $nearest)}]
    }
    return $worst
}
