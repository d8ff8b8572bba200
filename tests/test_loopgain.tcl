#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_loopgain.tcl    loop gain against closed forms and alias sums
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loopgain.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

set pi [expr {acos(-1.0)}]

proc figures {params} {
    set result [loopgain::analyse $params]
    return [list [expr {[dict get $result bw_hz] / 1e6}] [dict get $result pm_deg]]
}

# ---------------------------------------------------------------------------
# Continuous loop with C2 = 0
# ---------------------------------------------------------------------------

# With no shunt capacitor, no delay and a reference far above the loop,
# |L| = Q sqrt(1 + (w tz)^2) / w^2 = 1 is a quadratic in w^2, and the
# phase margin is atan(w tz).
set continuous {ip 10e-6 kvco 5.0e9 n 16 r 20e3 c1 3.1e-12 c2 0 fref 1e12 delay 0}
set q [expr {10e-6 * 5.0e9 / (16 * 3.1e-12)}]
set tz [expr {20e3 * 3.1e-12}]
set omega [expr {sqrt(($q * $q * $tz * $tz + sqrt(pow($q * $tz, 4) + 4.0 * $q * $q)) / 2.0)}]
set bandwidth [expr {$omega / (2.0 * $pi * 1e6)}]
set margin [expr {atan($omega * $tz) * 180.0 / $pi}]

test continuous_known { figures $continuous } [list $bandwidth $margin] 0.002
test continuous_double_ip { lindex [figures [dict replace $continuous ip 20e-6]] 0 } \
    [expr {$bandwidth * 2}] [expr {0.1 * $bandwidth}]
test continuous_half_ip { lindex [figures [dict replace $continuous ip 5e-6]] 0 } \
    [expr {$bandwidth / 2}] [expr {0.1 * $bandwidth}]

# ---------------------------------------------------------------------------
# Delay
# ---------------------------------------------------------------------------

# A pure delay leaves |L| alone and takes 360 f delay degrees at the crossing
foreach delay {0.5e-9 2e-9} {
    test delay_$delay { figures [dict replace $continuous delay $delay] } \
        [list $bandwidth [expr {$margin - 360.0 * $bandwidth * 1e6 * $delay}]] 0.002
}

# ---------------------------------------------------------------------------
# Sampled loop
# ---------------------------------------------------------------------------

# The closed form against a direct sum over 20001 aliases at 9 MHz, with
# the delay past one reference period
proc continuous_gain {params omega} {
    dict with params {}
    set q [expr {$ip * $kvco / ($n * ($c1 + $c2))}]
    set tz [expr {$r * $c1}]
    set tp [expr {$r * $c1 * $c2 / ($c1 + $c2)}]
    set numerator [list [expr {cos($omega * $delay)}] [expr {-sin($omega * $delay)}]]
    set numerator [loopgain::mul $numerator [list 1.0 [expr {$omega * $tz}]]]
    set denominator [list [expr {-$omega * $omega}] [expr {-$omega * $omega * $omega * $tp}]]
    return [loopgain::scale [loopgain::div $numerator $denominator] $q]
}

set sampled {ip 9.2e-6 kvco 5.35e9 n 16 r 20e3 c1 3.0e-12 c2 100e-15 fref 250e6 delay 5.3e-9}
set sum {0.0 0.0}
for {set k -10000} {$k <= 10000} {incr k} {
    set sum [loopgain::add $sum [continuous_gain $sampled [expr {2.0 * $pi * (9e6 + $k * 250e6)}]]]
}
test alias_sum { loopgain::gain $sampled 9e6 } $sum 1e-4

# First-cut loop at tt with Q = Q* (9.5 MHz and 65 degrees in the loop plan)
set first_cut {kvco 5.35e9 n 16 r 20e3 c1 3.0e-12 c2 100e-15 fref 250e6 delay 0.5e-9}
dict set first_cut ip [expr {9.54e14 * 16 * 3.1e-12 / 5.35e9}]
test first_cut { figures $first_cut } {9.5 65.0} 0.5

# The sampled detector costs margin against the continuous loop
test sampling_costs_margin {
    expr {[lindex [figures $first_cut] 1] < [lindex [figures [dict replace $first_cut fref 1e12]] 1]}
} 1

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test missing_delay { outcome { loopgain::analyse [dict remove $continuous delay] } } {error: loopgain: no delay}
test missing_c2    { outcome { loopgain::analyse [dict remove $continuous c2] } } {error: loopgain: no c2}
test word_kvco     { outcome { loopgain::analyse [dict replace $continuous kvco fast] } } \
    {error: loopgain: kvco is not a number: 'fast'}
test empty_n       { outcome { loopgain::analyse [dict replace $continuous n {}] } } \
    {error: loopgain: n is not a number: ''}
test nan_r         { outcome { loopgain::analyse [dict replace $continuous r nan] } } \
    {error: loopgain: r is not a number: 'nan'}
test inf_fref      { outcome { loopgain::analyse [dict replace $continuous fref inf] } } \
    {error: loopgain: fref is not a number: 'inf'}
test hex_ip        { outcome { loopgain::analyse [dict replace $continuous ip 0x10] } } \
    {error: loopgain: ip is not a number: '0x10'}
test zero_c1       { outcome { loopgain::analyse [dict replace $continuous c1 0] } } \
    {error: loopgain: c1 is not positive: 0}
test negative_delay { outcome { loopgain::analyse [dict replace $continuous delay -1e-9] } } \
    {error: loopgain: delay is negative: -1e-9}
test unknown_key   { outcome { loopgain::analyse [dict replace $continuous kv 1] } } {error: loopgain: unknown key kv}
test odd_list      { outcome { loopgain::analyse {ip 1 kvco} } } {error: loopgain: parameters are not a dictionary: ip 1 kvco}
test no_crossing   { outcome { loopgain::analyse [dict replace $first_cut ip 1e-2] } } \
    {error: loopgain: the gain does not fall to 1 below fref/2*} glob

finish
