#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_div.tcl    divider bench measurements against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib div.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

# The bench stops the process on a failure, and a test must go on
proc bench::fail {message} { error "bench: $message" }

set notes {}
proc bench::note {text} { lappend ::notes $text }

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

set vdd 0.7

# CK of period 0.2 ns rising at 0.1 ns, and FB retimed 20 ps after CK. FB
# first rises on CK edge 2 and then after each count of cycles, high for
# half of the count.
set period 0.2
proc ck_edge {index} { return [expr {(0.1 + $index * 0.2) * 1e-9}] }

proc divider_table {counts {delays {}} {t0p {}}} {
    global vdd
    set ck {}
    set stop [ck_edge [expr {2 + [tcl::mathop::+ {*}$counts] + 4}]]
    for {set index 0} {[ck_edge $index] < $stop - 0.15e-9} {incr index} {
        lappend ck [list [ck_edge $index] $vdd] [list [expr {[ck_edge $index] + 0.1e-9}] 0.0]
    }
    set fb {}
    set index 2
    set interval 0
    foreach count [concat $counts 6] {
        set delay [expr {$interval < [llength $delays] ? [lindex $delays $interval] : 20e-12}]
        lappend fb [list [expr {[ck_edge $index] + $delay}] $vdd] \
                   [list [expr {[ck_edge [expr {$index + $count / 2}]] + 20e-12}] 0.0]
        incr index $count
        incr interval
    }
    set times [sample_times $stop]
    return [dict create time $times v(ck) [wave $ck $stop] v(fb) [wave $fb $stop] v(t0p) [wave $t0p $stop]]
}

set divide_10 [dict create \
    p3 {{0 0}} p2 {{0 1}} p1 {{0 0}} p0 {{0 1}} s {{0 0}} \
    rstn {{0 0} {0.3 1}} tdel {{0 0}} t0arm {{0 0}}]

proc with {controls args} { return [dict merge $controls $args] }

proc worst {table controls} {
    global duty_range period
    set duty_range {100 0}
    return [lindex [count_errors $table $controls $period] 0]
}

# Times in ps to one decimal, with a missing edge shown as a dash
proc in_ps {pulses} {
    set out {}
    foreach pulse $pulses {
        set row {}
        foreach time $pulse { lappend row [expr {$time eq "" ? "-" : [format %.1f [expr {$time * 1e12}]]}] }
        lappend out $row
    }
    return $out
}

# ---------------------------------------------------------------------------
# Schedules and ratio
# ---------------------------------------------------------------------------

test release_time     { release $divide_10 } 0.3e-9 1e-18
test level_before     { level_at {{0 0} {6.2 1}} 6.1 } 0
test level_on_change  { level_at {{0 0} {6.2 1}} 6.2 } 1
test level_after      { level_at {{0 1} {6.2 0} {9 1}} 7 } 0
test ratio_10         { ratio $divide_10 1 } 10
test ratio_17_to_20   { list [ratio [with $divide_10 p3 {{0 1}} p2 {{0 0}} p1 {{0 0} {6.2 1}} p0 {{0 0}} s {{0 1} {6.2 0}}] 6] \
                             [ratio [with $divide_10 p3 {{0 1}} p2 {{0 0}} p1 {{0 0} {6.2 1}} p0 {{0 0}} s {{0 1} {6.2 0}}] 7] } {17 20}
test ratio_p3_weight  { ratio [with $divide_10 p3 {{0 1}} p2 {{0 0}} p0 {{0 0}}] 1 } 16
test ratio_p0_weight  { ratio [with $divide_10 p2 {{0 0}} p0 {{0 1}}] 1 } 2
test changes_after_reset { changes [with $divide_10 p1 {{0 0} {6.2 1}} s {{0 1} {6.2 0} {9 1}}] {p1 s} } {6.2 6.2 9}

# ---------------------------------------------------------------------------
# Cycle count
# ---------------------------------------------------------------------------

