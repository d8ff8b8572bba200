# ---------------------------------------------------------------------------
# pump.tcl    mismatch draws, cycle charges, phase error and spur
# ---------------------------------------------------------------------------

namespace eval pump {
    # Plain Newton seldom finds the pump's operating point from nothing, so
    # dynamic gmin stepping starts at once. At ff one seed lost its pump
    # operating point on a driver node, which 1 TOhm on every node (0.3 pA)
    # mends, and another seed's lock run found its operating point only with
    # 1000 iterations in place of 100, even from the nominal nodeset.
    variable options ".option method=trap noopiter rshunt=1e12 itl1=1000"

    # Draws run over the devices of these cells in this order, so every
    # bench that names a seed must give the same list
    variable seed_cells {kc_pfd kc_cp kc_tsel kc_bias}
    variable seeds      {1 2 3 4 5 6 7 8 9 10}
}

# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

# Standard normal values from Tcl's own seeded generator, by Box-Muller
proc pump::normals {seed count} {
    if {![string is integer -strict $seed] || $seed < 1} { bench::fail "seed '$seed' is not a whole number above 0" }
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(rand()))}]
        set angle [expr {2.0 * acos(-1.0) * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# The subcircuits of the named cells from a netlist, each renamed with the
# suffix, with every device given delvtrand drawn with a sigma of
# sigma/sqrt(nfin). Draws follow the order of the cells given and of the
# devices in each. Returns {text devices}.
proc pump::mismatch_netlist {text cells seed sigma suffix} {
    if {![string is double -strict $sigma] || $sigma <= 0} { bench::fail "vt sigma '$sigma' is not a positive number" }
    foreach cell $cells { set found($cell) {} }

    # Entries are {line} or {line fins} for a device
    set cell ""
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            if {![info exists found($name)]} { set cell "-"; continue }
            if {[llength $found($name)] > 0} { bench::fail "the netlist defines $name twice" }
            set cell $name
            lappend found($cell) [list [regsub -nocase "^(\\s*\\.subckt\\s+)$name" $line "\\1$name$suffix"]]
            continue
        }
        if {$cell in {"" "-"}} {
            if {[regexp -nocase {^\s*\.ends} $line]} { set cell "" }
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            lappend found($cell) [list $line] [list ""]
            set cell ""
            continue
        }
        if {[regexp {^\s*\+} $line]} { bench::fail "$cell continues a line, which the mismatch draw does not read: $line" }
        if {[regexp -nocase {^\s*x} $line]} { bench::fail "$cell holds an instance, whose devices would get no mismatch: $line" }
        if {[regexp -nocase {^\s*n} $line]} {
            if {[regexp -nocase {delvtrand} $line]} { bench::fail "$cell already sets delvtrand: $line" }
            if {![regexp -nocase {\mnfin\s*=\s*([0-9]+)\M} $line -> fins] || $fins < 1} {
                bench::fail "$cell has a device with no fin count: $line"
            }
            lappend found($cell) [list $line $fins]
            incr count
            continue
        }
        lappend found($cell) [list $line]
    }
    foreach cell $cells {
        if {[llength $found($cell)] == 0} { bench::fail "the netlist has no subcircuit $cell" }
        if {[lindex $found($cell) end 0] ne ""} { bench::fail "$cell has no .ends" }
    }

    set draws [normals $seed $count]
    set index 0
    set lines {}
    foreach cell $cells {
        foreach entry $found($cell) {
            if {[llength $entry] == 2} {
                lassign $entry line fins
                set shift [expr {$sigma / sqrt($fins) * [lindex $draws $index]}]
                lappend lines "$line delvtrand=[format %.6g $shift]"
                incr index
            } else {
                lappend lines [lindex $entry 0]
            }
        }
    }
    return [list [join $lines "\n"] $count]
}

# The seed list itself, which must name at least one seed, each once
proc pump::seed_list {seeds} {
    if {[llength $seeds] == 0} { bench::fail "the bench names no mismatch seeds, so the pump current has no spread" }
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 1} { bench::fail "seed '$seed' is not a whole number above 0" }
        if {[info exists seen($seed)]} { bench::fail "seed $seed is named twice" }
        set seen($seed) 1
    }
    return $seeds
}

