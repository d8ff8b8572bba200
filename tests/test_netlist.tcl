#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_netlist.tcl    schematic netlister and kit cell converter
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc lines_like {text pattern} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -- $pattern $line]} { lappend found $line }
    }
    return $found
}

set scratch [scratch_folder test_netlist home]

# xschem must start from an empty home, as in CI
set env(HOME) [file join $scratch home]
set tclsh [info nameofexecutable]
set netlister [file join $root cells netlist.tcl]
set kitcells [file join $root spice kitcells.tcl]

# ---------------------------------------------------------------------------
# Good schematics
# ---------------------------------------------------------------------------

# Loop filter copy: every net is a port, so no wire load
file copy [file join $root cells kc_lf.sch] [file join $scratch kc_lf.sch]
set output [file join $scratch out kc_lf.spice]
test lf_runs   { run $tclsh $netlister [file join $scratch kc_lf.sch] $output } {0 {}}
set text [expr {[file exists $output] ? [read_text $output] : ""}]
test lf_source { lines_like $text {^\*\* sch_path} } [list "** sch_path: [file join $scratch kc_lf.sch]"]
test lf_ports  { lines_like $text {^\.subckt} }      {{.subckt kc_lf VCTRL VC1 VSS}}
test lf_kinds  { lines_like $text {^\*\.PININFO} }   {{*.PININFO VCTRL:B VC1:B VSS:B}}
test lf_parts  { lmap line [lines_like $text {^[RC][0-9]}] { lrange $line 0 2 } } {{R1 VCTRL VC1} {C1 VC1 VSS} {C2 VCTRL VSS}}
test lf_wires  { lines_like $text {^Cwire} }         {}

# Ladder with two local nets, MID and TAP
set output [file join $scratch out ladder.spice]
test ladder_runs  { run $tclsh $netlister [file join $cases ladder.sch] $output } {0 {}}
set text [expr {[file exists $output] ? [read_text $output] : ""}]
test ladder_ports { lines_like $text {^\.subckt} }    {{.subckt ladder IN OUT VSS}}
test ladder_kinds { lines_like $text {^\*\.PININFO} } {{*.PININFO IN:I OUT:O VSS:B}}
test ladder_wires { lines_like $text {^Cwire} }       {{Cwire1 MID VSS {cwire}} {Cwire2 TAP VSS {cwire}}}
test ladder_end   { lindex [lines_like $text {\S}] end } {.ends}

# ---------------------------------------------------------------------------
# Bad schematics
# ---------------------------------------------------------------------------

test missing_schematic {
    run $tclsh $netlister [file join $scratch nothere.sch] [file join $scratch out nothere.spice]
} {1 {netlist.tcl: no schematic *}} glob

set output [file join $scratch out broken.spice]
test broken_symbol { lindex [run $tclsh $netlister [file join $cases broken.sch] $output] 0 } 1

set path [file join $scratch garbage.sch]
set handle [open $path w]
puts $handle "this is not a schematic\n\}\} C \{ garbage"
close $handle
test garbage_text { lindex [run $tclsh $netlister $path [file join $scratch out garbage.spice]] 0 } 1

# The wire loads need a VSS port
set path [file join $scratch nosupply.sch]
set handle [open $path w]
puts $handle [string map [list "lab=VSS\}" "lab=GND\}"] [read_text [file join $cases ladder.sch]]]
close $handle
test no_vss_port {
    run $tclsh $netlister $path [file join $scratch out nosupply.spice]
} {1 {netlist.tcl: nosupply has no VSS port*}} glob

# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

set output [file join $scratch kit kitcells.spice]
test kit_inverter { run $tclsh $kitcells $output INVx1_ASAP7_75t_L } {0 {}}
set text [expr {[file exists $output] ? [read_text $output] : ""}]
test kit_ports    { lines_like $text {^\.subckt INV} } {{.subckt INVx1_ASAP7_75t_L VSS VDD A Y}}
test kit_devices  { expr {[llength [lines_like $text {^N}]] > 0 && [llength [lines_like $text {^[Mm]}]] == 0} } 1
test kit_unknown  { run $tclsh $kitcells [file join $scratch kit nokit.spice] nokit_INV } {1 {kitcells.tcl: the kit has no cell nokit_INV}}

finish
