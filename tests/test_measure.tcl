#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_measure.tcl    measurement library against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

set scratch [scratch_folder test_measure]

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

# Samples of a periodic trapezoid from low to high
proc trapezoid {period edge low high step stop {delay 0}} {
    set flat [expr {$period / 2.0 - $edge}]
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set time [expr {$k * $step}]
        set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
        if {$phase < $edge} {
            set fraction [expr {$phase / $edge}]
        } elseif {$phase < $edge + $flat} {
            set fraction 1.0
        } elseif {$phase < 2 * $edge + $flat} {
            set fraction [expr {1.0 - ($phase - $edge - $flat) / $edge}]
        } else {
            set fraction 0.0
        }
        lappend times $time
        lappend values [expr {$low + ($high - $low) * $fraction}]
    }
    return [list $times $values]
}

proc shift {edges offset} {
    set out {}
    foreach edge $edges { lappend out [expr {$edge + $offset}] }
    return $out
}

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

# Ramp of 0.1 V/ps from 1 ps, sampled unevenly: 0.35 V at exactly 4.5 ps
set ramp_times {0 1e-12 2.5e-12 4e-12 7e-12 10e-12}
set ramp_up {}
set ramp_down {}
foreach time $ramp_times {
    lappend ramp_up [expr {($time - 1e-12) * 1e11}]
    lappend ramp_down [expr {0.7 - ($time - 1e-12) * 1e11}]
}
test ramp_rise      { measure::crossings $ramp_times $ramp_up 0.35 rise }   4.5e-12 1e-15
test ramp_no_fall   { measure::crossings $ramp_times $ramp_up 0.35 fall }   {}
test ramp_fall      { measure::crossings $ramp_times $ramp_down 0.35 fall } 4.5e-12 1e-15
test ramp_no_rise   { measure::crossings $ramp_times $ramp_down 0.35 rise } {}

# 1 GHz sine about 0.35 V, delayed 0.3 ps: rises at k ns + 0.3 ps, falls half a period later
set sine_times {}
set sine_values {}
for {set k 0} {$k <= 3000} {incr k} {
    set time [expr {$k * 1e-12}]
    lappend sine_times $time
    lappend sine_values [expr {0.35 + 0.35 * sin(2 * acos(-1) * 1e9 * ($time - 0.3e-12))}]
}
test sine_rise { measure::crossings $sine_times $sine_values 0.35 rise } {0.0003e-9 1.0003e-9 2.0003e-9} 1e-15
test sine_fall { measure::crossings $sine_times $sine_values 0.35 fall } {0.5003e-9 1.5003e-9 2.5003e-9} 1e-15

# A sample on the level counts as high
test touch_from_above { list [measure::crossings {0 1 2} {1 0.5 1} 0.5 rise] [measure::crossings {0 1 2} {1 0.5 1} 0.5 fall] } {{} {}}
test touch_from_below { list [measure::crossings {0 1 2} {0 0.5 0} 0.5 rise] [measure::crossings {0 1 2} {0 0.5 0} 0.5 fall] } {1.0 1.0}

test crossings_bad_direction { outcome { measure::crossings {0 1} {0 1} 0.5 up } }         {error: measure: direction*} glob
test crossings_short_values  { outcome { measure::crossings {0 1 2} {0 1} 0.5 rise } }     {error: measure: *length*} glob
test crossings_nan           { outcome { measure::crossings {0 1 2} {0 nan 1} 0.5 rise } } {error: measure: *not a number} glob
test crossings_backwards     { outcome { measure::crossings {0 2 1} {0 0.2 1} 0.5 rise } } {error: measure: time runs backwards*} glob

# ---------------------------------------------------------------------------
# Frequency
# ---------------------------------------------------------------------------

# 4.0 GHz square, 0 to 0.7 V with 20 ps edges, sampled every 0.7 ps for 3 ns
lassign [trapezoid 250e-12 20e-12 0.0 0.7 0.7e-12 3e-9 13e-12] square_times square_values
set square_rises [measure::crossings $square_times $square_values 0.35 rise]
set square_falls [measure::crossings $square_times $square_values 0.35 fall]
test square_edge_count    { list [llength $square_rises] [llength $square_falls] } {12 12}
test square_first_rise    { lindex $square_rises 0 } 23e-12 1e-15
test square_first_fall    { lindex $square_falls 0 } 148e-12 1e-15
test square_frequency     { expr {[measure::frequency $square_rises] / 4.0e9} } 1.0 1e-6
test square_fall_frequency { expr {[measure::frequency $square_falls] / 4.0e9} } 1.0 1e-6