# Subcircuits of one seed from the signoff netlist, renamed with the suffix
# _seedN and written beside the decks. Returns {include devices}.
proc pump::seed_include {seed sigma} {
    variable seed_cells
    set handle [open $::env(SIGNOFF_NETLIST) r]
    set text [read $handle]
    close $handle
    lassign [mismatch_netlist $text $seed_cells $seed $sigma _seed$seed] netlist devices
    set path [file join $bench::dir seed_$seed.spice]
    set handle [open $path w]
    puts $handle "* mismatch seed $seed: $devices devices"
    puts $handle $netlist
    close $handle
    return [list ".include \"$path\"" $devices]
}

# ---------------------------------------------------------------------------
# Pump current under mismatch
# ---------------------------------------------------------------------------

# Logic level through a kit inverter, the way kc_logic drives the block
proc pump::level_line {name level} {
    return [bench::driver $name [string toupper $name] [bench::level [list $level]]]
}

proc pump::code_lines {code} {
    set lines {}
    foreach {bit level} [loop::bits $code 4 trim] { lappend lines [level_line $bit $level] }
    return [join $lines "\n"]
}

proc pump::wire_lines {nets} {
    set lines {}
    foreach net $nets { lappend lines "Cwire_$net $net VSS {cwire}" }
    return [join $lines "\n"]
}

# Pump and bias alone in operating points. OUT and TPOUT are held at vout
# by sources that read the current, and a positive current charges the
# filter. UP alone gives the loop pump current. With leakage set, both
# pumps then idle as in lock, then both are disabled.
proc pump::static_body {suffix include vout code {leakage 0}} {
    variable options
    set vdd [bench::vdd]
    set control [list "op" "let current = i(vout)" {echo "up_current = $&current"}]
    if {$leakage} {
        foreach {name level} {up 0 upb 1} { lappend control "alter vdrive_$name dc = [expr {$level ? 0 : $vdd}]" }
    }
    foreach state [expr {$leakage ? {idle off} : {}}] {
        if {$state eq "off"} { lappend control "alter vdrive_cpen dc = $vdd" }
        lappend control "op" "let into_out = i(vout)" "let into_tpout = i(vtpout)" \
            "echo \"${state}_out = \$&into_out\"" "echo \"${state}_tpout = \$&into_tpout\""
    }
    return [join [list \
        $include \
        $options \
        "Vsupply VDD 0 {vdd}" \
        "Vground VSS 0 0" \
        [join [blocks::bias_lines $suffix] "\n"] \
        [level_line up 1] [level_line upb 0] [level_line dn 0] [level_line dnb 1] \
        [level_line tp 0] [level_line cpen 1] [level_line pre 0] \
        [code_lines $code] \
        "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE OUT TPOUT VDD VSS kc_cp$suffix" \
        "Vout OUT VSS $vout" \
        "Vtpout TPOUT VSS $vout" \
        [wire_lines {UP UPB DN DNB TP IBIAS VPRE}] \
        ".control" [join $control "\n"] ".endc"] "\n"]
}

# UP current at one code of the nominal devices and of every seed, in A,
# as {nominal {seed current ...} cpu}
proc pump::seed_currents {sigma vout code timeout} {
    variable seeds
    seed_list $seeds
    set deck [bench::deck static_nominal "pump current, nominal" [static_body "" "" $vout $code]]
    set nominal [bench::value [bench::run $deck $timeout] up_current]
    set cpu [bench::deck_cpu $deck]
    set pairs {}
    foreach seed $seeds {
        set include [lindex [seed_include $seed $sigma] 0]
        set deck [bench::deck static_seed$seed "pump current, seed $seed" [static_body _seed$seed $include $vout $code]]
        lappend pairs [list $seed [bench::value [bench::run $deck $timeout] up_current]]
        set cpu [expr {$cpu + [bench::deck_cpu $deck]}]
    }
    return [list $nominal $pairs $cpu]
}

