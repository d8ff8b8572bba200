#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_arm.tcl    arm bench measurements against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib arm.tcl]
source [file join $root tests harness.tcl]

# The bench stops the process on a failure, and a test must go on
proc bench::fail {message} { error "bench: $message" }

# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------

set times  {0 1e-9 2e-9 4e-9}
set values {0.30 0.32 0.30 0.26}

test value_at_sample     { value_at $times $values 1e-9 } 0.32 1e-12
test value_at_between    { value_at $times $values 0.5e-9 } 0.31 1e-12
test value_at_falling    { value_at $times $values 3e-9 } 0.28 1e-12
test value_at_first      { value_at $times $values 0 } 0.30 1e-12
test value_at_last       { value_at $times $values 4e-9 } 0.26 1e-12
test value_at_before     { value_at $times $values -1e-9 } "error: bench: *outside*" glob
test value_at_after      { value_at $times $values 5e-9 } "error: bench: *outside*" glob
test value_at_lengths    { value_at $times {0.3 0.3} 1e-9 } "error: bench: *length*" glob
test value_at_garbled    { value_at $times $values abc } "error: bench: *not a number*" glob
test value_at_empty      { value_at {} {} 0 } "error: bench: *" glob

# 3 pF on VC1 at 0.30 V and 100 fF on VCTRL at 0.20 V hold 0.92 pC
set c1 3e-12
set c2 100e-15
test charges_weights     { filter_charges {0 1e-9} {0.30 0.30} {0.20 0.20} $c1 $c2 {0.5e-9} } 9.2e-13 1e-18
test charges_swapped     { filter_charges {0 1e-9} {0.20 0.20} {0.30 0.30} $c1 $c2 {0.5e-9} } 6.3e-13 1e-18
test charges_interpolated { filter_charges {0 2e-9} {0.30 0.34} {0.30 0.30} $c1 $c2 {0 1e-9 2e-9} } {9.3e-13 9.9e-13 1.05e-12} 1e-18
test charges_no_c1       { filter_charges {0 1e-9} {0.3 0.3} {0.3 0.3} 0 $c2 {0} } "error: bench: *" glob

test instants_delay      { sample_instants {2e-9 6e-9 10e-9} 1e-9 20e-9 } {3e-9 7e-9 11e-9} 1e-18
test instants_stop       { sample_instants {2e-9 6e-9 10e-9} 1e-9 8e-9 } {3e-9 7e-9} 1e-18
test instants_none       { sample_instants {} 1e-9 8e-9 } {}

# ---------------------------------------------------------------------------
# Events
# ---------------------------------------------------------------------------

# 16 x 17 uA x 0.25 ns is 68 fC, and a quarter of it 17 fC
set threshold 17e-15
set flat      {900e-15 900.5e-15 901e-15 901e-15}
set one       {900e-15 900e-15 968e-15 968e-15 968.2e-15}
set two       {900e-15 968e-15 968e-15 1036e-15}

test events_none         { charge_events $flat $threshold } {}
test events_one          { charge_events $one $threshold } {68e-15} 1e-20
test events_two          { llength [charge_events $two $threshold] } 2
test events_negative     { charge_events {968e-15 900e-15 900e-15} $threshold } {-68e-15} 1e-20
test events_below        { charge_events {900e-15 916e-15} $threshold } {}
test events_above        { charge_events {900e-15 918e-15} $threshold } {18e-15} 1e-20
test events_half_double  { llength [charge_events {900e-15 934e-15 1070e-15} $threshold] } 2
test events_short        { charge_events {900e-15} $threshold } "error: bench: *two*" glob
test events_threshold    { charge_events $one 0 } "error: bench: *threshold*" glob

test error_exact         { charge_error_pct {68e-15} 68e-15 } 0.0 1e-9
test error_low           { charge_error_pct {61.2e-15} 68e-15 } 10.0 1e-9
test error_high          { charge_error_pct {74.8e-15} 68e-15 } 10.0 1e-9
test error_double        { charge_error_pct {136e-15} 68e-15 } 100.0 1e-9
test error_half          { charge_error_pct {34e-15} 68e-15 } 50.0 1e-9
test error_sign          { charge_error_pct {-68e-15} 68e-15 } 200.0 1e-9
test error_none          { charge_error_pct {} 68e-15 } 100.0 1e-9
test error_two           { charge_error_pct {68e-15 68e-15} 68e-15 } 100.0 1e-9
test error_expected      { charge_error_pct {68e-15} 0 } "error: bench: *" glob

# One run: a sample after RSTN and after each FB rise, T0ARM up at 8.6 ns
set instants {1.2e-9 3.6e-9 7.6e-9 11.6e-9 15.6e-9}
set quiet    {900e-15 900.2e-15 900.4e-15 900.4e-15 900.6e-15}
set armed    {900e-15 900e-15 900e-15 968e-15 968e-15}
set early    {900e-15 968e-15 968e-15 968e-15 968e-15}
set twice    {900e-15 900e-15 900e-15 968e-15 1036e-15}

proc counts {sides} { lmap side $sides { llength $side } }

