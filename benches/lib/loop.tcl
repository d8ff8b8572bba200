# ---------------------------------------------------------------------------
# loop.tcl    top-deck runs and figures for the loop bench
# ---------------------------------------------------------------------------

namespace eval loop {
    variable codes [dict create]
    variable period 4e-9
    variable tref_probe 1e-9
    variable tstart 5e-9

    # The settling deck holds no ring, so its ladder starts at 5 ps. The
    # detector's transitions get finer steps from the grid below.
    variable settling_ladder {5p 2p 1p 0.5p}

    # Breakpoint grid of the settling deck, from each REF ramp on
    variable grid_spacing 5e-12
    variable grid_span    200e-12

    # Running level of the ring supply VR, from the last oscillator run, or
    # empty before the first. A run from zero with VR at 0 V kicks the
    # filtered header gate through the header's gate-drain capacitance as VR
    # rises: 0.77 mV at tt, which slowed the ring by 0.7% and recovered over
    # the filter's 600 ns (design notes 38.7). Started at its running level,
    # VR leaves the gate within 0.03 mV of the diode.
    variable ring_level ""

    # Under uic the filtered header gate rises by about 0.52 V in the first
    # step, most likely because the internal nodes of the kit devices start
    # at 0 V and the header's internal source leaps to VDD. The gate shares
    # that charge with the filter capacitor, 2.6 mV at tt, which slows the
    # ring by about 2% and recovers only over the filter's 600 ns. The
    # filter and gate therefore start lower by the offset that a 1.5 ns
    # probe of the same deck leaves on them (design notes 38.7).
    variable filter_level ""
    variable filter_offset [dict create]
}

proc loop::bits {value width prefix} {
    set result {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend result $prefix$bit [expr {($value >> $bit) & 1}]
    }
    return $result
}

proc loop::set_divider {n} {
    variable codes
    if {$n < 10 || $n > 20} { bench::fail "N = $n is outside 10 to 20" }
    dict set codes n $n
    set codes [dict merge $codes [bits [expr {$n / 2}] 4 p] [list s [expr {$n % 2}]]]
}

proc loop::set_codes {band trim} {
    variable codes
    dict set codes band $band
    dict set codes trim $trim
}

# Parameter lines for the top deck
proc loop::parameters {settings} {
    variable codes
    set values [dict merge {
        band 16 trim 8 cpen 0 pre 0 ssarm 0 tsel 0 tdel 0 t0arm 0 bfast 0
        tref 1e-9 tpwren 0.1e-9 trstn 0.3e-9 tpfden 1
    } $codes $settings]
    set values [dict merge $values [bits [dict get $values band] 5 band] [bits [dict get $values trim] 4 trim]]
    set lines {}
    foreach name [lsort [dict keys $values]] {
        if {$name in {band trim n}} continue
        lappend lines ".param $name=[dict get $values $name]"
    }
    return [join $lines "\n"]
}

# The top deck, with blocks swapped for their behavioural models
proc loop::top {variant behaviour} {
    set handle [open [bench::path spice/kc_top.sp] r]
    set text [read $handle]
    close $handle
    set swaps {}
    if {$variant eq "oscillator"} {
        # The divider's clock input is stood in for by a kit inverter, which
        # halves the run; the slice then shows the frequency in place.
        append text "\nXckload VSS VDD CKP ckload INVx2_ASAP7_75t_L\nCckload ckload VSS 1f\n"
        foreach cell {kc_pfd kc_tsel kc_cp kc_div} {
            if {![regsub -line "^X\\S+\\s.*\\s$cell\\s*$" $text "" text]} {
                bench::fail "the top deck has no instance of $cell"
            }
        }
    }
    if {$variant eq "settling"} {
        # The output buffer hangs on the oscillator outside the loop, so it
        # leaves with the oscillator.
        foreach cell {kc_vco kc_div kc_obuf} {
            if {![regsub -line "^X\\S+\\s.*\\s$cell\\s*$" $text "" text]} {
                bench::fail "the top deck has no instance of $cell"
            }
        }
        regsub -line {^Cload\s.*$} $text "" text
        variable codes
        set values {}
        foreach name {f0 kvco vref k2 tdelay} {
            lappend values "$name=[dict get $behaviour $name]"
        }
        append text "\n.model vcodiv kc_vcodiv\n"
        append text "Nvcodiv VCTRL VDD FB VDD VSS vcodiv n=[dict get $codes n] [join $values]\n"
        append text "Cvcodiv VCTRL VSS [dict get $behaviour cin]\n"
        append text "Nvcobias IBIAS_VCO IBIAS_VCO VDD VDD pmos_lvt l=80n nfin=20\n"
        # kc_div holds T0P low while T0ARM is low, and with TSEL low kc_tsel
        # passes T0P to the test pump, so T0P must not float
        append text "Xt0p_idle VSS VDD VDD T0P INVx1_ASAP7_75t_L\n"
    }
    if {$variant eq "oscillator"} {
        set text [drop_controls $text {rstn pfden ssarm cpen pre tsel tdel t0arm trim3 trim2 trim1 trim0 p3 p2 p1 p0 s}]
    }
    if {$variant eq "settling"} {
        set text [drop_controls $text {band4 band3 band2 band1 band0 p3 p2 p1 p0 s tdel t0arm bfast}]
    }
    foreach {cell replacement} $swaps {
        if {![regsub -line "\\s$cell\\s*$" $text " $replacement" text]} {
            bench::fail "the top deck has no instance of $cell"
        }
    }
    return $text
}

