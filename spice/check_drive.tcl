#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# check_drive.tcl    every block input of a deck is driven
# ---------------------------------------------------------------------------
# usage: tclsh spice/check_drive.tcl TOP.sp NETLIST.spice ...
# A net counts as driven when a voltage source or an output pin reaches it,
# directly or through resistors, because clocks enter through a series
# resistor. Supply pins must touch a source or ground directly. .include
# lines are not followed, so every netlist must be named on the command line.

proc fail {message} {
    puts stderr "check_drive.tcl: $message"
    exit 2
}

# Lines of a file with continuations folded, each as {number text}
proc read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} { fail "no file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { fail "$path is empty" }

    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { fail "$path:$number continues no line" }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Node words of an X line: all words up to the subcircuit name
proc instance_nodes {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
        lappend nodes $word
    }
    return $nodes
}

# ---------------------------------------------------------------------------
# Subcircuits
# ---------------------------------------------------------------------------

# Each entry: ports, pin kinds from *.PININFO, body lines, file
set subckts [dict create]

proc read_subckts {path {title 0}} {
    global subckts
    set top {}
    set current ""
    set skip 0
    set first 1
    foreach item [read_lines $path] {
        lassign $item number line
        set where "$path:$number"

        # A deck begins with its title line
        if {$first} {
            set first 0
            if {$title && [string index [string trimleft $line] 0] ne "."} continue
        }
        regsub {\s[$;].*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set head [string tolower [lindex $words 0]]

        if {$skip} {
            if {$head eq ".endc"} { set skip 0 }
            continue
        }
        if {$head eq ".control"} { set skip 1; continue }
        if {$head eq ".end"} break

        if {$head eq ".subckt"} {
            if {$current ne ""} { fail "$where: .subckt inside $current" }
            if {[llength $words] < 2} { fail "$where: .subckt has no name" }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
                lappend ports $word
            }
            set entry [dict create name $current ports $ports kinds {} body {} file $path]
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq ""} { fail "$where: .ends with no .subckt" }
            set key [string tolower $current]
            if {[dict exists $subckts $key]} {
                set other [dict get $subckts $key]
                if {[string tolower [dict get $other ports]] ne [string tolower [dict get $entry ports]]} {
                    fail "$where: $current is defined again with other ports"
                }
            }
            dict set subckts $key $entry
            set current ""
            continue
        }

        if {[string match -nocase {\*.pininfo*} [lindex $words 0]]} {
            if {$current eq ""} { fail "$where: *.PININFO outside a .subckt" }
            foreach word [lrange $words 1 end] {
                if {![regexp {^(.+):([IOB])$} $word -> pin kind]} { fail "$where: cannot read pin '$word'" }
                dict set entry kinds [string tolower $pin] $kind
            }
            continue
        }
        if {[string index $head 0] eq "*"} continue
        if {![string is alpha [string index $head 0]] && [string index $head 0] ne "."} {
            fail "$where: cannot read '$line'"
        }
        if {$current ne ""} {
            dict lappend entry body [list $where $words]
        } else {
            lappend top [list $where $words]
        }
    }
    if {$current ne ""} { fail "$path: $current has no .ends" }
    return $top
}

# Pin kinds of a subcircuit that is a leaf, or "" when it is to be expanded
proc leaf_kinds {name} {
    global subckts
    set key [string tolower $name]
    if {[regexp -nocase {^INVx[0-9]+_ASAP7_75t_L$} $name]} {
        set ports {VSS VDD A Y}
        if {[dict exists $subckts $key]} { set ports [dict get $subckts $key ports] }
        set kinds {}
        foreach port $ports {
            switch -- [string toupper $port] {
                A       { lappend kinds I }
                Y       { lappend kinds O }
                VDD - VSS { lappend kinds B }
                default { fail "kit cell $name has an unknown port $port" }
            }
        }
        return [list $ports $kinds]
    }
    if {![dict exists $subckts $key]} { fail "no subckt $name in the deck or the netlists" }
    set entry [dict get $subckts $key]
    if {[dict size [dict get $entry kinds]] == 0} { return "" }
    set kinds {}
    foreach port [dict get $entry ports] {
        set lower [string tolower $port]
        if {![dict exists $entry kinds $lower]} { fail "$name in [dict get $entry file] gives no kind for port $port" }
        lappend kinds [dict get $entry kinds $lower]
    }
    return [list [dict get $entry ports] $kinds]
}

# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------

set pins {}
set sources {}
set links {}
set globals {0 gnd}