# Seed whose current lies furthest from the nominal current, as
# {seed current deviation}, the deviation signed and in percent
proc pump::current_spread {nominal pairs} {
    if {![string is double -strict $nominal] || $nominal != $nominal || $nominal <= 0} {
        bench::fail "nominal pump current '$nominal' is not a positive number"
    }
    if {[llength $pairs] == 0} { bench::fail "no mismatch seed gave a pump current, so there is no spread" }
    set worst ""
    foreach pair $pairs {
        if {[llength $pair] != 2} { bench::fail "'$pair' is not a seed and a current" }
        lassign $pair seed current
        if {![string is double -strict $current] || $current != $current || $current <= 0} {
            bench::fail "seed $seed: pump current '$current' is not a positive number"
        }
        set deviation [expr {100.0 * ($current / $nominal - 1.0)}]
        if {$worst eq "" || abs($deviation) > abs([lindex $worst 2])} { set worst [list $seed $current $deviation] }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Charge and phase error
# ---------------------------------------------------------------------------

# Charge that reaches C1 (on VC1) and C2 (on VCTRL) between each pair of
# sample times
proc pump::cycle_charges {times vc1 vctrl samples c1 c2} {
    if {[llength $samples] < 2} { bench::fail "charges need two sample times at least, not [llength $samples]" }
    set charges {}
    foreach start [lrange $samples 0 end-1] stop [lrange $samples 1 end] {
        if {$stop <= $start} { bench::fail "sample times do not advance at $stop s" }
        if {[catch {measure::filter_charge $times $vc1 $vctrl $c1 $c2 $start $stop} charge]} { bench::fail $charge }
        lappend charges $charge
    }
    return $charges
}

# REF-to-FB offset of each cycle, from the rising edges at the detector
# pins: the first FB edge within half a period of each REF edge
proc pump::cycle_offsets {ref fb count period} {
    if {[llength $ref] < $count} { bench::fail "[llength $ref] REF edges for $count cycles" }
    set offsets {}
    foreach edge [lrange $ref 0 [expr {$count - 1}]] {
        set offset ""
        foreach other $fb {
            if {abs($other - $edge) < $period / 2.0} { set offset [expr {$other - $edge}]; break }
        }
        if {$offset eq ""} { bench::fail "no FB edge within half a period of the REF edge at [format %.4g $edge] s" }
        lappend offsets $offset
    }
    return $offsets
}

# Charges and pin offsets of every whole cycle in a table of time, v(ref),
# v(fb), v(vctrl) and v(vc1). Charge is read before each REF source edge,
# at first + k period - lead.
proc pump::read_cycles {table first period lead c1 c2 half} {
    set times [measure::column $table time]
    set vc1 [measure::column $table v(vc1)]
    set vctrl [measure::column $table v(vctrl)]
    set ref [measure::crossings $times [measure::column $table v(ref)] $half rise]
    set fb [measure::crossings $times [measure::column $table v(fb)] $half rise]
    set samples {}
    for {set k 0} {$first + $k * $period - $lead < [lindex $times end]} {incr k} {
        lappend samples [expr {$first + $k * $period - $lead}]
    }
    set charges [cycle_charges $times $vc1 $vctrl $samples $c1 $c2]
    set offsets [cycle_offsets $ref $fb [llength $charges] $period]
    return [dict create charges $charges offsets $offsets samples $samples times $times vctrl $vctrl]
}

# Offset at which a straight line through {offset charge} points gives no
# net charge, and the slope of that line. A later FB widens UP, so the
# charge must rise with the offset.
proc pump::zero_crossing {points} {
    if {[llength $points] < 2} { bench::fail "a zero-charge line needs two offsets at least, not [llength $points]" }
    set offsets {}
    set charges {}
    foreach point $points {
        if {[llength $point] != 2} { bench::fail "'$point' is not an offset and a charge" }
        lassign $point x y
        foreach value [list $x $y] {
            if {![string is double -strict $value] || $value != $value} { bench::fail "'$value' is not a number" }
        }
        lappend offsets $x
        lappend charges $y
    }
    if {[llength [lsort -unique -real $offsets]] < 2} { bench::fail "the offsets do not differ, so no slope can be read" }
    set fit [measure::line $offsets $charges]
    set slope [dict get $fit slope]
    if {$slope <= 0} {
        bench::fail [format "the net charge falls by %.4g C/s as FB lags more, so UP and DN act the wrong way round" [expr {-$slope}]]
    }
    return [list [dict get $fit zero] $slope]
}

# Zero-charge offset from one offset and its charge, with a known slope
proc pump::zero_from_slope {offset charge slope} {
    foreach value [list $offset $charge $slope] {
        if {![string is double -strict $value] || $value != $value} { bench::fail "'$value' is not a number" }
    }
    if {$slope <= 0} { bench::fail "the slope [format %.4g $slope] C/s is not positive" }
    return [expr {$offset - $charge / $slope}]
}

# Largest magnitude over {seed value} pairs, as {seed value}
proc pump::worst {pairs} {
    if {[llength $pairs] == 0} { bench::fail "no mismatch seeds gave a phase error, so there is no worst case" }
    set worst ""
    foreach pair $pairs {
        if {[llength $pair] != 2} { bench::fail "'$pair' is not a seed and a value" }
        lassign $pair seed value
        if {![string is double -strict $value] || $value != $value} { bench::fail "seed $seed: '$value' is not a number" }
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} { set worst $pair }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Ripple and spur
# ---------------------------------------------------------------------------

# Peak amplitude of harmonics 1 to count over one whole period from the
# given start. The straight line between the two ends is taken off first,
# so that a drift over the cycle does not read as ripple.
proc pump::harmonics {times values from period count} {
    if {$period <= 0 || $count < 1} { bench::fail "harmonics need a positive period and count" }
    set to [expr {$from + $period}]
    if {[catch {list [measure::sample $times $values $from] [measure::sample $times $values $to]} ends]} { bench::fail $ends }
    lassign $ends first last
    set points [list [list $from $first]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} { lappend points [list $time $value] }
    }
    lappend points [list $to $last]
    if {[llength $points] < 8 * $count} { bench::fail "[llength $points] samples in the cycle are too few for $count harmonics" }

    set pi2 [expr {2.0 * acos(-1.0)}]
    set amplitudes {}
    for {set n 1} {$n <= $count} {incr n} {
        set real 0.0
        set imag 0.0
        set previous ""
        foreach point $points {
            lassign $point time value
            set phase [expr {$pi2 * $n * ($time - $from) / $period}]
            set ripple [expr {$value - $first - ($last - $first) * ($time - $from) / $period}]
            set c [expr {$ripple * cos($phase)}]
            set s [expr {$ripple * sin($phase)}]
            if {$previous ne ""} {
                lassign $previous t0 c0 s0
                set real [expr {$real + 0.5 * ($c + $c0) * ($time - $t0)}]
                set imag [expr {$imag + 0.5 * ($s + $s0) * ($time - $t0)}]
            }
            set previous [list $time $c $s]
        }
        lappend amplitudes [expr {2.0 / $period * hypot($real, $imag)}]
    }
    return $amplitudes
}

# Narrowband FM: a tone of amplitude A at harmonic n of fref on the control
# voltage puts sidebands at n fref of Kvco A / (2 n fref) on the carrier
proc pump::spur_dbc {kvco amplitude fref {harmonic 1}} {
    foreach {name value} [list Kvco $kvco amplitude $amplitude fref $fref] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            bench::fail "$name '$value' is not a positive number"
        }
    }
    return [expr {20.0 * log10($kvco * $amplitude / (2.0 * $harmonic * $fref))}]
}

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

# Nodeset lines from the 'node = volts' lines that print all writes after
# an operating point. Device inner nodes (with #), the bench drivers and
# the nodes named in skip are left out.
proc pump::nodeset {log skip {least 1}} {
    set lines {}
    foreach {- node value} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(\S+)\s*$} $log] {
        if {[string first # $node] >= 0 || [string match -nocase drive_* $node]} continue
        if {[string tolower $node] in [string tolower $skip]} continue
        if {![measure::is_number $value]} { bench::fail "operating point: $node = $value" }
        lappend lines ".nodeset v($node)=$value"
    }
    if {[llength $lines] < $least} { bench::fail "the operating point gave [llength $lines] node voltages, $least needed" }
    return $lines
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Every name must have a number in the dict before any figure is printed,
# so a bench never prints half its figures
proc pump::report {names values {formats {}}} {
    foreach name $names {
        if {![dict exists $values $name]} { bench::fail "no figure $name was measured" }
    }
    foreach name $names {
        set format %.4g
        if {[dict exists $formats $name]} { set format [dict get $formats $name] }
        bench::figure $name [dict get $values $name] $format
    }
}
