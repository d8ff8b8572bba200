#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_testpump.tcl    test pump bench log readings against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib testpump.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

keep_bench_running

set outs {0.20 0.35 0.50}

# ---------------------------------------------------------------------------
# Trim codes
# ---------------------------------------------------------------------------

# 8 uA at code 0 in steps of 10%, written from the top code down
set pairs {}
set expected_codes {}
for {set code 0} {$code < 16} {incr code} {
    set current [expr {8e-6 * pow(1.1, $code)}]
    set pairs [linsert $pairs 0 ip_code_$code [format %.6e $current]]
    lappend expected_codes [expr {$current * 1e6}]
}
set static [ngspice_log testpump {*}$pairs]
test trim_known   { trim_currents $static } $expected_codes 1e-5
test trim_ratio   { trim_ratio [trim_currents $static] } [expr {pow(1.1, 15)}] 1e-5
test trim_missing { outcome { trim_currents [string map {ip_code_15 ip_code_xx} $static] } } \
    {error: bench: the log has no value for ip_code_15}
test trim_garbled { outcome { trim_currents [regsub {(ip_code_3 +=  )\S+} $static {\1nan}] } } \
    {error: bench: ip_code_3 is not a number: nan}

test monotonic_rising  { monotonic {8.0 8.8 9.7 10.6} } 1
test monotonic_flat    { monotonic {8.0 8.8 8.8 10.6} } 0
test monotonic_dip_end { monotonic {8.0 8.8 9.7 9.6} } 0
test monotonic_dip_top { monotonic {8.9 8.8 9.7 10.6} } 0

# ---------------------------------------------------------------------------
# Pump current and leakage
# ---------------------------------------------------------------------------

set static [ngspice_log testpump ip_at_0_20 17e-6 ip_at_0_35 16e-6 ip_at_0_50 15e-6 \
    leak_out_0_20 1.0e-9 leak_tpout_0_20 -0.5e-9 \
    leak_out_0_35 0.2e-9 leak_tpout_0_35 -3.0e-9 \
    leak_out_0_50 2.0e-9 leak_tpout_0_50 0.1e-9]
set currents [pump_currents $static $outs]
test currents_known { dict values $currents } {17e-6 16e-6 15e-6} 1e-15
test currents_keys  { dict keys $currents } $outs

test leak_negative_tpout { leakage_na $static $outs } 3.0 1e-9
set swapped [string map {leak_tpout_0_35 leak_out_0_35 leak_out_0_35 leak_tpout_0_35} $static]
set swapped [string map {-3.0e-9 -0.5e-9 -0.5e-9 -3.0e-9} $swapped]
test leak_swapped { leakage_na $swapped $outs } 3.0 1e-9
test leak_positive_out { leakage_na [string map {2.0e-9 4.5e-9} $static] $outs } 4.5 1e-9
test leak_missing { outcome { leakage_na [string map {leak_tpout_0_50 leak_tpout_0_5} $static] $outs } } \
    {error: bench: the log has no value for leak_tpout_0_50}

# ---------------------------------------------------------------------------
# UP and DN together
# ---------------------------------------------------------------------------

# 1%, -2% and 2% of the current at the same OUT, with the worst first or last
set together [ngspice_log testpump both_0_20 0.17e-6 both_0_35 -0.32e-6 both_0_50 0.15e-6]
test mismatch_middle { mismatch_pct $together $currents $outs } 2.0 1e-9
test mismatch_note   { set notes {}; mismatch_pct $together $currents $outs; lindex $notes 1 } \
    {OUT = 0.35 V: Ip = 16.00 uA, UP less DN = 2.000%}
set last [ngspice_log testpump both_0_20 -0.17e-6 both_0_35 0.16e-6 both_0_50 0.30e-6]
test mismatch_last   { mismatch_pct $last $currents $outs } 2.0 1e-9
set first [ngspice_log testpump both_0_20 0.34e-6 both_0_35 0.16e-6 both_0_50 -0.15e-6]
test mismatch_first  { mismatch_pct $first $currents $outs } 2.0 1e-9
test mismatch_missing { outcome { mismatch_pct [ngspice_log testpump both_0_20 0 both_0_35 0] $currents $outs } } \
    {error: bench: the log has no value for both_0_50}

