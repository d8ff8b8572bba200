#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_bench.tcl    ngspice run and log checks of bench.tcl
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

set scratch [scratch_folder test_bench home decks]
set env(HOME) [file join $scratch home]

# Exit code and output of a tclsh that has sourced bench.tcl, because
# bench::fail ends the process
proc child {script} {
    global root scratch
    set path [file join $scratch child.tcl]
    set handle [open $path w]
    puts $handle [list source [file join $root benches lib bench.tcl]]
    puts $handle $script
    close $handle
    return [run [info nameofexecutable] $path]
}

# Copy of a case deck in scratch, so that logs and tables stay out of the tree
proc deck {name} {
    global cases scratch
    set path [file join $scratch decks $name]
    file copy -force [file join $cases $name] $path
    return $path
}

# ---------------------------------------------------------------------------
# Good runs
# ---------------------------------------------------------------------------

set path [deck bench_good.sp]
lassign [child "puts \[bench::value \[bench::run [list $path]\] width\]"] code output
test good_exit  { set code } 0
test good_width { set output } 110e-12 1e-12
test good_log   { file exists [file join $scratch decks bench_good.log] } 1

# wrdata with a relative name writes beside the deck, whatever the caller's folder
set path [deck bench_table.sp]
test table_beside_deck { lindex [child "bench::run [list $path]"] 0 } 0
test table_written     { file exists [file join $scratch decks bench_table.txt] } 1
test table_not_in_root { file exists [file join $root bench_table.txt] } 0

# ---------------------------------------------------------------------------
# Bad runs
# ---------------------------------------------------------------------------

# Each must stop the bench with the reason in the message
set bad {
    timestep        bench_timestep.sp        {*Timestep too small*}
    failed_measure  bench_measure.sp         {*measure*width*out of interval*}
    control_measure bench_control_measure.sp {*measure*late*out of interval*}
    ignored_line    bench_syntax.sp          {*is not a valid resistor instance line*}
    unknown_option  bench_option.sp          {*unsupported integration*}
}
foreach {name file pattern} $bad {
    set path [deck $file]
    test $name { child "bench::run [list $path]" } [list 1 "bench: $file: '$pattern'; see *"] glob
}

set path [deck bench_dotcard.sp]
test unknown_card { child "bench::run [list $path]" } {1 {bench: ngspice failed on bench_dotcard.sp*}} glob

set path [file join $scratch decks nothere.sp]
test missing_deck { child "bench::run [list $path]" } [list 1 "bench: no deck $path"]

set path [deck bench_slow.sp]
test time_out { child "bench::run [list $path] 1" } {1 {bench: ngspice ran out of its 1 s on bench_slow.sp*}} glob

# ---------------------------------------------------------------------------
# Values in a log
# ---------------------------------------------------------------------------

set log "width               =  1.099998e-10 targ=  1.323542e-10\nTotal analysis time (seconds) = 2.5E-03\nlate =\n4.2\nbad = nan\n"
test value_measure   { child "puts \[bench::value [list $log] width\]" }                         {0 1.099998e-10}
test value_brackets  { child "puts \[bench::value [list $log] {Total analysis time (seconds)}\]" } {0 2.5E-03}
test value_empty     { child "bench::value [list $log] late" } {1 {bench: the log has no value for late}}
test value_nan       { child "bench::value [list $log] bad" }  {1 {bench: bad is not a number: nan}}
test value_missing   { child "bench::value [list $log] slew" } {1 {bench: the log has no value for slew}}

finish
