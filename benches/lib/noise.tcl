# ---------------------------------------------------------------------------
# noise.tcl    phase noise and jitter estimate from .noise and kicks
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]
if {![namespace exists ::bench]} { source [file join [file dirname [info script]] bench.tcl] }
if {![namespace exists ::loopgain]} { source [file join [file dirname [info script]] loopgain.tcl] }

namespace eval noise {
    variable pi             [expr {acos(-1.0)}]
    variable boltzmann      1.380649e-23

    # Ring kicks
    variable node_kicks     30
    variable supply_kicks   6
    variable kick_charge    1e-15
    variable supply_charge  10e-15
    variable kick_width     4e-12
    variable spacing        2.618
    variable settle         1.0
    variable supply_spacing 4.618
    variable supply_settle  3.0
    variable first_kick     3e-9
    variable ring_nodes     {OP1 OP2 OP3 OP4 ON1 ON2 ON3 ON4}
    variable kicked         OP3
    variable linearity      0.2

    # Noise points and sweeps
    variable points         16
    variable sweep          {dec 4 1e3 1e10}
    variable white_at       4e9

    # Integration
    variable low            1e4
    variable high           1e8
    variable per_decade     20
    variable offsets        {1e4 1e5 1e6 1e7 1e8}
    variable reference_dbc  -150.0
}

proc noise::fail {message} {
    error "noise: $message"
}

# ---------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ---------------------------------------------------------------------------

# Kick centres, spaced a whole number of periods plus a fraction so that
# successive kicks land at phases spread over the cycle
proc noise::kick_times {start period count {spacing ""}} {
    if {$spacing eq ""} { set spacing $noise::spacing }
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$start + $k * $spacing * $period}]
    }
    return $times
}

# Triangular current pulses into a node, one charge each
proc noise::kick_source {name node times charges {width ""}} {
    if {$width eq ""} { set width $noise::kick_width }
    if {[llength $times] != [llength $charges]} { fail "kick source $name: [llength $times] times, [llength $charges] charges" }
    set points [list 0 0]
    foreach time $times charge $charges {
        set peak [expr {2.0 * $charge / $width}]
        lappend points [format %.6g [expr {$time - $width / 2}]] 0 [format %.6g $time] [format %.6g $peak] \
            [format %.6g [expr {$time + $width / 2}]] 0
    }
    return "I$name 0 $node PWL([join $points { }])"
}

