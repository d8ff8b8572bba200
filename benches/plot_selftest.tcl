#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plot_selftest.tcl    self-test reading against pulse width to PNG
# ---------------------------------------------------------------------------
# usage: tclsh benches/plot_selftest.tcl OUT.png MODEL_LOG...

source [file join [file dirname [info script]] lib plot.tcl]

namespace eval selftest {}

# ---------------------------------------------------------------------------
# Log reader
# ---------------------------------------------------------------------------

# Corner and readings of one model bench log: {corner {N {width reading} ...} ...}
proc selftest::readings {path} {
    if {![file readable $path]} { error "no model bench log $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set matches [regexp -all -inline -line {step limit, corner (\w+)$} $text]
    set corners [lsort -unique [lmap {- corner} $matches { set corner }]]
    if {[llength $corners] != 1} { error "$path names [llength $corners] corners, not one" }

    set rows {}
    foreach line [split $text "\n"] {
        if {![string match "# N = *D_SS0*" $line]} continue
        set pattern {^# N = +(\d+): D_SS0 (\d+), D for 1 to 3 T0: (\d+) (\d+) (\d+), read as [\d ]+ ps against (\d+) (\d+) (\d+) ps, worst [\d.]+ %$}
        if {![regexp $pattern $line -> n zero d1 d2 d3 w1 w2 w3]} { error "unparsed self-test line '$line'" }
        if {abs($w2 - 2 * $w1) > 1 || abs($w3 - 3 * $w1) > 1} { error "pulse widths $w1 $w2 $w3 ps are not 1 to 3 T0 in '$line'" }
        dict set rows $n [list 0 $zero $w1 $d1 $w2 $d2 $w3 $d3]
    }
    if {[dict size $rows] == 0} { error "$path holds no self-test reading" }
    return [list [lindex $corners 0] $rows]
}

# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

proc selftest::plot {output logs} {
    set text ""
    set series {}
    foreach path $logs {
        lassign [readings $path] corner rows
        foreach n [lsort -integer [dict keys $rows]] {
            foreach {width reading} [dict get $rows $n] { append text "$width $reading\n" }
            append text "\n\n"
            lappend series $corner $n
        }
    }
    set data [plot::data selftest $text]

    # Colour by N, point and dash by corner
    set colours {#1b4f72 #c0392b #1e8449 #7d3c98 #b9770e}
    set all_n [lsort -integer -unique [lmap {- n} $series { set n }]]
    set all_corners {}
    foreach {corner -} $series { if {$corner ni $all_corners} { lappend all_corners $corner } }

    set plots {}
    foreach {corner n} $series {
        set colour [lindex $colours [expr {[lsearch $all_n $n] % [llength $colours]}]]
        set style [expr {[lsearch $all_corners $corner] + 1}]
        lappend plots "'$data' index [llength $plots] using 1:2 with linespoints lc rgb '$colour' dt $style pt [expr {$style + 4}] ps 0.6 title '$corner, N = $n'"
    }
    plot::png $output $data "Self-test reading D against test pulse width" \
        "test pulse width (ps)" "reading D (counts)" [list "set key top left" "plot [join $plots {, }]"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/plot_selftest.tcl OUT.png MODEL_LOG..."
        exit 1
    }
    if {[catch {selftest::plot [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "plot_selftest.tcl: $message"
        exit 1
    }
}