# Control drivers whose blocks have left the deck, with their sources and
# wire loads. A lone wire load would leave a node with no DC path.
proc loop::drop_controls {text names} {
    foreach name $names {
        set net [string toupper $name]
        foreach pattern [list "^V$name\\s.*$" "^Xd$name\\s.*$" "^Cw\\d+\\s+$net\\s.*$"] {
            if {![regsub -line -nocase -- $pattern $text "" text]} {
                bench::fail "the top deck has no line for control $name"
            }
        }
    }
    return $text
}

# ---------------------------------------------------------------------------
# Transients of the top deck
# ---------------------------------------------------------------------------

# Deck body with %limit% in its .tran card, for bench::transient
# Only the table's vectors are saved, because saving every node held about
# 1.5 GB in the settling run and cost a few per cent of CPU. KLU gave the
# same steps and took a few per cent less CPU than the sparse solver.
proc loop::body {name variant settings ic tstop behaviour} {
    variable ring_level
    variable filter_level
    variable filter_offset
    set table [file join $bench::dir $name.txt]
    set vectors "v(REF) v(FB) v(CKP) v(VCTRL) v(VC1) i(Vdd)"
    set ring [expr {$variant ne "settling"}]
    set bias [bias_state $ic [expr {$variant eq "oscillator" ? "xbias" : "xcp|xbias"}] $ring]

    # Ring supply, bias filter and header gate
    set levels ""
    if {$ring} {
        append vectors " v(xvco.vr)"
        if {$ring_level ne ""} { lappend levels "v(xvco.vr)=$ring_level" }
        if {![dict exists $filter_offset $variant]} { filter_probe $variant $settings $ic }
        set level [format %.6g [expr {$filter_level - [dict get $filter_offset $variant]}]]
        lappend levels "v(xvco.filter)=$level" "v(xvco.hgate)=$level"
        set levels ".ic [join $levels]"
    }
    return [join [list \
        [top $variant $behaviour] \
        [parameters $settings] \
        ".ic v(VDD)=[bench::vdd] v(VCTRL)=$ic v(VC1)=$ic" \
        $bias \
        $levels \
        [bank_state $variant] \
        [expr {$variant eq "settling" ? [step_grid [dict get $settings tref]] : ""}] \
        [solver_options $variant] \
        ".save $vectors" \
        ".tran 1p $tstop 0 %limit% uic" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata $table $vectors" \
        "rusage everything" \
        ".endc"] "\n"]
}

# Trapezoidal integration, with KLU except in the settling run. At ss the
# settling run with KLU stalled at the end of a REF ramp at every rung,
# also with the earlier kc_tsel, and ran through with the sparse solver in
# about the same CPU (design notes 41.1).
proc loop::solver_options {variant} {
    return [expr {$variant eq "settling" ? ".options method=trap" : ".options method=trap klu"}]
}

# Breakpoints grid_spacing apart over grid_span from each REF ramp, from a
# repeated PWL source on a node of its own. At ff a step of 4 ps or more
# that lands in a transition of the detector turns its Newton solve to
# NaN, and ngspice retries each shorter step from that NaN until it stops.
# kc_vcodiv bounds the step about FB edges, and the grid does the same
# after REF edges. After each breakpoint the step starts again at a tenth
# of the spacing, so no step within the span exceeds 2 ps.
# The grid sits half a spacing after the ramp's own corners, because a
# breakpoint a few attoseconds from another stalled the run at the ramp.
proc loop::step_grid {tref} {
    variable period
    variable grid_spacing
    variable grid_span
    if {![measure::is_number $tref] || $tref < 0} { bench::fail "the grid needs a REF delay of zero or more, not '$tref'" }
    set count [expr {int(round($grid_span / $grid_spacing))}]
    if {$count < 1 || $grid_span >= $period} { bench::fail "a grid of $grid_span s in steps of $grid_spacing s does not fit the $period s period" }
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [format %.6g [expr {$k * $grid_spacing}]] [expr {$k % 2}]
    }
    if {$count % 2} { lappend points [format %.6g [expr {($count + 1) * $grid_spacing}]] 0 }
    lappend points [format %.6g $period] 0
    set start [expr {$tref + 0.5 * $grid_spacing}]
    return "Vgrid grid 0 PWL([join $points]) td=[format %.10g $start] r=0\nRgrid grid 0 1k"
}

# Band-bank units of the ring at their settled levels: a selected unit at
# VSS and an unselected one at VDD. Each is held through 1 MOhm, so from
# zero its node takes up to 40 ns to settle, and the frequency fell by
# about 0.025% a nanosecond from 6 to 10 ns.
proc loop::bank_state {variant} {
    variable codes
    if {$variant eq "settling"} { return "" }
    set band [expr {[dict exists $codes band] ? [dict get $codes band] : 16}]
    set levels {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($band >> $bit) & 1 ? 0 : [bench::vdd]}]
        foreach side {kop kon} {
            for {set stage 1} {$stage <= 4} {incr stage} { lappend levels "v(xvco.$side${stage}_$bit)=$level" }
        }
    }
    return ".ic [join $levels]"
}

