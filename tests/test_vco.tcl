#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_vco.tcl    oscillator bench measurements against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches vco.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

set scratch [scratch_folder test_vco]

# Sampled waveform: times and values of an expression in t, 1 ps apart
proc wave {stop expression} {
    set times {}
    set values {}
    for {set k 0} {$k * 1e-12 <= $stop} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

set pi [expr {acos(-1)}]

# ---------------------------------------------------------------------------
# Frequency in a window
# ---------------------------------------------------------------------------

lassign [wave 3e-9 {0.35 + 0.35 * sin(2 * $::pi * 4e9 * $t)}] times values
test "4 GHz sine" {
    lindex [window_frequency $times $values 0.35 0.1e-9 2.9e-9] 0
} 4e9 1e5

lassign [wave 3e-9 {0.35 + 0.35 * sin(2 * $::pi * 2e9 * $t)}] times values
test "2 GHz sine is not read as 4 GHz" {
    lindex [window_frequency $times $values 0.35 0.1e-9 2.9e-9] 0
} 2e9 1e5

# 2 GHz up to 2.5 ns, then 4 GHz: only the window counts
lassign [wave 4e-9 {0.35 + 0.35 * ($t < 2.5e-9 ? sin(2 * $::pi * 2e9 * $t) : sin(2 * $::pi * 4e9 * ($t - 2.5e-9)))}] times values
test "window keeps the later frequency" {
    lindex [window_frequency $times $values 0.35 2.6e-9 4e-9] 0
} 4e9 2e6
test "window keeps the earlier frequency" {
    lindex [window_frequency $times $values 0.35 0.1e-9 2.45e-9] 0
} 2e9 2e6

# An offset that drifts moves rising and falling edges apart; the mean of the
# two stays within 0.1 percent while rising edges alone are off by more
lassign [wave 3e-9 {0.35 + 0.3 * sin(2 * $::pi * 4e9 * $t) + 0.04 * exp(-$t / 1e-9)}] times values
test "drifting offset cancels" {
    lindex [window_frequency $times $values 0.35 0.2e-9 2.9e-9] 0
} 4e9 4e6
test "rising edges alone are biased" {
    set edges [measure::crossings $times $values 0.35 rise]
    expr {abs([measure::frequency [lrange $edges 1 end]] / 4e9 - 1) > 0.001}
} 1

lassign [wave 3e-9 {0.35 + 0.35 * sin(2 * $::pi * 4e9 * $t)}] times values
test "first and last rising edge returned" {
    lrange [window_frequency $times $values 0.35 0.2e-9 2.9e-9] 1 2
} {2.5e-10 2.75e-9} 1e-13

test "too few edges fails" {
    window_frequency $times $values 0.35 0.2e-9 0.8e-9
} "error: * edges from * s, 4 needed" glob
test "flat record fails" {
    lassign [wave 1e-9 {0.2}] flat_times flat_values
    window_frequency $flat_times $flat_values 0.35 0 1e-9
} "error: 0 rise edges*" glob

# ---------------------------------------------------------------------------
# Band for a target frequency
# ---------------------------------------------------------------------------

set bands {{7 3.6 4.8} {8 3.0 4.2} {9 3.95 5.1}}
test "band nearest the middle" {
    band_for 4.0 $bands 0.2 0.5
} {7 0.3 4.0 0.3333} 1e-3
test "same band in reverse order" {
    band_for 4.0 [lreverse $bands] 0.2 0.5
} {7 0.3 4.0 0.3333} 1e-3
test "band holding the target at its bottom" {
    lindex [band_for 5.05 $bands 0.2 0.5] 0
} 9
test "no band holds the target" {
    band_for 6.0 $bands 0.2 0.5
} {}
test "a band that falls with VCTRL fails" {
    band_for 4.0 {{3 4.5 3.9}} 0.2 0.5
} "error: band 3 does not rise*" glob
test "garbled band fails" {
    band_for 4.0 {{3 x 4.4}} 0.2 0.5
} "error: *" glob

# ---------------------------------------------------------------------------
# Start-up verdict
# ---------------------------------------------------------------------------

set edges {}
for {set k 0} {$k < 20} {incr k} { lappend edges [expr {1.3e-9 + $k * 0.4e-9}] }
test "regular start" {
    startup_check $edges 0.3e-9 10e-9 2.5e9
} {1 4.6e-9} 1e-12
test "tenth edge too late" {
    startup_check $edges 0.3e-9 4e-9 2.5e9
} {0 4e-9} 1e-12
test "wrong frequency" {
    lindex [startup_check $edges 0.3e-9 10e-9 3.0e9] 0
} 0
test "edges before PWREN do not count" {
    startup_check [lrange $edges 0 11] 1.0e-9 10e-9 2.5e9
} {1 3.9e-9} 1e-12
test "too few edges" {
    startup_check [lrange $edges 0 8] 0.3e-9 10e-9 2.5e9
} {0 1e-8} 1e-12

# ---------------------------------------------------------------------------
# Transition and settling times
# ---------------------------------------------------------------------------

# 10 ps rise, 20 ps fall, 0.7 V swing, 200 ps period
set times {}
set values {}
for {set cycle 0} {$cycle < 6} {incr cycle} {
    set t0 [expr {$cycle * 200e-12}]
    foreach dt {0 10e-12 100e-12 120e-12} v {0 0.7 0.7 0} {
        lappend times [expr {$t0 + $dt}]
        lappend values $v
    }
}
test "rise time 20 to 80 percent" {
    transition_time $times $values 0.7 rise
} 6e-12 1e-15
test "fall time 20 to 80 percent" {
    transition_time $times $values 0.7 fall
} 12e-12 1e-15
test "no edges fails" {
    transition_time {0 1e-9} {0.1 0.1} 0.7 rise
} "error: no rise edges*" glob

set times {}
set values {}
for {set k 0} {$k <= 2000} {incr k} {
    lappend times [expr {$k * 0.1e-9}]
    lappend values [expr {0.25 * (1 - exp(-$k * 0.1e-9 / 10e-9))}]
}
test "settling to 2 percent" {
    settle_time $times $values 0.02
} [expr {10e-9 * log(50)}] 0.2e-9
test "settling of unequal lengths fails" {
    settle_time {0 1} {0} 0.02
} "error: *" glob

# ---------------------------------------------------------------------------
# Tuning plot
# ---------------------------------------------------------------------------

set table [file join $scratch tuning.txt]
set handle [open $table w]
puts $handle "# band f020_ghz f050_ghz"
for {set code 0} {$code < 32} {incr code} {
    puts $handle "$code [expr {6.0 / (1 + 0.08 * $code)}] [expr {7.5 / (1 + 0.08 * $code)}]"
}
close $handle
set picture [file join $scratch tuning.png]
test "plot from 32 bands" {
    exec tclsh [file join $root benches plot_tuning.tcl] $table $picture
    expr {[file size $picture] > 1000}
} 1

set handle [open $table a]
puts $handle "32 1.0"
close $handle
test "plot refuses a garbled table" {
    catch {exec tclsh [file join $root benches plot_tuning.tcl] $table $picture 2>@1} message
    string match "*bad row*" $message
} 1

finish
