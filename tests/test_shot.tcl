#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_shot.tcl    detector bench edges and samples against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib shot.tcl]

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
set half [expr {$vdd / 2.0}]

# REF rising at 0.3 and 4.3 ns, UPSS 400 ps wide from 2.2 ns after a 200 ps
# pulse at 1.0 ns, a runt on DN below half the supply, and PHOK high from the
# start until 1.5 ns
set stop 5e-9
set table [dict create \
    time    [sample_times $stop] \
    v(ref)  [wave {{0.3e-9 0.7} {2.3e-9 0.0} {4.3e-9 0.7}} $stop] \
    v(upss) [wave {{1.0e-9 0.7} {1.2e-9 0.0} {2.2e-9 0.7} {2.6e-9 0.0}} $stop] \
    v(dn)   [wave {{1.0e-9 0.34} {1.1e-9 0.0}} $stop] \
    v(phok) [wave {{0 0.7} {1.5e-9 0.0}} $stop] \
    v(tp)   [wave {{1.0e-9 0.7} {1.2e-9 0.0} {4.0e-9 0.7}} $stop]]

# ---------------------------------------------------------------------------
# Edges and pulses
# ---------------------------------------------------------------------------

test edges_rise   { edges $table v(upss) rise } {1.0e-9 2.2e-9} 1e-16
test edges_fall   { edges $table v(upss) fall } {1.2e-9 2.6e-9} 1e-16
test edges_runt   { list [edges $table v(dn) rise] [edges $table v(dn) fall] } {{} {}}
test edges_any_case { edges $table V(UPSS) fall } {1.2e-9 2.6e-9} 1e-16

test pulses_both  { join [pulses $table v(upss) 0.1e-9] } {1.0e-9 1.2e-9 2.2e-9 2.6e-9} 1e-16
test pulses_after { join [pulses $table v(upss) 1.5e-9] } {2.2e-9 2.6e-9} 1e-16
test pulses_width {
    lassign [lindex [pulses $table v(upss) 1.5e-9] 0] rise fall
    expr {$fall - $rise}
} 400e-12 1e-16
test pulses_runt  { pulses $table v(dn) 0 } {}
test pulses_high_at_start { pulses $table v(phok) 0 } {}
test pulses_none_after { pulses $table v(upss) 3e-9 } {}
test pulses_never_fall { outcome { pulses $table v(tp) 0 } } {error: bench: v(tp) rises at 4*9 and never falls} glob
test pulses_missing { outcome { pulses $table v(up) 0 } } {error: measure: no column v(up)*} glob
test pulses_garbled {
    outcome { pulses [dict replace $table v(upss) [lreplace [dict get $table v(upss)] 9 9 x]] v(upss) 0 }
} {error: measure: *'x', which is not a number} glob

test after_first  { edge_after $table v(ref) rise 0 } 0.3e-9 1e-16
test after_strict { edge_after $table v(ref) rise 0.3e-9 } 4.3e-9 1e-16
test after_fall   { edge_after $table v(ref) fall 0.3e-9 } 2.3e-9 1e-16
test after_none   { outcome { edge_after $table v(ref) fall 2.3e-9 } } {error: bench: no fall edge of v(ref) after 2.3e-9}
test after_missing { outcome { edge_after $table v(fb) rise 0 } } {error: measure: no column v(fb)*} glob

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

# Uneven samples, so that an interpolation from the wrong end shows
set coarse [dict create time {0 1e-9 3e-9 3e-9 4e-9} v(phok) {0.0 0.7 0.1 0.5 0.5}]
test value_on_sample  { value_at $coarse v(phok) 1e-9 } 0.7 1e-12
test value_rising     { value_at $coarse v(phok) 0.25e-9 } 0.175 1e-12
test value_falling    { value_at $coarse v(phok) 1.5e-9 } 0.55 1e-12
test value_first      { value_at $coarse v(phok) 0 } 0.0 1e-12
test value_before     { value_at $coarse v(phok) -1e-9 } 0.0 1e-12
test value_repeated   { value_at $coarse v(phok) 3e-9 } 0.1 1e-12
test value_last       { value_at $coarse v(phok) 4e-9 } 0.5 1e-12
test value_beyond     { outcome { value_at $coarse v(phok) 4.5e-9 } } {error: bench: v(phok) has no sample at 4.5e-9}
test value_missing    { outcome { value_at $coarse v(up) 1e-9 } } {error: measure: no column v(up)*} glob
test value_garbled    { outcome { value_at [dict replace $coarse v(phok) {0.0 abc 0.1 0.5 0.5}] v(phok) 1.5e-9 } } {error: *} glob
test value_phok_read  { expr {[value_at $table v(phok) [edge_after $table v(ref) rise 0.3e-9]] > $half} } 0

