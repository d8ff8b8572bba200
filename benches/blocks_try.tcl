#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# blocks_try.tcl    block figures for the model, printed
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib blocks.tcl]

bench::setup

# At tt every band left to the bank fit is also simulated, for its error
set check {}
if {[bench::corner] eq "tt" && [info exists ::env(BLOCKS_CHECK)]} {
    for {set band 0} {$band < 32} {incr band} { lappend check $band }
}
set figures [blocks::measure -check $check]

set index 0
foreach band [dict get $figures bands] {
    bench::figure band${index}_f0_ghz [expr {[dict get $band f0] / 1e9}]
    bench::figure band${index}_kvco_ghz_per_v [expr {[dict get $band kvco] / 1e9}]
    bench::figure band${index}_k2_ghz_per_v2 [expr {[dict get $band k2] / 1e9}]
    bench::figure band${index}_measured [dict get $band measured] %d
    incr index
}
set code 0
foreach current [dict get $figures ip] {
    bench::figure ip${code}_ua [expr {$current * 1e6}]
    incr code
}
bench::figure tq_ua [expr {[dict get $figures tq] * 1e6}]
bench::figure tq_spread_pct [dict get $figures tq_spread_pct]
bench::figure ip8_ua [expr {[dict get $figures ip8] * 1e6}]
bench::figure tdiv_ps [expr {[dict get $figures tdiv] * 1e12}]
bench::figure treset_ps [expr {[dict get $figures treset] * 1e12}]
bench::figure cpu_s [dict get $figures cpu] %.1f
