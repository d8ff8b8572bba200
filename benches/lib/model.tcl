# ---------------------------------------------------------------------------
# model.tcl    behavioural loop decks and their phase error
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable defaults {
        n           16
        f0          4.0e9
        kvco        2.8e9
        vref        0.35
        k2          0
        cin         20e-15
        phase0      0.75
        ip          17e-6
        mismatch    0
        treset      50e-12
        tdelay      30e-12
        trise       20e-12
        vdd         0.7
        rscale      1
        cscale      1
        cwire       0.15f
        vpre        0.25
        band        0
        trim        8
        fref        250e6
        ref_edge    20e-12
        vctrl       0.35
        vc1         ""
        phase_error 200e-12
        ref_delay   ""
        tstop       400e-9
        maxstep     5e-12
        table       loop.txt
        pfd         kc_pfd_beh
        cp          kc_cp_beh
        vco         kc_vco_beh
        div         kc_div_beh
        controls    ""
    }
}

proc model::fail {message} {
    error "model: $message"
}

proc model::options {arguments} {
    variable defaults
    if {[llength $arguments] % 2} { fail "options come in name value pairs: $arguments" }
    set options $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} { fail "unknown option $name" }
        dict set options $key $value
    }
    foreach key {n f0 kvco vref k2 ip vdd rscale cscale fref vctrl tstop maxstep tdelay} {
        if {![string is double -strict [dict get $options $key]]} { fail "$key is not a number: [dict get $options $key]" }
    }
    foreach {key top} {band 31 trim 15} {
        set code [dict get $options $key]
        if {![string is integer -strict $code] || $code < 0 || $code > $top} { fail "$key must be a code from 0 to $top, not $code" }
    }
    if {[dict get $options vc1] eq ""} { dict set options vc1 [dict get $options vctrl] }
    set n [dict get $options n]
    if {$n != int($n) || $n < 4} { fail "n must be a whole number of 4 or more, not $n" }
    return $options
}

# Parameters are written only onto behavioural cells, which are the only
# ones that take them.
proc model::instance {name nodes cell parameters} {
    set line "$name [join $nodes] $cell"
    if {[string match *_beh $cell]} {
        foreach {key value} $parameters { append line " $key=$value" }
    }
    return $line
}

# ---------------------------------------------------------------------------
# Timing of the first edges
# ---------------------------------------------------------------------------

proc model::start_frequency {options} {
    dict with options {
        set offset [expr {$vctrl - $vref}]
        return [expr {$f0 + $kvco * $offset + $k2 * $offset * $offset}]
    }
}

# The first FB edge follows CK rising edge ceil(n/2), and CK rises where
# the oscillator phase passes a whole cycle.
proc model::first_feedback {options} {
    set frequency [start_frequency $options]
    if {$frequency <= 0} { fail "the oscillator does not run at VCTRL = [dict get $options vctrl] V" }
    set n [dict get $options n]
    set edge [expr {int(ceil($n / 2.0))}]
    set phase0 [dict get $options phase0]
    set first [expr {ceil($phase0) - $phase0}]
    if {$first == 0} { set first 1.0 }
    return [expr {($first + $edge - 1) / $frequency + [dict get $options tdelay]}]
}

# REF delay that puts the first REF crossing phase_error ahead of FB
proc model::reference_delay {options} {
    if {[dict get $options ref_delay] ne ""} { return [dict get $options ref_delay] }
    set period [expr {1.0 / [dict get $options fref]}]
    set delay [expr {[first_feedback $options] - [dict get $options phase_error] - [dict get $options ref_edge] / 2.0}]
    while {$delay < 0} { set delay [expr {$delay + $period}] }
    return $delay
}

# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

