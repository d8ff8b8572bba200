# ---------------------------------------------------------------------------
# shot.tcl    detector single shot, lock window and reset
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib shot.tcl]

bench::setup
set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]

set period 4e-9
set edge   20e-12
set settle 0.1e-9

# Operating point by source stepping alone. Direct iteration does not
# converge on the detector, and with the gmin stepping that ngspice tries
# next a deck took about 500 iterations at tt and 1400 at ff, against 75
# to 250 by source stepping, which finds the same point. ff and cold runs
# keep itl1=1000, and cold runs need the shunt on every node.
set cold [bench::cold]
set iterations "noopiter gminsteps=0"
if {[bench::corner] eq "ff" || $cold} { append iterations " itl1=1000" }
if {$cold} { append iterations " rshunt=[bench::shunt]" }

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Clock through an inverter pair, with its first rising edge at rise and
# each rising edge after a low phase of low. A clock that starts high
# falls one low phase before that edge.
proc clock_lines {name node rise high low cycle} {
    global vdd edge
    if {$high} {
        set waveform "PULSE($vdd 0 [expr {$rise - $low}] $edge $edge [expr {$low - $edge}] $cycle)"
    } else {
        set waveform "PULSE(0 $vdd $rise $edge $edge [expr {$cycle - $low - $edge}] $cycle)"
    }
    return [bench::driver $name $node $waveform -cells {INVx1_ASAP7_75t_L INVx1_ASAP7_75t_L} -resistance 1k]
}

# One transient: first REF edge, FB offset, and PFDEN and SSARM as
# {initial time level ...}. Options are -cycle and -low for the clocks'
# period and low phase (half the period unless given), and -select 1 with
# -tsel and -t0p levels for a deck that reads TP. Other decks leave out
# the test select and its drivers.
proc case_deck {name rise high offset pfden ssarm stop args} {
    global period
    set options [dict merge [list -cycle $period -select 0 -tsel {0} -t0p {0}] $args]
    dict for {key value} $options {
        if {$key ni {-cycle -low -select -tsel -t0p}} { bench::fail "case_deck $name: unknown option $key" }
    }
    set cycle [dict get $options -cycle]
    set low [expr {[dict exists $options -low] ? [dict get $options -low] : $cycle / 2.0}]
    set select [dict get $options -select]

    set vectors {v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(upss) v(phok) i(vdetector)}
    set lines [list \
        [string trim ".option method=trap $::iterations"] \
        "Vsupply VDD 0 {vdd}" \
        "Vground VSS 0 0" \
        "Vdetector VDD_PFD 0 {vdd}" \
        "" \
        "* clocks" \
        [clock_lines ref REF $rise $high $low $cycle] \
        [clock_lines fb FB [expr {$rise + $offset}] $high $low $cycle] \
        "" \
        "* controls" \
        [bench::driver pfden PFDEN [bench::level $pfden]] \
        [bench::driver ssarm SSARM [bench::level $ssarm]]]
    if {$select} {
        lappend lines \
            [bench::driver tsel TSEL [bench::level [dict get $options -tsel]]] \
            [bench::driver t0p T0P [bench::level [dict get $options -t0p]]]
        lappend vectors v(t0p) v(tp)
    }
    lappend lines \
        "" \
        "* blocks" \
        "Xpfd REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD_PFD VSS kc_pfd"
    if {$select} { lappend lines "Xtsel UPSS T0P TSEL TP VDD VSS kc_tsel" }
    lappend lines \
        "" \
        "* loads: pump switch gates, logic input" \
        "Xload_up VSS VDD UP load_up INVx1_ASAP7_75t_L" \
        "Xload_upb VSS VDD UPB load_upb INVx1_ASAP7_75t_L" \
        "Xload_dn VSS VDD DN load_dn INVx1_ASAP7_75t_L" \
        "Xload_dnb VSS VDD DNB load_dnb INVx1_ASAP7_75t_L" \
        "Xload_phok VSS VDD PHOK load_phok INVx1_ASAP7_75t_L"
    if {$select} { lappend lines "" "* load: test pump switch" "Ctp TP VSS 2f" }
    lappend lines \
        "" \
        ".save $vectors" \
        ".tran 1p [format %.6g $stop] 0 %limit%" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata [file join $bench::dir $name.txt] $vectors" \
        ".endc"
    return [run_case $name [join $lines "\n"]]
}

