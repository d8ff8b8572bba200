#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# follow.tcl    runs a command and shows a bench log as it grows
# ---------------------------------------------------------------------------
# usage: tclsh benches/follow.tcl PATTERN COMMAND ...
# PATTERN is a glob for the bench's command.log, which signoff writes while
# the bench runs. The command's own output is passed through, and its exit
# status is this script's.

if {[llength $argv] < 2} {
    puts stderr "usage: follow.tcl PATTERN COMMAND ..."
    exit 2
}
set pattern [lindex $argv 0]
set command [lrange $argv 1 end]

# Old logs
foreach old [glob -nocomplain $pattern] { file delete $old }

set pipe [open |[list {*}$command 2>@1] r]
fconfigure $pipe -blocking 0
set done 0
fileevent $pipe readable {
    puts -nonewline [read $pipe]
    if {[eof $pipe]} { set done 1 }
}

# Copy of the log, new lines only
set log ""
set offset 0
proc show {} {
    global pattern log offset
    if {$log eq ""} {
        set found [lsort [glob -nocomplain $pattern]]
        if {[llength $found] == 0} return
        set log [lindex $found 0]
        puts "following $log"
    }
    if {![file readable $log] || [file size $log] <= $offset} return
    set handle [open $log r]
    seek $handle $offset
    set text [read $handle]
    set offset [tell $handle]
    close $handle
    puts -nonewline $text
    flush stdout
}

proc tick {} {
    global done
    show
    if {!$done} { after 2000 tick }
}
tick
vwait done
show

# Exit status of the command
fconfigure $pipe -blocking 1
set status [catch {close $pipe} message options]
if {$status} {
    set code [dict get $options -errorcode]
    exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
}
exit 0
