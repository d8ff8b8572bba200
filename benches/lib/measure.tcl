# ---------------------------------------------------------------------------
# measure.tcl    edge, frequency, phase and power measurements
# ---------------------------------------------------------------------------

namespace eval measure {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc measure::fail {message} {
    error "measure: $message"
}

# Plain decimal numbers only, because Tcl also reads nan, inf and 0x10
proc measure::is_number {word} {
    variable number
    if {![regexp "^$number\$" $word]} { return 0 }
    return [expr {abs(double($word)) <= 1.7976931348623157e308}]
}

# One pattern over a whole list is far faster than a test per value
proc measure::valid {values} {
    variable number
    return [expr {[regexp "^\\s*(?:${number}\\s+)*(?:${number})?\\s*\$" $values]
                  && ![regexp {[eE]\+?0*[1-9][0-9]{2}} $values]}]
}

proc measure::numbers {what values} {
    if {[valid $values]} return
    foreach value $values {
        if {![is_number $value]} { fail "$what holds '$value', which is not a number" }
    }
}

proc measure::rising {what values} {
    set previous ""
    foreach value $values {
        if {$previous ne "" && $value <= $previous} { fail "$what do not advance at $value" }
        set previous $value
    }
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

# Table from ngspice wrdata with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} { fail "no table $path" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} { fail "$path holds too few rows" }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[is_number $name]} { fail "$path has no vector names (set wr_vecnames)" }
    }
    if {[llength [lsort -unique -nocase $names]] != [llength $names]} { fail "$path names a vector twice: $names" }

    set count [llength $names]
    set rows [lrange $lines 1 end]
    set body [join $rows " "]
    if {![valid $body] || [llength $body] != $count * [llength $rows]
        || [catch {lsearch -all -index [expr {$count - 1}] $rows *}]} {
        # Slow path that names the bad row
        set row 1
        foreach line $rows {
            incr row
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != $count} { fail "$path row $row has [llength $words] values for $count names" }
            foreach word $words {
                if {![is_number $word]} { fail "$path row $row: '$word' is not a number" }
            }
        }
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name [lsearch -all -inline -index $index -subindices $rows *]
        incr index
    }
    return $columns
}

# SPICE names ignore case, and ngspice writes some in lower case
proc measure::column {table name} {
    if {[dict exists $table $name]} { return [dict get $table $name] }
    foreach key [dict keys $table] {
        if {[string equal -nocase $key $name]} { return [dict get $table $key] }
    }
    fail "no column $name (have [dict keys $table])"
}

# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------

# A sample exactly at the level counts as high, so a waveform that only
# touches the level from above gives no edge and edges always alternate.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} { fail "direction is rise or fall, not $direction" }
    if {[llength $times] != [llength $values] || [llength $times] < 2} { fail "times and values differ in length or are too short" }
    if {![is_number $level]} { fail "level '$level' is not a number" }
    numbers times $times
    numbers values $values

    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previous_time} { fail "time runs backwards at $time" }
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous >= $level && $value < $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Mean frequency from the first to the last of a list of rising edges
proc measure::frequency {edges} {
    if {[llength $edges] < 2} { fail "a frequency needs two edges at least" }
    numbers edges $edges
    rising edges $edges
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    return [expr {([llength $edges] - 1) / $span}]
}

# ---------------------------------------------------------------------------
# Phase
# ---------------------------------------------------------------------------

# For each reference edge from start on, the nearest FB edge time less the
# reference edge time (positive when FB lags). A reference edge beyond
# either end of the FB record is left out when its nearest FB edge belongs
# to a neighbour, because that FB edge fell outside the simulated time.
proc measure::phase_errors {reference feedback {start 0}} {
    if {[llength $feedback] == 0} { fail "no feedback edges" }
    numbers "reference edges" $reference
    numbers "feedback edges" $feedback
    if {![is_number $start]} { fail "start '$start' is not a number" }
    rising "reference edges" $reference
    rising "feedback edges" $feedback

    set first [lindex $feedback 0]
    set last [lindex $feedback end]
    set count [llength $feedback]
    set errors {}
    set index 0
    set position -1
    foreach edge $reference {
        incr position
        if {$edge < $start} continue
        while {$index < $count - 1 && abs([lindex $feedback $index+1] - $edge) < abs([lindex $feedback $index] - $edge)} {
            incr index
        }
        set nearest [lindex $feedback $index]
        if {$edge < $first || $edge > $last} {
            set before [lindex $reference $position-1]
            set after [lindex $reference $position+1]
            if {($before ne "" && abs($nearest - $before) < abs($nearest - $edge))
                || ($after ne "" && abs($nearest - $after) < abs($nearest - $edge))} {
                continue
            }
        }
        lappend errors [expr {$nearest - $edge}]
    }
    if {[llength $errors] == 0} { fail "no reference edge after $start with a feedback edge of its own" }
    return $errors
}

