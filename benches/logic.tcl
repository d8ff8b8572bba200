#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# logic.tcl    self-checking logic bench around the loop model
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib logic.tcl]
if {[file readable [file join $here lib model.tcl]]} { source [file join $here lib model.tcl] }

set parallel  [bench::width KC_LOGIC_JOBS 2]
set budget_s  480

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
# Each case is: name, host scenario, N, settings, check. Settings are the
# pump gain against the nominal pump, a band table scaled out of reach, a
# static current into the filter, and the FB lag in lock that a static
# offset current holds. The gain cases run after cal_n16, whose difference
# at code 8 places the nominal result on the trim scale.

set model_cases {
    cold_n10       cold      10 {}                     {check_cold}
    cold_n16       cold      16 {}                     {check_cold}
    cold_n20       cold      20 {}                     {check_cold}
    bands_high     cold      20 {band_scale 0.4}       {check_unreachable}
    bands_low      cold      10 {band_scale 2.0}       {check_unreachable}
    cal_n16        cal       16 {}                     {check_cal 16}
    late_30ps      cal       16 {late 30e-12}          {check_cal 16}
    lostlock       lostlock  16 {}                     {check_lostlock}
    leakstep       leakstep  16 {}                     {check_selftest 16}
    selftest_n10   selftest  10 {}                     {check_selftest 10}
    selftest_n20   selftest  20 {}                     {check_selftest 20}
    leak_n10       selftest  10 {static 5e-9}          {check_selftest 10}
    leak_n20       selftest  20 {static 5e-9}          {check_selftest 20}
}
set gain_cases {
    gain_high      cal       16 {beyond 0}             {check_clamp 0}
    gain_low       cal       16 {beyond 15}            {check_clamp 15}
}

# The same scenarios around the behavioural loop of tb/kc_logic_tb.sv in
# Icarus, which run in seconds and hold the logic apart from the model
set icarus_cases {
    tb_cold_n16    cold      16 {}                     {check_cold}
    tb_bands_high  cold      20 {KC_BANDS=0.45}        {check_unreachable}
    tb_bands_low   cold      10 {KC_BANDS=1.8}         {check_unreachable}
    tb_gain_high   cal       16 {KC_GAIN=2.4}          {check_clamp 0}
    tb_gain_low    cal       16 {KC_GAIN=0.45}         {check_clamp 15}
    tb_lostlock    lostlock  16 {}                     {check_lostlock}
    tb_leakstep    leakstep  16 {}                     {check_selftest 16}
    tb_selftest    selftest  20 {}                     {check_selftest 20}
    tb_late_30ps   cal       16 {KC_LATE=30.0}         {check_cal 16}
    tb_refusal     refusal   16 {}                     {check_refusal 16}
    tb_flag_slow   flagcal   20 {KC_BANDS=0.45}        {check_flagged_cal}
    tb_flag_fast   flagcal   10 {KC_BANDS=1.8}         {check_flagged_cal}
    tb_restart     restart   16 {}                     {check_restart}
    tb_research    research  16 {KC_GAIN=1.6}          {check_research}
    tb_reset       reset     16 {}                     {check_reset_in_lock}
}

# ---------------------------------------------------------------------------
# One model case, in a child process
# ---------------------------------------------------------------------------
# The child writes the host values to NAME.values, or its reason to
# NAME.reason, so that an abort in one case leaves the others running.

proc run_model_case {dir name scenario n settings} {
    if {[info commands ::model::scenario] eq ""} {
        error "the loop model has no model::scenario yet, so the case cannot run"
    }
    set bench::dir $dir
    set ip8 [dict get [model::typical_blocks] ip8]
    set result [model::scenario $scenario $n [dict merge [logic::model_settings $settings $ip8] [list name $name]]]
    if {![dict exists $result values]} { error "the model returned no host values" }
    set cpu [expr {[dict exists $result cpu] ? [dict get $result cpu] : 0}]
    return [list [dict get $result values] $cpu]
}

if {[lindex $argv 0] eq "case"} {
    lassign [lrange $argv 1 end] dir name scenario n settings
    proc bench::fail {message} { error $message }
    if {[catch {run_model_case $dir $name $scenario $n $settings} result]} {
        set handle [open [file join $dir $name.reason] w]
        puts $handle [string map {"\n" " "} $result]
        close $handle
        exit 1
    }
    lassign $result values cpu
    set handle [open [file join $dir $name.values] w]
    puts $handle $values
    close $handle
    set handle [open [file join $dir $name.cpu] w]
    puts $handle $cpu
    close $handle
    exit 0
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    bench::fail "SIGNOFF_DIR is not set: run the bench through signoff"
}
set dir $::env(SIGNOFF_DIR)
file mkdir $dir
set failures 0
set results {}

proc record {name failed} {
    global failures results
    if {[llength $failed]} {
        incr failures [llength $failed]
        foreach reason $failed { bench::note "$name FAILED: $reason" }
        lappend results $name fail
    } else {
        bench::note "$name passed"
        lappend results $name pass
    }
}

# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

