# ---------------------------------------------------------------------------
# sheet.tcl    column sheet and box symbol writer
# ---------------------------------------------------------------------------
# Sourced by the divider and output buffer generators, which set generator
# to their own file name before writing a sheet.

set header {v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}}

# ---------------------------------------------------------------------------
# Sheet contents
# ---------------------------------------------------------------------------

proc reset_sheet {} {
    global items ports col row
    set items {}
    set ports {}
    set col 0
    set row 0
}

proc port {kind name} {
    global ports
    lappend ports [list $kind $name]
}

# New column with a label
proc group {label} {
    global items col row
    if {$row > 0} { incr col }
    set row 0
    lappend items [list group $label $col]
}

# Internal stack node, with a prefix for numbered gates
proc node {name suffix} {
    if {[string is integer -strict $name]} { return stack${name}_$suffix }
    return ${name}_$suffix
}

proc dev {name type d g s b nfin reason} {
    global items col row
    lappend items [list dev N$name $type $d $g $s $b $nfin $reason $col $row]
    incr row
}

proc sub {name sym pins reason} {
    global items col row
    lappend items [list sub $name $sym $pins $reason $col $row]
    incr row 2
}

# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

# In every stack the first input sits nearest the output.

proc inv {name a y np nn reason} {
    dev P$name p $y $a VDD VDD $np $reason
    dev N$name n $y $a VSS VSS $nn $reason
}

proc nand2 {name a b y np nn reason} {
    dev P${name}a p $y             $a VDD            VDD $np $reason
    dev P${name}b p $y             $b VDD            VDD $np $reason
    dev N${name}a n $y             $a [node $name 1] VSS $nn $reason
    dev N${name}b n [node $name 1] $b VSS            VSS $nn $reason
}

proc nand3 {name a b c y np nn reason} {
    dev P${name}a p $y             $a VDD            VDD $np $reason
    dev P${name}b p $y             $b VDD            VDD $np $reason
    dev P${name}c p $y             $c VDD            VDD $np $reason
    dev N${name}a n $y             $a [node $name 1] VSS $nn $reason
    dev N${name}b n [node $name 1] $b [node $name 2] VSS $nn $reason
    dev N${name}c n [node $name 2] $c VSS            VSS $nn $reason
}

proc nor2 {name a b y np nn reason} {
    dev P${name}a p $y             $a [node $name 1] VDD $np $reason
    dev P${name}b p [node $name 1] $b VDD            VDD $np $reason
    dev N${name}a n $y             $a VSS            VSS $nn $reason
    dev N${name}b n $y             $b VSS            VSS $nn $reason
}

proc nor3 {name a b c y np nn reason} {
    dev P${name}a p $y             $a [node $name 1] VDD $np $reason
    dev P${name}b p [node $name 1] $b [node $name 2] VDD $np $reason
    dev P${name}c p [node $name 2] $c VDD            VDD $np $reason
    dev N${name}a n $y             $a VSS            VSS $nn $reason
    dev N${name}b n $y             $b VSS            VSS $nn $reason
    dev N${name}c n $y             $c VSS            VSS $nn $reason
}

# y = not (a1 a2 + b)
proc aoi21 {name a1 a2 b y np nn reason} {
    dev P${name}b  p $y             $b  [node $name 1] VDD $np $reason
    dev P${name}a1 p [node $name 1] $a1 VDD            VDD $np $reason
    dev P${name}a2 p [node $name 1] $a2 VDD            VDD $np $reason
    dev N${name}b  n $y             $b  VSS            VSS $nn $reason
    dev N${name}a1 n $y             $a1 [node $name 2] VSS $nn $reason
    dev N${name}a2 n [node $name 2] $a2 VSS            VSS $nn $reason
}

# y = not (a1 a2 + b1 b2)
proc aoi22 {name a1 a2 b1 b2 y np nn reason} {
    dev P${name}a1 p $y             $a1 [node $name 1] VDD $np $reason
    dev P${name}a2 p $y             $a2 [node $name 1] VDD $np $reason
    dev P${name}b1 p [node $name 1] $b1 VDD            VDD $np $reason
    dev P${name}b2 p [node $name 1] $b2 VDD            VDD $np $reason
    dev N${name}a1 n $y             $a1 [node $name 2] VSS $nn $reason
    dev N${name}a2 n [node $name 2] $a2 VSS            VSS $nn $reason
    dev N${name}b1 n $y             $b1 [node $name 3] VSS $nn $reason
    dev N${name}b2 n [node $name 3] $b2 VSS            VSS $nn $reason
}

# Transmission gate, on while the nmos gate is high
proc tgate {name a y on off nfin reason} {
    dev N$name n $y $on  $a VSS $nfin $reason
    dev P$name p $y $off $a VDD $nfin $reason
}

# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# The first note says where the sheet comes from
proc write_sheet {path banner {notes {}}} {
    global items ports header generator symbol_pins
    set notes [linsert $notes 0 "Generated by cells/gen/$generator. Edit the generator, not this sheet."]
    set out [list $header]
    lappend out "T {$banner} -200 -320 0 0 0.4 0.4 {}"

    # Notes and ports
    set y -280
    foreach note $notes {
        lappend out "T {$note} -200 $y 0 0 0.25 0.25 {}"
        incr y 30
    }
    set count 0
    set py -120
    foreach p $ports {
        lassign $p kind name
        lappend out "C {$kind.sym} -200 $py 0 0 {name=p[incr count] lab=$name}"
        incr py 30
    }

    # Columns
    set label 0
    set dx 640
    set dy 110
    foreach item $items {
        switch [lindex $item 0] {
            group {
                lassign $item - text column
                lappend out "T {$text} [expr {$column * $dx}] -60 0 0 0.3 0.3 {}"
            }
            dev {
                lassign $item - name type d g s b nfin reason column r
                set x [expr {$column * $dx + 40}]
                set yy [expr {$r * $dy + 40}]
                if {$type eq "n"} {
                    set sym devices/nfet.sym
                    set model nmos_lvt
                } else {
                    set sym devices/pfet.sym
                    set model pmos_lvt
                }
                lappend out "C {$sym} $x $yy 0 0 {name=$name model=$model l=20n nfin=$nfin}"
                lappend out "C {lab_pin.sym} [expr {$x+20}] [expr {$yy-30}] 0 1 {name=l[incr label] lab=$d}"
                lappend out "C {lab_pin.sym} [expr {$x-20}] $yy 0 0 {name=l[incr label] lab=$g}"
                lappend out "C {lab_pin.sym} [expr {$x+20}] [expr {$yy+30}] 0 1 {name=l[incr label] lab=$s}"
                lappend out "C {lab_pin.sym} [expr {$x+20}] $yy 0 1 {name=l[incr label] lab=$b}"
                lappend out "T {$reason} [expr {$x+90}] [expr {$yy-8}] 0 0 0.15 0.15 {}"
            }
            sub {
                lassign $item - name sym pins reason column r
                set x [expr {$column * $dx + 60}]
                set yy [expr {$r * $dy + 60}]
                lappend out "C {$sym} $x $yy 0 0 {name=$name}"
                foreach {pin net} $pins {
                    lassign [dict get $symbol_pins $sym $pin] px pin_y side
                    set flip [expr {$side eq "r"}]
                    lappend out "C {lab_pin.sym} [expr {$x+$px}] [expr {$yy+$pin_y}] 0 $flip {name=l[incr label] lab=$net}"
                }
                lappend out "T {$reason} [expr {$x-60}] [expr {$yy+70}] 0 0 0.15 0.15 {}"
            }
        }
    }
    write_lines $path $out
}

# Box symbol, inputs on the left and outputs and supplies on the right.
# The pin positions are kept for sub, so a symbol must be written before a
# sheet that places it.
set symbol_pins [dict create]

proc write_symbol {path left right} {
    global symbol_pins
    set sym sub/[file tail $path]
    set n [expr {max([llength $left], [llength $right])}]
    set h [expr {$n * 20 + 20}]
    set out [list {v {xschem version=3.4.6 file_version=1.2}} "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}"]

    # Outline
    lappend out "L 4 -40 -20 40 -20 {}" "L 4 40 -20 40 [expr {$h-20}] {}" \
        "L 4 40 [expr {$h-20}] -40 [expr {$h-20}] {}" "L 4 -40 [expr {$h-20}] -40 -20 {}"

    # Pins
    set i 0
    foreach pin $left {
        lassign $pin name dir
        set y [expr {$i * 20}]
        lappend out "L 4 -60 $y -40 $y {}" \
            "B 5 -62.5 [expr {$y-2.5}] -57.5 [expr {$y+2.5}] {name=$name dir=$dir}" \
            "T {$name} -35 [expr {$y-5}] 0 0 0.15 0.15 {}"
        dict set symbol_pins $sym $name [list -60 $y l]
        incr i
    }
    set i 0
    foreach pin $right {
        lassign $pin name dir
        set y [expr {$i * 20}]
        lappend out "L 4 40 $y 60 $y {}" \
            "B 5 57.5 [expr {$y-2.5}] 62.5 [expr {$y+2.5}] {name=$name dir=$dir}" \
            "T {$name} 35 [expr {$y-5}] 0 1 0.15 0.15 {}"
        dict set symbol_pins $sym $name [list 60 $y r]
        incr i
    }

    lappend out "T {@symname} -35 -35 0 0 0.2 0.2 {}" "T {@name} -35 [expr {$h-15}] 0 0 0.2 0.2 {}"
    write_lines $path $out
}