# Impulse sensitivity from the rising crossings of an unkicked reference
# and the kicks put into one node. Crossings closer than settle periods
# after a kick are left out. Between kicks the crossings lie on one
# drifting line, fitted by pooled least squares with an offset for each
# window, and each kick moves the offset by its phase shift. Returns {period {phase gamma} ...} with the
# phase in cycles after the rising crossing and gamma = 2 pi dt/T qmax/dq,
# dt being the advance of the later crossings.
proc noise::isf {crossings kicks charges qmax {settle ""}} {
    if {$settle eq ""} { set settle $noise::settle }
    measure::numbers crossings $crossings
    if {[llength $kicks] == 0} { fail "no kicks asked" }
    if {[llength $kicks] != [llength $charges]} { fail "[llength $kicks] kicks but [llength $charges] charges" }
    if {[llength $crossings] < 4} { fail "[llength $crossings] crossings, too few for a period" }
    set previous [lindex $crossings 0]
    foreach time [lrange $crossings 1 end] {
        if {$time <= $previous} { fail "crossings do not rise at [format %.6g $time] s" }
        set previous $time
    }
    set guess [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}]

    # Windows of crossings between kicks, indexed by cycle
    set windows {}

    # The first window is no longer than the others, to keep the start-up
    # drift of the ring out of the fit
    set first [lindex $kicks 0]
    set gap [expr {[llength $kicks] > 1 ? [lindex $kicks 1] - $first : ($settle + 2) * $guess}]
    set bounds [concat [list [expr {$first - $gap}]] $kicks [list 1e99]]
    for {set w 0} {$w <= [llength $kicks]} {incr w} {
        set from [expr {[lindex $bounds $w] + $settle * $guess}]
        set to [expr {[lindex $bounds $w+1] - $noise::kick_width}]
        set members {}
        set cycle 0
        foreach time $crossings {
            if {$time > $from && $time < $to} { lappend members [list $cycle $time] }
            incr cycle
        }
        lappend windows $members
    }
    set measured 0
    for {set w 0} {$w < [llength $kicks]} {incr w} {
        if {[llength [lindex $windows $w]] >= 1 && [llength [lindex $windows $w+1]] >= 1} { incr measured }
    }
    if {$measured < [llength $kicks]} {
        fail "$measured kicks measured of [llength $kicks] asked: the run has no settled crossings on both sides of the others"
    }

    # Pooled period and its drift, t = a_w + T c + b2 c^2 + b3 c^3 in
    # cycles counted from the first kick, over windows of two crossings or
    # more. The drift terms take up the slow settling of VR after start-up,
    # which otherwise biases every kick by the same sign.
    set origin [lindex [lindex $windows 0 0] 0]
    if {$origin eq ""} { set origin 0 }
    set terms 3
    set normal [lrepeat $terms [lrepeat $terms 0.0]]
    set right [lrepeat $terms 0.0]
    set used 0
    foreach members $windows {
        if {[llength $members] < 2} continue
        incr used
        set means [lrepeat [expr {$terms + 1}] 0.0]
        set rows {}
        foreach member $members {
            lassign $member cycle time
            set x [expr {double($cycle - $origin)}]
            set row [list $x [expr {$x * $x / 100.0}] [expr {$x * $x * $x / 1e4}] $time]
            lappend rows $row
            set means [lmap mean $means value $row {expr {$mean + $value / [llength $members]}}]
        }
        foreach row $rows {
            set deviations [lmap value $row mean $means {expr {$value - $mean}}]
            for {set i 0} {$i < $terms} {incr i} {
                lset right $i [expr {[lindex $right $i] + [lindex $deviations $i] * [lindex $deviations end]}]
                for {set j 0} {$j < $terms} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $deviations $i] * [lindex $deviations $j]}]
                }
            }
        }
    }
    if {$used < 2} { fail "$used windows between kicks hold two crossings, so there is no period" }
    if {$used < 2 * $terms || [catch {measure::solve $normal $right} weights]} {
        set weights [list [expr {[lindex $right 0] / [lindex $normal 0 0]}] 0.0 0.0]
    }
    lassign $weights period b2 b3
    set line [list apply {{period b2 b3 x} { expr {$period * $x + $b2 * $x * $x / 100.0 + $b3 * $x * $x * $x / 1e4} }} $period $b2 $b3]

    # Line offset of every window
    set offsets {}
    foreach members $windows {
        set sum 0.0
        foreach member $members {
            lassign $member cycle time
            set sum [expr {$sum + $time - [{*}$line [expr {double($cycle - $origin)}]]}]
        }
        lappend offsets [expr {$sum / [llength $members]}]
    }

    set result [list $period]
    for {set k 0} {$k < [llength $kicks]} {incr k} {
        set before [lindex $offsets $k]
        set advance [expr {$before - [lindex $offsets $k+1]}]
        set kick [lindex $kicks $k]
        set cycle [expr {floor(($kick - $before) / $period)}]
        set edge [expr {$before + [{*}$line $cycle]}]
        set local [expr {[{*}$line [expr {$cycle + 1}]] - [{*}$line $cycle]}]
        set phase [expr {($kick - $edge) / $local}]
        set phase [expr {$phase - floor($phase)}]
        set charge [lindex $charges $k]
        if {$charge == 0} { fail "kick $k has no charge" }
        lappend result [list $phase [expr {2.0 * $noise::pi * $advance / $local * $qmax / $charge}]]
    }
    return $result
}

