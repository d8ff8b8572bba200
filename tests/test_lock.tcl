#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_lock.tcl    lock bench on host lines with known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lock.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

set listed_misses {}

proc bench::fail {message} { error "bench: $message" }

set notes {}
set figures {}
proc bench::note {text} { lappend ::notes $text }
proc bench::figure {name value {format %.4g}} { lappend ::figures $name [format $format $value] }

set scratch [scratch_folder test_lock run]

proc host {name} { model::host_lines [read_case $name] }

# ---------------------------------------------------------------------------
# Lock cycle of one run
# ---------------------------------------------------------------------------

test declared        {lock::cycle [host lock_declared.txt] 10} 518
test flagged         {lock::cycle [host lock_flagged.txt] 16} \
    {error: N = 16: lock was never declared: acquisition flag at cycle 2891, band 8, searches 2}
test both_flags      {
    set result [host lock_flagged.txt]
    dict set result values band_flag 1
    lock::cycle $result 20
} {error: N = 20: lock was never declared: band flag and acquisition flag at cycle 2891, band 8, searches 2}
test neither         {
    set result [host lock_declared.txt]
    dict unset result values lock_cycle
    lock::cycle $result 10
} {error: N = 10: the host printed neither a lock cycle nor a flag cycle}
test zero_cycle      {
    set result [host lock_declared.txt]
    dict set result values lock_cycle 0
    lock::cycle $result 10
} {error: N = 10: lock cycle '0'}
test no_answer       {host lock_no_answer.txt} {error: model: the host reported an error: no lock or flag within 8000 cycles}
test garbled         {host lock_garbled.txt} {error: model: host line not understood: 'host: lock_cycle = 51B'}
test cut_short       {host lock_cut_short.txt} {error: model: the host never printed 'host: done'}
test missing_file    {host lock_absent.txt} {error: couldn't open "*lock_absent.txt": no such file or directory} glob

# Worst of three at 250 MHz, in either order
test worst           {model::lock_time_us {518 496 502} 250e6} 2.072 1e-9
test worst_reversed  {model::lock_time_us {502 496 518} 250e6} 2.072 1e-9
test worst_first     {model::lock_time_us {1100 496 502} 250e6} 4.4 1e-9

# ---------------------------------------------------------------------------
# Whole bench on host lines of known runs
# ---------------------------------------------------------------------------

set env(SIGNOFF_DIR) $scratch
foreach {name value} {HEADER unused NETLIST unused CORNER tt VDD 0.7 TEMP 25 RSCALE 1 CSCALE 1 CWIRE 0.15f} {
    set env(SIGNOFF_$name) $value
}

namespace eval blocks {}
proc blocks::measure {args} {
    lappend ::measure_options {*}$args
    return [dict replace [model::typical_blocks] cpu 50.0]
}

proc recorded {files} {
    set runs [dict create]
    foreach n {10 16 20} file $files {
        dict set runs $n [dict replace [host $file] cpu 1.5]
    }
    return $runs
}

proc model::scenarios {jobs {width 2}} {
    set ::jobs $jobs
    return [recorded $::recorded]
}

proc bench_run {files} {
    set ::recorded $files
    set ::figures {}
    set ::notes {}
    set ::measure_options {}
    return [outcome lock::main]
}

test bench_declared  {
    bench_run {lock_declared.txt lock_declared.txt lock_declared.txt}
    set figures
} {lock_time_us 2.072}
test bench_options   {set measure_options} {-dividers {10 16 20} -codes 8 -test 0 -margin 0.015625}
test bench_cases     {lmap {key case n settings} $jobs {list $key $case $n [dict get $settings tstop]}} \
    {{10 cold 10 16e-6} {16 cold 16 16e-6} {20 cold 20 16e-6}}
test bench_notes     {lsearch -inline -glob $notes "N = 10: *"} \
    {N = 10: lock declared at cycle 518, 2.072 us after reset release, band 18 (bank fit only), 1 searches, 1.5 s CPU}
test bench_flagged   {bench_run {lock_declared.txt lock_flagged.txt lock_declared.txt}} \
    {error: bench: N = 16: lock was never declared: acquisition flag at cycle 2891, band 8, searches 2}
test bench_no_figure {set figures} {}

finish