# ---------------------------------------------------------------------------
# Test pulses
# ---------------------------------------------------------------------------

# 16 times 16 uA for 0.4 and 0.8 ns into 3 pF and 0.1 pF: 33.03 and 66.06
# mV. Read before the nodes meet, VC1 is above and VCTRL below the settled
# step, which is 2% high on the first run and 5% high on the second.
set ip 16.0
set c1 3e-12
set c2 0.1e-12
set gain 16
set runs {{n10_w1 10 1 0.4e-9} {n20_w4 20 4 0.8e-9}}
set step_1 [expr {16 * 16e-6 * 0.4e-9 / 3.1e-12}]
set step_2 [expr {2 * $step_1}]

# VC1 and VCTRL steps that settle to the given step with VCTRL at a share of it
proc node_steps {settled share} {
    global c1 c2
    set vctrl [expr {$share * $settled}]
    return [list [expr {(($c1 + $c2) * $settled - $c2 * $vctrl) / $c1}] $vctrl]
}

proc pulse_log {vc1_1 vctrl_1 vc1_2 vctrl_2} {
    return [ngspice_log testpump \
        vc1_before_n10_w1 0.25 vctrl_before_n10_w1 0.25 \
        vc1_after_n10_w1 [expr {0.25 + $vc1_1}] vctrl_after_n10_w1 [expr {0.25 + $vctrl_1}] \
        vc1_peak_n10_w1 "0.31 at= 1.24e-08" vctrl_peak_n10_w1 "0.29 at= 1.25e-08" \
        vc1_before_n20_w4 0.25 vctrl_before_n20_w4 0.25 \
        vc1_after_n20_w4 [expr {0.25 + $vc1_2}] vctrl_after_n20_w4 [expr {0.25 + $vctrl_2}] \
        vc1_peak_n20_w4 "0.33 at= 1.29e-08" vctrl_peak_n20_w4 "0.36 at= 1.30e-08"]
}

proc steps_log {settled_1 share_1 settled_2 share_2} {
    return [pulse_log {*}[node_steps $settled_1 $share_1] {*}[node_steps $settled_2 $share_2]]
}

set pulses [steps_log [expr {1.02 * $step_1}] 0.97 [expr {1.05 * $step_2}] 0.95]
lassign [test_steps $pulses $runs $ip $c1 $c2 $gain] step_error peak per_width
test step_error_known { set step_error } 5.0 1e-6
test step_peak        { set peak } 0.36 1e-12
test step_charge      { set per_width } [list [expr {1.02 * 16 * 16e-6}] [expr {1.05 * 16 * 16e-6}]] 1e-12
test step_error_first { lindex [test_steps $pulses [lreverse $runs] $ip $c1 $c2 $gain] 0 } 5.0 1e-6
test step_peak_first  { lindex [test_steps $pulses [lreverse $runs] $ip $c1 $c2 $gain] 1 } 0.36 1e-12
test step_error_low {
    lindex [test_steps [steps_log [expr {0.94 * $step_1}] 0.97 $step_2 0.95] $runs $ip $c1 $c2 $gain] 0
} 6.0 1e-6
test step_note {
    set notes {}
    test_steps $pulses $runs $ip $c1 $c2 $gain
    lindex $notes 0
} {N = 10, 1 T0: 33.73 mV on VC1 and 32.68 mV on VCTRL, settled step 33.693 mV, expected 33.032 mV}

