# ---------------------------------------------------------------------------
# study.tcl    rows, figures and margins of the corner studies
# ---------------------------------------------------------------------------

package require csv
if {![namespace exists ::measure]} { source [file join [file dirname [info script]] measure.tcl] }
if {![namespace exists ::bench]} { source [file join [file dirname [info script]] bench.tcl] }

namespace eval study {}

proc study::fail {message} {
    error "study: $message"
}

proc study::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} { fail "no file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Rows of the configuration
# ---------------------------------------------------------------------------

# Value of one TOML scalar: a quoted string, a number or a boolean
proc study::scalar {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} { return $inner }
    if {$text in {true false}} { return [expr {$text eq "true"}] }
    if {[measure::is_number $text]} { return $text }
    fail "$where: '$text' is not a string, number or boolean"
}

# Every [[spec]] of a configuration and the files it includes, as a dict
# of row name to a dict of figure, min, max, unit, stretch and about.
# Included paths are taken from the project root, as signoff takes them,
# so this runs from there.
proc study::read_rows {config} {
    set rows [dict create]
    read_rows_into rows $config
    if {[dict size $rows] == 0} { fail "$config holds no \[\[spec\]\] row" }
    return $rows
}

proc study::read_rows_into {rowsName config} {
    upvar 1 $rowsName rows
    set text [read_text $config]
    set joined [regsub -all {,\s*\n\s*} $text {, }]
    set joined [regsub -all {\[\s*\n\s*} $joined {[}]
    set joined [regsub -all {\s*\n\s*\]} $joined {]}]

    # Included files first
    if {[regexp -line {^include\s*=\s*\[([^\]]*)\]} $joined -> list]} {
        foreach item [regexp -all -inline {"[^"]*"} $list] {
            read_rows_into rows [string trim $item \"]
        }
    } elseif {[regexp -line {^include\s*=\s*"([^"]*)"} $joined -> one]} {
        read_rows_into rows $one
    }

    set inside 0
    set row {}
    set count 0
    foreach line [split $joined "\n"] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} { add_row rows $row $config }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set row [dict create min "" max "" unit "" stretch 0 about "" corners ""]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { fail "$config: line '$line' is not 'key = value'" }
        if {$key in {name figure min max unit stretch about}} {
            dict set row $key [scalar $value "$config, row key $key"]
        } elseif {$key eq "corners"} {
            if {![regexp {^\[(.*)\]$} [string trim $value] -> inner]} { fail "$config: corners '$value' is not a list" }
            dict set row corners [lmap item [regexp -all -inline {"[^"]*"} $inner] { string trim $item \" }]
        }
    }
    if {$inside} { add_row rows $row $config }
}

proc study::add_row {rowsName row config} {
    upvar 1 $rowsName rows
    foreach key {name figure} {
        if {![dict exists $row $key]} { fail "$config: a \[\[spec\]\] row has no $key" }
    }
    set name [dict get $row name]
    if {[dict exists $rows $name]} { fail "$config: row $name is given twice" }
    if {[dict get $row min] eq "" && [dict get $row max] eq ""} { fail "$config: row $name has no limit" }
    dict set rows $name $row
}

# Rows whose figure comes from one of the benches, in the order given
proc study::rows_of {rows benches} {
    set chosen {}
    foreach bench $benches {
        dict for {name row} $rows {
            if {[lindex [split [dict get $row figure] .] 0] eq $bench} { lappend chosen $name }
        }
    }
    return $chosen
}

# ---------------------------------------------------------------------------
# Limits and margins
# ---------------------------------------------------------------------------

# Distance inside the nearer limit, negative when the figure is outside
proc study::margin {row value} {
    if {![measure::is_number $value]} { fail "figure '$value' is not a number" }
    set sides {}
    if {[dict get $row min] ne ""} { lappend sides [expr {$value - [dict get $row min]}] }
    if {[dict get $row max] ne ""} { lappend sides [expr {[dict get $row max] - $value}] }
    if {[llength $sides] == 0} { fail "row has no limit" }
    return [tcl::mathfunc::min {*}$sides]
}

proc study::limit_text {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    set unit [dict get $row unit]
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$low ne "" && $high ne ""} { return "$low to $high$unit" }
    if {$low ne ""} { return "≥ $low$unit" }
    return "≤ $high$unit"
}

# ---------------------------------------------------------------------------
# Figures of a run
# ---------------------------------------------------------------------------

# values.csv as signoff writes it: a list of {row where value}
proc study::read_values {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    set header [csv::split [string trim [lindex $lines 0]]]
    if {$header ne {row where value unit netlist}} { fail "$path: header '[lindex $lines 0]' is not that of values.csv" }
    set values {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [csv::split [string trim $line \r]]
        if {[llength $fields] != 5} { fail "$path line $count: [llength $fields] fields, 5 expected" }
        lassign $fields row where value
        if {$row eq "" || $where eq ""} { fail "$path line $count: no row or condition" }
        if {![measure::is_number $value]} { fail "$path line $count: '$value' is not a number" }
        lappend values [list $row $where $value]
    }
    return $values
}