proc run_case {name body} {
    bench::transient $name "shot bench, $name" $body
    return [measure::read_table [file join $bench::dir $name.txt]]
}

# ---------------------------------------------------------------------------
# Single shot
# ---------------------------------------------------------------------------
# The clocks start high and SSARM rises after their falling edge, so the
# shot is taken on the first rising edges. FB may still be high when SSARM
# rises, as in the self-test, and its flip-flop must wait for a fresh edge.
# PFDEN stays low, so UP and DN must stay low too. TSEL is high, as in a
# PULSE window, so the shot reaches TP.

# REF rises 1 ns after SSARM, and FB falls at least 0.2 ns before that.
# REF stays high until 0.3 ns after FB rises, as in the self-test, where
# the offset is under half the period. Keep the 1 ns, because the
# detector settles slowly after SSARM: a REF edge 0.35 ns after it read
# UPSS 0.2 ps wider at ss.
set clock_fall 0.05e-9
set arm 0.1e-9
set upss_error 0.0
set offsets_ps {}
foreach t0 {200 400} {
    foreach count {0 1 2 3} { lappend offsets_ps [expr {$t0 * $count}] }
}
set offsets_ps [lsort -unique -integer $offsets_ps]

# One shot runs a second cycle to show that no second shot follows. The
# 200 ps shot does, because its cycle is the shortest of those that give
# a pulse.
set second_cycle_ps 200
foreach offset_ps $offsets_ps {
    set offset [expr {$offset_ps * 1e-12}]
    set shot_edge [expr {max($arm + 1e-9, $clock_fall + $offset + 0.2e-9)}]
    set low [expr {$shot_edge - $clock_fall}]
    set shot_cycle [expr {$low + $offset + 0.3e-9}]

    set stop [expr {$shot_edge + $offset + 0.2e-9}]
    if {$offset_ps == $second_cycle_ps} { set stop [expr {$stop + $shot_cycle}] }

    set table [case_deck shot_$offset_ps $shot_edge 1 $offset {0} [list 0 $arm 1] $stop \
        -low $low -cycle $shot_cycle -select 1 -tsel {1}]
    set ref_rise [edge_after $table v(ref) rise [expr {$shot_edge - 0.5e-9}]]
    set fb_rise [edge_after $table v(fb) rise [expr {$ref_rise - 0.5e-9}]]
    set measured [expr {$fb_rise - $ref_rise}]
    if {[llength [pulses $table v(up) $settle]] || [llength [pulses $table v(dn) $settle]]} {
        bench::fail "UP or DN pulses with PFDEN low at an offset of $offset_ps ps"
    }
    set shots [pulses $table v(upss) $settle]
    if {[llength $shots] > 1} { bench::fail "UPSS pulses [llength $shots] times at an offset of $offset_ps ps" }
    set width 0.0
    if {[llength $shots] == 1} {
        lassign [lindex $shots 0] rise fall
        set width [expr {$fall - $rise}]
    }
    set tp_shots [pulses $table v(tp) $settle]
    set tp_width 0.0
    if {[llength $tp_shots] == 1} {
        lassign [lindex $tp_shots 0] tp_rise tp_fall
        set tp_width [expr {$tp_fall - $tp_rise}]
        set shot_delays [list [expr {$tp_rise - $rise}] [expr {$tp_fall - $fall}]]
    }

    set error [expr {abs($width - $measured) * 1e12}]
    if {$error > $upss_error} { set upss_error $error }
    bench::note [format "offset %4d ps: REF to FB %7.2f ps, UPSS %7.2f ps, TP %7.2f ps" \
        $offset_ps [expr {$measured * 1e12}] [expr {$width * 1e12}] [expr {$tp_width * 1e12}]]
}
bench::figure upss_error_ps $upss_error

# T0P path through the select with TSEL low, as in an N_CAL window,
# against the UPSS path above
set table [case_deck select 0.3e-9 0 0 {0} {0} 0.75e-9 -select 1 -tsel {0} -t0p {0 0.3e-9 1 0.6e-9 0}]
lassign [lindex [pulses $table v(t0p) $settle] 0] rise fall
lassign [lindex [pulses $table v(tp) $settle] 0] tp_rise tp_fall
if {$tp_fall eq ""} { bench::fail "no TP pulse from T0P" }
bench::note [format "select delay rise/fall: UPSS to TP %.2f/%.2f ps, T0P to TP %.2f/%.2f ps" \
    [expr {[lindex $shot_delays 0] * 1e12}] [expr {[lindex $shot_delays 1] * 1e12}] \
    [expr {($tp_rise - $rise) * 1e12}] [expr {($tp_fall - $fall) * 1e12}]]

