# ---------------------------------------------------------------------------
# bench.tcl    ngspice runs for the command benches
# ---------------------------------------------------------------------------

namespace eval bench {
    variable dir ""
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc bench::fail {message} {
    puts stderr "bench: $message"
    exit 1
}

# Corner settings from signoff
proc bench::setup {} {
    variable dir
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set: run the bench through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)

    # Line buffering, so that a long run shows its progress in its log
    fconfigure stdout -buffering line
    return $dir
}

proc bench::corner {} { return $::env(SIGNOFF_CORNER) }
proc bench::vdd {} { return $::env(SIGNOFF_VDD) }
proc bench::temp {} { return $::env(SIGNOFF_TEMP) }

# Below 0 C an off fin passes only a few pA, so a node held through off
# devices alone has about the solver's own gmin of conductance, and
# operating points are lost. Cold runs put 10 GOhm on every node, 70 pA at
# VDD; warm runs keep the bench's own value, if any.
proc bench::cold {} { expr {[temp] <= 0} }
proc bench::shunt {{warm ""}} { if {[cold]} { return 1e10 } else { return $warm } }

proc bench::param {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)]} { fail "the corner sets no $name" }
    return $::env($key)
}

# Number of runs side by side, from an environment variable where it is set
proc bench::width {name default} {
    if {![info exists ::env($name)]} { return $default }
    set width $::env($name)
    if {![string is integer -strict $width] || $width < 1} { fail "$name must be a whole number of 1 or more, not '$width'" }
    return $width
}

proc bench::path {relative} {
    variable root
    return [file join $root $relative]
}

# Deck text around a body: header, cells, kit cells and the wire loads of
# the body's own nets. A behavioural deck (wires 0) gets none, because its
# nets carry model quantities rather than wires.
proc bench::deck {name title body {temp ""} {wires 1}} {
    variable dir
    set lines [list "* $title"]
    if {!$wires} { lappend lines "* behavioural deck: no wire loads" }
    lappend lines ".include \"$::env(SIGNOFF_HEADER)\""
    lappend lines ".include \"$::env(SIGNOFF_NETLIST)\""
    set kit [path build/kit/kitcells.spice]
    if {![file readable $kit]} { fail "no $kit: run make first" }
    lappend lines ".include \"$kit\""
    if {$temp ne ""} { lappend lines ".temp $temp" }
    lappend lines $body
    if {$wires} { lappend lines [wire_loads $body] }
    lappend lines ".end"
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# Run a deck; any sign of a bad run stops the bench
proc bench::run {deck {timeout 1800}} {
    if {[catch {attempt $deck $timeout} text]} { fail $text }
    return $text
}

# One ngspice run in the deck's own folder, so that relative wrdata files
# land beside the deck. A bad run raises an error with its reason.
# ngspice reports wall time as its analysis time, so the process CPU time
# is taken from bash's times into a .cpu file beside the log.
# The limit is on CPU seconds, so that a loaded machine cannot end a run
# early. Wall time gets four times as long and a minute, to end a hung
# co-simulator, which uses no CPU.
proc bench::attempt {deck {timeout 1800}} {
    set deck [file normalize $deck]
    if {![file isfile $deck] || ![file readable $deck]} { error "no deck $deck" }

    # A co-simulator whose file is missing hangs ngspice with no CPU used,
    # so the file is looked for before the run
    foreach {found name} [regexp -all -inline {sim_args\s*=\s*\[\s*"([^"]+)"} [read_text $deck]] {
        if {![file readable [file join [file dirname $deck] $name]]} {
            error "[file tail $deck]: the co-simulator did not load: no file $name beside the deck"
        }
    }
    set log [file rootname $deck].log
    set cpu [file rootname $deck].cpu
    file delete $log $cpu
    set cores [expr {[cosimulates $deck] ? [join [allowed_cores] " "] : ""}]
    set here [pwd]
    cd [file dirname $deck]
    set script {
        ulimit -S -t "$1"
        pin=()
        for core in $6; do
            exec 9> "$7/core$core"
            if flock -n 9; then pin=(taskset -c "$core"); break; fi
            exec 9>&-
        done
        timeout "$5" "${pin[@]}" ngspice -b "$2" < /dev/null > "$3" 2>&1
        status=$?
        times > "$4"
        exit $status
    }
    set status [catch {exec bash -c $script bench $timeout $deck $log $cpu [expr {4 * $timeout + 60}] $cores [core_locks]} message options]
    cd $here

    set text ""
    if {[file readable $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    # A co-simulator that did not load can leave ngspice hanging, so its
    # message is looked for ahead of the time-out
    if {[regexp -line -- {^.*(Unable to open input file|mismatched XSPICE).*$} $text found]} {
        error "[file tail $deck]: the co-simulator did not load: '[string trim $found]'; see $log"
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 152} {
            error "ngspice ran out of its $timeout s of CPU on [file tail $deck]; see $log"
        }
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "ngspice ran out of its [expr {4 * $timeout + 60}] s of wall time on [file tail $deck]; see $log"
        }
        error "ngspice failed on [file tail $deck] ($message); see $log"
    }
    if {[string trim $text] eq ""} { error "ngspice wrote no log for [file tail $deck]" }

    # An aborted run, a failed measure or an ignored line can still exit 0
    set checked [without_stop $text]
    foreach pattern {
        {(?in)doAnalyses: .*$} {(?n)^.*Timestep too small.*$} {(?in)simulation\(s\) aborted}
        {(?n)^[ \t]*(Error|ERROR|Fatal)\M.*$} {(?in)measure[ \t]+\S+.*failed} {(?n)^[ \t]*\.?meas\S*[ \t].*failed}
        {(?n)^[ \t]*\S+[ \t]*=[ \t]*failed} {(?in)no such vector} {(?in)simulation interrupted} {(?in)no simulations run}
        {(?n)^.*is not a valid \S+ instance line.*$} {(?in)^.*unsupported \S+.*$}
    } {
        if {[regexp -- $pattern $checked found]} { error "[file tail $deck]: '[string trim $found]'; see $log" }
    }
    return $text
}

# ---------------------------------------------------------------------------
# Core pinning of co-simulating runs
# ---------------------------------------------------------------------------
# ngspice and Icarus hand over at every event, and each wake-up on an idle
# core is slow, so a d_cosim run is pinned to one free core, claimed by a
# lock file for the length of the run. With every core claimed the run
# goes unpinned.

proc bench::cosimulates {deck} {
    return [regexp -nocase {\md_cosim\M} [read_text $deck]]
}

proc bench::core_locks {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] katabatic-cores]
    file mkdir $folder
    return $folder
}