# ---------------------------------------------------------------------------
# Summaries
# ---------------------------------------------------------------------------

proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} { fail "no values" }
    numbers values $values
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} { set worst [expr {abs($value)}] }
    }
    return $worst
}

# Least overlap of bands adjacent in frequency, in percent of the frequency
# where they overlap. Each band is {low high}, and a gap gives a negative
# overlap.
proc measure::overlap_min_pct {bands} {
    if {[llength $bands] < 2} { fail "overlap needs two bands at least" }
    foreach band $bands {
        if {[llength $band] != 2} { fail "band '$band' is not {low high}" }
        numbers "band $band" $band
        lassign $band low high
        if {$high <= $low} { fail "band $band does not rise with its control" }
        if {$low <= 0} { fail "band $band starts at or below zero" }
    }

    set sorted [lsort -real -index 0 $bands]
    set least ""
    foreach lower [lrange $sorted 0 end-1] upper [lrange $sorted 1 end] {
        set overlap [expr {100.0 * ([lindex $lower 1] - [lindex $upper 0]) / [lindex $upper 0]}]
        if {$least eq "" || $overlap < $least} { set least $overlap }
    }
    return $least
}

# Mean power from supply current samples (current out of the supply's plus
# terminal is negative in ngspice) over a window
proc measure::mean_power {times currents volts from to} {
    if {[llength $times] != [llength $currents] || [llength $times] < 2} { fail "times and currents differ in length or are too short" }
    numbers "window and supply" [list $volts $from $to]
    if {$to <= $from} { fail "power window is empty" }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} { fail "power window lies outside the record" }
    return [expr {-$volts * [mean $times $currents $from $to]}]
}

# Time-weighted mean of a waveform over a window, trapezoidal. The values
# are interpolated at both ends of the window, which rarely fall on samples.
proc measure::mean {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { fail "times and values differ in length or are too short" }
    numbers times $times
    numbers values $values
    numbers window [list $from $to]
    if {$to <= $from} { fail "window is empty" }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} { fail "window lies outside the record" }

    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time < $previous_time} { fail "time runs backwards at $time" }
        if {$previous_time ne "" && $time > $previous_time && $time > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set at_left [expr {$previous_value + $slope * ($left - $previous_time)}]
            set at_right [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($at_left + $at_right) * ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}

# Solve A x = y by Gauss elimination with partial pivoting. A pivot no
# larger than tiny counts as singular.
proc measure::solve {matrix vector {tiny 0.0}} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $column]) <= $tiny} { error "singular" }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / double([lindex $matrix $row $row])}]
    }
    return $result
}

# Value of a sampled waveform at a time, by linear interpolation
proc measure::sample {times values at} {
    set last [expr {[llength $times] - 1}]
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index == $last && $at == [lindex $times end]} { return [lindex $values end] }
    if {$index < 0 || $index >= $last} {
        fail [format "no sample at %.6g s, the record runs from %.6g to %.6g s" $at [lindex $times 0] [lindex $times end]]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Charge put on the filter from one time to another, read from the
# voltages on C1 (VC1) and C2 (VCTRL)
proc measure::filter_charge {times vc1 vctrl c1 c2 from to} {
    return [expr {$c1 * ([sample $times $vc1 $to] - [sample $times $vc1 $from])
                + $c2 * ([sample $times $vctrl $to] - [sample $times $vctrl $from])}]
}

# Least-squares line through points x, y: its slope, the x at which it
# crosses zero (empty for a flat line) and r squared (0 where y is flat)
proc measure::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} { fail "a line needs two points at least, and as many x as y" }
    numbers "x values" $xs
    numbers "y values" $ys
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / double($count)}]
        set mean_y [expr {$mean_y + $y / double($count)}]
    }
    set sxx 0.0
    set syy 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set syy [expr {$syy + ($y - $mean_y) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} { fail "the x values do not differ" }
    set slope [expr {$sxy / $sxx}]
    set zero [expr {$slope == 0 ? "" : $mean_x - $mean_y / $slope}]
    set r2 [expr {$syy > 0 ? $sxy * $sxy / ($sxx * $syy) : 0.0}]
    return [dict create slope $slope zero $zero r2 $r2]
}