# Periodic linear interpolation of {phase value} pairs at a phase in cycles
proc noise::periodic {pairs phase} {
    if {[llength $pairs] == 0} { fail "nothing to interpolate" }
    set sorted [lsort -real -index 0 $pairs]
    set phase [expr {$phase - floor($phase)}]
    set first [lindex $sorted 0]
    set last [lindex $sorted end]
    set extended [concat [list [list [expr {[lindex $last 0] - 1.0}] [lindex $last 1]]] $sorted \
        [list [list [expr {[lindex $first 0] + 1.0}] [lindex $first 1]]]]
    for {set k 1} {$k < [llength $extended]} {incr k} {
        lassign [lindex $extended $k-1] x0 y0
        lassign [lindex $extended $k] x1 y1
        if {$phase <= $x1} {
            if {$x1 == $x0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * ($phase - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $last 1]
}

# ---------------------------------------------------------------------------
# Oscillator phase noise
# ---------------------------------------------------------------------------
# Each node group is one node's sensitivity (gamma over qmax) and the noise
# current into that node when the ring is frozen at points along the cycle,
# counted for a number of like nodes. Low-frequency noise reaches the phase
# through the mean of gamma times the noise amplitude over the cycle, and
# white noise near every harmonic through the rest of its mean square, read
# at white_at. Returns the one-sided phase noise S_phi in rad^2/Hz.

proc noise::node_group {gamma qmax count spectra} {
    if {![string is double -strict $qmax] || $qmax <= 0} { fail "qmax must be positive, not $qmax" }
    if {![string is integer -strict $count] || $count < 1} { fail "node count $count" }
    if {[llength $spectra] < 2} { fail "[llength $spectra] noise points, two or more needed" }
    return [dict create gamma $gamma qmax $qmax count $count spectra $spectra]
}

# Current noise PSD of one point at a frequency, log-log interpolation of
# a spectrum {frequency amplitude ...} in A/sqrt(Hz), held at the ends
proc noise::psd_at {spectrum frequency} {
    set pairs {}
    foreach {f a} $spectrum { lappend pairs [list $f $a] }
    if {[llength $pairs] == 0} { fail "empty spectrum" }
    set pairs [lsort -real -index 0 $pairs]
    if {$frequency <= [lindex $pairs 0 0]} { return [expr {[lindex $pairs 0 1] ** 2}] }
    if {$frequency >= [lindex $pairs end 0]} { return [expr {[lindex $pairs end 1] ** 2}] }
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        lassign [lindex $pairs $k-1] f0 a0
        lassign [lindex $pairs $k] f1 a1
        if {$frequency <= $f1} {
            if {$a0 <= 0 || $a1 <= 0} { fail "spectrum holds a value that is not positive near [format %.3g $frequency] Hz" }
            set ratio [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {exp(2.0 * (log($a0) + $ratio * (log($a1) - log($a0))))}]
        }
    }
}

proc noise::group_sphi {group f0 frequency} {
    variable pi
    variable white_at
    set gamma [dict get $group gamma]
    set qmax [dict get $group qmax]
    set spectra [dict get $group spectra]
    set points [llength $spectra]
    set dc 0.0
    set white_dc 0.0
    set white_square 0.0
    set k 0
    foreach spectrum $spectra {
        set phase [expr {double($k) / $points}]
        set g [expr {[periodic $gamma $phase] / $qmax}]
        set low [psd_at $spectrum $frequency]
        set white [psd_at $spectrum $white_at]
        set dc [expr {$dc + $g * sqrt($low) / $points}]
        set white_dc [expr {$white_dc + $g * sqrt($white) / $points}]
        set white_square [expr {$white_square + $g * $g * $white / $points}]
        incr k
    }
    set harmonics [expr {max(0.0, $white_square - $white_dc * $white_dc)}]
    return [expr {[dict get $group count] * ($dc * $dc + $harmonics) / (2.0 * $pi * $frequency) ** 2}]
}

# ---------------------------------------------------------------------------
# Loop shaping
# ---------------------------------------------------------------------------
# gain is loopgain::gain, the open loop around the divider. Each source is
# given as a one-sided S_phi at the output in rad^2/Hz.

proc noise::closed_loop {params frequency} {
    set g [loopgain::gain $params $frequency]
    set denominator [loopgain::add {1.0 0.0} $g]
    set error [loopgain::magnitude [loopgain::div {1.0 0.0} $denominator]]
    set through [loopgain::magnitude [loopgain::div $g $denominator]]
    return [list [expr {$error ** 2}] [expr {$through ** 2}]]
}

# Output S_phi of each source at one offset. loop holds the loopgain keys;
# sources holds osc (free-running S_phi), pump (output current PSD at lock,
# A^2/Hz, already scaled by its duty), resistor (V^2/Hz) and ref_dbc.
proc noise::shaped {loop sources frequency} {
    variable pi
    set params [dict filter $loop key {*}$loopgain::keys]
    lassign [loopgain::check $params] ip kvco n r c1 c2 fref delay
    lassign [closed_loop $params $frequency] error through
    set c [expr {$c1 + $c2}]
    set tp [expr {$r * $c1 * $c2 / $c}]
    set filter [expr {($c1 / $c) ** 2 / (1.0 + (2.0 * $pi * $frequency * $tp) ** 2)}]
    set result [dict create]
    dict set result osc [expr {[dict get $sources osc] * $error}]
    dict set result ref [expr {2.0 * pow(10.0, [dict get $sources ref_dbc] / 10.0) * $n * $n * $through}]
    dict set result pump [expr {[dict get $sources pump] * (2.0 * $pi * $n / $ip) ** 2 * $through}]
    dict set result resistor [expr {[dict get $sources resistor] * $filter * ($kvco / $frequency) ** 2 * $error}]
    return $result
}

# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

proc noise::grid {{low ""} {high ""} {per_decade ""}} {
    foreach name {low high per_decade} {
        if {[set $name] eq ""} { set $name [set noise::$name] }
    }
    set count [expr {int(round($per_decade * log10($high / $low)))}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$low * pow($high / $low, double($k) / $count)}]
    }
    return $grid
}