# Edges and waveforms of a finished run, from its table
proc loop::results {name cost} {
    set table [file join $bench::dir $name.txt]
    set data [measure::read_table $table]
    set names [dict keys $data]
    if {[llength $names] ni {7 8}} { bench::fail "$table has columns $names" }
    lassign $names time ref fb ckp vctrl vc1 idd vr
    set half [expr {[bench::vdd] / 2.0}]
    set times [dict get $data $time]
    set run [dict create cpu [dict get $cost cpu] steps [dict get $cost steps] limit [dict get $cost limit] \
        times $times \
        ref [measure::crossings $times [dict get $data $ref] $half rise] \
        fb [measure::crossings $times [dict get $data $fb] $half rise] \
        ck [measure::crossings $times [dict get $data $ckp] $half rise] \
        vctrl [dict get $data $vctrl] vc1 [dict get $data $vc1] idd [dict get $data $idd]]
    if {$vr ne ""} { dict set run vr [dict get $data $vr] }
    return $run
}

# Mean of a run's ring supply from time from to its end
proc loop::ring_mean {run from} {
    if {![dict exists $run vr]} { bench::fail "the run holds no ring supply" }
    set times [dict get $run times]
    if {$from >= [lindex $times end]} { bench::fail "the run ends before [expr {$from * 1e9}] ns" }
    if {[catch {measure::mean $times [dict get $run vr] $from [lindex $times end]} level]} { bench::fail "ring supply: $level" }
    return $level
}

# A job is {name title body timeout finish ladder}. finish turns the run's
# name and cost into its result, and an empty ladder is the bench default.
proc loop::top_job {name variant settings ic tstop behaviour {ladder ""}} {
    return [list $name "loop bench: $name, $variant" [body $name $variant $settings $ic $tstop $behaviour] 3600 loop::results $ladder]
}

# Step-limit ladder of a top-deck variant
proc loop::ladder {variant} {
    variable settling_ladder
    if {$variant eq "settling"} { return $settling_ladder }
    return ""
}

# ---------------------------------------------------------------------------
# Runs side by side
# ---------------------------------------------------------------------------
# A job runs its ladder of transients in a tclsh of its own, at most two
# at once (KC_LOOP_JOBS sets another number), and its notes are passed on
# as they come. A job that fails lets the others finish, then stops the
# bench.

namespace eval loop {
    variable width 2
    if {[info exists ::env(KC_LOOP_JOBS)]} {
        if {![string is integer -strict $::env(KC_LOOP_JOBS)] || $::env(KC_LOOP_JOBS) < 1} {
            error "KC_LOOP_JOBS must be a whole number of 1 or more, not '$::env(KC_LOOP_JOBS)'"
        }
        set width $::env(KC_LOOP_JOBS)
    }
    variable running 0
    variable outcome [dict create]
}

proc loop::side_by_side {jobs} {
    variable width
    variable running
    variable outcome
    set outcome [dict create]
    set script [file join $bench::dir side_job.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "source [list [bench::path benches/lib/bench.tcl]]" \
        "fconfigure stdout -buffering line" \
        "lassign \$argv name title file timeout ladder" \
        "bench::setup" \
        "set handle \[open \$file r\]" \
        "set body \[read \$handle\]" \
        "close \$handle" \
        "bench::transient \$name \$title \$body \$timeout {} \$ladder" \
        "set cost \[bench::cost\]" \
        "puts \"cost \[dict get \$cost cpu\] \[dict get \$cost steps\] \[dict get \$cost limit\]\""] "\n"]
    close $handle

    set queue $jobs
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $width} {
            lassign [lindex $queue 0] name title body timeout - ladder
            set queue [lrange $queue 1 end]
            set file [file join $bench::dir $name.body]
            set handle [open $file w]
            puts $handle $body
            close $handle
            set pipe [open |[list [info nameofexecutable] $script $name $title $file $timeout $ladder 2>@1] r]
            fconfigure $pipe -blocking 0 -buffering line
            fileevent $pipe readable [list loop::job_line $pipe $name]
            dict set outcome $name ""
            incr running
        }
        vwait loop::running
    }

    set failed {}
    dict for {name cost} $outcome {
        if {$cost in {"" failed}} { lappend failed $name }
    }
    if {[llength $failed] > 0} { bench::fail "side-by-side runs failed: [join $failed {, }]" }
    return $outcome
}

proc loop::job_line {pipe name} {
    variable running
    variable outcome
    if {[gets $pipe line] >= 0} {
        if {[regexp {^cost (\S+) (\S+) (\S+)$} $line -> cpu steps limit]} {
            dict set outcome $name [dict create cpu $cpu steps $steps limit $limit]
        } else {
            puts $line
        }
        return
    }
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        puts "# $name: [string trim $message]"
        dict set outcome $name failed
    }
    incr running -1
}

