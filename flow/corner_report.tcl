# ---------------------------------------------------------------------------
# corner_report.tcl    final setup and hold paths of each corner
# ---------------------------------------------------------------------------

set corner_report [file join $::env(REPORTS_DIR) 6_finish_corners.rpt]

# report_units takes no redirection
with_output_to_variable units { report_units }
set handle [open $corner_report w]
puts $handle "report_units"
puts -nonewline $handle $units
close $handle

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set handle [open $corner_report a]
        puts $handle "\n=========================================================================="
        puts $handle "finish report_checks -path_delay $delay -scenes $corner"
        puts $handle "--------------------------------------------------------------------------"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded >> $corner_report
    }
}
