#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plot_tuning.tcl    oscillator tuning curves to PNG
# ---------------------------------------------------------------------------
# usage: tclsh benches/plot_tuning.tcl TUNING.txt OUT.png [TITLE]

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
set folder [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set data [file join $folder tuning_[pid].dat]
set handle [open $data w]
foreach row $rows {
    lassign $row band low high
    puts $handle "0.20 $low $band\n0.50 $high $band\n"
}
close $handle

set script [file rootname $data].gp
set handle [open $script w]
puts $handle "set terminal pngcairo noenhanced size 560,420 font 'Sans,9'"
puts $handle "set output '[file normalize $output]'"
puts $handle "set title '$title'"
puts $handle "set xlabel 'VCTRL (V)'"
puts $handle "set ylabel 'frequency (GHz)'"
puts $handle "set xrange \[0.18:0.52\]"
puts $handle "set grid"
puts $handle "set key off"
puts $handle "set palette defined (0 '#1b4f72', 31 '#c0392b')"
puts $handle "set cbrange \[0:31\]"
puts $handle "set cblabel 'BAND code'"
puts $handle "plot '$data' using 1:2:3 with linespoints lw 1.5 pt 7 ps 0.4 lc palette"
close $handle

if {[catch {exec gnuplot $script} message]} { fail "gnuplot failed: $message" }
file delete $data $script
