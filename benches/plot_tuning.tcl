#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plot_tuning.tcl    oscillator tuning curves to PNG
# ---------------------------------------------------------------------------
# usage: tclsh benches/plot_tuning.tcl TUNING.txt OUT.png [TITLE]

source [file join [file dirname [info script]] lib plot.tcl]

proc fail {message} {
    puts stderr "plot_tuning.tcl: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} { fail "usage: tclsh benches/plot_tuning.tcl TUNING.txt OUT.png \[TITLE\]" }
lassign $argv table output title
if {$title eq ""} { set title "kc_vco tuning, tt, 25 C" }
if {![file readable $table]} { fail "no table $table" }

# Rows of band, f at 0.20 V, f at 0.50 V
set handle [open $table r]
set rows {}
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 3} { fail "bad row '$line'" }
    foreach word $words {
        if {![string is double -strict $word]} { fail "bad number '$word' in '$line'" }
    }
    lappend rows $words
}
close $handle
if {[llength $rows] != 32} { fail "$table holds [llength $rows] bands, not 32" }

# One segment per band, blank line between blocks
set text ""
foreach row $rows {
    lassign $row band low high
    append text "0.20 $low $band\n0.50 $high $band\n\n"
}
set data [plot::data tuning $text]
set settings [list \
    "set xrange \[0.18:0.52\]" \
    "set key off" \
    "set palette defined (0 '#1b4f72', 31 '#c0392b')" \
    "set cbrange \[0:31\]" \
    "set cblabel 'BAND code'" \
    "plot '$data' using 1:2:3 with linespoints lw 1.5 pt 7 ps 0.4 lc palette"]
if {[catch {plot::png $output $data $title "VCTRL (V)" "frequency (GHz)" $settings} message]} { fail $message }