# Net name seen from inside an instance; ports map to the caller's nets
proc net_name {map prefix net} {
    global globals
    set lower [string tolower $net]
    if {[dict exists $map $lower]} { return [dict get $map $lower] }
    if {$lower in $globals} { return $lower }
    return $prefix$net
}

proc flatten {elements map prefix depth} {
    global pins sources links subckts
    if {$depth > 50} { fail "subckts call themselves at $prefix" }
    foreach element $elements {
        lassign $element where words
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .* { }
            x* {
                set nodes [instance_nodes $words]
                if {[llength $nodes] < 2} { fail "$where: cannot read '[join $words]'" }
                set cell [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                set path $prefix[lindex $words 0]
                set nets {}
                foreach node $nodes { lappend nets [net_name $map $prefix $node] }
                set leaf [leaf_kinds $cell]
                if {$leaf ne ""} {
                    lassign $leaf ports kinds
                    if {[llength $ports] != [llength $nets]} {
                        fail "$where: [lindex $words 0] has [llength $nets] nodes for the [llength $ports] ports of $cell"
                    }
                    foreach port $ports kind $kinds net $nets {
                        lappend pins [list $path $port $kind $net]
                    }
                    continue
                }
                set entry [dict get $subckts [string tolower $cell]]
                set ports [dict get $entry ports]
                if {[llength $ports] != [llength $nets]} {
                    fail "$where: [lindex $words 0] has [llength $nets] nodes for the [llength $ports] ports of $cell"
                }
                set blocks 0
                foreach body [dict get $entry body] {
                    set letter [string index [string tolower [lindex $body 1 0]] 0]
                    if {$letter eq "x"} { incr blocks }
                    if {$letter ni {x r c l v .}} {
                        fail "$cell is behavioural or unknown: it has no *.PININFO and holds '[join [lindex $body 1]]'"
                    }
                }
                if {$blocks == 0} { fail "$cell has no *.PININFO and no instances to expand" }
                set inner [dict create]
                foreach port $ports net $nets { dict set inner [string tolower $port] $net }
                flatten [dict get $entry body] $inner $path. [expr {$depth + 1}]
            }
            v* - r* - l* {
                if {[llength $words] < 3} { fail "$where: cannot read '[join $words]'" }
                set a [net_name $map $prefix [lindex $words 1]]
                set b [net_name $map $prefix [lindex $words 2]]
                if {[string index $head 0] eq "v"} {
                    lappend sources $a $b
                } else {
                    lappend links [list $a $b]
                }
            }
            default { }
        }
    }
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {[llength $argv] < 2} { fail "usage: tclsh spice/check_drive.tcl TOP.sp NETLIST.spice ..." }
set deck [lindex $argv 0]
foreach netlist [lrange $argv 1 end] { read_subckts $netlist }
set top [read_subckts $deck 1]

set instances 0
foreach element $top {
    set head [string tolower [lindex $element 1 0]]
    if {[string match x* $head]} { incr instances }
    if {$head eq ".global"} {
        foreach net [lrange [lindex $element 1] 1 end] { lappend globals [string tolower $net] }
    }
}
if {$instances == 0} { fail "$deck has no X instance outside its .subckt blocks" }
flatten $top {} "" 0

# Nets joined by resistors share a drive
set group [dict create]
proc find {net} {
    global group
    while {[dict exists $group $net] && [dict get $group $net] ne $net} {
        set net [dict get $group $net]
    }
    return $net
}
foreach link $links {
    lassign $link a b
    set a [string tolower $a]
    set b [string tolower $b]
    dict set group [find $a] [find $b]
}

set sourced [dict create 0 1 gnd 1]
foreach net $sources { dict set sourced [string tolower $net] 1 }
set driven [dict create]
foreach net [dict keys $sourced] { dict set driven [find $net] 1 }
foreach pin $pins {
    lassign $pin path port kind net
    if {$kind eq "O"} { dict set driven [find [string tolower $net]] 1 }
}

set checked 0
set missing 0
foreach pin $pins {
    lassign $pin path port kind net
    set lower [string tolower $net]
    if {[string toupper $port] in {VDD VSS}} {
        set good [dict exists $sourced $lower]
    } elseif {$kind eq "I"} {
        set good [dict exists $driven [find $lower]]
        incr checked
    } else {
        continue
    }
    if {!$good} {
        puts "undriven: $path.$port net $net"
        incr missing
    }
}
if {$missing > 0} { exit 1 }
puts "drive check: $checked inputs driven"
