#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_cpu_table.tcl    CPU table of a sign-off run
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]
source [file join $root benches cpu_table.tcl]

# ---------------------------------------------------------------------------
# Closing line
# ---------------------------------------------------------------------------

test seconds_known  { cpu::seconds "x = 1\n# CPU: bench with every child process 73.7 s at corner tt\n" } 73.7
test seconds_whole  { cpu::seconds "# CPU: bench with every child process 120 s at corner ff" } 120
test seconds_last   { cpu::seconds "# CPU: bench with every child process 5.0 s at corner tt\n# CPU: bench with every child process 9.5 s at corner tt" } 9.5
test seconds_none   { cpu::seconds "# CPU: block runs 61.8 s, lock runs 4.6 s\nlock_time_us = 2.072" } ""
test seconds_garbled {
    outcome { cpu::seconds "# CPU: bench with every child process 7x.1 s at corner tt" }
} "error: cpu table: closing line not understood: '# CPU: bench with every child process 7x.1 s at corner tt'"
test seconds_no_unit {
    outcome { cpu::seconds "# CPU: bench with every child process 71.1 at corner tt" }
} "error: cpu table: closing line not understood: '# CPU: bench with every child process 71.1 at corner tt'"

# ---------------------------------------------------------------------------
# Runs of an output folder
# ---------------------------------------------------------------------------
# Rows: lock at tt 90 s and at ff 150 s, shot at tt stopped early; the
# fault reran lock at tt in 60 s

set runs [cpu::runs [file join $cases cpu_run]]
test runs_count { llength $runs } 4
test runs_rows  { lrange $runs 0 2 } {{rows lock ff 150} {rows lock tt 90.0} {rows shot tt {}}}
test runs_fault { lindex $runs 3 } {pump_source_sram lock tt 60.0}

set table [cpu::table $runs]
test table_lock_ff  { regexp -line {^rows\s+lock\s+ff\s+2\.5$} $table } 1
test table_rows_sum { regexp -line {^rows\s+sum\s+4\.0$} $table } 1
test table_fault    { regexp -line {^pump_source_sram\s+sum\s+1\.0$} $table } 1
test table_all      { regexp -line {^in all\s+5\.0$} $table } 1
test table_missing  { regexp -line {^rows\s+shot\s+tt\s+no closing line$} $table } 1
test table_note     { regexp -line {^1 runs gave no closing line} $table } 1

# Order of the runs does not change the sums
test table_order { regexp -line {^in all\s+5\.0$} [cpu::table [lreverse $runs]] } 1

test runs_no_folder {
    outcome { cpu::runs [file join $cases cpu_nothere] }
} "error: cpu table: no sign-off output folder [file join $cases cpu_nothere]"
test runs_empty {
    outcome { cpu::runs [file join $cases cpu_run spec shot] }
} "error: cpu table: no bench logs below [file join $cases cpu_run spec shot]"

finish