# The charge weighs VC1 by C1: read with the nodes swapped, the first run
# settles 0.96% low in place of 2% high
test step_nodes_swapped {
    lassign [node_steps [expr {1.02 * $step_1}] 0.97] vc1 vctrl
    lindex [test_steps [pulse_log $vctrl $vc1 {*}[node_steps $step_2 0.95]] $runs $ip $c1 $c2 $gain] 0
} [expr {100.0 * (1.0 - 1.02 * (3.0 * 0.97 + 0.1 * (3.1 - 0.1 * 0.97) / 3.0) / 3.1)}] 1e-6

# A step of the wrong sign is 200% off, and half a step 50% off
test step_sign {
    lindex [test_steps [steps_log [expr {-$step_1}] 0.97 $step_2 0.95] $runs $ip $c1 $c2 $gain] 0
} 200.0 1e-6
test step_half {
    lindex [test_steps [steps_log $step_1 0.97 [expr {0.5 * $step_2}] 0.95] $runs $ip $c1 $c2 $gain] 0
} 50.0 1e-6

# A pulse of the same width reads the run it shares, at its own N and T0
set shared [list {n10_w1 10 1 0.4e-9} {n20_w2 20 2 0.4e-9 n10_w1}]
test step_shared {
    lindex [test_steps $pulses $shared $ip $c1 $c2 $gain] 2
} [list [expr {1.02 * 16 * 16e-6}] [expr {1.02 * 16 * 16e-6}]] 1e-12
test step_shared_note {
    set notes {}
    test_steps $pulses $shared $ip $c1 $c2 $gain
    lindex $notes 1
} {N = 20, 2 T0: 33.73 mV on VC1 and 32.68 mV on VCTRL, settled step 33.693 mV, expected 33.032 mV}

# Nodes read too far apart, or a pulse that moved nothing, stop the bench
test step_apart {
    outcome { test_steps [steps_log $step_1 0.89 $step_2 0.95] $runs $ip $c1 $c2 $gain }
} {error: bench: N = 10, 1 T0: VC1 and VCTRL are still 11.4% of the step apart when read}
test step_apart_second {
    outcome { test_steps [steps_log $step_1 0.97 $step_2 1.12] $runs $ip $c1 $c2 $gain }
} {error: bench: N = 20, 4 T0: VC1 and VCTRL are still 12.4% of the step apart when read}
test step_none {
    outcome { test_steps [pulse_log 0 0 $step_2 $step_2] $runs $ip $c1 $c2 $gain }
} {error: bench: N = 10, 1 T0: the test pulse moved neither filter node}
test step_missing {
    outcome { test_steps [string map {vctrl_after_n20_w4 vctrl_after_n20} $pulses] $runs $ip $c1 $c2 $gain }
} {error: bench: the log has no value for vctrl_after_n20_w4}
test step_shared_missing {
    outcome { test_steps $pulses [list {n20_w2 20 2 0.4e-9 n10_w2}] $ip $c1 $c2 $gain }
} {error: bench: the log has no value for vc1_after_n10_w2}
test step_garbled {
    outcome { test_steps [string map {"0.36 at" "0.3.6 at"} $pulses] $runs $ip $c1 $c2 $gain }
} {error: bench: vctrl_peak_n20_w4 is not a number: 0.3.6}

test spread_known     { spread_pct $per_width } [expr {100.0 * 0.03 / 1.035}] 1e-9
test spread_reversed  { spread_pct [lreverse $per_width] } [expr {100.0 * 0.03 / 1.035}] 1e-9
test spread_negative  { spread_pct {-2.6112e-4 -2.56e-4} } [expr {100.0 * 0.02 / 1.01}] 1e-9
test spread_integers  { spread_pct {1 2} } [expr {100.0 / 1.5}] 1e-9
test spread_empty     { outcome { spread_pct {} } } {error: bench: spread of nothing}

# ---------------------------------------------------------------------------
# Window kinds
# ---------------------------------------------------------------------------

