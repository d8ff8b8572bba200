#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_drive.tcl    block input drive check on small decks
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

set scratch [scratch_folder test_drive home]
set env(HOME) [file join $scratch home]

set tclsh [info nameofexecutable]
set checker [file join $root spice check_drive.tcl]
set leaves [list [file join $cases drive_source.spice] [file join $cases drive_receiver.spice]]

proc check {deck args} {
    global tclsh checker leaves
    return [run $tclsh $checker $deck {*}$leaves {*}$args]
}

# ---------------------------------------------------------------------------
# Known outcomes
# ---------------------------------------------------------------------------

test good { check [file join $cases drive_good.sp] } {0 {drive check: 5 inputs driven}}

test undriven { check [file join $cases drive_undriven.sp] } [list 1 [join {
    {undriven: Xbuffer.VDD net vdd_weak}
    {undriven: Xtop.Xsource.EN net en}
    {undriven: Xtop.Xreceiver.CTL net Xtop.ctl_float}
    {undriven: Xtop.Xlocal.A net Xtop.bias}
} "\n"]]

# The same top read from a netlist of its own, as a bench deck includes it
set text [read [set handle [open [file join $cases drive_good.sp] r]]]
close $handle
regexp {\.subckt case_top.*?\.ends\n} $text block
set hierarchy [write case_top.spice $block]
set deck [write top_included.sp [string map [list $block ""] $text]]
test included_top { check $deck $hierarchy } {0 {drive check: 5 inputs driven}}

# The kit inverters from the kit netlist, with their parasitic subckts
set kit [file join $scratch kitcells.spice]
test kit_netlist { lindex [run $tclsh [file join $root spice kitcells.tcl] $kit INVx1_ASAP7_75t_L] 0 } 0
test good_with_kit { check [file join $cases drive_good.sp] $kit } {0 {drive check: 5 inputs driven}}

# The project's own top deck, on the netlists that make builds
set built [lsort [glob -nocomplain -directory [file join $root build netlist] kc_*.spice]]
lappend built [file join $root build kit kitcells.spice]
test top_deck {
    run $tclsh $checker [file join $root spice kc_top.sp] {*}$built
} {0 {drive check: * inputs driven}} glob

# ---------------------------------------------------------------------------
# Decks and netlists that must not pass
# ---------------------------------------------------------------------------

test garbled { check [file join $cases drive_garbled.sp] } {2 {check_drive.tcl: *drive_garbled.sp:4: Xsource has 3 nodes for the 4 ports of case_source}} glob

set top "* deck\nVdd vdd 0 0.7\nVen en 0 0.7\n"
set bad [list \
    unknown_cell   "${top}Xa en y vdd 0 nokit_cell\n.end\n"                             {*no subckt nokit_cell*} \
    no_ends        "${top}.subckt wrap A Y VDD VSS\nXa A Y VDD VSS case_source\nXw en y vdd 0 wrap\n" {*wrap has no .ends} \
    stray_ends     "${top}.ends\nXa en y vdd 0 case_source\n"                             {*.ends with no .subckt} \
    unparsed_line  "${top}\{garbage\} en\nXa en y vdd 0 case_source\n"                    {*cannot read '\{garbage\} en'} \
    short_source   "${top}Vb en\nXa en y vdd 0 case_source\n"                             {*cannot read 'Vb en'} \
    no_instance    "${top}.subckt wrap A Y VDD VSS\nXa A Y VDD VSS case_source\n.ends\n" {*no X instance outside*} \
    behavioural    "${top}.subckt wrap A Y VDD VSS\nB1 Y 0 V=V(A)\n.ends\nXw en y vdd 0 wrap\n" {*wrap is behavioural or unknown*} \
]
foreach {name body pattern} $bad {
    test $name { check [write $name.sp $body] } [list 2 "check_drive.tcl: $pattern"] glob
}

set deck [write with_leaf.sp "* deck\nVdd vdd 0 0.7\nVen en 0 0.7\nXa en y vdd 0 case_leaf\n"]
set netlists {
    pininfo_kind    "*.PININFO EN:Q OUT:O VDD:B VSS:B"  {*cannot read pin 'EN:Q'}
    pininfo_missing "*.PININFO EN:I OUT:O VDD:B"        {*case_leaf*gives no kind for port VSS}
    pininfo_none    "* no pin directions"                {*case_leaf is behavioural or unknown*}
}
foreach {name pininfo pattern} $netlists {
    set leaf [write $name.spice ".subckt case_leaf EN OUT VDD VSS\n$pininfo\nN1 OUT EN VSS VSS nmos_lvt l=20n nfin=2\n.ends\n"]
    test $name { check $deck $leaf } [list 2 "check_drive.tcl: $pattern"] glob
}

set leaf [write placeholder.spice ".subckt case_leaf EN OUT VDD VSS\n.ends\n"]
test placeholder { check $deck $leaf } {2 {check_drive.tcl: case_leaf has no *.PININFO and no instances to expand}}

test missing_deck { check [file join $scratch nothere.sp] } {2 {check_drive.tcl: no file *nothere.sp}} glob
test empty_deck   { check [write empty.sp ""] }               {2 {check_drive.tcl: *empty.sp is empty}} glob
test no_netlists  { run $tclsh $checker [file join $cases drive_good.sp] } {2 {check_drive.tcl: usage: *}} glob

finish
