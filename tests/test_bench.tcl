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

# A run ended by its own stop condition is a good run
set path [deck bench_stop.sp]
lassign [child "puts \[bench::value \[bench::run [list $path]\] crossing\]"] code output
test stop_exit     { set code } 0
test stop_crossing { set output } 6.0e-9 0.05e-9

# Only the two messages that follow the condition are taken out
proc halted {text} { child "puts \[regexp -nocase {doAnalyses|interrupted} \[bench::without_stop [list $text]\]\]" }
set condition "1 : condition met: stop  when v(b) > 0.5"
test stop_lines_out    { halted "$condition\ndoAnalyses: pause requested\n\ntran simulation interrupted\nx = 1" } {0 0}
test stop_split_lines  { halted "mo3 : condition met: stop  when v(done) > 0.525\ndoAnalyses: pause requested\n\ntran simulation interrupted\ndel: time 1" } {0 0}
test stop_no_condition { halted "doAnalyses: pause requested\ntran simulation interrupted" } {0 1}
test stop_then_stall   { halted "$condition\ndoAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted" } {0 1}
test stop_far_away     { halted "$condition\n1\n2\n3\n4\n5\ndoAnalyses: pause requested\ntran simulation interrupted" } {0 1}
test stop_keeps_rest   { child "puts -nonewline \[bench::without_stop [list "a\n$condition\ndoAnalyses: pause requested\nx = 1\n1\n2\n3\n4"]\]" } \
    [list 0 "a\n$condition\n\nx = 1\n1\n2\n3\n4"]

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
    stop_measure    bench_stop_measure.sp    {*measure*late*out of interval*}
}
foreach {name file pattern} $bad {
    set path [deck $file]
    test $name { child "bench::run [list $path]" } [list 1 "bench: $file: '$pattern'; see *"] glob
}

# A co-simulator that does not load is named, not taken for a time-out
set path [deck bench_cosim_missing.sp]
test cosim_missing { child "bench::run [list $path] 60" } {1 {bench: bench_cosim_missing.sp: the co-simulator did not load: *}} glob

set path [deck bench_dotcard.sp]
test unknown_card { child "bench::run [list $path]" } {1 {bench: ngspice failed on bench_dotcard.sp*}} glob

set path [file join $scratch decks nothere.sp]
test missing_deck { child "bench::run [list $path]" } [list 1 "bench: no deck $path"]

set path [deck bench_slow.sp]
test time_out { child "bench::run [list $path] 1" } {1 {bench: ngspice ran out of its 1 s of CPU on bench_slow.sp*}} glob

# ---------------------------------------------------------------------------
# Values in a log
# ---------------------------------------------------------------------------

set log "width               =  1.099998e-10 targ=  1.323542e-10\nTotal analysis time (seconds) = 2.5E-03\nlate =\n4.2\nbad = nan\n"
test value_measure   { child "puts \[bench::value [list $log] width\]" }                         {0 1.099998e-10}
test value_brackets  { child "puts \[bench::value [list $log] {Total analysis time (seconds)}\]" } {0 2.5E-03}
test value_empty     { child "bench::value [list $log] late" } {1 {bench: the log has no value for late}}
test value_nan       { child "bench::value [list $log] bad" }  {1 {bench: bad is not a number: nan}}
test value_missing   { child "bench::value [list $log] slew" } {1 {bench: the log has no value for slew}}

# ---------------------------------------------------------------------------
# Step-limit ladder
# ---------------------------------------------------------------------------

# A corner as signoff gives it, with empty cell files
set corner [file join $scratch corner]
file mkdir $corner [file join $corner build kit]
foreach file {header.spice cells.spice build/kit/kitcells.spice} {
    set handle [open [file join $corner $file] w]
    puts $handle "* [file tail $file] for the ladder tests"
    if {$file eq "header.spice"} { puts $handle ".param cwire=0.15f" }
    close $handle
}
array set env [list SIGNOFF_DIR $corner SIGNOFF_HEADER [file join $corner header.spice] \
    SIGNOFF_NETLIST [file join $corner cells.spice] SIGNOFF_CORNER tt SIGNOFF_VDD 0.7 SIGNOFF_TEMP 25]

proc ladder {script} {
    global corner
    return [child "set bench::root [list $corner]\nbench::setup\n$script"]
}

proc deck_text {name} {
    global corner
    set handle [open [file join $corner $name.sp] r]
    set text [read $handle]
    close $handle
    return $text
}

