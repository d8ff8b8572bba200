# ---------------------------------------------------------------------------
# plot.tcl    small gnuplot PNGs for the documents
# ---------------------------------------------------------------------------

namespace eval plot {}

# Data file under TMPDIR, written from the given text
proc plot::data {stem text} {
    set folder [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $folder ${stem}_[pid].dat]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# PNG of one plot: the house terminal, title, axis labels and grid, then the
# given settings and plot command. The data file is removed afterwards.
proc plot::png {output data title xlabel ylabel lines} {
    set script [file rootname $data].gp
    set handle [open $script w]
    puts $handle "set terminal pngcairo noenhanced size 560,420 font 'Sans,9'"
    puts $handle "set output '[file normalize $output]'"
    puts $handle "set title '$title'"
    puts $handle "set xlabel '$xlabel'"
    puts $handle "set ylabel '$ylabel'"
    puts $handle "set grid"
    puts $handle [join $lines "\n"]
    close $handle

    set failed [catch {exec gnuplot $script} message]
    file delete $data $script
    if {$failed} { error "gnuplot failed: $message" }
}
