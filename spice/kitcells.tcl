#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# kitcells.tcl    kit standard cells in ngspice form
# ---------------------------------------------------------------------------
# usage: tclsh spice/kitcells.tcl OUT.spice CELL ...
# The kit's netlists are extracted views written for another simulator, so
# devices are renamed to N... and lose W, which the BSIM-CMG cards compute.

proc fail {message} {
    puts stderr "kitcells.tcl: $message"
    exit 1
}

if {[llength $argv] < 2} { fail "usage: tclsh spice/kitcells.tcl OUT.spice CELL ..." }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set library [file join $env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_L.sp]
if {![file readable $library]} { fail "no kit netlist $library" }
set handle [open $library r]
set text [read $handle]
close $handle

# Split into subcircuits
set parts [dict create]
foreach block [lrange [split [string map [list "\n.subckt " "\x01"] "\n$text"] "\x01"] 1 end] {
    set name [lindex [split $block] 0]
    set end [string first "\n.ends" $block]
    if {$end < 0} { fail "$name has no .ends" }
    dict set parts $name ".subckt [string range $block 0 [expr {$end + 5}]]"
}

proc convert {body} {
    set out {}
    foreach line [split [string map [list "\n+" " "] $body] "\n"] {
        regsub {\s\$.*$} $line {} line
        if {[regexp {^[Mm](\S+)\s+(.*)$} $line -> name rest]} {
            regsub -nocase {\sW=\S+} $rest {} rest
            set line "N$name $rest"
        }
        if {[string trim $line] ne "" && [string index $line 0] ne "*"} {
            lappend out $line
        }
    }
    return [join $out "\n"]
}

set output [lindex $argv 0]
file mkdir [file dirname $output]
set lines [list "* kit cells in ngspice form, written by spice/kitcells.tcl"]
foreach cell [lrange $argv 1 end] {
    if {![dict exists $parts $cell]} { fail "the kit has no cell $cell" }
    foreach name [lsort [dict keys $parts "PM_${cell}%*"]] {
        lappend lines [convert [dict get $parts $name]]
    }
    lappend lines [convert [dict get $parts $cell]]
}
set handle [open $output w]
puts $handle [join $lines "\n"]
close $handle