set table [divider_table {10 10 10 10}]
test count_exact { worst $table $divide_10 } 0
test count_report { set notes {}; worst $table $divide_10; lindex $notes end } \
    {CK cycles per FB cycle, seen/expected: 10/10 10/10 10/10 10/10}
test count_duty { worst $table $divide_10; set duty_range } {50.0 50.0} 1e-9
test count_rises { lindex [count_errors $table $divide_10 $period] 1 } \
    [list 0.52e-9 2.52e-9 4.52e-9 6.52e-9 8.52e-9] 1e-16

# Unequal errors in both orders, and a ratio of half
test count_worst_late  { worst [divider_table {10 11 10 8}] $divide_10 } 2
test count_worst_early { worst [divider_table {8 10 11 10}] $divide_10 } 2
test count_half        { worst [divider_table {5 5 5}] $divide_10 } 5

# N = 17 until P and S change early in the third FB high time, then 20
set change [expr {[ck_edge [expr {2 + 34}]] * 1e9 + 0.1}]
set divide_17_20 [with $divide_10 p3 {{0 1}} p2 {{0 0}} p1 [list {0 0} [list $change 1]] p0 {{0 0}} \
    s [list {0 1} [list $change 0]]]
test count_ratio_change  { worst [divider_table {17 17 20 20}] $divide_17_20 } 0
test count_ratio_at_fall { worst [divider_table {17 17 17 20}] $divide_17_20 } 3

set late [expr {[ck_edge [expr {2 + 34 + 4}]] * 1e9}]
test count_change_near_load {
    outcome { worst [divider_table {17 17 20 20}] [with $divide_17_20 s [list {0 1} [list $late 0]]] }
} {error: bench: a P or S change at * lies too near the load*} glob

# TDEL holds one FB edge a cycle late on a rise and lets one through a
# cycle early on a fall
set middle [expr {[ck_edge [expr {2 + 20 + 5}]] * 1e9}]
test count_tdel_rise      { worst [divider_table {10 10 11 10}] [with $divide_10 tdel [list {0 0} [list $middle 1]]] } 0
test count_tdel_rise_miss { worst [divider_table {10 10 10 10}] [with $divide_10 tdel [list {0 0} [list $middle 1]]] } 1
test count_tdel_fall      { worst [divider_table {10 10 9 10}] [with $divide_10 tdel [list {0 1} [list $middle 0]]] } 0
test count_tdel_fall_miss { worst [divider_table {10 10 11 10}] [with $divide_10 tdel [list {0 1} [list $middle 0]]] } 2
set edge_near [expr {[ck_edge [expr {2 + 20}]] * 1e9 + 0.1}]
test count_tdel_near_edge {
    outcome { worst [divider_table {10 10 11 10}] [with $divide_10 tdel [list {0 0} [list $edge_near 1]]] }
} {error: bench: TDEL changes at * ns, within a CK period of an FB edge} glob

# FB edges before RSTN releases the divider do not count
test count_after_release { llength [lindex [count_errors $table [with $divide_10 rstn {{0 0} {2.6 1}}] $period] 1] } 3
test count_too_few { outcome { worst $table [with $divide_10 rstn {{0 0} {7 1}}] } } \
    {error: bench: FB rose 1 times, too few to count}
test count_no_fb { outcome { worst [dict remove $table v(fb)] $divide_10 } } {error: measure: no column v(fb)*} glob
test count_garbled_ck {
    outcome { worst [dict replace $table v(ck) [lreplace [dict get $table v(ck)] 700 700 0.3x]] $divide_10 }
} {error: measure: *'0.3x', which is not a number} glob

# ---------------------------------------------------------------------------
# FB delay
# ---------------------------------------------------------------------------

set ck_edges [lindex [count_errors $table $divide_10 $period] 2]
test ck_edges { list [llength $ck_edges] [lindex $ck_edges 0] } [list 46 0.1e-9] 1e-16