set reset_text [logic::simulate [logic::compile kc_logic_reset_tb [file join $dir reset.vvp]]]
set reset_unknowns [logic::reset_unknowns $reset_text]
bench::note "reset test in Icarus: $reset_unknowns unknown output bits"

# ---------------------------------------------------------------------------
# Model cases, two ngspice runs at a time
# ---------------------------------------------------------------------------

set running 0
set waiting {}

proc queue {name scenario n settings} {
    global waiting dir
    file delete [file join $dir $name.values] [file join $dir $name.reason] [file join $dir $name.cpu]
    lappend waiting [list $name [list [info nameofexecutable] [info script] case $dir $name $scenario $n $settings]]
}

proc launch {} {
    global waiting running parallel dir
    while {$running < $parallel && [llength $waiting]} {
        lassign [lindex $waiting 0] name command
        set waiting [lrange $waiting 1 end]
        set handle [open |[concat $command [list 2>@1]] r]
        fconfigure $handle -blocking 0
        fileevent $handle readable [list collect $name $handle [open [file join $dir $name.log] w]]
        incr running
    }
    if {$running == 0} { set ::finished 1 }
}

proc collect {name handle log} {
    global running
    puts -nonewline $log [read $handle]
    if {![eof $handle]} { return }
    fconfigure $handle -blocking 1
    catch {close $handle}
    close $log
    incr running -1
    launch
}

proc run_queue {} {
    global running
    launch
    if {$running} { vwait ::finished }
}

# Host values of a finished case, or its reason in an error
proc case_values {name} {
    global dir
    set values_path [file join $dir $name.values]
    set reason_path [file join $dir $name.reason]
    if {[file readable $values_path]} {
        set handle [open $values_path r]
        set values [string trim [read $handle]]
        close $handle
        return $values
    }
    if {[file readable $reason_path]} {
        set handle [open $reason_path r]
        set reason [string trim [read $handle]]
        close $handle
        error "did not run: $reason"
    }
    error "did not run: the case left no result; see [file join $dir $name.log]"
}

proc judge {name check} {
    global dir total_cpu
    set cpu_path [file join $dir $name.cpu]
    if {[file readable $cpu_path]} {
        set handle [open $cpu_path r]
        set cpu [string trim [read $handle]]
        close $handle
        if {[string is double -strict $cpu]} {
            bench::note [format "%s: %.1f s CPU in ngspice" $name $cpu]
            set total_cpu [expr {$total_cpu + $cpu}]
        }
    }
    if {[catch {case_values $name} values]} {
        record $name [list $values]
    } else {
        record $name [logic::[lindex $check 0] $values {*}[lrange $check 1 end]]
    }
}

set started [clock seconds]
foreach {name scenario n settings check} $model_cases { queue $name $scenario $n $settings }
run_queue

# Pump gains that put the ideal code one step beyond each end, placed by
# the nominal calibration
set ideal ""
if {![catch {case_values cal_n16} nominal] && [dict exists $nominal ncal] && [dict exists $nominal n0]} {
    set difference [expr {[dict get $nominal ncal] - [dict get $nominal n0]}]
    if {$difference > 0} {
        set ideal [logic::ideal_code $difference 16]
        bench::note [format "nominal calibration at N = 16: D = %d at code 8, ideal code %.2f" $difference $ideal]
    }
}
foreach {name scenario n settings check} $gain_cases {
    if {$ideal eq ""} {
        set handle [open [file join $dir $name.reason] w]
        puts $handle "no nominal calibration to place the gain on"
        close $handle
        continue
    }
    set target [expr {[dict get $settings beyond] == 0 ? -1 : 16}]
    set gain [logic::gain_for_code $ideal $target]
    bench::note [format "%s: pump gain %.3f puts the ideal code at %d" $name $gain $target]
    queue $name $scenario $n [list gain $gain]
}
run_queue
bench::note "model cases took [expr {[clock seconds] - $started}] s of wall time"

set total_cpu 0.0
foreach {name scenario n settings check} [concat $model_cases $gain_cases] { judge $name $check }
bench::note [format "model cases: %.0f s CPU in ngspice" $total_cpu]

# ---------------------------------------------------------------------------
# Icarus cases
# ---------------------------------------------------------------------------

foreach {name scenario n defines check} $icarus_cases {
    set compiled [logic::compile kc_logic_tb [file join $dir $name.vvp] [concat KC_CASE=$scenario KC_N=$n $defines]]
    if {[catch {logic::host_values [logic::simulate $compiled]} values]} {
        record $name [list "did not run: $values"]
    } else {
        record $name [logic::[lindex $check 0] $values {*}[lrange $check 1 end]]
    }
}

set passed [llength [lsearch -all $results pass]]
bench::note "$passed of [expr {[llength $results] / 2}] cases passed"

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------
# The count covers this process and every child it waited for: the case
# children with their ngspice runs, iverilog and vvp.

bench::note [format "logic bench: %.0f s CPU, against %.0f s" [bench::cpu_now] $budget_s]

bench::figure failures $failures %d
bench::figure reset_unknowns $reset_unknowns %d
bench::cpu_total_note