# 10 uA, a gain of 16 and T0 of 250 ps: 40 fC for one T0 and 80 fC for the
# 500 ps pulse on UPSS
set windows {N0 0 0 0 N_CAL 0 0 1 BASE 1 0 0 PULSE 1 1 0}
set widths [dict create UPSS 0.5e-9 T0P 0.25e-9]
lassign [window_targets $windows $widths 10.0 16 0.25e-9] expected units
test window_expected_known { dict values $expected } {0 4e-14 0 8e-14} 1e-24
test window_units_known    { dict values $units } {4e-14 4e-14 4e-14 8e-14} 1e-24
test window_targets_names  { list [dict keys $expected] [dict keys $units] } {{N0 N_CAL BASE PULSE} {N0 N_CAL BASE PULSE}}
# An idle window is judged against one pulse of t0, an armed one against its own width
test window_units_t0 {
    dict values [lindex [window_targets $windows $widths 10.0 16 0.3e-9] 1]
} {4.8e-14 4e-14 4.8e-14 8e-14} 1e-24
test window_targets_both { outcome { window_targets {N0 0 1 1} $widths 10.0 16 0.25e-9 } } \
    {error: bench: window N0 arms both UPSS and T0P}

set charges [window_charges [ngspice_log testpump charge_N0 1e-18 charge_N_CAL 39.2e-15 \
    charge_BASE 0.4e-15 charge_PULSE 81.6e-15] $windows]
test window_charges_known { dict values $charges } {1e-18 39.2e-15 0.4e-15 81.6e-15} 1e-24
test window_charges_missing {
    outcome { window_charges [ngspice_log testpump charge_N0 0 charge_N_CAL 4e-14 charge_BASE 0] $windows }
} {error: bench: the log has no value for charge_PULSE}
test window_charges_garbled {
    outcome { window_charges [ngspice_log testpump charge_N0 0 charge_N_CAL 4e-14 charge_BASE 0 charge_PULSE 8e-1e4] $windows }
} {error: bench: charge_PULSE is not a number: 8e-1e4}

# 2% high on PULSE against 2% low on N_CAL and 1% on BASE: the largest
# wins whether it comes first or last
test window_error_known { window_error_pct $charges $expected $units } 2.0 1e-9
test window_error_first {
    window_error_pct [dict create PULSE 84e-15 N0 0 BASE 0 N_CAL 40.4e-15] $expected $units
} 5.0 1e-9
test window_error_last {
    window_error_pct [dict create N0 0 N_CAL 40.4e-15 BASE 0 PULSE 84e-15] $expected $units
} 5.0 1e-9

# Nothing on N_CAL and PULSE, as a select of the wrong sense gives; the
# same charges on N0 and BASE; a charge of the wrong sign; half a charge
test window_error_none {
    window_error_pct [dict create N0 0 N_CAL 0 BASE 0 PULSE 0] $expected $units
} 100.0 1e-9
test window_error_swapped {
    window_error_pct [dict create N0 40e-15 N_CAL 0 BASE 80e-15 PULSE 0] $expected $units
} 200.0 1e-9
test window_error_sign {
    window_error_pct [dict create N0 0 N_CAL -40e-15 BASE 0 PULSE 80e-15] $expected $units
} 200.0 1e-9
test window_error_half {
    window_error_pct [dict create N0 0 N_CAL 40e-15 BASE 0 PULSE 40e-15] $expected $units
} 50.0 1e-9

# The model's select read against the cell's charges, in the same units
test window_model_known {
    window_error_pct [dict create N0 0 N_CAL 40.8e-15 BASE 0 PULSE 81.6e-15] $charges $units
} 4.0 1e-6
test window_model_reversed {
    window_error_pct $charges [dict create N0 0 N_CAL 40.8e-15 BASE 0 PULSE 81.6e-15] $units
} 4.0 1e-6
test window_error_no_reference {
    outcome { window_error_pct $charges [dict remove $expected BASE] $units }
} {error: bench: window BASE has no reference}
test window_error_no_unit {
    outcome { window_error_pct $charges $expected [dict remove $units N0] }
} {error: bench: window N0 has no unit}
test window_error_empty { outcome { window_error_pct {} $expected $units } } {error: bench: no window charges}

finish