set rises [lindex [count_errors [divider_table {10 10 10} {20e-12 20e-12 220e-12}] $divide_10 $period] 1]
test fb_delay_known { fb_delays $rises $ck_edges } {20e-12 20e-12 20e-12 20e-12} 1e-16
set shifted [lindex [count_errors [divider_table {10 10 10} {20e-12 35e-12 20e-12}] $divide_10 $period] 1]
test fb_delay_unequal { fb_delays $shifted $ck_edges } {20e-12 35e-12 20e-12 20e-12} 1e-16
test fb_before_ck     { outcome { fb_delays {0.05e-9 0.52e-9} $ck_edges } } {error: bench: FB rose before the first CK edge}

test mean_doubles  { mean {20e-12 35e-12} } 27.5e-12 1e-18
test mean_integers { mean {1 2} } 1.5 1e-12
test mean_empty    { outcome { mean {} } } {error: bench: mean of nothing}

# ---------------------------------------------------------------------------
# T0P pulses
# ---------------------------------------------------------------------------

# One CK period wide at 3.0 ns, a runt to 40% of the supply at 5.0 ns, a
# pulse before the release and one cut off by the end of the record
set runt [expr {0.4 * $vdd}]
set t0p [list {0.1e-9 0.7} {0.2e-9 0.0} {3.0e-9 0.7} {3.2e-9 0.0} [list 5.0e-9 $runt] {5.1e-9 0.0} \
    {7.0e-9 0.7} {7.25e-9 0.0} {9.2e-9 0.7}]
set table [divider_table {10 10 10 10} {} $t0p]
test t0p_pulses { in_ps [pulses $table $divide_10] } \
    {{2998.0 3000.0 3200.0} {5002.5 - -} {6998.0 7000.0 7250.0} {9198.0 9200.0 -}}
test t0p_release { llength [pulses $table [with $divide_10 rstn {{0 0} {0.05 1}}]] } 5
test t0p_none    { pulses [divider_table {10 10}] $divide_10 } {}
test t0p_missing { outcome { pulses [dict remove $table v(t0p)] $divide_10 } } {error: measure: no column v(t0p)*} glob

# ---------------------------------------------------------------------------
# Arm sweep
# ---------------------------------------------------------------------------

# FB rising at 3.3 ns and falling at 4.3 ns, 2 ns a cycle
test phases_known   { dict values [arm_phases 3.3 4.3 2.0] } {3.26 13.278 22.3 29.29} 1e-9
test phases_labels  { dict keys [arm_phases 3.3 4.3 2.0] } {early edge fall after}
test phases_cycle   { dict values [arm_phases 3.3 4.3 1.5] } {3.26 10.778 17.8 22.79} 1e-9
test phases_swapped { outcome { arm_phases 4.3 3.3 2.0 } } {error: bench: FB fall at 3.3 ns does not follow*} glob
test phases_late    { outcome { arm_phases 3.3 5.5 2.0 } } {error: bench: FB fall at 5.5 ns does not follow*} glob
test phases_garbled { outcome { arm_phases 3.3 4.3x 2.0 } } {error: bench: FB time '4.3x' is not a number}
test phases_cycle_zero { outcome { arm_phases 3.3 4.3 0 } } {error: bench: FB cycle 0 must be positive}

# Windows of three FB cycles fit the four phases, and the old spacing of
# FB cycles 0, 4, 7 and 10 overlaps them
test schedule_phases { join [arm_schedule [dict values [arm_phases 3.3 4.3 2.0]] 6.4] } \
    {0 0 3.26 1 9.66 0 13.278 1 19.678 0 22.3 1 28.7 0 29.29 1} 1e-9
test schedule_old_spacing { outcome { arm_schedule {3.26 11.278 18.3 23.29} 6.4 } } \
    {error: bench: T0ARM arrival at 23.29 ns comes before the window before it closes at 24.7* ns} glob
test schedule_four  { join [arm_schedule {3.28 11.30 18.52 23.31} 4.4] } \
    {0 0 3.28 1 7.68 0 11.30 1 15.7 0 18.52 1 22.92 0 23.31 1} 1e-9