# Integral of a PSD given at rising frequencies, taken as a power law
# between neighbours, so that flat and 1/f^n stretches are exact
proc noise::integrate {frequencies values} {
    measure::numbers frequencies $frequencies
    measure::numbers "PSD values" $values
    if {[llength $frequencies] != [llength $values]} { fail "[llength $frequencies] frequencies, [llength $values] values" }
    if {[llength $frequencies] < 2} { fail "two points or more needed to integrate" }
    set total 0.0
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set f0 [lindex $frequencies $k-1]
        set f1 [lindex $frequencies $k]
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {$f0 <= 0 || $f1 <= $f0} { fail "frequencies must rise from above zero" }
        if {$v0 < 0 || $v1 < 0} { fail "a PSD cannot be negative" }
        if {$v0 == 0 || $v1 == 0} {
            set total [expr {$total + ($v0 + $v1) / 2.0 * ($f1 - $f0)}]
            continue
        }
        set slope [expr {log($v1 / $v0) / log($f1 / $f0)}]
        if {abs($slope + 1.0) < 1e-9} {
            set total [expr {$total + $v0 * $f0 * log($f1 / $f0)}]
        } else {
            set total [expr {$total + $v0 * $f0 / ($slope + 1.0) * (pow($f1 / $f0, $slope + 1.0) - 1.0)}]
        }
    }
    return $total
}

# Rms jitter in s from an integral of L(f) in dBc/Hz terms (1/Hz times Hz)
proc noise::jitter {integral f0} {
    variable pi
    if {$integral < 0} { fail "negative integral $integral" }
    return [expr {sqrt(2.0 * $integral) / (2.0 * $pi * $f0)}]
}