test frequency_one_edge   { outcome { measure::frequency {1e-9} } }            {error: measure: *two edges*} glob
test frequency_backwards  { outcome { measure::frequency {1e-9 2e-9 1.5e-9} } } {error: measure: edges do not advance*} glob
test frequency_garbled    { outcome { measure::frequency {1e-9 2e-9x} } }       {error: measure: *not a number} glob

# ---------------------------------------------------------------------------
# Phase errors
# ---------------------------------------------------------------------------

# Ten 250 MHz reference edges from 1 ns
set reference {}
for {set k 0} {$k < 10} {incr k} { lappend reference [expr {1e-9 + $k * 4e-9}] }
set lagging [shift $reference 30e-12]
set leading [shift $reference -30e-12]

test fb_lags  { measure::phase_errors $reference $lagging }  [lrepeat 10 30e-12] 1e-16
test fb_leads { measure::phase_errors $reference $leading } [lrepeat 10 -30e-12] 1e-16
test fb_start { measure::phase_errors $reference $lagging 20e-9 } [lrepeat 5 30e-12] 1e-16

# The FB edge of the last reference edge lies beyond the record
test fb_lags_cut_short  { measure::phase_errors $reference [lrange $lagging 0 end-1] } [lrepeat 9 30e-12] 1e-16
test fb_leads_cut_short { measure::phase_errors $reference [lrange $leading 1 end] }   [lrepeat 9 -30e-12] 1e-16

# Unequal errors keep their own sign and place
test fb_mixed { measure::phase_errors [lrange $reference 0 2] [list 1.04e-9 4.98e-9 9.01e-9] } {40e-12 -20e-12 10e-12} 1e-16

test phase_no_feedback { outcome { measure::phase_errors $reference {} } }                    {error: measure: no feedback edges} exact
test phase_unsorted    { outcome { measure::phase_errors $reference [lreverse $lagging] } }   {error: measure: feedback edges do not advance*} glob
test phase_garbled     { outcome { measure::phase_errors $reference {1e-9 abc} } }             {error: measure: *not a number} glob
test phase_late_start  { outcome { measure::phase_errors $reference $lagging 1e-6 } }         {error: measure: no reference edge after*} glob

# ---------------------------------------------------------------------------
# Largest magnitude
# ---------------------------------------------------------------------------

test worst_middle   { measure::largest_magnitude {1 -5 3} }     5.0 0
test worst_first    { measure::largest_magnitude {-5 1 3} }     5.0 0
test worst_last     { measure::largest_magnitude {3 1 -5} }     5.0 0
test worst_positive { measure::largest_magnitude {-3e-12 4e-12} } 4e-12 1e-18
test worst_reversed { measure::largest_magnitude {4e-12 -3e-12} } 4e-12 1e-18
test worst_empty    { outcome { measure::largest_magnitude {} } }      {error: measure: no values} exact
test worst_nan      { outcome { measure::largest_magnitude {1 NaN} } } {error: measure: *not a number} glob

# ---------------------------------------------------------------------------
# Band overlap
# ---------------------------------------------------------------------------

# 5.26% between the lower pair, 4.35% between the upper pair, and the reverse
set upper_least {{2.40 3.00} {2.85 3.60} {3.45 4.40}}
set lower_least {{2.40 3.00} {2.95 3.60} {3.30 4.40}}
foreach order {{0 1 2} {2 1 0} {1 2 0} {0 2 1}} {
    set shuffled_upper {}
    set shuffled_lower {}
    foreach index $order {
        lappend shuffled_upper [lindex $upper_least $index]
        lappend shuffled_lower [lindex $lower_least $index]
    }
    test overlap_upper_[join $order ""] { measure::overlap_min_pct $shuffled_upper } [expr {100 * 0.15 / 3.45}] 1e-9
    test overlap_lower_[join $order ""] { measure::overlap_min_pct $shuffled_lower } [expr {100 * 0.05 / 2.95}] 1e-9
}
test overlap_gap { measure::overlap_min_pct {{3.3 4.0} {2.0 3.0}} } [expr {-100 * 0.3 / 3.3}] 1e-9

test overlap_one_band  { outcome { measure::overlap_min_pct {{2 3}} } }           {error: measure: *two bands*} glob
test overlap_reversed  { outcome { measure::overlap_min_pct {{2 3} {4 3.5}} } }   {error: measure: band 4 3.5 does not rise*} glob
test overlap_three     { outcome { measure::overlap_min_pct {{2 3} {3 4 5}} } }   {error: measure: band '3 4 5' is not*} glob
test overlap_garbled   { outcome { measure::overlap_min_pct {{2 3} {x 4}} } }     {error: measure: *not a number} glob

