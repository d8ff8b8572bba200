#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# kc_obuf.tcl    clock output buffer schematic
# ---------------------------------------------------------------------------
# usage: tclsh cells/gen/kc_obuf.tcl ?FOLDER?
# Writes kc_obuf.sch into FOLDER, by default cells/.

set here [file dirname [file normalize [info script]]]
set cells [expr {$argc > 0 ? [lindex $argv 0] : [file dirname $here]}]
set generator [file tail [info script]]
source [file join $here sheet.tcl]
file mkdir $cells

reset_sheet
foreach p {{ipin CKP} {ipin CKN} {opin CKOUT} {iopin VDD} {iopin VSS}} { port {*}$p }

group "output chain"
inv 1 CKP n1    2  2  "nfin 2, sets the CKP load"
inv 2 n1  n2    8  8  "nfin 8, taper of 4"
inv 3 n2  CKOUT 32 32 "nfin 32, 50 fF in about 25 ps"

group "CKN dummy"
inv d1 CKN d1 2 2 "copy of the first stage"
inv d2 d1  d2 8 8 "copy of the second stage, so the first sees the same Miller load"

group "kc_div clock input copy"
inv d3 CKN d3 2 2 "copy of the kc_div CK input stage"
inv d4 d3  d4 4 4 "copy of the kc_div second clock stage"

write_sheet [file join $cells kc_obuf.sch] "kc_obuf.sch    clock output buffer into 50 fF" {
    "CKOUT is CKP inverted. CKN carries a copy of the first two stages and of the kc_div clock input, so the ring sees equal loads on CKP and CKN."
}