# Cores this process may run on, from taskset's list such as 0-3,6
proc bench::allowed_cores {} {
    if {[catch {exec taskset -pc [pid]} text] || ![regexp {:\s*([0-9,-]+)\s*$} $text -> list]} {
        fail "taskset cannot read the cores of this process: $text"
    }
    return [core_list $list]
}

proc bench::core_list {list} {
    set cores {}
    foreach part [split $list ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> first last] && $first <= $last} {
            for {set core $first} {$core <= $last} {incr core} { lappend cores $core }
        } elseif {[string is integer -strict $part] && $part >= 0} {
            lappend cores $part
        } else {
            fail "core list '$list' is not understood"
        }
    }
    return $cores
}

# A deck's own stop condition ends its run with two messages that read like
# an abort, so those are taken out where they follow the condition within
# five lines. A co-simulator's output can split these lines, so they are not
# anchored.
proc bench::without_stop {text} {
    if {![regexp -indices -nocase -- {[0-9]+[ \t]*:[ \t]*condition met: stop[ \t]+when[ \t][^\n]*\n} $text found]} {
        return $text
    }
    set cut [expr {[lindex $found 1] + 1}]
    set lines [split [string range $text $cut end] "\n"]
    set near [join [lrange $lines 0 4] "\n"]
    foreach pattern {{doAnalyses: pause requested} {[a-z]+ simulation interrupted}} {
        regsub -nocase -- $pattern $near "" near
    }
    return [join [concat [list [string range $text 0 [expr {$cut - 2}]] $near] [lrange $lines 5 end]] "\n"]
}

# ---------------------------------------------------------------------------
# CPU of the whole bench
# ---------------------------------------------------------------------------
# The kernel counts a child's CPU into its parent once the child has been
# waited for, so a bench's total holds every ngspice, iverilog and lane it
# ran. ngspice's own analysis time is wall time and misses operating points.

# Seconds of user and system CPU of a process and of its waited-for
# children, from the text of /proc/PID/stat and the clock ticks a second
proc bench::stat_seconds {text ticks} {
    set close [string last ")" $text]
    if {$close < 0} { error "no process name in the stat line '[string trim $text]'" }
    set fields [regexp -all -inline {\S+} [string range $text $close+1 end]]
    if {[llength $fields] < 15} { error "the stat line has [llength $fields] fields after the name, not 15 or more" }
    set total 0
    foreach field [lrange $fields 11 14] {
        if {![string is integer -strict $field] || $field < 0} { error "CPU field '$field' of the stat line is not a count" }
        incr total $field
    }
    if {![string is integer -strict $ticks] || $ticks <= 0} { error "clock ticks '$ticks' are not a positive count" }
    return [expr {double($total) / $ticks}]
}