# ---------------------------------------------------------------------------
# Lock window
# ---------------------------------------------------------------------------
# PHOK is read as the logic reads it, at the REF rising edge after one
# detector cycle. PHOK has settled 0.3 ns after the first edge at every
# corner, so these decks run a 1.6 ns cycle in place of 4 ns. A PHOK edge
# after the REF fall would void that, and stops the bench. The detector
# power is taken back to 4 ns by adding the quiet stretch before the
# falling edges for the rest of the period.

set first 0.3e-9
set cycle 1.6e-9
set enable [list 0 0.1e-9 1]
foreach {name offset} {phok_lead150 -150e-12 phok_lag150 150e-12 phok_lag25 25e-12} {
    set table [case_deck $name $first 0 $offset $enable {0} [expr {$first + $cycle + 0.1e-9}] -cycle $cycle]
    set ref_fall [edge_after $table v(ref) fall $first]
    set read [edge_after $table v(ref) rise $ref_fall]
    set level [value_at $table v(phok) $read]
    set moved [last_edge $table v(phok) $read]
    if {$moved ne "" && $moved > $ref_fall} {
        bench::fail [format "$name: PHOK moves at %.3f ns, after the REF fall at %.3f ns" [expr {$moved * 1e9}] [expr {$ref_fall * 1e9}]]
    }
    bench::note [format "$name: PHOK last moves at %s, read at %.3f ns" \
        [expr {$moved eq "" ? "no time" : [format "%.3f ns" [expr {$moved * 1e9}]]}] [expr {$read * 1e9}]]
    bench::figure $name [expr {$level > $half ? 1 : 0}] %d
    if {$name ne "phok_lag25"} continue

    set power [stretched_power [measure::column $table time] [measure::column $table i(vdetector)] $vdd \
        [expr {$first - 0.1e-9}] [expr {$first + $cycle - 0.1e-9}] $period \
        [expr {$first + $cycle / 2.0 - 0.2e-9}] [expr {$first + $cycle / 2.0}]]
}

# ---------------------------------------------------------------------------
# Reset width and dead zone
# ---------------------------------------------------------------------------

set nets {}
foreach offset_ps {-5 -2 0 2 5} {
    set table [case_deck lock_$offset_ps $first 0 [expr {$offset_ps * 1e-12}] $enable {0} [expr {$first + 0.2e-9}]]
    lassign [lindex [pulses $table v(up) $settle] 0] up_rise up_fall
    lassign [lindex [pulses $table v(dn) $settle] 0] dn_rise dn_fall
    if {$up_fall eq "" || $dn_fall eq ""} { bench::fail "no UP or DN pulse at an offset of $offset_ps ps" }
    set net [expr {(($up_fall - $up_rise) - ($dn_fall - $dn_rise)) * 1e12}]
    lappend nets $net
    bench::note [format "offset %3d ps: UP %6.2f ps, DN %6.2f ps, net %6.2f ps" $offset_ps \
        [expr {($up_fall - $up_rise) * 1e12}] [expr {($dn_fall - $dn_rise) * 1e12}] $net]
    if {$offset_ps != 0} continue

    set overlap [expr {(min($up_fall, $dn_fall) - max($up_rise, $dn_rise)) * 1e12}]
    set skew 0.0
    foreach bar {upb dnb} rise [list $up_rise $dn_rise] fall [list $up_fall $dn_fall] {
        set bar_fall [edge_after $table v($bar) fall [expr {$rise - 50e-12}]]
        set bar_rise [edge_after $table v($bar) rise [expr {$fall - 50e-12}]]
        set skew [expr {max($skew, abs($bar_fall - $rise), abs($bar_rise - $fall))}]
    }
}
bench::figure reset_width_ps $overlap
set monotonic 1
foreach lower [lrange $nets 0 end-1] upper [lrange $nets 1 end] {
    if {$upper <= $lower} { set monotonic 0 }
}
bench::figure deadzone_ok $monotonic %d
bench::note [format "complement skew %.2f ps, detector power %.1f uW at 250 MHz, 25 ps lag" \
    [expr {$skew * 1e12}] [expr {$power * 1e6}]]
bench::cpu_note
bench::cpu_total_note