test split_armed         { counts [split_events $instants $armed $threshold 8.6e-9 2 2] } {0 1}
test split_armed_charge  { lindex [split_events $instants $armed $threshold 8.6e-9 2 2] 1 } {68e-15} 1e-20
test split_unarmed       { counts [split_events $instants $early $threshold 8.6e-9 2 2] } {1 0}
test split_unarmed_charge { lindex [split_events $instants $early $threshold 8.6e-9 2 2] 0 } {68e-15} 1e-20
test split_quiet         { counts [split_events $instants $quiet $threshold 8.6e-9 2 2] } {0 0}
test split_twice         { lindex [split_events $instants $twice $threshold 8.6e-9 2 2] 1 } {68e-15 68e-15} 1e-20
test split_on_sample     { counts [split_events $instants $armed $threshold 7.6e-9 2 2] } {0 1}
test split_late_arm      { counts [split_events $instants $armed $threshold 12.6e-9 2 1] } {1 0}
test split_before_all    { counts [split_events $instants $armed $threshold 1e-9 0 2] } {0 1}
test split_few_unarmed   { split_events $instants $armed $threshold 5.0e-9 2 2 } "error: bench: 1 sampled FB cycles before*" glob
test split_few_armed     { split_events $instants $armed $threshold 12.6e-9 2 2 } "error: bench: 1 sampled FB cycles after*" glob
test split_lengths       { split_events $instants [lrange $armed 1 end] $threshold 8.6e-9 2 2 } "error: bench: *length*" glob
test split_order         { split_events {1.2e-9 7.6e-9 3.6e-9 11.6e-9 15.6e-9} $armed $threshold 8.6e-9 2 2 } "error: bench: *do not rise*" glob
test split_garbled       { split_events $instants $armed $threshold 8.6ns 2 2 } "error: bench: *not a number*" glob

# The run of 19.7 ns, with T0P on the second FB rise after T0ARM and one
# sampled FB cycle with T0ARM high after it
set longer   {1.2e-9 3.6e-9 7.6e-9 11.6e-9 15.6e-9 19.6e-9}
set second   {900e-15 900e-15 900e-15 900e-15 968e-15 968e-15}
set first    {900e-15 900e-15 900e-15 968e-15 968e-15 968e-15}
test split_second_rise   { lindex [split_events $longer $second $threshold 8.6e-9 2 3] 1 } {68e-15} 1e-20
test split_first_rise    { lindex [split_events $longer $first $threshold 8.6e-9 2 3] 1 } {68e-15} 1e-20
test split_second_counts { counts [split_events $longer $second $threshold 8.6e-9 2 3] } {0 1}
test split_short_run     { split_events $instants $armed $threshold 8.6e-9 2 3 } "error: bench: 2 sampled FB cycles after*3 are needed" glob

# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

set rises {2.6e-9 6.6e-9 10.6e-9 14.6e-9 18.6e-9 22.6e-9 26.6e-9}

test arm_placed          { arm_placement $rises 8.6e-9 1.5e-9 2.5e-9 5 } 5
test arm_one_edge        { arm_placement $rises 4.6e-9 1.5e-9 2.5e-9 5 } "error: bench: *after 1 FB edges*" glob
test arm_early           { arm_placement $rises 7.0e-9 1.5e-9 2.5e-9 5 } "error: bench: *outside*" glob
test arm_late            { arm_placement $rises 9.6e-9 1.5e-9 2.5e-9 5 } "error: bench: *outside*" glob
test arm_too_few_after   { arm_placement $rises 12.6e-9 1.5e-9 2.5e-9 5 } "error: bench: *only 4 FB edges*" glob
test arm_two_following   { arm_placement {2.6e-9 6.6e-9 10.6e-9 14.6e-9} 8.6e-9 1.5e-9 2.5e-9 2 } 2
test arm_three_following { arm_placement {2.6e-9 6.6e-9 10.6e-9 14.6e-9 18.6e-9} 8.6e-9 1.5e-9 2.5e-9 3 } 3
test arm_two_of_three    { arm_placement {2.6e-9 6.6e-9 10.6e-9 14.6e-9} 8.6e-9 1.5e-9 2.5e-9 3 } "error: bench: only 2 FB edges after T0ARM rose, 3 are needed"
test arm_no_edges        { arm_placement {} 8.6e-9 1.5e-9 2.5e-9 5 } "error: bench: *after 0 FB edges*" glob

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

set log "ip = 1.63e-05
xpump.vbp = 4.097e-01
xbias.ng = 2.93e-01
n.xpump.nref#di = 3.1e-01
xpump.vbp#dummy = 1.0
vpre = 2.36e-01
vout#branch = 1.6e-05
xother.node = 0.5
out = 3.0e-01"

test idle_nodes          { idle_nodes $log {xpump xbias} {vpre} } {xpump.vbp 4.097e-01 xbias.ng 2.93e-01 vpre 2.36e-01}
test idle_missing_net    { idle_nodes $log {xpump xbias} {vpre tp} } "error: bench: *no node tp*" glob
test idle_missing_inside { idle_nodes $log {xpump xselect} {vpre} } "error: bench: *inside xselect*" glob
test idle_garbled        { idle_nodes "vpre = abc\nxpump.vbp = 0.4" {xpump} {vpre} } "error: bench: *vpre*" glob
test idle_empty          { idle_nodes "" {xpump} {vpre} } "error: bench: *" glob

finish