# CPU so far of this process and its children. The exec also reaps any
# background child that has ended, so that its CPU is counted.
proc bench::cpu_now {} {
    variable ticks
    if {![info exists ticks] && [catch {exec getconf CLK_TCK} ticks]} { fail "no clock tick rate for the CPU count: $ticks" }
    exec true
    if {[catch {open /proc/self/stat r} handle]} { fail "no CPU count: $handle" }
    set text [read $handle]
    close $handle
    if {[catch {stat_seconds $text [string trim $ticks]} seconds]} { fail $seconds }
    return $seconds
}

# Closing line of every bench, read for the CPU table of a sign-off run
proc bench::cpu_total_note {} {
    note [format "CPU: bench with every child process %.1f s at corner %s" [cpu_now] [corner]]
}

# ---------------------------------------------------------------------------
# Wire loads of the top level
# ---------------------------------------------------------------------------

# Nodes of one element line at the top of a deck, or nothing for a line
# that joins no analog net (a card, a comment, an XSPICE model)
proc bench::element_nodes {words} {
    set name [string tolower [lindex $words 0]]
    switch -- [string index $name 0] {
        x {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend nodes $word
            }
            return [lrange $nodes 0 end-1]
        }
        n - m       { return [lrange $words 1 4] }
        e - g       { return [lrange $words 1 4] }
        v - i - r - c - l - b - f - h { return [lrange $words 1 2] }
        default     { return {} }
    }
}

# Top-level nets of a deck as a dict of nets, held and loaded, in lower
# case. Held nets are ground and the nodes of voltage sources, loaded nets
# those of a {cwire} capacitor. Subcircuit bodies and the control section
# are skipped.
proc bench::top_nets {text} {
    set text [string map [list "\r" ""] $text]
    set text [regsub -all {\n\+} $text " "]
    set depth 0
    set control 0
    set nets {}
    set held {0 vss gnd}
    set loaded {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ""} continue
        if {$first eq ".subckt"} { incr depth; continue }
        if {$first eq ".ends"} { incr depth -1; continue }
        if {$first eq ".control"} { set control 1; continue }
        if {$first eq ".endc"} { set control 0; continue }
        if {$depth > 0 || $control || [string index $first 0] in {* . ;}} continue

        set nodes [lmap node [element_nodes $words] { string tolower $node }]
        foreach node $nodes {
            if {$node ni $nets} { lappend nets $node }
        }
        switch -- [string index $first 0] {
            v { lappend held {*}$nodes }
            c {
                if {[string match -nocase "*cwire*" [join [lrange $words 3 end]]]} { lappend loaded {*}$nodes }
            }
        }
    }
    return [dict create nets $nets held $held loaded $loaded]
}

# Top-level nets with no {cwire} that are not held, sorted
proc bench::unloaded_nets {text} {
    set found [top_nets $text]
    set missing {}
    foreach net [dict get $found nets] {
        if {$net ni [dict get $found held] && $net ni [dict get $found loaded]} { lappend missing $net }
    }
    return [lsort -dictionary $missing]
}