# Jobs alone run in this process, and more than one run side by side.
# The result is a dictionary of runs by name.
proc loop::run_jobs {jobs} {
    if {[llength $jobs] == 1} {
        lassign [lindex $jobs 0] name title body timeout - ladder
        bench::transient $name $title $body $timeout "" $ladder
        set costs [dict create $name [bench::cost]]
    } else {
        set costs [side_by_side $jobs]
    }
    set runs [dict create]
    foreach job $jobs {
        lassign $job name - - - finish
        dict set runs $name [{*}$finish $name [dict get $costs $name]]
    }
    return $runs
}

# ---------------------------------------------------------------------------
# CPU time and progress
# ---------------------------------------------------------------------------
# CPU so far of this process and its children, from bench::cpu_now

namespace eval loop {
    variable parts {}
    variable started [dict create]
}

proc loop::begin {part} {
    variable started
    set now [bench::cpu_now]
    dict set started $part $now
    bench::note [format "start %s (%.0f s CPU so far)" $part $now]
}

proc loop::end {part} {
    variable started
    variable parts
    set now [bench::cpu_now]
    set spent [expr {$now - [dict get $started $part]}]
    lappend parts $part $spent
    bench::note [format "end %s: %.0f s CPU (%.0f s so far)" $part $spent $now]
    return $spent
}

# ---------------------------------------------------------------------------
# Open and closed runs
# ---------------------------------------------------------------------------

# Loop open, detector held reset, filter preset
proc loop::open_job {name variant v tstop {behaviour {}}} {
    variable tref_probe
    return [top_job $name $variant [list tref $tref_probe cpen 0] $v $tstop $behaviour]
}

# Closed loop: the detector is enabled just before the first REF edge
proc loop::closed_job {name variant vctrl tref duration behaviour} {
    set settings [list tref $tref tpfden [expr {$tref - 1e-9}] cpen 1]
    return [top_job $name $variant $settings $vctrl [expr {$tref + $duration}] $behaviour [ladder $variant]]
}

# Length of a closed run that ends half a nanosecond past REF edge last,
# counted from the first edge at zero. That holds the FB edge paired with
# it and the CK edges of the count window after it, so nothing read is cut.
proc loop::run_length {last period} {
    if {![string is integer -strict $last] || $last < 1} { bench::fail "the last REF edge read must be a whole number above 0, not $last" }
    if {![string is double -strict $period] || $period <= 0} { bench::fail "the reference period must be above zero, not $period" }
    return [expr {$last * $period + 0.5e-9}]
}

proc loop::closed_result {run tref} {
    set edges {}
    foreach edge [dict get $run ref] {
        if {$edge >= $tref} { lappend edges $edge }
    }
    dict set run ref $edges
    dict set run errors [measure::phase_errors $edges [dict get $run fb] $tref]
    dict set run tref $tref
    return $run
}

# Mean CK frequency of the loop held open from 6 ns on, where the bias has
# nearly settled
proc loop::in_place_frequency {run from to} {
    set late {}
    foreach edge [dict get $run ck] {
        if {$edge > $from && $edge < $to} { lappend late $edge }
    }
    if {[llength $late] < 4} {
        bench::fail "the run shows [llength $late] CK edges from [expr {$from * 1e9}] to [expr {$to * 1e9}] ns"
    }
    return [measure::frequency $late]
}

# The band the logic's search picks: the fastest band whose frequency at
# VPRE does not exceed the target, so that lock lies above VPRE. frequency
# is a command that takes a band and returns its frequency at VPRE. Each
# probe depends on the last, so the probes run one at a time. Returns the
# band and a dict of the frequencies probed.
proc loop::band_search {frequency target} {
    set probed [dict create]
    set low 0
    set high 31
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        dict set probed $middle [{*}$frequency $middle]
        if {[dict get $probed $middle] > $target} { set low [expr {$middle + 1}] } else { set high $middle }
    }
    return [list $low $probed]
}

# Oscillator alone in one band; points not yet measured run side by side
proc loop::oscillator_frequencies {band voltages} {
    variable codes
    variable measured
    variable supply
    variable ring_level
    set jobs {}
    set wanted [dict create]
    set saved $codes
    dict set codes band $band
    foreach v $voltages {
        set name osc_b${band}_[format %.0f [expr {$v * 1000}]]mv
        if {![info exists measured($band/$v)] && ![dict exists $wanted $name]} {
            dict set wanted $name $v
            lappend jobs [top_job $name oscillator [list cpen 0] $v 3e-9 {}]
        }
    }
    set runs {}
    if {[llength $jobs] > 0} { set runs [run_jobs $jobs] }
    set codes $saved

    dict for {name v} $wanted {
        set edges {}
        foreach edge [dict get $runs $name ck] {
            if {$edge > 1.5e-9} { lappend edges $edge }
        }
        if {[llength $edges] < 4} { bench::fail "band $band at $v V: the oscillator gave [llength $edges] edges in 3 ns" }
        set measured($band/$v) [measure::frequency $edges]
        set supply($band/$v) [ring_mean [dict get $runs $name] 1.5e-9]
        set ring_level [format %.5f $supply($band/$v)]
        bench::note [format "band %2d at %.3f V: %.4f GHz, ring supply %.4f V" $band $v [expr {$measured($band/$v) / 1e9}] $supply($band/$v)]
    }
    set result {}
    foreach v $voltages { lappend result $measured($band/$v) }
    return $result
}