# ---------------------------------------------------------------------------
# Mean power
# ---------------------------------------------------------------------------

# -1 mA from 0.7 V is 0.7 mW, on a window that misses the samples
set flat_times {0 0.25e-9 0.5e-9 0.75e-9 1e-9}
test power_constant { measure::mean_power $flat_times [lrepeat 5 -1e-3] 0.7 0.1234e-9 0.8e-9 } 0.7e-3 1e-12

# 0 to -2 mA square at 4 GHz, 20 ps edges: 1 mA mean over whole periods.
# Samples fall on the corners so that the record is exactly the trapezoid.
lassign [trapezoid 250e-12 20e-12 0.0 -2e-3 1e-12 3e-9] pulse_times pulse_currents
test power_square_periods { measure::mean_power $pulse_times $pulse_currents 0.7 0.2637e-9 1.2637e-9 } 0.7e-3 1e-12
test power_square_plateau { measure::mean_power $pulse_times $pulse_currents 0.7 270e-12 375e-12 } 1.4e-3 1e-12
test power_square_low     { measure::mean_power $pulse_times $pulse_currents 0.7 395e-12 500e-12 } 0.0 1e-12

test power_outside    { outcome { measure::mean_power $flat_times [lrepeat 5 -1e-3] 0.7 0.5e-9 2e-9 } } {error: measure: power window lies outside*} glob
test power_empty      { outcome { measure::mean_power $flat_times [lrepeat 5 -1e-3] 0.7 0.5e-9 0.5e-9 } } {error: measure: power window is empty} exact
test power_short      { outcome { measure::mean_power $flat_times [lrepeat 4 -1e-3] 0.7 0 1e-9 } } {error: measure: *differ in length*} glob
test power_garbled    { outcome { measure::mean_power $flat_times {-1e-3 -1e-3 inf -1e-3 -1e-3} 0.7 0 1e-9 } } {error: measure: *not a number} glob

# Mean of a waveform: a ramp from 0.2 to 0.6 V over 1 ns averages 0.4 V,
# and its first and last quarters 0.25 and 0.55 V
set ramp_values {0.2 0.3 0.4 0.5 0.6}
test mean_ramp       { measure::mean $flat_times $ramp_values 0 1e-9 } 0.4 1e-12
test mean_early      { measure::mean $flat_times $ramp_values 0 0.25e-9 } 0.25 1e-12
test mean_late       { measure::mean $flat_times $ramp_values 0.75e-9 1e-9 } 0.55 1e-12
test mean_falling    { measure::mean $flat_times [lreverse $ramp_values] 0.75e-9 1e-9 } 0.25 1e-12
test mean_outside    { outcome { measure::mean $flat_times $ramp_values 0.5e-9 2e-9 } } {error: measure: window lies outside the record} exact
test mean_empty      { outcome { measure::mean $flat_times $ramp_values 0.6e-9 0.5e-9 } } {error: measure: window is empty} exact
test mean_garbled    { outcome { measure::mean $flat_times {0.2 0.3 x 0.5 0.6} 0 1e-9 } } {error: measure: *not a number} glob
test mean_backwards  { outcome { measure::mean {0 0.5e-9 0.25e-9 1e-9} {0 0 0 0} 0 1e-9 } } {error: measure: time runs backwards*} glob

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

set header " time            v(ref)          i(vdd)          \n"
set good [write good.txt "$header 0.00000000e+00  0.00000000e+00 -1.00000000e-03 \n 1.00000000e-12  3.50000000e-01 -2.00000000e-03 \n"]
test table_columns { dict keys [measure::read_table $good] }                  {time v(ref) i(vdd)}
test table_values  { measure::column [measure::read_table $good] i(vdd) }     {-1.00000000e-03 -2.00000000e-03}
set path [write large.txt "$header 0 1.5e+200 -1e-3\n 1e-12 -2.5E+300 -2e-3\n"]
test table_large   { measure::column [measure::read_table $path] v(ref) } {1.5e+200 -2.5E+300}
test table_any_case { measure::column [measure::read_table $good] V(REF) }     {0.00000000e+00 3.50000000e-01}
test table_no_column { outcome { measure::column [measure::read_table $good] v(fb) } } {error: measure: no column v(fb)*} glob