# {cwire} to ground on every unloaded top-level net of a deck body, as the
# netlister gives every inner net of a cell
proc bench::wire_loads {body} {
    set lines {}
    foreach net [unloaded_nets $body] { lappend lines "Cwire_top_$net $net 0 {cwire}" }
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Drivers
# ---------------------------------------------------------------------------
# A clock or logic input reaches a block from a source through a chain of
# kit inverters, so that its edges and drive are those of a real gate.
# A clock also gets a series resistor (-resistance) with the wire load on
# its far node. Without that load, or with a bare resistor on a level, the
# shot bench stopped at its first time step at ff.

proc bench::driver {name node waveform args} {
    if {[llength $args] % 2} { fail "driver $name: options $args are not in pairs" }
    set options [dict merge {-cells INVx1_ASAP7_75t_L -supply VDD -ground VSS -resistance ""} $args]
    dict for {key value} $options {
        if {$key ni {-cells -supply -ground -resistance}} { fail "driver $name: unknown option $key" }
    }
    set cells [dict get $options -cells]
    set supply [dict get $options -supply]
    set ground [dict get $options -ground]
    set resistance [dict get $options -resistance]
    if {[llength $cells] == 0} { fail "driver $name: no inverter" }

    if {$resistance eq ""} {
        set lines [list "Vdrive_$name drive_${name}_0 $ground $waveform"]
    } else {
        set lines [list \
            "Vdrive_$name drive_${name}_source $ground $waveform" \
            "Rdrive_$name drive_${name}_source drive_${name}_0 $resistance" \
            "Cdrive_$name drive_${name}_0 $ground {cwire}"]
    }
    set last [expr {[llength $cells] - 1}]
    for {set stage 0} {$stage <= $last} {incr stage} {
        set output [expr {$stage == $last ? $node : "drive_${name}_[expr {$stage + 1}]"}]
        lappend lines "Xdrive_${name}_$stage $ground $supply drive_${name}_$stage $output [lindex $cells $stage]"
    }
    return [join $lines "\n"]
}

# Source waveform of a one-inverter driver, so the complement of the level
# wanted at the block, given as {initial time level ...} in seconds
proc bench::level {changes {edge 20e-12}} {
    set vdd [vdd]
    set value [expr {[lindex $changes 0] ? 0 : $vdd}]
    if {[llength $changes] == 1} { return "DC $value" }
    if {[llength $changes] % 2 == 0} { fail "level changes $changes are not {initial time level ...}" }
    set points [list 0 $value]
    foreach {time level} [lrange $changes 1 end] {
        set next [expr {$level ? 0 : $vdd}]
        lappend points [format %.6g $time] $value [format %.6g [expr {$time + $edge}]] $next
        set value $next
    }
    return "PWL([join $points { }])"
}

# ---------------------------------------------------------------------------
# Transient with the step-limit ladder
# ---------------------------------------------------------------------------
# The body carries %limit% where the .tran card takes its step limit. A run
# that stalls with "Timestep too small" is tried again one rung finer,
# because the kit devices can stall a trapezoidal step across an edge. Any
# other failure stops the bench at once. A deck that holds no ring may
# bring a coarser ladder of its own.

namespace eval bench {
    variable limits {2p 1p 0.5p}
    variable last [dict create cpu 0 steps 0 limit ""]
    variable total_cpu 0.0
}

proc bench::transient {name title body {timeout 1800} {temp ""} {ladder ""}} {
    variable limits
    variable last
    variable total_cpu
    if {[string first %limit% $body] < 0} { fail "$name: the deck has no %limit% in its .tran card" }
    if {$ladder eq ""} { set ladder $limits }
    foreach limit $ladder {
        if {![regexp {^[0-9]+(\.[0-9]+)?p$} $limit]} { fail "$name: step limit '$limit' is not in picoseconds" }
    }
    foreach limit $ladder {
        set deck [deck $name $title [string map [list %limit% $limit] $body] $temp]
        set status [catch {attempt $deck $timeout} text]
        set log [read_text [file rootname $deck].log]
        set cpu [process_cpu [read_text [file rootname $deck].cpu]]
        set steps [data_rows $log]
        if {$status && (![regexp -nocase {timestep too small} $log] || $limit eq [lindex $ladder end])} {
            fail $text
        }
        if {$cpu eq ""} { fail "$name: no CPU time for [file tail $deck]" }
        set total_cpu [expr {$total_cpu + $cpu}]

        if {!$status} {
            set last [dict create cpu $cpu steps $steps limit $limit]
            note "$name: [format %.2f $cpu] s CPU, $steps steps at a $limit step limit, corner [corner]"
            return $text
        }
        note "$name: stalled at a $limit step limit after [format %.2f $cpu] s CPU and $steps steps, corner [corner]; again one rung finer"
    }
}

proc bench::read_text {path} {
    if {![file readable $path]} { return "" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# CPU seconds of a deck's last run, from its .cpu file
proc bench::deck_cpu {deck} {
    set cpu [process_cpu [read_text [file rootname $deck].cpu]]
    if {$cpu eq ""} { fail "no CPU time for [file tail $deck]" }
    return $cpu
}

# User and system seconds of the children from the second line of bash's
# times, or empty where it cannot be read
proc bench::process_cpu {text} {
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] != 2} { return "" }
    if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [string trim [lindex $lines 1]] -> um us sm ss]} { return "" }
    return [expr {60.0 * $um + $us + 60.0 * $sm + $ss}]
}

# Output rows of a run's log, summed over its analyses
proc bench::data_rows {log} {
    set steps 0
    foreach {- rows} [regexp -all -inline -- {No\. of Data Rows\s*:\s*([0-9]+)} $log] {
        incr steps $rows
    }
    return $steps
}

# Dict of cpu, steps and limit of the last ladder run
proc bench::cost {} {
    variable last
    return $last
}

# Total CPU of the bench's ladder runs, for its closing line
proc bench::cpu_note {} {
    variable total_cpu
    note "bench CPU in ngspice transients: [format %.1f $total_cpu] s at corner [corner]"
}

# The value of 'name = number' in a log, which must be there once at least
proc bench::value {text name} {
    set key [regsub -all {[][\\.^$*+?(){}|]} $name {\\&}]
    set pattern "(?mi)^\[ \t\]*$key\[ \t\]*=\[ \t\]*(\[^ \t\n\]+)"
    if {![regexp -- $pattern $text -> value]} { fail "the log has no value for $name" }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { fail "$name is not a number: $value" }
    return $value
}

proc bench::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || $value ne $value} { fail "figure $name is not a number: $value" }
    puts "$name = [format $format $value]"
}

proc bench::note {text} {
    puts "# $text"
}
