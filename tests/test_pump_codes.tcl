#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_pump_codes.tcl    trim bench readings against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 test
source [file join $root benches pump_codes.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

keep_bench_running

# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

# Five codes of 10% and ten of 20% from 5 uA
set codes {5.0}
for {set code 1} {$code < 16} {incr code} {
    lappend codes [expr {[lindex $codes end] * ($code < 6 ? 1.1 : 1.2)}]
}
set steps [step_ratios $codes]
test steps_count { llength $steps } 15
test steps_low   { tcl::mathfunc::min {*}$steps } 1.1 1e-12
test steps_high  { tcl::mathfunc::max {*}$steps } 1.2 1e-12
test steps_falling { tcl::mathfunc::min {*}[step_ratios [lreverse $codes]] } [expr {1 / 1.2}] 1e-12
test steps_short { outcome { step_ratios [lrange $codes 0 end-1] } } {error: bench: 15 code currents, 16 needed}
test steps_zero  { outcome { step_ratios [lreplace $codes 3 3 0.0] } } {error: bench: code current 0.0 is not positive}

# ---------------------------------------------------------------------------
# UP and DN together
# ---------------------------------------------------------------------------

# 10 uA at every point, and an error of 0.2 uA (2%) at code 8 and OUT = 0.50 V
set outs {0.20 0.50}
set pairs {}
foreach code {0 8} {
    foreach level $outs {
        set tag c${code}_[out_tag $level]
        set both [expr {$code == 8 && $level == 0.50 ? 2e-7 : 1e-8}]
        lappend pairs up_$tag 1.0e-5 both_$tag $both
    }
}
set log [ngspice_log pump_codes {*}$pairs]
test matching_known { matching_worst $log {0 8} $outs } 2.0 1e-9
test matching_order { matching_worst $log {8 0} [lreverse $outs] } 2.0 1e-9

# The same error as DN above UP, and at the first point instead of the last
set negative [ngspice_log pump_codes {*}[dict replace $pairs both_c8_0_50 -2e-7]]
test matching_negative { matching_worst $negative {0 8} $outs } 2.0 1e-9
set moved [ngspice_log pump_codes {*}[dict replace $pairs both_c8_0_50 1e-8 both_c0_0_20 -2e-7]]
test matching_first { matching_worst $moved {0 8} $outs } 2.0 1e-9
test matching_small { matching_worst [ngspice_log pump_codes {*}[dict replace $pairs both_c8_0_50 1e-8]] {0 8} $outs } 0.1 1e-9

test matching_missing { outcome { matching_worst $log {0 8 15} $outs } } {error: bench: the log has no value for up_c15_0_20}
test matching_garbled { outcome { matching_worst [ngspice_log pump_codes {*}[dict replace $pairs up_c0_0_20 nan]] {0} $outs } } \
    {error: bench: up_c0_0_20 is not a number: nan}
test matching_no_up { outcome { matching_worst [ngspice_log pump_codes {*}[dict replace $pairs up_c0_0_20 0]] {0} $outs } } \
    {error: bench: UP alone gives 0 A at code 0 and OUT = 0.20 V}
test matching_up_reversed { outcome { matching_worst [ngspice_log pump_codes {*}[dict replace $pairs up_c8_0_20 -1.0e-5]] {0 8} $outs } } \
    {error: bench: UP alone gives -1.0e-5 A at code 8 and OUT = 0.20 V}

finish
