#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# netlist.tcl    xschem leaf cell to SPICE with wire loads
# ---------------------------------------------------------------------------
# usage: tclsh cells/netlist.tcl CELL.sch OUT.spice
# Every net that is not a port carries {cwire} to VSS, because the wire load
# is part of the schematic view that every bench simulates.

proc fail {message} {
    puts stderr "netlist.tcl: $message"
    exit 1
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc add_wire_loads {text} {
    set lines [split [string map [list "\n+" " "] $text] "\n"]
    set out {}
    set ports {}
    set nets {}
    set inside 0
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside 1
            set cell [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} { lappend ports $word }
            }
            set nets {}
            lappend out $line
            continue
        }
        if {$first eq ".ends" && $inside} {
            if {[lsearch -exact $ports VSS] < 0} {
                fail "$cell has no VSS port for its wire loads"
            }
            set count 0
            foreach net [lsort -dictionary $nets] {
                lappend out "Cwire[incr count] $net VSS \{cwire\}"
            }
            lappend out $line
            set inside 0
            continue
        }
        lappend out $line
        if {!$inside || $line eq "" || [string index $first 0] in {* .}} {
            continue
        }
        set letter [string index $first 0]
        switch -- $letter {
            n - m { set nodes [lrange $words 1 4] }
            r - c - l - v - i { set nodes [lrange $words 1 2] }
            x {
                set nodes {}
                foreach word [lrange $words 1 end-1] {
                    if {[string first = $word] >= 0} break
                    lappend nodes $word
                }
                if {[string first = [lindex $words end]] >= 0} {
                    set nodes [lrange $nodes 0 end-1]
                }
            }
            default { fail "$cell: no rule for the element '$line'" }
        }
        foreach node $nodes {
            if {$node ne "0" && [lsearch -exact $ports $node] < 0 && [lsearch -exact $nets $node] < 0} {
                lappend nets $node
            }
        }
    }
    if {$inside} { fail "$cell has no .ends" }
    return [join $out "\n"]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {[llength $argv] != 2} { fail "usage: tclsh cells/netlist.tcl CELL.sch OUT.spice" }
lassign $argv schematic output
set schematic [file normalize $schematic]
if {![file readable $schematic]} { fail "no schematic $schematic" }
set here [file dirname [file normalize [info script]]]
set name [file rootname [file tail $output]]
set folder [file dirname [file normalize $output]]
file mkdir $folder
if {![info exists env(HOME)] || ![file writable $env(HOME)]} { fail "HOME is not writable" }
file mkdir [file join $env(HOME) .xschem]
file delete -force $output

set command [list xschem -n -s -q -x --rcfile [file join $here xschemrc] \
                 --tcl {set undo_type memory; set top_is_subckt 1} \
                 -o $folder -N [file tail $output] $schematic]
if {[catch {exec {*}$command 2>@1} message]} { fail "xschem failed on $schematic: $message" }
if {![file exists $output]} { fail "xschem wrote no netlist for $schematic" }

set text [read_file $output]
if {![regexp -nocase "\n\\.subckt $name " $text]} { fail "$schematic gives no .subckt $name" }
if {[regexp -nocase {\*\*\s*(error|unconnected|floating)|IS MISSING} $text found]} {
    fail "$schematic: xschem reports '$found'"
}
set handle [open $output w]
puts $handle [add_wire_loads $text]
close $handle