# Latest edge before a time
test last_latest   { last_edge $table v(upss) 3e-9 } 2.6e-9 1e-16
test last_rise     { last_edge $table v(upss) 2.5e-9 } 2.2e-9 1e-16
test last_strict   { last_edge $table v(upss) 2.2e-9 } 1.2e-9 1e-16
test last_fall_only { last_edge $table v(phok) 5e-9 } 1.5e-9 1e-16
test last_none     { last_edge $table v(upss) 1.0e-9 } {}
test last_runt     { last_edge $table v(dn) 5e-9 } {}
test last_missing  { outcome { last_edge $table v(up) 1e-9 } } {error: measure: no column v(up)*} glob
test last_garbled {
    outcome { last_edge [dict replace $table v(upss) [lreplace [dict get $table v(upss)] 9 9 x]] v(upss) 3e-9 }
} {error: measure: *'x', which is not a number} glob

# ---------------------------------------------------------------------------
# Power over a shortened cycle
# ---------------------------------------------------------------------------

# 1 uA of leakage out of the supply, with 10 uA more from 0.5 to 0.6 ns.
# Over 2 ns of a 4 ns period at 0.7 V: 2.1 fJ simulated and 0.7 uW for the
# other 2 ns, 0.875 uW in all
set supply_times {0 0.5e-9 0.5e-9 0.6e-9 0.6e-9 2e-9}
set supply_currents {-1e-6 -1e-6 -11e-6 -11e-6 -1e-6 -1e-6}
test power_stretched { stretched_power $supply_times $supply_currents 0.7 0 2e-9 4e-9 1.5e-9 2e-9 } 0.875e-6 1e-12
test power_whole     { stretched_power $supply_times $supply_currents 0.7 0 2e-9 2e-9 1.5e-9 2e-9 } 1.05e-6 1e-12
test power_quiet_inside { stretched_power $supply_times $supply_currents 0.7 0 2e-9 4e-9 0.1e-9 0.4e-9 } 0.875e-6 1e-12
test power_quiet_pulse { stretched_power $supply_times $supply_currents 0.7 0 2e-9 4e-9 0.4e-9 2e-9 } 1.09375e-6 1e-12
test power_quiet_after  { outcome { stretched_power $supply_times $supply_currents 0.7 0 2e-9 4e-9 1.5e-9 2.5e-9 } } {error: bench: quiet stretch*} glob
test power_quiet_before { outcome { stretched_power $supply_times $supply_currents 0.7 0.5e-9 2e-9 4e-9 0 1e-9 } } {error: bench: quiet stretch*} glob
test power_quiet_swapped { outcome { stretched_power $supply_times $supply_currents 0.7 0 2e-9 4e-9 2e-9 1.5e-9 } } {error: bench: quiet stretch*} glob
test power_period_short { outcome { stretched_power $supply_times $supply_currents 0.7 0 2e-9 1e-9 1.5e-9 2e-9 } } {error: bench: period *} glob
test power_beyond  { outcome { stretched_power $supply_times $supply_currents 0.7 0 3e-9 4e-9 2.5e-9 3e-9 } } {error: measure: power window lies outside*} glob
test power_garbled { outcome { stretched_power $supply_times [lreplace $supply_currents 2 2 abc] 0.7 0 2e-9 4e-9 1.5e-9 2e-9 } } {error: measure: *'abc'*} glob
test power_short_list { outcome { stretched_power $supply_times [lrange $supply_currents 0 end-1] 0.7 0 2e-9 4e-9 1.5e-9 2e-9 } } {error: measure: times and currents differ*} glob

finish