# Ring supply at VCTRL v in a band, on the line through the two measured
# points nearest v; the slice and the cycles then start VR there
proc loop::set_ring_level {band v} {
    variable supply
    variable ring_level
    set points {}
    foreach key [array names supply $band/*] {
        set at [lindex [split $key /] 1]
        lappend points [list [expr {abs($at - $v)}] $at $supply($key)]
    }
    if {[llength $points] < 2} { bench::fail "band $band has [llength $points] ring supply points" }
    lassign [lsort -real -index 0 $points] a b
    lassign $a -> x1 y1
    lassign $b -> x2 y2
    set ring_level [format %.5f [expr {$y1 + ($y2 - $y1) * ($v - $x1) / ($x2 - $x1)}]]
    return $ring_level
}

proc loop::oscillator_frequency {band v} {
    return [lindex [oscillator_frequencies $band [list $v]] 0]
}

# f = f0 + kvco (v - vref) + k2 (v - vref)^2 through three points
proc loop::fit_quadratic {points vref} {
    if {[llength $points] != 3} { bench::fail "the fit takes three points" }
    lassign $points a b c
    lassign $a x1 y1
    lassign $b x2 y2
    lassign $c x3 y3
    set d1 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set d2 [expr {($y3 - $y2) / ($x3 - $x2)}]
    set k2 [expr {($d2 - $d1) / ($x3 - $x1)}]
    set k1 [expr {$d1 - $k2 * ($x1 + $x2)}]
    set k0 [expr {$y1 - $k1 * $x1 - $k2 * $x1 * $x1}]
    set f0 [expr {$k0 + $k1 * $vref + $k2 * $vref * $vref}]
    set kvco [expr {$k1 + 2 * $k2 * $vref}]
    if {$kvco <= 0} { bench::fail "the oscillator gain is not positive: $points" }
    return [list $f0 $kvco $k2]
}

proc loop::solve_frequency {f0 kvco k2 vref target} {
    set df [expr {$target - $f0}]
    if {abs($k2) < 1e-3 * abs($kvco)} { return [expr {$vref + $df / $kvco}] }
    set disc [expr {$kvco * $kvco + 4 * $k2 * $df}]
    if {$disc < 0} { bench::fail "no control voltage reaches $target Hz" }
    return [expr {$vref + (-$kvco + sqrt($disc)) / (2 * $k2)}]
}

# Pump and bias alone, OUT and TPOUT held at v, in an operating point
proc loop::pump_deck {name title v code up analysis} {
    set lines [list "Vdd VDD 0 {vdd}" "Vss VSS 0 0"]
    set levels [list up [expr {$up ? 1 : 0}] upb [expr {$up ? 0 : 1}] dn 0 dnb 1 tp 0 cpen 1 pre 0 pwren 1]
    foreach {name_bit bit} [concat $levels [bits $code 4 trim]] {
        set level [expr {$bit ? 0 : "{vdd}"}]
        set pin [string toupper $name_bit]
        lappend lines "V${name_bit}_s ${name_bit}_s 0 $level" "Xd$name_bit VSS VDD ${name_bit}_s $pin INVx1_ASAP7_75t_L"
    }
    lappend lines \
        "Xcp UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS_CP VPRE OUT TPOUT VDD VSS kc_cp" \
        "Xbias PWREN IBIAS_CP IBIAS_VCO VPRE VDD VSS kc_bias" \
        "Nvcobias IBIAS_VCO IBIAS_VCO VDD VDD pmos_lvt l=80n nfin=20" \
        "Vout OUT 0 $v" "Vtpout TPOUT 0 $v" \
        ".op" ".control" "run" $analysis ".endc"
    return [bench::run [bench::deck $name $title [join $lines "\n"]]]
}

# Loop pump current at one trim code, UP on
proc loop::pump_current {v code} {
    variable currents
    if {[info exists currents($v/$code)]} { return $currents($v/$code) }
    set text [pump_deck pump$code "loop bench: pump current, code $code" $v $code 1 "print i(Vout)"]
    if {![regexp -nocase {(?m)^\s*i\(vout\)\s*=\s*(\S+)} $text -> current] || ![string is double -strict $current]} {
        bench::fail "pump code $code: no current in the log"
    }
    if {$current <= 0} { bench::fail "pump code $code sources no current ($current A)" }
    set currents($v/$code) $current
    return $current
}

# Trim code nearest the target current on a log scale, found by bisection
# because the current rises with the code
proc loop::pump_code {v target} {
    set low 0
    set high 15
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[pump_current $v $middle] > $target} { set high $middle } else { set low $middle }
    }
    set below [pump_current $v $low]
    set above [pump_current $v $high]
    if {$above <= $below} { bench::fail "pump current does not rise from code $low to $high" }
    if {abs(log($above / $target)) < abs(log($below / $target))} { return $high }
    return $low
}

# Initial conditions of the pump and bias nodes, from their own operating
# point with the pump idle at v. The whole loop has no operating point and
# starts from zero, and the pump's bias capacitors would take some hundred
# nanoseconds to charge from there.
proc loop::bias_state {v blocks {filter 0}} {
    variable codes
    variable state
    variable filter_level
    set trim [expr {[dict exists $codes trim] ? [dict get $codes trim] : 8}]
    set key $v/$trim/$blocks/$filter
    if {![info exists state($key)]} {
        set text [pump_deck bias_state "loop bench: pump and bias at rest" $v $trim 0 "print all"]
        set lines {}
        foreach {-> node value} [regexp -all -inline -line "^\\s*((?:$blocks)\\.\[\\w.\]+)\\s*=\\s*(\\S+)\\s*\$" $text] {
            if {![string is double -strict $value]} { bench::fail "bias state: $node = $value" }
            lappend lines "v($node)=$value"
        }
        if {[llength $lines] < 5} { bench::fail "bias state: the operating point gave [llength $lines] pump and bias nodes" }

        # The ring's bias filter settles over 600 ns, so a run from zero
        # would drift through its whole length. Its level is the diode's,
        # read from the stand-in diode, and body sets it with the start-up
        # delay of kc_vco long past, so the 0.1 ns of PWREN low cannot park
        # it.
        if {$filter} {
            if {![regexp -line {^\s*ibias_vco\s*=\s*(\S+)\s*$} $text -> diode] || ![measure::is_number $diode]} {
                bench::fail "bias state: the operating point gave no IBIAS_VCO"
            }
            set filter_level $diode
            lappend lines "v(ibias_vco)=$diode" \
                "v(xvco.delay)=[bench::vdd]" "v(xvco.bfastb)=[bench::vdd]"
        }
        set state($key) ".ic [join $lines]"
    }
    return $state($key)
}

# Offset of the bias filter from the diode after the start of a run from
# uic, read from 1 to 1.5 ns of a probe of a deck of the same variant
proc loop::filter_probe {variant settings ic} {
    variable filter_offset
    dict set filter_offset $variant 0.0
    set name filter_probe_$variant
    set text [body $name $variant $settings $ic 1.5e-9 {}]
    set table [file join $bench::dir $name.txt]
    set vectors "v(xvco.filter) v(ibias_vco)"
    if {![regsub -line {^\.save .*$} $text ".save $vectors" text] || ![regsub -line {^wrdata .*$} $text "wrdata $table $vectors" text]} {
        bench::fail "filter probe: the deck has no .save or wrdata line"
    }
    bench::transient $name "loop bench: bias filter at the start, $variant" $text 600
    set offset [filter_offset [measure::read_table $table] 1.0e-9]
    dict set filter_offset $variant $offset
    bench::note [format "bias filter %+.2f mV off the diode after the start of the %s deck, so it starts that much lower" [expr {$offset * 1e3}] $variant]
    return $offset
}

# Mean of the filter less the diode from time from to the end of the table
proc loop::filter_offset {data from} {
    foreach name {time v(xvco.filter) v(ibias_vco)} {
        if {![dict exists $data $name]} { bench::fail "filter probe: the table has no column $name" }
    }
    set times [dict get $data time]
    set to [lindex $times end]
    if {$from >= $to} { bench::fail "filter probe: the table ends before [expr {$from * 1e9}] ns" }
    if {[catch {
        set difference [lmap a [dict get $data v(xvco.filter)] b [dict get $data v(ibias_vco)] { expr {$a - $b} }]
        measure::mean $times $difference $from $to
    } offset]} { bench::fail "filter probe: $offset" }
    return $offset
}

# CK rising edge to FB rising edge
proc loop::divider_delay {run} {
    variable tstart
    set delays {}
    set ck [dict get $run ck]
    foreach edge [dict get $run fb] {
        if {$edge < $tstart} continue
        set before ""
        foreach clock $ck {
            if {$clock < $edge} { set before $clock } else { break }
        }
        if {$before ne ""} { lappend delays [expr {$edge - $before}] }
    }
    if {[llength $delays] == 0} { bench::fail "no FB edge after [expr {$tstart * 1e9}] ns" }
    set sum 0.0
    foreach delay $delays { set sum [expr {$sum + $delay}] }
    return [expr {$sum / [llength $delays]}]
}

# Reference source delay that puts a REF edge at the detector lag ahead of
# an FB edge expected at fb_edge
proc loop::reference_time {fb_edge lag path} {
    return [expr {$fb_edge - $lag - $path}]
}

proc loop::cycle_edges {run first count} {
    set edges [lrange [dict get $run ref] $first [expr {$first + $count}]]
    if {[llength $edges] < $count + 1} { bench::fail "the run holds [llength $edges] of [expr {$count + 1}] reference edges" }
    return $edges
}

# In lock a CK edge lies within a few picoseconds of each REF edge, because
# FB lags by about the divider's own delay. Every cycle boundary is
# therefore moved from its REF edge by the same amount, to the middle of
# the CK period after the CK edge nearest to it on average, so that no edge
# is counted in the wrong cycle.
proc loop::count_error {run n first count} {
    set edges [cycle_edges $run $first $count]
    set ck [dict get $run ck]
    if {[llength $ck] < 2} { bench::fail "the run shows [llength $ck] CK edges" }
    set ck_period [expr {([lindex $ck end] - [lindex $ck 0]) / ([llength $ck] - 1)}]
    set sum 0.0
    foreach edge $edges {
        set index [lsearch -sorted -real -bisect $ck $edge]
        set nearest [lindex $ck [expr {max($index, 0)}]]
        if {$index + 1 < [llength $ck] && ($index < 0 || [lindex $ck $index+1] - $edge < $edge - $nearest)} {
            set nearest [lindex $ck $index+1]
        }
        set sum [expr {$sum + $nearest - $edge}]
    }
    set shift [expr {$sum / [llength $edges] + $ck_period / 2.0}]
    set boundaries {}
    foreach edge $edges { lappend boundaries [expr {$edge + $shift}] }
    set worst 0
    foreach start [lrange $boundaries 0 end-1] stop [lrange $boundaries 1 end] {
        set cycles 0
        foreach clock $ck {
            if {$clock >= $start && $clock < $stop} { incr cycles }
        }
        set worst [expr {max($worst, abs($cycles - $n))}]
    }
    return $worst
}

# Charge the pumps put on C1 and C2 in each cycle, against the phase error
# measured from the loop's own lock point. The pump's mismatch and leakage
# put that point a few picoseconds off zero, and within that offset the
# pump rightly pushes toward it.
# The lock point comes from the settling run, whose oscillator and divider
# are behavioural, so it can sit a few picoseconds from the transistor
# loop's own. That one is where a straight line through the cycles'
# charges against their errors crosses zero. A cycle whose error lies
# between the two points is not judged, because either sign is right for
# it; every other cycle must move the control voltage toward both.
proc loop::wrong_corrections {run first count {lock_point 0}} {
    set c1 [expr {3e-12 * [bench::param cscale]}]
    set c2 [expr {0.1e-12 * [bench::param cscale]}]
    set edges [cycle_edges $run $first $count]
    set errors [lrange [dict get $run errors] $first [expr {$first + $count - 1}]]
    set times [dict get $run times]
    set charges {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend charges [measure::filter_charge $times [dict get $run vc1] [dict get $run vctrl] $c1 $c2 \
            [expr {$start - 0.5e-9}] [expr {$stop - 0.5e-9}]]
    }
    set zero [zero_charge_error $errors $charges]
    if {$zero eq ""} {
        bench::note "the charges do not rise along a line with the error, so only the lock point [format %.2f [expr {$lock_point * 1e12}]] ps is used"
    } else {
        bench::note [format "zero-charge error %.2f ps on transistors, lock point %.2f ps from the settling run" \
            [expr {$zero * 1e12}] [expr {$lock_point * 1e12}]]
    }

    set wrong 0
    set index 0
    foreach error $errors charge $charges {
        bench::note [format "cycle %2d: FB lag %7.2f ps, charge %+8.3f fC" [incr index] [expr {$error * 1e12}] [expr {$charge * 1e15}]]
        if {($error - $lock_point) * $charge >= 0} continue
        if {$zero ne "" && ($error - $zero) * $charge >= 0} continue
        incr wrong
    }
    return $wrong
}

# Error at which a least-squares line through charge against error crosses
# zero, or empty where the charge does not rise with the error along a
# line (r squared below 0.9)
proc loop::zero_charge_error {errors charges} {
    set count [llength $errors]
    if {$count < 2 || [llength $charges] != $count} { bench::fail "zero-charge fit: $count errors and [llength $charges] charges" }
    foreach value [concat $errors $charges] {
        if {![string is double -strict $value] || [catch {expr {$value + 0.0}}]} { bench::fail "zero-charge fit: '$value' is not a number" }
    }
    if {[llength [lsort -unique -real $errors]] < 2} { return "" }
    set fit [measure::line $errors $charges]
    if {[dict get $fit slope] <= 0 || [dict get $fit r2] < 0.9} { return "" }
    return [dict get $fit zero]
}

proc loop::power {run vdd first count} {
    set edges [cycle_edges $run $first $count]
    return [measure::mean_power [dict get $run times] [dict get $run idd] $vdd [lindex $edges 0] [lindex $edges end]]
}

proc loop::step_error {reference other step} {
    set a [dict get $reference errors]
    set b [dict get $other errors]
    set count [expr {min([llength $a], [llength $b])}]
    if {$count < 10} { bench::fail "too few cycles to compare step responses" }
    set worst 0.0
    foreach x [lrange $a 0 $count-1] y [lrange $b 0 $count-1] {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return [expr {100.0 * $worst / $step}]
}

# Mean phase error over the last ten cycles of a run
proc loop::lock_point {errors} {
    if {[llength $errors] < 10} { bench::fail "a lock point needs ten cycles, the run gives [llength $errors]" }
    set sum 0.0
    foreach error [lrange $errors end-9 end] {
        if {![measure::is_number $error]} { bench::fail "phase error '$error' is not a number" }
        set sum [expr {$sum + $error}]
    }
    return [expr {$sum / 10.0}]
}

# Largest difference of the per-cycle corrections e[n] - e[n+1] of model
# and transistors over the first count cycles, in percent of the transistor
# correction. The corrections are the same about any lock point.
proc loop::correction_error {transistor model {count 4}} {
    foreach what {transistor model} errors [list $transistor $model] {
        if {[llength $errors] < $count + 1} {
            bench::fail "the $what run gives [llength $errors] phase errors, [expr {$count + 1}] are needed"
        }
        foreach error [lrange $errors 0 $count] {
            if {![measure::is_number $error]} { bench::fail "$what phase error '$error' is not a number" }
        }
    }
    set worst 0.0
    for {set n 0} {$n < $count} {incr n} {
        set own [expr {[lindex $transistor $n] - [lindex $transistor $n+1]}]
        set other [expr {[lindex $model $n] - [lindex $model $n+1]}]
        if {abs($own) < 0.1e-12} { bench::fail "the transistor correction in cycle [expr {$n + 1}] is below 0.1 ps" }
        set difference [expr {100.0 * abs($other - $own) / abs($own)}]
        bench::note [format "cycle %d: correction %6.2f ps on transistors, %6.2f ps in the model, %5.1f%% apart" \
            [expr {$n + 1}] [expr {$own * 1e12}] [expr {$other * 1e12}] $difference]
        set worst [expr {max($worst, $difference)}]
    }
    return $worst
}

# Settling run against the model, then the ten cycles against the model
# about their own lock points, as two gnuplot data blocks
proc loop::write_trace {path settling model cycles steps lock_point model_point} {
    set handle [open $path w]
    puts $handle "# time_ns transistor_ps model_ps vctrl_v"
    set a [dict get $settling errors]
    set b [dict get $model errors]
    set edges [dict get $settling ref]
    set tref [dict get $settling tref]
    set count [expr {min([llength $a], [llength $b])}]
    for {set k 0} {$k < $count} {incr k} {
        set edge [lindex $edges $k]
        set vctrl [measure::sample [dict get $settling times] [dict get $settling vctrl] [expr {$edge - 0.5e-9}]]
        puts $handle [format "%.3f %.3f %.3f %.5f" [expr {($edge - $tref) * 1e9}] \
            [expr {[lindex $a $k] * 1e12}] [expr {[lindex $b $k] * 1e12}] $vctrl]
    }
    puts $handle "\n\n# cycle transistor_ps model_ps"
    set a [dict get $cycles errors]
    set b [dict get $steps errors]
    set count [expr {min([llength $a], [llength $b], 11)}]
    for {set k 0} {$k < $count} {incr k} {
        puts $handle [format "%d %.3f %.3f" $k [expr {([lindex $a $k] - $lock_point) * 1e12}] \
            [expr {([lindex $b $k] - $model_point) * 1e12}]]
    }
    close $handle
}

# FB edge of the transistor deck expected at vstart, from the slice run at
# vlock: the first edge after tstart, moved as the oscillator phase scales
# with the new frequency from power-up on. An edge wanted later than the
# slice is carried on from its last edge in whole FB periods.
proc loop::expected_edge {slice vlock vstart kvco f_slice {after ""}} {
    variable tstart
    variable codes
    set edges {}
    foreach edge [dict get $slice fb] {
        if {$edge > $tstart} { lappend edges $edge }
    }
    if {[llength $edges] == 0} { bench::fail "the slice shows no FB edge after [expr {$tstart * 1e9}] ns" }
    set f_new [expr {$f_slice + $kvco * ($vstart - $vlock)}]
    set origin 0.1e-9
    if {$after eq ""} {
        return [expr {$origin + ([lindex $edges 0] - $origin) * $f_slice / $f_new}]
    }
    set edge [expr {$origin + ([lindex $edges end] - $origin) * $f_slice / $f_new}]
    set fb_period [expr {[dict get $codes n] / $f_new}]
    while {$edge <= $after} { set edge [expr {$edge + $fb_period}] }
    return $edge
}

# The whole behavioural loop from a preset and a phase error. The model
# writes its own step limit into the tran line, which is taken over by the
# ladder here.
proc loop::model_job {name behaviour vctrl lag duration} {
    variable codes
    set table [file join $bench::dir $name.txt]
    set body [model::loop_body n [dict get $codes n] f0 [dict get $behaviour f0] kvco [dict get $behaviour kvco] \
        vref [dict get $behaviour vref] k2 [dict get $behaviour k2] ip [dict get $behaviour ip] \
        tdelay [dict get $behaviour tdelay] cin [dict get $behaviour cin] vdd [bench::vdd] \
        rscale [bench::param rscale] cscale [bench::param cscale] vctrl $vctrl phase_error $lag \
        tstop $duration table $table]
    if {![regsub -line {^tran \S+ (\S+) 0 \S+$} $body {tran %limit% \1 0 %limit%} body]} {
        bench::fail "the model deck has no tran line"
    }
    return [list $name "loop bench: $name, behavioural model" $body 1800 loop::model_result ""]
}

proc loop::model_result {name cost} {
    return [dict merge $cost [dict create errors [model::phase_errors [file join $bench::dir $name.txt]]]]
}
