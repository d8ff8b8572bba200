#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# lock.tcl    lock from reset in the model, blocks on transistors
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib model.tcl]

namespace eval lock {
    variable fref     250e6
    variable dividers {10 16 20}
    variable code     8
    variable margin   [expr {1.0 / 64}]
    variable budget   240

    # Long enough for a timed-out acquisition, a second search and the
    # flag, so that a run which never locks still reports why
    variable tstop    16e-6
}

# ---------------------------------------------------------------------------
# Host results
# ---------------------------------------------------------------------------

# Lock cycle of one cold run, or an error with what the host saw instead
proc lock::cycle {result n} {
    set values [dict get $result values]
    if {[dict exists $values lock_cycle]} {
        set cycle [dict get $values lock_cycle]
        if {![string is integer -strict $cycle] || $cycle <= 0} { error "N = $n: lock cycle '$cycle'" }
        return $cycle
    }
    if {![dict exists $values flag_cycle]} { error "N = $n: the host printed neither a lock cycle nor a flag cycle" }
    set flags {}
    foreach {key label} {band_flag "band flag" acq_flag "acquisition flag"} {
        if {[dict exists $values $key] && [dict get $values $key]} { lappend flags $label }
    }
    if {![llength $flags]} { set flags [list "no flag named"] }
    set band [expr {[dict exists $values band] ? [dict get $values band] : "unknown"}]
    set searches [expr {[dict exists $values searches] ? [dict get $values searches] : "unknown"}]
    error "N = $n: lock was never declared: [join $flags { and }] at cycle [dict get $values flag_cycle], band $band, searches $searches"
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

proc lock::main {} {
    variable fref
    variable dividers
    variable code
    variable margin
    variable budget
    variable tstop
    global here

    bench::setup
    set corner [bench::corner]

    # Block figures at this corner
    # Only the bands that the search can pick for these N are simulated at
    # every control voltage, and the pump only at the default code, since
    # a lock from reset never leaves it and never fires the test pump. The
    # search keeps a band that counts 64 FB edges in 64 REF cycles, which
    # a band up to 1/64 above N fref can do, so that band is simulated too.
    if {[info procs ::blocks::measure] eq ""} { uplevel #0 [list source [file join $here lib blocks.tcl]] }
    set blocks [blocks::measure -dividers $dividers -codes [list $code] -test 0 -margin $margin]
    if {[catch {model::check_blocks $blocks} message]} { bench::fail $message }
    set measured [lmap entry [dict get $blocks bands] {dict get $entry measured}]
    bench::note "block figures measured at corner $corner in [format %.1f [dict get $blocks cpu]] s CPU"
    bench::note "bands simulated on transistors at every control voltage: [llength [lsearch -all $measured 1]] of 32"
    bench::note [format "pump %.3f uA at code %d, divider delay %.2f ps, detector reset overlap %.2f ps" \
        [expr {[lindex [dict get $blocks ip] $code] * 1e6}] $code \
        [expr {[dict get $blocks tdiv] * 1e12}] [expr {[dict get $blocks treset] * 1e12}]]

    # Lock runs
    set settings [dict create blocks $blocks vdd [bench::vdd] tstop $tstop \
        rscale [bench::param rscale] cscale [bench::param cscale] cwire [bench::param cwire]]
    set jobs {}
    foreach n $dividers { lappend jobs $n cold $n [dict merge $settings [dict create name lock_cold_n$n]] }
    if {[catch {model::scenarios $jobs [bench::width KC_MODEL_JOBS 2]} runs]} { bench::fail $runs }

    set cycles {}
    set cpu_runs 0.0
    set failures {}
    foreach n $dividers {
        set result [dict get $runs $n]
        set cpu_runs [expr {$cpu_runs + [dict get $result cpu]}]
        if {[catch {cycle $result $n} cycle]} {
            lappend failures $cycle
            continue
        }
        set band [model::host_value $result band]
        set how [expr {[lindex $measured $band] ? "simulated" : "bank fit only"}]
        bench::note [format "N = %2d: lock declared at cycle %d, %.3f us after reset release, band %d (%s), %d searches, %.1f s CPU" \
            $n $cycle [expr {$cycle / $fref * 1e6}] $band $how [model::host_value $result searches] [dict get $result cpu]]
        lappend cycles $cycle
    }
    if {[llength $failures]} { bench::fail [join $failures "; "] }

    bench::note [format "CPU: block runs %.1f s, lock runs %.1f s, budget %d s a corner" [dict get $blocks cpu] $cpu_runs $budget]
    bench::cpu_total_note
    bench::figure lock_time_us [model::lock_time_us $cycles $fref] %.3f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} { lock::main }