proc noise::dbc {sphi} {
    if {$sphi <= 0} { return -999.0 }
    return [expr {10.0 * log10($sphi / 2.0)}]
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

# Spectrum {frequency amplitude ...} from a wrdata file of onoise_spectrum.
# A missing or empty file means the noise analysis gave nothing, which
# happens without a word when its input source has no AC value.
proc noise::read_spectrum {path} {
    if {![file readable $path]} { fail "no noise output [file tail $path]: the .noise run gave no spectrum" }
    if {[catch {measure::read_table $path} table]} { fail "[file tail $path]: $table" }
    if {[catch {measure::column $table frequency} frequencies] || [catch {measure::column $table onoise_spectrum} values]} {
        fail "[file tail $path] has no frequency and onoise_spectrum columns"
    }
    measure::numbers "[file tail $path] frequencies" $frequencies
    measure::numbers "[file tail $path] noise" $values
    if {[llength $frequencies] < 2} { fail "[file tail $path] holds [llength $frequencies] points" }
    set spectrum {}
    foreach f $frequencies a $values {
        if {$f <= 0 || $a <= 0} { fail "[file tail $path]: a point at [format %.3g $f] Hz reads $a" }
        lappend spectrum $f $a
    }
    return $spectrum
}

# ---------------------------------------------------------------------------
# Ring decks
# ---------------------------------------------------------------------------
# kc_vco is read from the schematic netlist and given its ring nodes and
# VR as extra ports, so that a deck can kick one node and freeze them all.

proc noise::probe_cell {netlist} {
    variable ring_nodes
    set lines {}
    set inside 0
    foreach line [split [bench::read_text $netlist] "\n"] {
        if {!$inside && [regexp -nocase {^\.subckt\s+kc_vco\s} $line]} { set inside 1 }
        if {$inside} { lappend lines $line }
        if {$inside && [regexp -nocase {^\.ends} $line]} break
    }
    if {![llength $lines] || ![regexp -nocase {^\.ends} [lindex $lines end]]} { fail "the netlist holds no whole kc_vco" }
    set header [lindex $lines 0]
    regsub -nocase {^\.subckt\s+kc_vco\s} $header ".subckt kc_vco_probe " header
    append header " [join $ring_nodes] VR"
    return [join [concat [list $header] [lrange $lines 1 end]] "\n"]
}

# Value of an ideal R or C as written in a cell netlist, with any corner
# factor taken off (70k, {3p*cscale})
proc noise::spice_value {word} {
    set text [string tolower [string trim $word "{}"]]
    regsub {\*\s*[rc]scale$} $text "" text
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        fail "value '$word' is not a number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $suffix]}]
    return [expr {$number * $scale}]
}

# Nominal resistor and capacitor of the ring's bias filter in kc_vco, the
# R into FILTER and the C from FILTER to VDD
proc noise::bias_filter {text} {
    set inside 0
    set found [dict create]
    foreach line [split [string map [list "\n+" " "] $text] "\n"] {
        if {[regexp -nocase {^\.subckt\s+kc_vco\s} $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} continue
        lassign $words name a b value
        set pair [lsort [list [string toupper $a] [string toupper $b]]]
        set kind [string tolower [string index $name 0]]
        if {$kind eq "r" && "FILTER" in $pair} { dict set found r [list $name $value] }
        if {$kind eq "c" && $pair eq {FILTER VDD}} { dict set found c [list $name $value] }
    }
    if {!$inside} { fail "the netlist holds no kc_vco" }
    foreach {key what} {r "resistor into FILTER" c "capacitor from FILTER to VDD"} {
        if {![dict exists $found $key]} { fail "kc_vco has no bias filter $what, so the VR noise would be taken unfiltered" }
        lassign [dict get $found $key] name value
        if {[catch {spice_value $value} number]} { fail "kc_vco bias filter $name: $number" }
        if {$number <= 0} { fail "kc_vco bias filter $name is $value" }
        dict set found $key $number
    }
    return $found
}

# The oscillator fixture with kc_vco_probe in place of kc_vco
proc noise::ring_fixture {vctrl band} {
    variable ring_nodes
    set text [::fixture $vctrl $band]
    if {![regsub {(?n)(^XV\s.*\s)kc_vco\s*$} $text "\\1[join $ring_nodes] VR kc_vco_probe" text]} {
        fail "the oscillator fixture has no kc_vco instance XV"
    }
    return "[probe_cell $::env(SIGNOFF_NETLIST)]\n[string map {v(xv. v(} $text]"
}

proc noise::kick_deck {vctrl band kicks charges supply_kicks supply_charges stop} {
    variable kicked
    variable ring_nodes
    set vdd [bench::vdd]
    set lines [list [ring_fixture $vctrl $band] \
        [kick_source kick $kicked $kicks $charges] \
        [kick_source supply VR $supply_kicks $supply_charges]]
    set preset {}
    foreach stage {1 2 3 4} { lappend preset "v(op$stage)=$vdd" "v(on$stage)=0" }
    set vectors [lmap node [concat $ring_nodes VR] {string cat "v(" [string tolower $node] ")"}]
    lappend lines ".ic [join $preset]" \
        ".save [join $vectors]" \
        ".tran 0.5p [format %.6g $stop] 0 %limit%" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata kicks.txt [join $vectors]" "rusage everything" ".endc"
    return [join $lines "\n"]
}

# The ring alone up to the first kick, for its period
proc noise::period_deck {vctrl band stop} {
    set vdd [bench::vdd]
    set preset {}
    foreach stage {1 2 3 4} { lappend preset "v(op$stage)=$vdd" "v(on$stage)=0" }
    return [join [list [ring_fixture $vctrl $band] ".ic [join $preset]" ".save v(op1) v(on1)" \
        ".tran 0.5p [format %.6g $stop] 0 %limit%" ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata ring_period.txt v(op1) v(on1)" "rusage everything" ".endc"] "\n"]
}

# Mean period of rising crossings after a time, from the first to the last
proc noise::mean_period {crossings from} {
    set after [lmap crossing $crossings {expr {$crossing > $from ? $crossing : [continue]}}]
    if {[llength $after] < 3} { fail "[llength $after] rising crossings after [format %.3g $from] s, three or more needed for a period" }
    set period [expr {([lindex $after end] - [lindex $after 0]) / ([llength $after] - 1)}]
    if {$period <= 0} { fail "the crossings after [format %.3g $from] s are not in time order" }
    return $period
}

# Node voltages at points spread over one cycle from a rising crossing
proc noise::frozen_points {table start period count} {
    variable ring_nodes
    set times [measure::column $table time]
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        set at [expr {$start + $k * $period / $count}]
        set values {}
        foreach node [concat $ring_nodes VR] {
            lappend values $node [measure::sample $times [measure::column $table v([string tolower $node])] $at]
        }
        lappend points $values
    }
    return $points
}

# The ring frozen at each point, noise current into the kicked node and
# into VR. The input source needs an AC value, or .noise writes nothing.
proc noise::frozen_deck {vctrl band points} {
    variable ring_nodes
    variable kicked
    variable sweep
    set lines [list [ring_fixture $vctrl $band]]
    set first [lindex $points 0]
    foreach node [concat $ring_nodes VR] {
        set name [string tolower $node]
        set ac [expr {$node eq $kicked ? " AC 1" : ""}]
        lappend lines "Vfreeze_$name $node 0 DC [format %.6f [dict get $first $node]]$ac"
    }
    lappend lines "Hsense_node sense_node 0 Vfreeze_[string tolower $kicked] 1" \
        "Hsense_supply sense_supply 0 Vfreeze_vr 1" \
        ".option sparse" ".control" "set wr_singlescale" "set wr_vecnames"
    set plot 0
    set index 0
    foreach point $points {
        foreach node [concat $ring_nodes VR] {
            lappend lines "alter vfreeze_[string tolower $node] dc = [format %.6f [dict get $point $node]]"
        }
        foreach sense {node supply} {
            incr plot
            lappend lines "noise v(sense_$sense) vfreeze_[string tolower $kicked] $sweep" \
                "setplot noise$plot" "wrdata noise_${sense}_$index.txt onoise_spectrum"
            incr plot
        }
        incr index
    }
    lappend lines "rusage everything" ".endc"
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Pump at lock
# ---------------------------------------------------------------------------
# UP and DN both on, as in the reset overlap, with OUT and TPOUT held at
# the lock voltage. The filter is left out because a held OUT would short
# it, so that its resistor noise would land in the pump's figure; the
# resistor is taken on its own. With both pumps on, every stepping method
# lost the operating point at ff until rshunt was set, which moves the
# tt spectrum by less than 1e-5.

proc noise::pump_deck {vlock code} {
    variable sweep
    set lines [list "Vsupply VDD 0 {vdd}" "Vground VSS 0 0"]
    lappend lines {*}[blocks::bias_lines]
    foreach {name level} {up 1 upb 0 dn 1 dnb 0 cpen 1 pre 0 tp 0} {
        lappend lines [bench::driver $name [string toupper $name] [bench::level [list $level]]]
    }
    foreach {bit level} [loop::bits $code 4 trim] {
        lappend lines [bench::driver $bit [string toupper $bit] [bench::level [list $level]]]
    }
    lappend lines \
        "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE OUT TPOUT VDD VSS kc_cp" \
        "Vout OUT VSS DC [format %.6f $vlock] AC 1" "Vtpout TPOUT VSS [format %.6f $vlock]" \
        "Hsense sense 0 Vout 1"
    foreach net {UP UPB DN DNB IBIAS VPRE} { lappend lines "Cwire_$net $net VSS {cwire}" }
    lappend lines [blocks::operating_point_options] ".option rshunt=1e12" ".option sparse" ".control" "set wr_singlescale" "set wr_vecnames" \
        "noise v(sense) vout $sweep" "setplot noise1" "wrdata noise_pump.txt onoise_spectrum" "rusage everything" ".endc"
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc noise::node_charge {band} {
    set bank 0.0
    foreach bit {0 1 2 3 4} weight {2.3e-15 4.6e-15 9.2e-15 18.4e-15 36.8e-15} {
        if {($band >> $bit) & 1} { set bank [expr {$bank + $weight}] }
    }
    return [expr {(3e-15 + $bank) * [bench::param cscale]}]
}

# Kick transient and frozen .noise of the ring at a band and VCTRL. The
# period only places the kicks, and the phases are read from the run.
proc noise::ring {band vctrl frequency} {
    variable node_kicks
    variable supply_kicks
    variable kick_charge
    variable supply_charge
    variable first_kick
    variable spacing
    variable points
    variable kicked

    # Bias filter of the ring supply
    set filter [bias_filter [bench::read_text $::env(SIGNOFF_NETLIST)]]
    set tau [expr {[dict get $filter r] * [dict get $filter c] * [bench::param rscale] * [bench::param cscale]}]
    bench::note [format "ring: bias filter %.1f kOhm and %.2f pF nominal, R C %.0f ns, corner %.2f MHz at this corner" \
        [expr {[dict get $filter r] * 1e-3}] [expr {[dict get $filter c] * 1e12}] [expr {$tau * 1e9}] \
        [expr {1e-6 / (2 * $noise::pi * $tau)}]]

    # The kicks are spaced on the period of the ring itself. Spaced on the
    # wanted 250 ps with the ring 0.8% slower, their phases fell into five
    # clusters and the doubled kick into a gap between two of them.
    bench::transient ring_period "ring period at band $band, VCTRL $vctrl V" [period_deck $vctrl $band $first_kick]
    set cpu [dict get [bench::cost] cpu]
    set table [measure::read_table [file join $bench::dir ring_period.txt]]
    set difference [lmap a [measure::column $table v(op1)] b [measure::column $table v(on1)] {expr {$a - $b}}]
    set guess [mean_period [measure::crossings [measure::column $table time] $difference 0.0 rise] [expr {$first_kick / 3}]]
    bench::note [format "ring: %.4f GHz before the kicks against %.4f GHz wanted, and the kicks are spaced on it" \
        [expr {1e-9 / $guess}] [expr {$frequency * 1e-9}]]

    set node_times [kick_times $first_kick $guess [expr {$node_kicks + 1}]]
    set node_charges [lrepeat $node_kicks $kick_charge]
    lappend node_charges [expr {2.0 * $kick_charge}]
    set supply_start [expr {[lindex $node_times end] + $noise::supply_spacing * $guess}]
    set supply_times [kick_times $supply_start $guess $supply_kicks $noise::supply_spacing]
    set supply_charges [lrepeat $supply_kicks $supply_charge]
    set stop [expr {[lindex $supply_times end] + $noise::supply_spacing * $guess}]

    set text [bench::transient ring_kicks "ring kicks at band $band, VCTRL $vctrl V" \
        [kick_deck $vctrl $band $node_times $node_charges $supply_times $supply_charges $stop]]
    set cpu [expr {$cpu + [dict get [bench::cost] cpu]}]
    set table [measure::read_table [file join $bench::dir kicks.txt]]
    set times [measure::column $table time]
    set plus [measure::column $table v(op1)]
    set minus [measure::column $table v(on1)]
    set difference [lmap a $plus b $minus {expr {$a - $b}}]
    set crossings [measure::crossings $times $difference 0.0 rise]

    # Swing of the kicked node over the cycle before the first kick
    set node [measure::column $table v([string tolower $kicked])]
    set low 1e9
    set high -1e9
    foreach time $times value $node {
        if {$time > $first_kick - 2 * $guess && $time < $first_kick - $guess} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    set swing [expr {$high - $low}]
    set qmax [expr {[node_charge $band] * $swing}]

    # Node and supply sensitivities. VR takes about three periods to settle
    # after a kick, against one for a ring node, so it has its own spacing.
    set before_supply [lmap crossing $crossings {expr {$crossing < $supply_start - $noise::kick_width ? $crossing : [continue]}}]
    set found [isf $before_supply $node_times $node_charges $qmax]
    set period [lindex $found 0]
    set node_pairs [lrange $found 1 end-1]
    set doubled [lindex $found end]
    set found [isf $crossings $supply_times $supply_charges 1.0 $noise::supply_settle]
    set supply_pairs [lrange $found 1 end]

    # Linearity: the doubled kick against the others at its phase
    lassign $doubled phase gamma
    set expected [periodic $node_pairs $phase]
    set largest [measure::largest_magnitude [lmap pair $node_pairs {lindex $pair 1}]]
    set departure [expr {abs($gamma - $expected) / $largest}]
    bench::note [format "ring: %.4f GHz from the kick run, %s swing %.3f V, qmax %.2f fC (drawn node capacitance times swing)" \
        [expr {1e-9 / $period}] $kicked $swing [expr {$qmax * 1e15}]]
    bench::note [format "ring: doubled kick at phase %.3f gives gamma %.3f against %.3f from the single kicks, %.1f%% of the largest" \
        $phase $gamma $expected [expr {100 * $departure}]]
    if {$departure > $noise::linearity} {
        bench::fail [format "the doubled kick departs %.0f%% of the largest gamma from the single kicks, so the kicks are not small" [expr {100 * $departure}]]
    }
    set gammas [lmap pair $node_pairs {lindex $pair 1}]
    set rms [expr {sqrt([tcl::mathop::+ {*}[lmap g $gammas {expr {$g * $g}}]] / [llength $gammas])}]
    set mean [expr {[tcl::mathop::+ {*}$gammas] / [llength $gammas]}]
    bench::note [format "ring: gamma of %s from %d kicks of %.1f fC, rms %.3f, mean %.3f, largest %.3f; the other seven ring nodes take it by symmetry" \
        $kicked $node_kicks [expr {$kick_charge * 1e15}] $rms $mean $largest]
    foreach pair [lsort -real -index 0 $node_pairs] {
        lappend listing [format "%.3f:%+.3f" {*}$pair]
    }
    bench::note "ring: gamma by phase [join $listing { }]"
    bench::note [format "ring: VR sensitivity from %d kicks of %.0f fC, %s ps/fC" $supply_kicks [expr {$supply_charge * 1e15}] \
        [join [lmap pair [lsort -real -index 0 $supply_pairs] {format %.4f [expr {[lindex $pair 1] / (2 * $noise::pi / $period) * 1e-3}]}] { }]]

    # Frozen points of the cycle before the first kick
    set start ""
    foreach crossing $crossings {
        if {$crossing < $first_kick - 1.2 * $period} { set start $crossing }
    }
    if {$start eq ""} { bench::fail "no rising crossing before the first kick to freeze the ring from" }
    set frozen [frozen_points $table $start $period $points]
    set deck [bench::deck ring_noise "ring frozen at $points points of the cycle" [frozen_deck $vctrl $band $frozen]]
    bench::run $deck
    set noise_cpu [bench::deck_cpu $deck]
    set node_spectra {}
    set supply_spectra {}
    for {set k 0} {$k < $points} {incr k} {
        lappend node_spectra [read_spectrum [file join $bench::dir noise_node_$k.txt]]
        lappend supply_spectra [read_spectrum [file join $bench::dir noise_supply_$k.txt]]
    }
    bench::note [format "ring: period and kick transients %.1f s CPU, frozen .noise at %d points %.1f s CPU" $cpu $points $noise_cpu]

    set groups [list \
        [node_group $node_pairs $qmax [llength $noise::ring_nodes] $node_spectra] \
        [node_group $supply_pairs 1.0 1 $supply_spectra]]
    return [dict create groups $groups period $period cpu [expr {$cpu + $noise_cpu}]]
}

proc noise::oscillator_sphi {groups f0 frequency} {
    set total 0.0
    foreach group $groups { set total [expr {$total + [group_sphi $group $f0 $frequency]}] }
    return $total
}

proc noise::pump {vlock code} {
    set deck [bench::deck pump_noise "pump at lock with UP and DN on, code $code, OUT at [format %.3f $vlock] V" [pump_deck $vlock $code]]
    bench::run $deck
    set cpu [bench::deck_cpu $deck]
    return [dict create spectrum [read_spectrum [file join $bench::dir noise_pump.txt]] cpu $cpu]
}

# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------
# loop holds the loopgain keys. oscillator is a command prefix that gives
# the free-running S_phi at an offset. pump is the output current spectrum
# with both pumps on, duty the share of the reference period they conduct,
# and resistor the filter resistor's voltage PSD. Returns the grid, the
# output S_phi of each source on it, and the rms jitter of each source and
# of their sum, in s.

proc noise::estimate {loop f0 oscillator pump duty resistor {reference ""}} {
    if {$reference eq ""} { set reference $noise::reference_dbc }
    if {![string is double -strict $duty] || $duty < 0 || $duty > 1} { fail "pump duty $duty is not a share of the period" }
    if {![string is double -strict $resistor] || $resistor < 0} { fail "resistor PSD $resistor" }
    set grid [grid]
    set sources {osc pump resistor ref}
    set curves [dict create free {}]
    foreach source [concat $sources total] { dict set curves $source {} }
    foreach frequency $grid {
        set free [{*}$oscillator $frequency]
        set inputs [dict create osc $free pump [expr {[psd_at $pump $frequency] * $duty}] resistor $resistor ref_dbc $reference]
        set shaped [shaped $loop $inputs $frequency]
        set sum 0.0
        foreach source $sources {
            dict lappend curves $source [dict get $shaped $source]
            set sum [expr {$sum + [dict get $shaped $source]}]
        }
        dict lappend curves total $sum
        dict lappend curves free $free
    }
    set rms [dict create]
    foreach source [concat $sources total] {
        set psd [lmap value [dict get $curves $source] {expr {$value / 2.0}}]
        dict set rms $source [jitter [integrate $grid $psd] $f0]
    }

    # Oscillator term by node group, where the ring gives its groups
    if {[lindex $oscillator 0] eq "noise::oscillator_sphi" && [llength $oscillator] == 3} {
        set parts [group_rms $loop $f0 {*}[lrange $oscillator 1 2]]
        dict set rms groups $parts
        if {[llength $parts] == 2} {
            bench::note [format "jitter: oscillator term by node group, ring nodes %.3f ps, bias term (VR with the header, bias filter and kc_bias behind it) %.3f ps" \
                {*}[lmap part $parts {expr {$part * 1e12}}]]
        }
    }
    return [dict create grid $grid curves $curves rms $rms]
}

# Rms jitter of each node group of the ring, shaped by the loop as the
# oscillator term is, in s and in the order of the groups
proc noise::group_rms {loop f0 groups ring_f0} {
    if {[llength $groups] == 0} { fail "no node groups" }
    set params [dict filter $loop key {*}$loopgain::keys]
    loopgain::check $params
    set grid [grid]
    set result {}
    foreach group $groups {
        set psd {}
        foreach frequency $grid {
            set error [lindex [closed_loop $params $frequency] 0]
            lappend psd [expr {[group_sphi $group $ring_f0 $frequency] * $error / 2.0}]
        }
        lappend result [jitter [integrate $grid $psd] $f0]
    }
    return $result
}

# Output S_phi of every source at one offset, as dBc/Hz
proc noise::at_offset {estimate frequency} {
    set grid [dict get $estimate grid]
    set result {}
    dict for {source curve} [dict get $estimate curves] {
        set pairs {}
        foreach f $grid value $curve { lappend pairs $f [expr {sqrt(max($value, 1e-300))}] }
        lappend result $source [dbc [psd_at $pairs $frequency]]
    }
    return $result
}

# Table for the plot: offset, then each source in dBc/Hz
proc noise::write_table {estimate path} {
    set columns {total osc pump resistor ref free}
    set handle [open $path w]
    puts $handle "# offset_hz [join [lmap column $columns {string cat $column _dbc}]]"
    set curves [dict get $estimate curves]
    set index 0
    foreach frequency [dict get $estimate grid] {
        set row [list [format %.6g $frequency]]
        foreach column $columns { lappend row [format %.2f [dbc [lindex [dict get $curves $column] $index]]] }
        puts $handle [join $row " "]
        incr index
    }
    close $handle
}
