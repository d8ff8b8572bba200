# ---------------------------------------------------------------------------
# datasheet.tcl    electrical characteristics table of the datasheet
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib datasheet.tcl]

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh benches/datasheet.tcl CONFIG PENDING VALUES_CSV RUN OUTPUT"
    exit 2
}
lassign $argv config pending csv run output

if {[catch {
    set rows [study::read_rows $config]
    set values [study::read_values $csv]
    set open [datasheet::read_pending $pending]
    set lines [datasheet::lines $rows $values $open]
    datasheet::write $output $run $lines
} message]} {
    puts stderr $message
    exit 1
}
puts "wrote $output: [llength $lines] rows from $csv"