# Verdict lines of a signoff sim log: a dict of row name to {status text}
proc study::read_verdicts {path} {
    set verdicts [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status text]} {
            dict set verdicts $name [list $status $text]
        }
    }
    return $verdicts
}

# Condition of a figure without the changes a study makes, so that a base
# run and a changed run can be matched ('tt cwire=0.30f' is 'tt')
proc study::plain_where {where changed} {
    set words {}
    foreach word [split $where " "] {
        if {$word eq ""} continue
        if {[lindex [split $word =] 0] in $changed} continue
        lappend words $word
    }
    return [join $words " "]
}

# ---------------------------------------------------------------------------
# Base against changed
# ---------------------------------------------------------------------------

# One line for every row and condition of either run, in row order:
# {row where limit base base_margin changed changed_margin shift}, with
# "none" where a run has no figure. changed lists the parameters the
# changed run sets.
proc study::compare {rows names base changed {parameters cwire}} {
    foreach {side values} [list base $base changed $changed] {
        set found($side) [dict create]
        foreach item $values {
            lassign $item row where value
            set key [list $row [plain_where $where $parameters]]
            if {[dict exists $found($side) $key]} { fail "$side run gives $row at '[lindex $key 1]' twice" }
            dict set found($side) $key $value
        }
    }

    set lines {}
    foreach name $names {
        set row [dict get $rows $name]
        set wheres {}
        foreach side {base changed} {
            foreach key [dict keys $found($side)] {
                if {[lindex $key 0] eq $name && [lindex $key 1] ni $wheres} { lappend wheres [lindex $key 1] }
            }
        }
        if {[llength $wheres] == 0} { set wheres {none} }
        foreach where [lsort $wheres] {
            set line [list $name $where [limit_text $row]]
            set margins {}
            foreach side {base changed} {
                set key [list $name $where]
                if {[dict exists $found($side) $key]} {
                    set value [dict get $found($side) $key]
                    set margin [margin $row $value]
                    lappend line $value $margin
                    lappend margins $margin
                } else {
                    lappend line none none
                }
            }
            lappend line [expr {[llength $margins] == 2 ? [lindex $margins 1] - [lindex $margins 0] : "none"}]
            lappend lines $line
        }
    }
    return $lines
}

# Line of compare whose margin fell the most, or nothing
proc study::largest_loss {lines} {
    set worst {}
    foreach line $lines {
        set shift [lindex $line end]
        if {$shift eq "none"} continue
        if {$worst eq "" || $shift < [lindex $worst end]} { set worst $line }
    }
    return $worst
}

# Least changed margin of any line, or nothing
proc study::least_margin {lines} {
    set worst {}
    foreach line $lines {
        set margin [lindex $line 6]
        if {$margin eq "none"} continue
        if {$worst eq "" || $margin < [lindex $worst 6]} { set worst $line }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------

proc study::number {value} {
    if {![measure::is_number $value]} { return $value }
    return [format %.4g $value]
}

# list-table with a header row
proc study::table {header lines {widths ""}} {
    set text [list ".. list-table::" "   :header-rows: 1"]
    if {$widths ne ""} { lappend text "   :widths: $widths" }
    lappend text ""
    foreach line [list $header {*}$lines] {
        set first 1
        foreach cell $line {
            lappend text [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $text "\n"]
}

proc study::title {text mark {over 0}} {
    set rule [string repeat $mark [string length $text]]
    return [expr {$over ? "$rule\n$text\n$rule" : "$text\n$rule"}]
}

# ---------------------------------------------------------------------------
# Corners of the limits file
# ---------------------------------------------------------------------------

# Dict of corner name to a dict of process, vdd, temp and its parameters
proc study::read_corners {path} {
    set corners [dict create]
    set inside 0
    foreach line [concat [split [read_text $path] "\n"] {{[end]}}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                foreach key {name process vdd temp rscale cscale} {
                    if {![dict exists $corner $key]} { fail "$path: a corner has no $key" }
                }
                dict set corners [dict get $corner name] $corner
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set corner [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^params\s*=\s*\{(.*)\}$} $line -> inner]} {
            foreach pair [split $inner ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $pair -> key value]} { fail "$path: parameter '$pair' is not 'key = value'" }
                dict set corner $key [scalar $value "$path, parameter $key"]
            }
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set corner $key [scalar $value "$path, corner key $key"]
        }
    }
    if {[dict size $corners] == 0} { fail "$path holds no \[\[corner\]\]" }
    return $corners
}

# ---------------------------------------------------------------------------
# Wire loads of a deck
# ---------------------------------------------------------------------------

# Nets of a deck's top level that carry no {cwire}, by the parser that
# gives the benches their wire loads. Ground and nets held by a voltage
# source are left out, since a load there changes nothing.
proc study::unloaded_nets {text} {
    if {[llength [dict get [bench::top_nets $text] nets]] == 0} { fail "the deck has no element at its top level" }
    return [bench::unloaded_nets $text]
}

# A deck that bench::deck marked behavioural
proc study::behavioural {text} {
    return [regexp -line {^\* behavioural deck} $text]
}