# Good run at the first rung, with its cost in the log
set script "puts \[bench::value \[bench::transient good {ladder good} [list [read_case bench_limit.sp]]\] width\]\n"
append script "puts \[bench::cost\]\nbench::cpu_note"
lassign [ladder $script] code output
set lines [split $output "\n"]
test limit_exit  { set code } 0
test limit_note  { lindex $lines 0 } {# good: * s CPU, * steps at a 2p step limit, corner tt} glob
test limit_width { lindex $lines 1 } 110e-12 1e-12
test limit_cost  { dict get [lindex $lines 2] limit } 2p
test limit_steps { set steps [dict get [lindex $lines 2] steps]; expr {$steps >= 200 && $steps < 400} } 1
test limit_cpu   { string is double -strict [dict get [lindex $lines 2] cpu] } 1
test limit_total { lindex $lines 3 } {# bench CPU in ngspice transients: * s at corner tt} glob
test limit_card  { regexp -line {^\.tran 1p 400p 0 2p$} [deck_text good] } 1
test limit_wire  { regexp -all -line {^Cwire_top_\S+ .*$} [deck_text good] } 1
test limit_wire_net { regexp -line {^Cwire_top_b b 0 \{cwire\}$} [deck_text good] } 1

# A behavioural deck is marked and gets no wire load
lassign [ladder "bench::deck behaviour {ladder behaviour} {R1 a b 1k\nC1 b 0 1f} {} 0"] code output
test behaviour_exit   { set code } 0
test behaviour_marked { regexp -line {^\* behavioural deck} [deck_text behaviour] } 1
test behaviour_bare   { regexp -line {^Cwire} [deck_text behaviour] } 0

# A control section that quits
lassign [ladder "bench::transient control {ladder control} [list [read_case bench_limit_control.sp]]"] code output
test control_exit { set code } 0
test control_note { set output } {# control: * s CPU, * steps at a 2p step limit, corner tt} glob

# Only a stall is tried again
lassign [ladder "bench::transient plain {ladder plain} {R1 a 0 1k\n.tran 1p 1n}"] code output
test no_limit { list $code $output } {1 {bench: plain: the deck has no %limit% in its .tran card}}

lassign [ladder "bench::transient measure {ladder measure} [list [read_case bench_limit_measure.sp]]"] code output
test other_failure     { list $code $output } {1 {bench: measure.sp: '*measure*width*out of interval*'; see *}} glob
test other_not_retried { regexp -line {^\.tran 1p 400p 0 2p$} [deck_text measure] } 1

lassign [ladder "bench::transient stall {ladder stall} [list [read_case bench_limit_stall.sp]]"] code output
set lines [split $output "\n"]
test stall_exit   { set code } 1
test stall_rungs  { llength [lsearch -all $lines "# stall: stalled at a *"] } 2
test stall_first  { lindex $lines 0 } {# stall: stalled at a 2p step limit after * s CPU and * steps, corner tt; again one rung finer} glob
test stall_second { lindex $lines 1 } {# stall: stalled at a 1p step limit *} glob
test stall_last   { lindex $lines 2 } {bench: stall.sp: '*Timestep too small*'; see *} glob

# A stand-in ngspice that stalls at 2 ps and runs at 1 ps
set bin [file join $scratch bin]
file mkdir $bin
file copy -force [file join $cases ngspice_stall.sh] [file join $bin ngspice]
set path "set ::env(PATH) [list $bin:$env(PATH)]\n"
set script "${path}bench::transient good {ladder good} [list [read_case bench_limit.sp]]\nputs \[bench::cost\]\nbench::cpu_note"
lassign [ladder $script] code output
set lines [split $output "\n"]
test finer_exit  { set code } 0
test finer_stall { lindex $lines 0 } {# good: stalled at a 2p step limit after * s CPU and 60 steps, corner tt; again one rung finer} glob
test finer_run   { lindex $lines 1 } {# good: * s CPU, 400 steps at a 1p step limit, corner tt} glob
test finer_cost  { lrange [lindex $lines 2] 2 end } {steps 400 limit 1p}
test finer_total { lindex $lines 3 } {# bench CPU in ngspice transients: * s at corner tt} glob
test finer_files { lsort [glob -tails -directory $corner good.*] } {good.cpu good.log good.sp}

# ---------------------------------------------------------------------------
# Cost of a run
# ---------------------------------------------------------------------------

test width_default { child "puts \[bench::width KC_NONE_SET 2\]" } {0 2}
set env(KC_TEST_JOBS) 1
test width_set     { child "puts \[bench::width KC_TEST_JOBS 2\]" } {0 1}
set env(KC_TEST_JOBS) two
test width_garbled { child "bench::width KC_TEST_JOBS 2" } {1 {bench: KC_TEST_JOBS must be a whole number of 1 or more, not 'two'}}
set env(KC_TEST_JOBS) 0
test width_zero    { child "bench::width KC_TEST_JOBS 2" } {1 {bench: KC_TEST_JOBS must be a whole number of 1 or more, not '0'}}
unset env(KC_TEST_JOBS)

test cpu_times   { child "puts \[bench::process_cpu {0m0.002s 0m0.000s\n1m4.250s 0m0.750s}\]" } {0 65.0}
test cpu_one     { child "puts \[bench::process_cpu {0m0.002s 0m0.000s}\]" } {0 {}}
test cpu_garbled { child "puts \[bench::process_cpu {0m0.002s 0m0.000s\n4.25 0.75}\]" } {0 {}}
test cpu_empty   { child "puts \[bench::process_cpu {}\]" } {0 {}}
test rows_sum    { child "puts \[bench::data_rows {No. of Data Rows : 432\nwidth = 1\nNo. of Data Rows : 856}\]" } {0 1288}
test rows_none   { child "puts \[bench::data_rows {width = 1}\]" } {0 0}

# ---------------------------------------------------------------------------
# Drivers
# ---------------------------------------------------------------------------

test level_high    { child "puts \[bench::level 1\]" } {0 {DC 0}}
test level_low     { child "puts \[bench::level 0\]" } {0 {DC 0.7}}
test level_rise    { child "puts \[bench::level {0 1e-10 1}\]" } {0 {PWL(0 0.7 1e-10 0.7 1.2e-10 0)}}
test level_fall    { child "puts \[bench::level {1 1e-10 0}\]" } {0 {PWL(0 0 1e-10 0 1.2e-10 0.7)}}
test level_pulse   { child "puts \[bench::level {0 1e-10 1 3e-10 0} 5e-12\]" } \
    {0 {PWL(0 0.7 1e-10 0.7 1.05e-10 0 3e-10 0 3.05e-10 0.7)}}
test level_garbled { child "bench::level {0 1e-10}" } {1 {bench: level changes 0 1e-10 are not {initial time level ...}}}

test driver_one { child "puts \[bench::driver en EN {DC 0}\]" } {0 {Vdrive_en drive_en_0 VSS DC 0
Xdrive_en_0 VSS VDD drive_en_0 EN INVx1_ASAP7_75t_L}}
test driver_pair { child "puts \[bench::driver ck CK {PULSE(0 0.7 0 20p 20p 105p 250p)} -cells {INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L} -supply VDDD -ground 0 -resistance 2k\]" } \
    {0 {Vdrive_ck drive_ck_source 0 PULSE(0 0.7 0 20p 20p 105p 250p)
Rdrive_ck drive_ck_source drive_ck_0 2k
Cdrive_ck drive_ck_0 0 {cwire}
Xdrive_ck_0 0 VDDD drive_ck_0 drive_ck_1 INVx1_ASAP7_75t_L
Xdrive_ck_1 0 VDDD drive_ck_1 CK INVx2_ASAP7_75t_L}}
test driver_option { child "bench::driver en EN {DC 0} -load 1f" } {1 {bench: driver en: unknown option -load}}
test driver_empty  { child "bench::driver en EN {DC 0} -cells {}" } {1 {bench: driver en: no inverter}}
test driver_odd    { child "bench::driver en EN {DC 0} -supply" } {1 {bench: driver en: options -supply are not in pairs}}



# ---------------------------------------------------------------------------
# Core pinning
# ---------------------------------------------------------------------------

test cores_range   { child "puts \[bench::core_list 0-3,6\]" } {0 {0 1 2 3 6}}
test cores_single  { child "puts \[bench::core_list 5\]" } {0 5}
test cores_garbled { child "bench::core_list 0-x" } {1 {bench: core list '0-x' is not understood}}
test cores_reverse { child "bench::core_list 3-1" } {1 {bench: core list '3-1' is not understood}}
test cores_own     { expr {[llength [lindex [child "puts \[bench::allowed_cores\]"] 1]] > 0} } 1
test cosim_plain   { child "puts \[bench::cosimulates [list [file join $cases bench_good.sp]]\]" } {0 0}
test cosim_found   { child "puts \[bench::cosimulates [list [file join $cases cosim_smoke.sp]]\]" } {0 1}

finish