test schedule_one   { join [arm_schedule {3.28} 4.4] } {0 0 3.28 1} 1e-9
test schedule_overlap { outcome { arm_schedule {3.28 7.0} 4.4 } } {error: bench: T0ARM arrival at 7.0 ns comes before*} glob
test schedule_order   { outcome { arm_schedule {11.3 3.28} 4.4 } } {error: bench: T0ARM arrival at 3.28 ns*} glob
test schedule_none    { outcome { arm_schedule {} 4.4 } } {error: bench: no T0ARM arrival*} glob
test schedule_hold    { outcome { arm_schedule {3.28} 0 } } {error: bench: arm window*} glob
test schedule_garbled { outcome { arm_schedule {3.28 x} 4.4 } } {error: bench: T0ARM arrival 'x' is not a number}

# Pulses one in the first window, none in the second, two in the third and
# one between windows
set found [list {3.31e-9 3.33e-9 3.51e-9} {9.30e-9 9.32e-9 9.52e-9} \
    {19.31e-9 19.33e-9 19.53e-9} {21.31e-9 - -} {23.5e-9 23.52e-9 23.72e-9}]
set spans {{3.28e-9 7.68e-9} {11.30e-9 15.70e-9} {18.52e-9 22.92e-9} {23.31e-9 27.71e-9}}
set sorted [window_pulses $found $spans]
test window_counts   { lmap side $sorted { llength $side } } {1 0 2 1 1}
test window_outside  { lindex $sorted end 0 0 } 9.30e-9 1e-18
test window_second   { lindex $sorted 2 1 1 } - 
test window_reversed { lmap side [window_pulses [lreverse $found] $spans] { llength $side } } {1 0 2 1 1}
test window_edges    { lmap side [window_pulses {{3.28e-9 - -} {7.68e-9 - -}} {{3.28e-9 7.68e-9}}] { llength $side } } {2 0}
test window_none     { window_pulses {} $spans } {{} {} {} {} {}}
test window_no_spans { lmap side [window_pulses $found {}] { llength $side } } 5

# T0P leading its FB rise by 2 ps and lagging it by 10 ps, after an arrival
# before an FB rise and after one
set fb_edges {3.3e-9 5.3e-9 7.3e-9 9.3e-9}
test rise_second        { pulse_rise $fb_edges 3.28e-9 5.298e-9 } 2
test rise_third         { pulse_rise $fb_edges 3.28e-9 7.31e-9 } 3
test rise_first         { pulse_rise $fb_edges 3.28e-9 3.31e-9 } 1
test rise_arrival_after { pulse_rise $fb_edges 3.306e-9 7.298e-9 } 2
test rise_reversed      { pulse_rise [lreverse $fb_edges] 3.28e-9 7.31e-9 } 3
test rise_before        { pulse_rise $fb_edges 6.0e-9 5.3e-9 } 0
test rise_no_edges      { outcome { pulse_rise {} 3.28e-9 5.3e-9 } } {error: bench: no FB rise to place a T0P pulse on}
test rise_garbled_edge  { outcome { pulse_rise {3.3e-9 5.3e-9x} 3.28e-9 5.3e-9 } } {error: bench: FB edge '5.3e-9x' is not a number}
test rise_garbled_start { outcome { pulse_rise $fb_edges 3.28e-9 {} } } {error: bench: time '' is not a number}

test drift_exact   { edge_drift {1.3e-9 3.3e-9 5.3e-9} {3.3e-9 5.3e-9} } 0.0 1e-18
test drift_late    { edge_drift {3.3e-9 5.3015e-9 7.3e-9} {3.3e-9 5.3e-9 7.3e-9} } 1.5e-12 1e-18
test drift_early   { edge_drift {3.3e-9 5.2985e-9 7.3e-9} {3.3e-9 5.3e-9 7.3e-9} } 1.5e-12 1e-18
test drift_missing { edge_drift {3.3e-9 7.3e-9} {3.3e-9 5.3e-9 7.3e-9} } 2e-9 1e-18
test drift_empty   { outcome { edge_drift {} {3.3e-9} } } {error: bench: no edge seen to compare}

finish