proc model::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Ideal control levels, one source a net
proc model::controls {options} {
    set n [dict get $options n]
    set levels [list PFDEN 1 SSARM 0 TP 0 CPEN 1 PRE 0 PWREN 1 RSTN 1 TDEL 0 T0ARM 0]
    foreach name {TRIM3 TRIM2 TRIM1 TRIM0} bit [bits [dict get $options trim] 4] { lappend levels $name $bit }
    foreach name {BAND4 BAND3 BAND2 BAND1 BAND0} bit [bits [dict get $options band] 5] { lappend levels $name $bit }
    foreach name {P3 P2 P1 P0} bit [bits [expr {int($n) / 2}] 4] { lappend levels $name $bit }
    lappend levels S [expr {int($n) % 2}]
    set lines {}
    foreach {name bit} $levels {
        lappend lines [format "V%-6s %-6s 0 %s" [string tolower $name] $name [expr {$bit ? "{vdd}" : 0}]]
    }
    return $lines
}

# Sources and instances of the closed loop, then the run and its table
proc model::loop_body {args} {
    variable root
    set options [options $args]
    set period [expr {1.0 / [dict get $options fref]}]
    set edge [dict get $options ref_edge]
    set width [expr {$period / 2.0 - $edge}]
    set delay [reference_delay $options]
    set lines {}

    lappend lines ".include \"[file join $root model kc_behav.sp]\""

    # Supplies and controls
    lappend lines "Vsupply VDD 0 {vdd}" "Vvpre   VPRE 0 [dict get $options vpre]"
    if {[dict get $options controls] ne ""} {
        lappend lines [dict get $options controls]
    } else {
        lappend lines {*}[controls $options]
    }

    # Reference
    lappend lines [format "Vref REF 0 PULSE(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" $delay $edge $edge $width $period]

    # Loop
    dict with options {
        lappend lines \
            [instance Xpfd {REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD 0} $pfd [list treset $treset]] \
            [instance Xcp {UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS_CP VPRE VCTRL VC1 VDD 0} $cp \
                [list ip $ip mismatch $mismatch]] \
            "Xlf VCTRL VC1 0 kc_lf" \
            [instance Xvco {VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS_VCO PWREN CKP CKN VDD 0} $vco \
                [list f0 $f0 kvco $kvco vref $vref k2 $k2 cin $cin phase0 $phase0]] \
            [instance Xdiv {CKP P3 P2 P1 P0 S RSTN TDEL T0ARM FB T0P VDD 0} $div \
                [list n [expr {int($n)}] tdelay $tdelay trise $trise]]
    }

    # Preset filter and run
    lappend lines \
        ".ic v(VCTRL)=[dict get $options vctrl] v(VC1)=[dict get $options vc1]" \
        ".option method=trap" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [dict get $options maxstep] [dict get $options tstop] 0 [dict get $options maxstep]" \
        "wrdata [dict get $options table] v(ref) v(fb) v(vctrl) v(vc1)" \
        "rusage everything" \
        ".endc"
    return [join $lines "\n"]
}

# A whole deck that needs no PDK, with its own corner parameters
proc model::loop_deck {title args} {
    variable root
    set options [options $args]
    set filter [file join $root build netlist kc_lf.spice]
    if {![file readable $filter]} { fail "no $filter: run make netlists" }
    set corner {}
    foreach key {vdd rscale cscale cwire} { append corner " $key=[dict get $options $key]" }
    set lines [list "* $title" \
        ".param$corner" \
        ".include \"$filter\"" \
        [loop_body {*}$args] \
        ".end"]
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

# Rising edges of REF and FB from a loop table, at half the REF swing
proc model::edges {path} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set reference [measure::column $table v(ref)]
    set low [tcl::mathfunc::min {*}$reference]
    set high [tcl::mathfunc::max {*}$reference]
    if {$high - $low < 0.1} { fail "REF in $path does not switch" }
    set level [expr {($low + $high) / 2.0}]
    return [list \
        [measure::crossings $times $reference $level rise] \
        [measure::crossings $times [measure::column $table v(fb)] $level rise]]
}

# FB rising edge less REF rising edge for every REF edge, in seconds
proc model::phase_errors {path} {
    lassign [edges $path] reference feedback
    if {[llength $reference] == 0} { fail "no REF edge in $path" }
    return [measure::phase_errors $reference $feedback]
}
