# ---------------------------------------------------------------------------
# testpump.tcl    pump currents, leakage and test steps from logs
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Static runs
# ---------------------------------------------------------------------------

# Loop pump current in uA for each of the 16 trim codes
proc trim_currents {log} {
    set codes {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes [expr {[bench::value $log ip_code_$code] * 1e6}]
    }
    return $codes
}

proc trim_ratio {codes} {
    return [expr {[lindex $codes 15] / [lindex $codes 0]}]
}

proc monotonic {values} {
    foreach lower [lrange $values 0 end-1] upper [lrange $values 1 end] {
        if {$upper <= $lower} { return 0 }
    }
    return 1
}

proc out_tag {out} {
    return [string map {. _} $out]
}

# Loop pump current in A at each OUT voltage, as a dictionary
proc pump_currents {log outs} {
    set currents [dict create]
    foreach out $outs {
        dict set currents $out [bench::value $log ip_at_[out_tag $out]]
    }
    return $currents
}

# Largest leakage in nA into OUT or TPOUT, of either sign
proc leakage_na {log outs} {
    set leak 0.0
    foreach out $outs {
        foreach node {out tpout} {
            set value [expr {abs([bench::value $log leak_${node}_[out_tag $out]]) * 1e9}]
            if {$value > $leak} { set leak $value }
        }
    }
    return $leak
}

# ---------------------------------------------------------------------------
# UP and DN together
# ---------------------------------------------------------------------------

# Largest UP less DN current in percent of the pump current at the same OUT
proc mismatch_pct {log currents outs} {
    set mismatch 0.0
    foreach out $outs {
        set ip [dict get $currents $out]
        set value [expr {100.0 * abs([bench::value $log both_[out_tag $out]] / $ip)}]
        bench::note [format "OUT = %.2f V: Ip = %.2f uA, UP less DN = %.3f%%" $out [expr {$ip * 1e6}] $value]
        if {$value > $mismatch} { set mismatch $value }
    }
    return $mismatch
}

# ---------------------------------------------------------------------------
# Test pulses
# ---------------------------------------------------------------------------

# Test steps against gain times Ip times the width over C1 + C2. Runs are
# {name n k width ?source?} with Ip in uA, where source names the run whose
# readings a pulse of the same width shares. Both filter nodes are read
# before they have met, so the settled step is the charge on C1 and C2
# over their sum. Returns the largest error in percent, the highest peak
# and the charge per second of pulse width for each run.
proc test_steps {log runs ip c1 c2 gain} {
    set filter_c [expr {$c1 + $c2}]
    set step_error 0.0
    set peak 0.0
    set per_width {}
    foreach run $runs {
        lassign $run name n k width source
        if {$source eq ""} { set source $name }
        set expected [expr {$gain * $ip * 1e-6 * $width / $filter_c}]
        foreach node {vc1 vctrl} {
            set step($node) [expr {[bench::value $log ${node}_after_$source] - [bench::value $log ${node}_before_$source]}]
            set value [bench::value $log ${node}_peak_$source]
            if {$value > $peak} { set peak $value }
        }
        set settled [expr {($c1 * $step(vc1) + $c2 * $step(vctrl)) / $filter_c}]
        if {$settled == 0.0} { bench::fail "N = $n, $k T0: the test pulse moved neither filter node" }

        # An error of 10% in C2 moves the reading by 0.3% of the gap between
        # the nodes, so the gap is held within 10% of the step
        set gap [expr {abs($step(vctrl) - $step(vc1)) / abs($settled)}]
        if {$gap > 0.1} {
            bench::fail [format "N = %d, %d T0: VC1 and VCTRL are still %.1f%% of the step apart when read" $n $k [expr {100.0 * $gap}]]
        }

        set error [expr {100.0 * abs($settled / $expected - 1.0)}]
        if {$error > $step_error} { set step_error $error }

        # Charge per T0 is divided by T0 as well, so that N = 10, 16 and 20 compare
        lappend per_width [expr {$settled * $filter_c / $width}]
        bench::note [format "N = %d, %d T0: %.2f mV on VC1 and %.2f mV on VCTRL, settled step %.3f mV, expected %.3f mV" \
            $n $k [expr {$step(vc1) * 1e3}] [expr {$step(vctrl) * 1e3}] [expr {$settled * 1e3}] [expr {$expected * 1e3}]]
    }
    return [list $step_error $peak $per_width]
}

# Spread from the lowest to the highest value in percent of the mean. The
# mean is taken by magnitude, because charges of the wrong sign would
# otherwise give a negative spread that passes any limit.
proc spread_pct {values} {
    if {[llength $values] == 0} { bench::fail "spread of nothing" }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    return [expr {100.0 * ($high - $low) / abs($mean)}]
}

# ---------------------------------------------------------------------------
# Window kinds
# ---------------------------------------------------------------------------

# Charge that each window kind must put on the filter, and the charge its
# error is taken against, as two dicts by window name. Windows are
# {name tsel ssarm t0arm ...}, widths a dict of the UPSS and T0P pulse
# widths, Ip in uA. The armed input carries its pulse, so the window must
# put gain times Ip times its width. A window with nothing armed must put
# none, judged against one pulse of t0.
proc window_targets {windows widths ip gain t0} {
    set expected [dict create]
    set units [dict create]
    foreach {name tsel ssarm t0arm} $windows {
        if {$ssarm && $t0arm} { bench::fail "window $name arms both UPSS and T0P" }
        set width 0.0
        if {$ssarm} { set width [dict get $widths UPSS] }
        if {$t0arm} { set width [dict get $widths T0P] }
        dict set expected $name [expr {$gain * $ip * 1e-6 * $width}]
        dict set units $name [expr {$gain * $ip * 1e-6 * ($width > 0 ? $width : $t0)}]
    }
    return [list $expected $units]
}

# Test charge of each window from 'charge_NAME = coulombs', as a dict
proc window_charges {log windows} {
    set charges [dict create]
    foreach {name tsel ssarm t0arm} $windows {
        dict set charges $name [bench::value $log charge_$name]
    }
    return $charges
}

# Largest difference of the charges from the references, in percent of
# each window's unit; all three are dicts by window name
proc window_error_pct {charges references units} {
    if {[dict size $charges] == 0} { bench::fail "no window charges" }
    set worst 0.0
    dict for {name charge} $charges {
        foreach {what table} [list reference $references unit $units] {
            if {![dict exists $table $name]} { bench::fail "window $name has no $what" }
        }
        set error [expr {100.0 * abs($charge - [dict get $references $name]) / [dict get $units $name]}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}