set cases {
    table_nan       {0 nan -1e-3\n1e-12 0.35 -2e-3}     {*not a number}
    table_word      {0 0 -1e-3\n1e-12 abc -2e-3}        {*not a number}
    table_short_row {0 0 -1e-3\n1e-12 0.35}             {*has 2 values for 3 names}
    table_long_row  {0 0 -1e-3 7\n1e-12 0.35 -2e-3}     {*has 4 values for 3 names}
    table_shifted   {0 0 -1e-3 7\n1e-12 0.35}           {*row 2 has 4 values for 3 names}
    table_overflow  {0 0 -1e-3\n1e-12 1e400 -2e-3}      {*'1e400' is not a number}
}
foreach {name body pattern} $cases {
    set path [write $name.txt "$header[subst -nocommands -novariables $body]\n"]
    test $name { outcome { measure::read_table $path } } "error: measure: $pattern" glob
}
set path [write table_no_names.txt "0 0 -1e-3\n1e-12 0.35 -2e-3\n2e-12 0.7 -2e-3\n"]
test table_no_names   { outcome { measure::read_table $path } } {error: measure: *no vector names*} glob
set path [write table_twice.txt "time v(ref) V(REF)\n0 0 0\n1e-12 0.35 0.35\n"]
test table_same_name  { outcome { measure::read_table $path } } {error: measure: *names a vector twice*} glob
set path [write table_empty.txt ""]
test table_empty      { outcome { measure::read_table $path } } {error: measure: *too few rows} glob
test table_missing    { outcome { measure::read_table [file join $scratch nothere.txt] } } {error: measure: no table*} glob
test table_folder     { outcome { measure::read_table $scratch } } {error: measure: no table*} glob


# ---------------------------------------------------------------------------
# Linear solve
# ---------------------------------------------------------------------------

# 2x + y = 5, x + 3y = 10 gives x = 1, y = 3; the second needs a row swap
test solve_two      { measure::solve {{2 1} {1 3}} {5 10} } {1.0 3.0} 1e-12
test solve_swapped  { measure::solve {{0 1 0} {1 0 0} {0 0 2}} {7 -4 6} } {-4.0 7.0 3.0} 1e-12
test solve_singular { outcome { measure::solve {{1 2} {2 4}} {1 2} } } {error: singular}
test solve_tiny     { outcome { measure::solve {{1e-12 0} {0 1}} {1 1} 1e-9 } } {error: singular}


# ---------------------------------------------------------------------------
# Samples, filter charge and lines
# ---------------------------------------------------------------------------

set ramp_times {0 1e-9 2e-9 4e-9}
set ramp_values {0.0 0.1 0.2 0.4}
test sample_between  { measure::sample $ramp_times $ramp_values 3e-9 } 0.3 1e-12
test sample_first    { measure::sample $ramp_times $ramp_values 0 } 0.0 1e-12
test sample_last     { measure::sample $ramp_times $ramp_values 4e-9 } 0.4 1e-12
test sample_before   { outcome { measure::sample $ramp_times $ramp_values -1e-9 } } {error: measure: no sample at -1e-09 s, the record runs from 0 to 4e-09 s}
test sample_after    { outcome { measure::sample $ramp_times $ramp_values 5e-9 } } {error: measure: no sample at 5e-09 s, the record runs from 0 to 4e-09 s}

# 3 pF rising 0.1 V and 0.1 pF falling 0.2 V from 1 to 2 ns
set falling {0.5 0.5 0.3 0.3}
test charge_known    { measure::filter_charge $ramp_times $ramp_values $falling 3e-12 0.1e-12 1e-9 2e-9 } 2.8e-13 1e-20
test charge_reversed { measure::filter_charge $ramp_times $ramp_values $falling 3e-12 0.1e-12 2e-9 1e-9 } -2.8e-13 1e-20

# y = 2 (x - 3): slope 2, zero at 3, r squared 1, in either order
test line_known      { dict get [measure::line {1 2 4 5} {-4 -2 2 4}] slope } 2.0 1e-12
test line_zero       { dict get [measure::line {5 4 2 1} {4 2 -2 -4}] zero } 3.0 1e-12
test line_r2         { dict get [measure::line {1 2 4 5} {-4 -2 2 4}] r2 } 1.0 1e-12
test line_scatter    { expr {[dict get [measure::line {1 2 3 4} {1 -1 1 -1}] r2] < 0.9} } 1
test line_flat_y     { dict get [measure::line {1 2 3} {5 5 5}] r2 } 0.0
test line_flat_x     { outcome { measure::line {2 2 2} {1 2 3} } } {error: measure: the x values do not differ}
test line_short      { outcome { measure::line {1} {1} } } {error: measure: a line needs two points at least, and as many x as y}
test line_garbled    { outcome { measure::line {1 2} {1 nan} } } {error: measure: y values holds 'nan', which is not a number}

finish
