# ---------------------------------------------------------------------------
# blocks.tcl    block figures for the model at one corner
# ---------------------------------------------------------------------------

namespace eval blocks {
    variable here [file dirname [file normalize [info script]]]

    variable fref         250e6
    variable dividers     {10 11 12 13 14 15 16 17 18 19 20}
    variable vref         0.35
    variable vpre         0.25
    variable voltages     {0.25 0.35 0.45}
    variable search_set   {1 2 4 8 12 16 24}
    variable first_settle 1.6e-9
    variable step_settle  0.75e-9
    variable periods      2.2
    variable edge         20e-12
    variable timeout      900

    # Window sizes for the search set come from this tt period at VPRE,
    # stretched 1.3 times so that the slow corner still shows its edges
    variable guess_base   143e-12
    variable guess_slope  14.4e-12
    variable guess_margin 1.3
    variable refit_margin 1.1

    variable pump_v       0.35
    variable pump_code    8
    variable coarse_step  1.46
    variable fine_step    1.10
    variable test_ratio   16
    variable pump_n       16
    variable widths       {1 2 3 4}

    variable spent [dict create]

    # Running level of the ring supply VR, clamped in the operating point
    # of every oscillator run once measured. A ring held stopped puts VR
    # near VDD, and its fall at the start couples into the filtered header
    # gate, which then holds the ring about 0.7% fast over the filter's
    # 600 ns (design notes 38.7).
    variable ring_level ""
}

# ---------------------------------------------------------------------------
# Libraries
# ---------------------------------------------------------------------------
# The oscillator fixture lives in the vco bench, which must be sourced at
# the top level. Sourcing it also sources bench.tcl again, which clears the
# bench folder, so that is put back. The divider and detector libraries
# share proc names and are kept apart in namespaces of their own.

apply {{} {
    set here $::blocks::here
    set dir [expr {[info exists ::bench::dir] ? $::bench::dir : ""}]
    set cpu [expr {[info exists ::bench::total_cpu] ? $::bench::total_cpu : 0.0}]
    foreach file {bench.tcl measure.tcl loop.tcl testpump.tcl} {
        uplevel #0 [list source [file join $here $file]]
    }
    if {[info procs ::fixture] eq ""} {
        uplevel #0 [list source [file join $here .. vco.tcl]]
    }
    set ::bench::dir $dir
    set ::bench::total_cpu $cpu
    namespace eval ::blocks::div [list source [file join $here div.tcl]]
    namespace eval ::blocks::shot [list source [file join $here shot.tcl]]
}}

# ---------------------------------------------------------------------------
# Bookkeeping
# ---------------------------------------------------------------------------

proc blocks::charge {part cpu} {
    variable spent
    if {![string is double -strict $cpu]} { set cpu 0 }
    if {![dict exists $spent $part]} { dict set spent $part 0.0 }
    dict set spent $part [expr {[dict get $spent $part] + $cpu}]
}

# Transient through the ladder, with its CPU put against a part
proc blocks::transient {part name title body} {
    variable timeout
    set before [bench::cpu_now]
    set text [bench::transient $name $title $body $timeout]
    charge $part [expr {[bench::cpu_now] - $before}]
    return $text
}

# ---------------------------------------------------------------------------
# Two lanes
# ---------------------------------------------------------------------------
# Each command runs in a tclsh of its own, so that two ngspice runs go side
# by side (KC_MODEL_JOBS=1 runs them one after the other). A lane prints its
# notes, then its result and its CPU by part on lines of their own. A lane
# that fails ends the bench with its message.

proc blocks::lanes {commands} {
    variable here
    variable ring_level
    if {[llength $commands] > 2} { bench::fail "at most two lanes, not [llength $commands]" }
    set width [bench::width KC_MODEL_JOBS 2]
    set channels {}
    set outputs {}
    set index 0
    foreach command $commands {
        incr index
        if {$bench::dir eq ""} { bench::fail "the lanes have no run folder: call bench::setup first" }
        set script [file join $bench::dir lane_$index.tcl]
        set handle [open $script w]
        puts $handle [list source [file join $here bench.tcl]]
        puts $handle [list source [file join $here blocks.tcl]]
        puts $handle "bench::setup"
        puts $handle [list set blocks::ring_level $ring_level]
        puts $handle "set result \[$command\]"
        puts $handle {puts "blocks-result [list $result]"}
        puts $handle {puts "blocks-cpu [list $blocks::spent]"}
        close $handle
        set channel [open "|[list [info nameofexecutable] $script] 2>@1" r]
        if {$width > 1} {
            lappend channels $channel
            continue
        }
        set text [read $channel]
        lappend outputs [list [catch {close $channel}] $text]
    }

    foreach channel $channels {
        set text [read $channel]
        lappend outputs [list [catch {close $channel}] $text]
    }

    set results {}
    set index 0
    foreach output $outputs {
        incr index
        lassign $output status text
        set result ""
        set found 0
        set lines {}
        foreach line [split $text "\n"] {
            if {[string match "blocks-result *" $line]} {
                set result [lindex [string range $line 14 end] 0]
                set found 1
            } elseif {[string match "blocks-cpu *" $line]} {
                dict for {part cpu} [lindex [string range $line 11 end] 0] { charge $part $cpu }
            } elseif {$line ne ""} {
                if {![string match "bench: *" $line]} { puts $line }
                lappend lines $line
            }
        }
        if {$status || !$found} {
            set reason [lsearch -inline -glob $lines "bench: *"]
            if {$reason eq ""} { set reason [lindex [lsearch -all -inline -not -glob $lines "# *"] 0] }
            bench::fail "lane $index ([lindex [lindex $commands $index-1] 0]) failed: $reason"
        }
        lappend results $result
    }
    return $results
}

# ---------------------------------------------------------------------------
# Oscillator runs
# ---------------------------------------------------------------------------
# One transient steps through several bands and control voltages without a
# restart, because the ring and its bias node take about 1 ns to settle
# from the operating point but only a few periods after a step. Each
# segment is {band v period}, with the period a guess used only to size the
# window.

proc blocks::schedule {segments} {
    variable first_settle
    variable step_settle
    variable periods
    set windows {}
    set time 0.0
    foreach segment $segments {
        lassign $segment band v period
        set settle [expr {$time == 0.0 ? $first_settle : $step_settle}]
        set from [expr {$time + $settle}]
        set to [expr {$from + $periods * $period}]
        lappend windows [list $band $v $time $from $to]
        set time $to
    }
    return $windows
}

# Piecewise-linear source points, a level each window, switching with an edge
proc blocks::steps {windows level} {
    variable edge
    set points {}
    set previous ""
    foreach window $windows {
        lassign $window band v start
        set value [{*}$level $band $v]
        if {$previous eq ""} {
            lappend points 0 $value
        } elseif {$value != $previous} {
            lappend points [format %.6g $start] $previous [format %.6g [expr {$start + $edge}]] $value
        }
        set previous $value
    }
    if {[llength $points] == 2} { lappend points 1 [lindex $points 1] }
    return "pwl([join $points { }])"
}

proc blocks::control_level {band v} { return $v }

# The fixture's band sources carry the complement of each bit
proc blocks::band_level {bit band v} {
    return [expr {(($band >> $bit) & 1) ? 0 : [bench::vdd]}]
}

proc blocks::oscillator_deck {name windows {vectors v(ckp)}} {
    variable ring_level
    set first [lindex $windows 0 0]
    set body [fixture [steps $windows blocks::control_level] $first]
    for {set bit 0} {$bit < 5} {incr bit} {
        set source [steps $windows [list blocks::band_level $bit]]
        if {![regsub -line "^vb$bit\\s+BN$bit\\s+0\\s.*\$" $body "vb$bit BN$bit 0 $source" body]} {
            bench::fail "the oscillator fixture has no source for band bit $bit"
        }
    }
    set preset {}
    foreach stage {1 2 3 4} { lappend preset "v(xv.op$stage)=[bench::vdd]" "v(xv.on$stage)=0" }
    if {$ring_level ne ""} { lappend preset "v(xv.vr)=$ring_level" }
    set stop [lindex $windows end 4]
    append body "\n.ic [join $preset]" \
        "\n.save $vectors" \
        "\n.tran 1p [format %.6g $stop] 0 %limit%" \
        "\n.control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata $name.txt $vectors\nrusage everything\n.endc"
    return $body
}

# Ring supply of a running ring at VREF in the middle band, over its
# frequency window
proc blocks::ring_supply {} {
    variable vref
    variable ring_level
    set ring_level ""
    set windows [schedule [list [list 16 $vref [dict get [first_guesses 16] 16]]]]
    blocks::transient oscillator ring_supply "ring supply at band 16, $vref V" \
        [oscillator_deck ring_supply $windows "v(ckp) v(xv.vr)"]
    set table [measure::read_table [file join $bench::dir ring_supply.txt]]
    set times [measure::column $table time]
    set from [lindex $windows 0 3]
    if {[catch {measure::mean $times [measure::column $table v(xv.vr)] $from [lindex $times end]} level]} {
        bench::fail "ring supply: $level"
    }
    set ring_level [format %.4f $level]
    bench::note "ring supply $ring_level V at band 16 and $vref V, the start level of VR in the oscillator runs"
    return $ring_level
}

# Frequency in a window, rising and falling edges averaged. A window of
# 2.2 periods always holds one whole period of each. The bias node settles
# with a time constant of about 0.2 ns after a step, so a long settle with
# one period read beats a short one with three.
proc blocks::window_frequency {times values level from to} {
    set frequencies {}
    foreach direction {rise fall} {
        set edges {}
        foreach edge [measure::crossings $times $values $level $direction] {
            if {$edge > $from && $edge < $to} { lappend edges $edge }
        }
        if {[llength $edges] < 2} {
            error "[llength $edges] $direction edges from [format %.3f [expr {$from * 1e9}]] to [format %.3f [expr {$to * 1e9}]] ns, 2 needed"
        }
        lappend frequencies [measure::frequency $edges]
    }
    return [expr {([lindex $frequencies 0] + [lindex $frequencies 1]) / 2.0}]
}

# Frequencies of every window as {band v f}
proc blocks::window_frequencies {table windows level} {
    set times [measure::column $table time]
    set clock [measure::column $table v(ckp)]
    set found {}
    foreach window $windows {
        lassign $window band v start from to
        if {[catch {window_frequency $times $clock $level $from $to} frequency]} {
            bench::fail "band $band at $v V: $frequency"
        }
        lappend found [list $band $v $frequency]
    }
    return $found
}

# One lane of oscillator runs; returns {band v f} for every segment
proc blocks::oscillator_lane {name segments} {
    set windows [schedule $segments]
    blocks::transient oscillator $name "oscillator bands, $name" [oscillator_deck $name $windows]
    set table [measure::read_table [file join $bench::dir $name.txt]]
    return [window_frequencies $table $windows [expr {[bench::vdd] / 2.0}]]
}

# Segments for bands at every voltage not yet simulated in the table, in
# alternating order so that a band change seldom comes with a control step
proc blocks::segments {bands voltages guesses {table {}}} {
    set segments {}
    set order $voltages
    foreach band $bands {
        set last ""
        foreach v $order {
            if {[dict exists $table $band $v] && [lindex [dict get $table $band $v] 1]} continue
            lappend segments [list $band $v [dict get $guesses $band]]
            set last $v
        }
        if {$last ne "" && $last != [lindex $order 0]} { set order [lreverse $order] }
    }
    return $segments
}

# Bands split into two lanes of about equal simulated time
proc blocks::share {bands guesses} {
    set lanes {{} {}}
    set loads {0 0}
    foreach band [lsort -command [list blocks::by_guess $guesses] $bands] {
        set lane [expr {[lindex $loads 0] <= [lindex $loads 1] ? 0 : 1}]
        lset lanes $lane [concat [lindex $lanes $lane] $band]
        lset loads $lane [expr {[lindex $loads $lane] + [dict get $guesses $band]}]
    }
    return [list [lsort -integer [lindex $lanes 0]] [lsort -integer [lindex $lanes 1]]]
}

proc blocks::by_guess {guesses a b} {
    return [expr {[dict get $guesses $a] < [dict get $guesses $b] ? 1 : -1}]
}

# ---------------------------------------------------------------------------
# Band interpolation
# ---------------------------------------------------------------------------
# At VPRE the period is taken as nearly linear in the bank capacitance,
# T = a + sum b_k bit_k + c code^2, with one weight for each of the five
# binary bank bits and a small curvature, because the stage delay grows a
# little faster than its load. The fit is by least squares over every band
# simulated there, so it needs seven bands that separate every bit and the
# curvature. A band left out also takes the fit's error at the nearest
# simulated band on each side, interpolated in code. At the other control voltages the ratio of
# the period to that at VPRE is interpolated in code between the bands
# simulated at both, and held beyond the last of them. A simulated band
# keeps its own figure.
#
# Checked once at tt against a run of the 22 other bands, the rule is
# within 0.44% in frequency and 1.2% in Kvco for bands 5 to 18, 0.8% and
# 2.7% for bands 19 to 31, and 3.5% and 17% for bands 0 to 4, which all lie
# above 5 GHz. The windows read within 0.21% of a run with 2.5 ns of
# settling, so k2 carries an error of about 0.5 GHz/V^2.

# Terms of the bank fit for one code: 1, the five bits and code^2 / 1024
proc blocks::bits {code} {
    set result {1}
    for {set bit 0} {$bit < 5} {incr bit} { lappend result [expr {($code >> $bit) & 1}] }
    lappend result [expr {$code * $code / 1024.0}]
    return $result
}

# Bank weights {a b0 b1 b2 b3 b4 c} from {band period} pairs. Periods are
# fitted in picoseconds to keep the normal equations well scaled.
proc blocks::bank_fit {samples} {
    set normal [lrepeat 7 [lrepeat 7 0.0]]
    set right [lrepeat 7 0.0]
    foreach sample $samples {
        lassign $sample band period
        if {![string is integer -strict $band] || $band < 0 || $band > 31} { bench::fail "no band $band" }
        if {![string is double -strict $period] || $period <= 0} { bench::fail "band $band has a period of '$period'" }
        set row [bits $band]
        for {set i 0} {$i < 7} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $period * 1e12}]
            for {set j 0} {$j < 7} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    if {[catch {measure::solve $normal $right 1e-9} weights]} {
        set bands [lsort -integer -unique [lmap sample $samples {lindex $sample 0}]]
        bench::fail "bands [join $bands {, }] do not separate every bank bit and the curvature"
    }
    return [lmap weight $weights {expr {$weight * 1e-12}}]
}

proc blocks::bank_period {weights band} {
    set period 0.0
    foreach weight $weights bit [bits $band] { set period [expr {$period + $weight * $bit}] }
    return $period
}

# Linear interpolation in code between {code value} pairs, held beyond them
proc blocks::interpolate {points code} {
    set below ""
    set above ""
    foreach point [lsort -integer -index 0 $points] {
        lassign $point at value
        if {$at <= $code} { set below $point }
        if {$at >= $code && $above eq ""} { set above $point }
    }
    if {$below eq "" && $above eq ""} { bench::fail "nothing to interpolate band $code from" }
    if {$below eq ""} { return [lindex $above 1] }
    if {$above eq ""} { return [lindex $below 1] }
    lassign $below low low_value
    lassign $above high high_value
    if {$high == $low} { return $low_value }
    return [expr {$low_value + ($high_value - $low_value) * ($code - $low) / double($high - $low)}]
}

# Simulated frequencies {band v f} as a dict v -> band -> f, with v taken
# from the voltage list
proc blocks::simulated {found voltages} {
    set known [dict create]
    foreach item $found {
        lassign $item band fv frequency
        if {![string is double -strict $frequency] || $frequency <= 0} {
            bench::fail "band $band at $fv V has no frequency ('$frequency')"
        }
        foreach v $voltages {
            if {$fv == $v} { dict set known $v $band $frequency }
        }
    }
    return $known
}

# Frequencies {band v f} to a table of every band at every voltage, as a
# dict band -> v -> {f simulated}
proc blocks::band_table {found voltages} {
    variable vpre
    set known [simulated $found $voltages]
    set table [dict create]
    if {![dict exists $known $vpre]} { bench::fail "no band was simulated at VPRE ($vpre V)" }

    # Bank fit at VPRE
    set samples {}
    dict for {band frequency} [dict get $known $vpre] { lappend samples [list $band [expr {1.0 / $frequency}]] }
    set weights [bank_fit $samples]
    set errors [lmap sample $samples {list [lindex $sample 0] [expr {[lindex $sample 1] / [bank_period $weights [lindex $sample 0]]}]}]
    for {set band 0} {$band < 32} {incr band} {
        if {[dict exists $known $vpre $band]} {
            dict set table $band $vpre [list [dict get $known $vpre $band] 1]
        } else {
            set period [expr {[bank_period $weights $band] * [interpolate $errors $band]}]
            if {$period <= 0} { bench::fail "the bank fit gives band $band no period at $vpre V" }
            dict set table $band $vpre [list [expr {1.0 / $period}] 0]
        }
    }

    # Other voltages by the period ratio
    foreach v $voltages {
        if {$v == $vpre || ![dict exists $known $v]} continue
        set ratios {}
        dict for {band frequency} [dict get $known $v] {
            if {[dict exists $known $vpre $band]} { lappend ratios [list $band [expr {[dict get $known $vpre $band] / $frequency}]] }
        }
        if {![llength $ratios]} continue
        for {set band 0} {$band < 32} {incr band} {
            if {[dict exists $known $v $band]} {
                dict set table $band $v [list [dict get $known $v $band] 1]
            } else {
                set frequency [lindex [dict get $table $band $vpre] 0]
                dict set table $band $v [list [expr {$frequency / [interpolate $ratios $band]}] 0]
            }
        }
    }
    return $table
}

# Largest relative error of the bank fit at VPRE against the simulated
# bands, in percent, before the correction from their neighbours
proc blocks::bank_residual {found} {
    variable vpre
    set samples {}
    dict for {band frequency} [dict get [simulated $found [list $vpre]] $vpre] {
        lappend samples [list $band [expr {1.0 / $frequency}]]
    }
    set weights [bank_fit $samples]
    set worst 0.0
    foreach sample $samples {
        lassign $sample band period
        set worst [expr {max($worst, 100.0 * abs([bank_period $weights $band] / $period - 1.0))}]
    }
    return $worst
}

# Fastest band whose frequency at VPRE does not exceed the target, or -1
proc blocks::select_band {table target} {
    variable vpre
    set best -1
    set best_frequency 0.0
    dict for {band levels} $table {
        set frequency [lindex [dict get $levels $vpre] 0]
        if {$frequency <= $target && $frequency > $best_frequency} {
            set best $band
            set best_frequency $frequency
        }
    }
    return $best
}

# Bands selected for each N, and with a margin also the fastest band that
# runs up to that fraction above N fref
proc blocks::selected_bands {table {targets ""} {margin 0.0}} {
    variable dividers
    variable fref
    if {$targets eq ""} { set targets $dividers }
    set bands {}
    foreach n $targets {
        foreach scale [lsort -unique -real [list 1.0 [expr {1.0 + $margin}]]] {
            set band [select_band $table [expr {$n * $fref * $scale}]]
            if {$band >= 0 && $band ni $bands} { lappend bands $band }
        }
    }
    return [lsort -integer $bands]
}

# Bands that still lack a simulated point at some voltage
proc blocks::missing {table bands voltages} {
    set wanted {}
    foreach band $bands {
        foreach v $voltages {
            if {![dict exists $table $band $v] || ![lindex [dict get $table $band $v] 1]} { lappend wanted $band; break }
        }
    }
    return $wanted
}

# The fitted figures of every band, {f0 kvco k2 measured} each
proc blocks::band_fits {table voltages} {
    variable vref
    set bands {}
    for {set band 0} {$band < 32} {incr band} {
        if {![dict exists $table $band]} { bench::fail "band $band is missing from the band table" }
        set points {}
        set measured 1
        foreach v $voltages {
            if {![dict exists $table $band $v]} { bench::fail "band $band has no frequency at $v V" }
            lassign [dict get $table $band $v] frequency simulated
            lappend points [list $v $frequency]
            if {!$simulated} { set measured 0 }
        }
        lassign [loop::fit_quadratic $points $vref] f0 kvco k2
        lappend bands [dict create f0 $f0 kvco $kvco k2 $k2 measured $measured]
    }
    return $bands
}

# Window guesses from the tt line, or from a fitted table
proc blocks::first_guesses {bands} {
    variable guess_base
    variable guess_slope
    variable guess_margin
    set guesses [dict create]
    foreach band $bands {
        dict set guesses $band [expr {$guess_margin * ($guess_base + $guess_slope * $band)}]
    }
    return $guesses
}

proc blocks::table_guesses {table bands} {
    variable voltages
    variable refit_margin
    set guesses [dict create]
    foreach band $bands {
        set slowest 0.0
        foreach v $voltages {
            if {[dict exists $table $band $v]} {
                set slowest [expr {max($slowest, 1.0 / [lindex [dict get $table $band $v] 0])}]
            }
        }
        dict set guesses $band [expr {$refit_margin * $slowest}]
    }
    return $guesses
}

# ---------------------------------------------------------------------------
# Loop pump currents
# ---------------------------------------------------------------------------
# OUT is held at 0.35 V and each code gets its own short run from the idle
# operating point, with an UP pulse and then a DN pulse. A lone DN cannot be
# read in an operating point, because the replica amplifier then has no
# current in its dummy branch and its output runs to the rail. Stepping the
# code inside one run does not work either, since the trim mirrors are
# still far from settled a nanosecond after a change.

proc blocks::pump_deck {{codes ""}} {
    variable pump_v
    if {$codes eq ""} { set codes [all_codes] }
    set lines [list "Vsupply VDD 0 {vdd}" "Vground VSS 0 0"]
    lappend lines {*}[bias_lines]
    foreach {name level} {cpen 1 pre 0 tp 0} {
        lappend lines [bench::driver $name [string toupper $name] [bench::level [list $level]]]
    }
    lappend lines [bench::driver up UP [bench::level {0 0.1e-9 1 0.3e-9 0}]] [bench::driver upb UPB [bench::level {1 0.1e-9 0 0.3e-9 1}]] \
        [bench::driver dn DN [bench::level {0 0.35e-9 1 0.55e-9 0}]] [bench::driver dnb DNB [bench::level {1 0.35e-9 0 0.55e-9 1}]]
    foreach {bit level} [loop::bits 0 4 trim] {
        lappend lines [bench::driver $bit [string toupper $bit] [bench::level [list $level]]]
    }
    lappend lines \
        "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE OUT TPOUT VDD VSS kc_cp" \
        "Vout OUT VSS $pump_v" "Vtpout TPOUT VSS $pump_v"
    foreach net {UP UPB DN DNB IBIAS VPRE} { lappend lines "Cwire_$net $net VSS {cwire}" }
    lappend lines [operating_point_options] ".control"
    foreach code $codes {
        foreach {bit level} [loop::bits $code 4 trim] {
            lappend lines "alter vdrive_$bit dc = [expr {$level ? 0 : [bench::vdd]}]"
        }
        lappend lines "tran 1p 0.6n 0 %limit%" \
            "meas tran up_$code avg i(vout) from=0.17n to=0.3n" \
            "meas tran dn_$code avg i(vout) from=0.42n to=0.55n"
    }
    lappend lines "rusage everything" ".endc"
    return [join $lines "\n"]
}

proc blocks::all_codes {} {
    set codes {}
    for {set code 0} {$code < 16} {incr code} { lappend codes $code }
    return $codes
}

proc blocks::pump_currents {{codes ""}} {
    if {$codes eq ""} { set codes [all_codes] }
    set title [expr {[llength $codes] == 16 ? "every code" : "codes [join $codes {, }]"}]
    set text [blocks::transient pump pump_codes "blocks: loop pump current, $title" [pump_deck $codes]]
    return [pump_figures $text $codes]
}

# Currents from the log as {ip up dn}, each a list in A with one entry a
# code. DN shows as current out of OUT, so it reads negative.
proc blocks::pump_figures {text {codes ""}} {
    if {$codes eq ""} { set codes [all_codes] }
    set ip {}
    set up {}
    set dn {}
    foreach code $codes {
        set source [bench::value $text up_$code]
        set sink [expr {-[bench::value $text dn_$code]}]
        if {$source <= 0 || $sink <= 0} {
            bench::fail "trim code $code: UP gives [format %.3g $source] A and DN [format %.3g $sink] A, both must be positive"
        }
        lappend up $source
        lappend dn $sink
        lappend ip [expr {($source + $sink) / 2.0}]
    }
    return [list $ip $up $dn]
}

# Plain Newton never finds the operating point of the pump and bias, so it
# is skipped and dynamic gmin stepping starts at once, which saves about a
# quarter of the time. Source stepping is faster at tt but fails at ff.
# Cold runs take the shunt, without which the operating point was lost at
# ff with a half-size test pump.
proc blocks::operating_point_options {} {
    set options ".option method=trap noopiter"
    if {[bench::cold]} { append options " rshunt=[bench::shunt]" }
    return $options
}

proc blocks::bias_lines {{suffix ""}} {
    return [list [bench::driver pwren PWREN [bench::level {1}]] \
        "Xbias PWREN IBIAS IBIAS_VCO VPRE VDD VSS kc_bias$suffix" \
        "Nvco_diode IBIAS_VCO IBIAS_VCO VDD VDD pmos_lvt l=80n nfin=20"]
}

# ---------------------------------------------------------------------------
# Test pump charge
# ---------------------------------------------------------------------------
# T0P pulses of 1 to 4 T0 at N = 16 through kc_tsel, with TSEL low as in
# N_CAL, into the test pump at code 8, with the filter on OUT and TPOUT.
# A 0 V source between TPOUT and VC1 reads the current, and its integral
# over the pulse is the charge, so the run can stop as soon as the pump
# has turned off.

proc blocks::pulse_deck {widths} {
    variable pump_code
    variable edge
    set release 0.2e-9
    set start 0.5e-9
    set lines [list "Vsupply VDD 0 {vdd}" "Vground VSS 0 0" ".param width = 250p"]
    lappend lines {*}[bias_lines]
    foreach {name level} {up 0 upb 1 dn 0 dnb 1 cpen 0 tsel 0 upss 0} {
        lappend lines [bench::driver $name [string toupper $name] [bench::level [list $level]]]
    }
    lappend lines [bench::driver pre PRE [bench::level [list 1 $release 0]]]
    foreach {bit level} [loop::bits $pump_code 4 trim] {
        lappend lines [bench::driver $bit [string toupper $bit] [bench::level [list $level]]]
    }
    lappend lines \
        [bench::driver t0p T0P "PULSE(0 {vdd} $start $edge $edge {width} 1)" -cells {INVx1_ASAP7_75t_L INVx1_ASAP7_75t_L} -resistance 1k] \
        "Xselect UPSS T0P TSEL TP VDD VSS kc_tsel" \
        "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE VCTRL TPOUT VDD VSS kc_cp" \
        "Vsense TPOUT VC1 0" \
        "Xfilter VCTRL VC1 VSS kc_lf" \
        "Coscillator VCTRL VSS {10f*cscale}"
    foreach net {VCTRL VC1 TP T0P IBIAS VPRE} { lappend lines "Cwire_$net $net VSS {cwire}" }

    # Each width is its own run from PRE released at VPRE
    lappend lines [operating_point_options] ".control"
    foreach {k width} $widths {
        set stop [expr {$start + $width + 0.25e-9}]
        lappend lines "alterparam width = [expr {$width - $edge}]" "reset" \
            "tran 1p [format %.6g $stop] 0 %limit%" \
            "meas tran charge_$k integ i(vsense) from=[expr {$start - 0.1e-9}] to=[format %.6g $stop]"
    }
    lappend lines "rusage everything" ".endc"
    return [join $lines "\n"]
}

proc blocks::test_charge {} {
    variable widths
    variable pump_n
    variable fref
    set t0 [expr {1.0 / ($pump_n * $fref)}]
    set pairs {}
    foreach k $widths { lappend pairs $k [expr {$k * $t0}] }
    set text [blocks::transient pump test_pulses "blocks: test pump pulses at N = $pump_n" [pulse_deck $pairs]]
    return [charge_figures $text $pairs]
}

# Charge per second of pulse for each width, from 'charge_K = coulombs'
proc blocks::charge_figures {text pairs} {
    set rates {}
    foreach {k width} $pairs {
        set charge [bench::value $text charge_$k]
        if {$charge <= 0} { bench::fail "the $k T0 test pulse put [format %.3g $charge] C on the filter" }
        lappend rates [expr {$charge / $width}]
        bench::note [format "test pulse of %d T0: %.2f fC, %.2f uA over its width" $k [expr {$charge * 1e15}] [expr {$charge / $width * 1e6}]]
    }
    return $rates
}

# ---------------------------------------------------------------------------
# Divider delay
# ---------------------------------------------------------------------------
# kc_div at N = 16 and 4 GHz, with CK through 1 kOhm and a kit inverter
# pair and FB loaded by a detector input. The run starts from zero with the
# supply ramping, because the dynamic flip-flops have no operating point.

proc blocks::divider_deck {stop} {
    variable edge
    set vdd [bench::vdd]
    set period 250e-12
    set release 0.2e-9
    set lines [list "Vdd VDD 0 PWL(0 0 50p $vdd)" "Vground VSS 0 0" \
        [bench::driver ck CK "PULSE(0 $vdd 50p $edge $edge [expr {$period / 2 - $edge}] $period)" \
            -cells {INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L} -resistance 1k]]
    foreach {pin level} {P3 1 P2 0 P1 0 P0 0 S 0 TDEL 0 T0ARM 0} {
        lappend lines [bench::driver [string tolower $pin] $pin [bench::level [list $level]]]
    }
    lappend lines [bench::driver rstn RSTN [bench::level [list 0 $release 1]]] \
        "Xdiv CK P3 P2 P1 P0 S RSTN TDEL T0ARM FB T0P VDD VSS kc_div" \
        "Xfb_load VSS VDD FB fb_next INVx1_ASAP7_75t_L" \
        "Xt0p_load VSS VDD T0P t0p_next INVx1_ASAP7_75t_L"
    foreach net {CK FB T0P} { lappend lines "Cwire_$net $net VSS {cwire}" }
    lappend lines ".option method=trap" ".save v(ck) v(fb)" ".tran 1p [format %.6g $stop] 0 %limit% uic" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" "wrdata divider.txt v(ck) v(fb)" "rusage everything" ".endc"
    return [join $lines "\n"]
}

proc blocks::divider_delay {} {
    blocks::transient divider divider "blocks: divider at N = 16" [divider_deck 3.0e-9]
    set table [measure::read_table [file join $bench::dir divider.txt]]
    return [divider_figure $table 0.2e-9]
}

# Mean CK-to-FB delay over the FB rising edges after reset release
proc blocks::divider_figure {table release} {
    set level [expr {[bench::vdd] / 2.0}]
    set times [measure::column $table time]
    set ck [measure::crossings $times [measure::column $table v(ck)] $level rise]
    set rises {}
    foreach edge [measure::crossings $times [measure::column $table v(fb)] $level rise] {
        if {$edge > $release} { lappend rises $edge }
    }
    if {[llength $rises] == 0} { bench::fail "FB never rose after reset release" }
    set delays [div::fb_delays $rises $ck]
    bench::note "divider: FB delays from CK [join [lmap delay $delays {format %.2f [expr {$delay * 1e12}]}] {, }] ps"
    return [div::mean $delays]
}

# ---------------------------------------------------------------------------
# Detector reset overlap
# ---------------------------------------------------------------------------
# REF and FB rise together through equal source paths; the overlap is the
# time UP and DN are both high.

proc blocks::reset_deck {first stop} {
    variable edge
    set vdd [bench::vdd]
    set period 4e-9
    set lines [list "Vsupply VDD 0 {vdd}" "Vground VSS 0 0" "Vdetector VDD_PFD 0 {vdd}"]
    foreach clock {ref fb} {
        lappend lines \
            [bench::driver $clock [string toupper $clock] "PULSE(0 $vdd $first $edge $edge [expr {$period / 2 - $edge}] $period)" \
                -cells {INVx1_ASAP7_75t_L INVx1_ASAP7_75t_L} -resistance 1k]
    }
    lappend lines [bench::driver pfden PFDEN [bench::level [list 0 0.1e-9 1]]] [bench::driver ssarm SSARM [bench::level {0}]] \
        "Xpfd REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD_PFD VSS kc_pfd"
    foreach net {UP UPB DN DNB PHOK UPSS} {
        lappend lines "Xload_$net VSS VDD $net load_$net INVx1_ASAP7_75t_L" "Cwire_$net $net VSS {cwire}"
    }
    lappend lines ".option method=trap" ".save v(up) v(dn)" ".tran 1p [format %.6g $stop] 0 %limit%" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" "wrdata reset.txt v(up) v(dn)" "rusage everything" ".endc"
    return [join $lines "\n"]
}

proc blocks::reset_overlap {} {
    set first 0.3e-9
    blocks::transient detector reset "blocks: detector reset with equal edges" [reset_deck $first [expr {$first + 0.4e-9}]]
    set table [measure::read_table [file join $bench::dir reset.txt]]
    return [reset_figure $table [expr {$first - 0.1e-9}]]
}

proc blocks::reset_figure {table after} {
    set ::half [expr {[bench::vdd] / 2.0}]
    set up [shot::pulses $table v(up) $after]
    set dn [shot::pulses $table v(dn) $after]
    if {[llength $up] == 0 || [llength $dn] == 0} { bench::fail "UP or DN gave no pulse with equal edges" }
    lassign [lindex $up 0] up_rise up_fall
    lassign [lindex $dn 0] dn_rise dn_fall
    set overlap [expr {min($up_fall, $dn_fall) - max($up_rise, $dn_rise)}]
    if {$overlap <= 0} { bench::fail "UP and DN do not overlap with equal edges" }
    bench::note [format "detector: UP %.2f ps, DN %.2f ps, overlap %.2f ps" \
        [expr {($up_fall - $up_rise) * 1e12}] [expr {($dn_fall - $dn_rise) * 1e12}] [expr {$overlap * 1e12}]]
    return $overlap
}

# ---------------------------------------------------------------------------
# Lanes of work
# ---------------------------------------------------------------------------

proc blocks::pump_lane {{codes ""} {test 1}} {
    lassign [pump_currents $codes] ip up dn
    set rates [expr {$test ? [test_charge] : {}}]
    return [dict create ip $ip up $up dn $dn rates $rates treset [reset_overlap]]
}

proc blocks::divider_lane {name segments} {
    set tdiv [divider_delay]
    set windows {}
    if {[llength $segments]} { set windows [oscillator_lane $name $segments] }
    return [dict create tdiv $tdiv windows $windows]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Currents of all 16 codes from those of the codes simulated. A code left
# out takes the nearest simulated code's current, the lower one on a tie,
# moved by the trim's design steps of 1.46 a coarse and 1.10 a fine code.
proc blocks::design_currents {codes currents} {
    variable coarse_step
    variable fine_step
    if {![llength $codes] || [llength $codes] != [llength $currents]} {
        bench::fail "[llength $currents] pump currents for [llength $codes] codes"
    }
    set ip {}
    for {set code 0} {$code < 16} {incr code} {
        set index [lsearch -exact $codes $code]
        if {$index >= 0} {
            lappend ip [lindex $currents $index]
            continue
        }
        set nearest ""
        foreach simulated [lsort -integer $codes] {
            if {$nearest eq "" || abs($simulated - $code) < abs($nearest - $code)} { set nearest $simulated }
        }
        set current [lindex $currents [lsearch -exact $codes $nearest]]
        lappend ip [expr {$current * $coarse_step ** ($code / 4 - $nearest / 4) * $fine_step ** ($code % 4 - $nearest % 4)}]
    }
    return $ip
}

# Every figure there and a number, band and code lists complete
proc blocks::check {figures} {
    foreach key {bands ip tq tq_spread_pct ip8 tdiv treset cpu} {
        if {![dict exists $figures $key]} { bench::fail "block figure $key is missing" }
    }
    set bands [dict get $figures bands]
    if {[llength $bands] != 32} { bench::fail "[llength $bands] bands, 32 needed" }
    set index 0
    foreach band $bands {
        foreach key {f0 kvco k2 measured} {
            if {[catch {dict get $band $key} value]} { bench::fail "band $index has no $key" }
            if {![measure::is_number $value]} { bench::fail "band $index: $key is '$value'" }
        }
        if {[dict get $band f0] <= 0 || [dict get $band kvco] <= 0} { bench::fail "band $index: f0 and kvco must be positive" }
        incr index
    }
    set ip [dict get $figures ip]
    if {[llength $ip] != 16} { bench::fail "[llength $ip] pump currents, 16 needed" }
    foreach value $ip {
        if {![measure::is_number $value] || $value <= 0} { bench::fail "pump current '$value'" }
    }
    foreach key {tq tq_spread_pct ip8 tdiv treset cpu} {
        set value [dict get $figures $key]
        if {![measure::is_number $value]} { bench::fail "block figure $key is '$value'" }
        if {$key ne "tq_spread_pct" && $value <= 0} { bench::fail "block figure $key is not positive: $value" }
    }
    return $figures
}

proc blocks::band_notes {table fits} {
    variable voltages
    variable vpre
    set band 0
    foreach fit $fits {
        set simulated {}
        foreach v $voltages {
            if {[lindex [dict get $table $band $v] 1]} { lappend simulated $v }
        }
        if {[llength $simulated] == [llength $voltages]} {
            set how "simulated"
        } elseif {[llength $simulated]} {
            set how "bank fit, simulated at [join $simulated {, }] V"
        } else {
            set how "bank fit"
        }
        bench::note [format "band %2d: %.4f GHz at %.2f V, %.4f GHz at 0.35 V, Kvco %.3f GHz/V, k2 %+.2f GHz/V2 (%s)" \
            $band [expr {[lindex [dict get $table $band $vpre] 0] / 1e9}] $vpre \
            [expr {[dict get $fit f0] / 1e9}] [expr {[dict get $fit kvco] / 1e9}] [expr {[dict get $fit k2] / 1e9}] $how]
        incr band
    }
}

# Bank-fit error against a run of extra bands, in percent of frequency
proc blocks::check_interpolation {table found} {
    set worst 0.0
    set where ""
    foreach item $found {
        lassign $item band v frequency
        lassign [dict get $table $band $v] predicted simulated
        if {$simulated} continue
        set error [expr {100.0 * ($predicted / $frequency - 1.0)}]
        bench::note [format "check: band %2d at %.2f V simulated %.4f GHz, bank fit %.4f GHz, %+.3f%%" \
            $band $v [expr {$frequency / 1e9}] [expr {$predicted / 1e9}] $error]
        if {abs($error) > abs($worst)} { set worst $error; set where "band $band at $v V" }
    }
    return [list $worst $where]
}

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
# -check BANDS runs those bands as well, after the figures are fixed, and
# logs the bank fit's error on each of them.

proc blocks::measure {args} {
    variable voltages
    variable vpre
    variable search_set
    variable spent
    variable dividers
    variable test_ratio
    set check {}
    set targets $dividers
    set codes [all_codes]
    set test 1
    set margin 0.0
    if {[llength $args] % 2} { bench::fail "blocks::measure: options come in pairs: $args" }
    foreach {option value} $args {
        switch -- $option {
            -check    { set check $value }
            -dividers { set targets $value }
            -codes    { set codes $value }
            -test     { set test $value }
            -margin   { set margin $value }
            default   { bench::fail "blocks::measure: unknown option $option" }
        }
    }
    foreach n $targets {
        if {![string is integer -strict $n] || $n ni $dividers} { bench::fail "blocks::measure: no divider ratio $n" }
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} { bench::fail "blocks::measure: no trim code $code" }
    }
    if {![llength $targets] || ![llength $codes]} { bench::fail "blocks::measure: no divider ratio or no trim code to measure" }
    if {$test ni {0 1}} { bench::fail "blocks::measure: -test is 0 or 1, not $test" }
    if {![string is double -strict $margin] || $margin < 0 || $margin > 0.1} {
        bench::fail "blocks::measure: -margin is a fraction from 0 to 0.1, not $margin"
    }
    set spent [dict create]
    set started [clock milliseconds]
    ring_supply

    # Search set at VPRE beside the pump, test pump and detector
    set segments {}
    set guesses [first_guesses $search_set]
    foreach band $search_set { lappend segments [list $band $vpre [dict get $guesses $band]] }
    lassign [lanes [list [list blocks::oscillator_lane search $segments] [list blocks::pump_lane $codes $test]]] found pump

    # Bands the search selects, three voltages each
    set table [band_table $found $voltages]
    set round 0
    set divider ""
    while {1} {
        set wanted [missing $table [selected_bands $table $targets $margin] $voltages]
        if {![llength $wanted] && $divider ne ""} break
        incr round
        if {$round > 3} { bench::fail "the selected bands still change after three rounds: $wanted" }
        lassign [share $wanted [table_guesses $table $wanted]] first second
        set commands {}
        set first_segments [segments $first $voltages [table_guesses $table $first] $table]
        set second_segments [segments $second $voltages [table_guesses $table $second] $table]
        if {$divider eq ""} {
            lappend commands [list blocks::divider_lane selected_${round}b $second_segments]
            if {[llength $first]} { lappend commands [list blocks::oscillator_lane selected_${round}a $first_segments] }
        } else {
            if {[llength $first]} { lappend commands [list blocks::oscillator_lane selected_${round}a $first_segments] }
            if {[llength $second]} { lappend commands [list blocks::oscillator_lane selected_${round}b $second_segments] }
        }
        set results [lanes $commands]
        if {$divider eq ""} {
            set divider [lindex $results 0]
            set results [lreplace $results 0 0 [dict get $divider windows]]
        }
        foreach result $results { lappend found {*}$result }
        set table [band_table $found $voltages]
        bench::note "round $round: bands [join $wanted {, }] simulated at [join $voltages {, }] V"
    }

    set fits [band_fits $table $voltages]
    bench::note "bands marked 'bank fit' take their period at VPRE from the bank fit, corrected by the simulated bands on either side,"
    bench::note "and their periods at the other voltages from the ratio to VPRE of the nearest bands simulated at every voltage"
    band_notes $table $fits
    set selected [selected_bands $table $targets]
    set ratios [expr {$targets eq $dividers ? "[lindex $dividers 0] to [lindex $dividers end]" : [join $targets {, }]}]
    bench::note "selected bands for N = $ratios: [join $selected {, }]"
    if {$margin > 0} {
        bench::note [format "bands simulated for a search that keeps a band up to %.2f%% above N fref: %s" \
            [expr {100.0 * $margin}] [join [selected_bands $table $targets $margin] {, }]]
    }
    variable fref
    foreach n $targets {
        if {[select_band $table [expr {$n * $fref}]] < 0} { bench::note "no band runs at or below N fref at VPRE for N = $n" }
    }
    bench::note [format "bank fit at VPRE: T = a + sum b_k bit_k + c code^2, within %.3f%% of every simulated band before the neighbour correction" \
        [bank_residual $found]]

    # Pump figures
    foreach code $codes up [dict get $pump up] dn [dict get $pump dn] mean [dict get $pump ip] {
        bench::note [format "trim %2d: UP %.3f uA, DN %.3f uA, mean %.3f uA" $code \
            [expr {$up * 1e6}] [expr {$dn * 1e6}] [expr {$mean * 1e6}]]
    }
    set ip [design_currents $codes [dict get $pump ip]]
    if {[llength $codes] < 16} {
        bench::note "trim codes other than [join $codes {, }] take the design steps from the nearest simulated code, not a run"
    }
    if {$test} {
        set rates [dict get $pump rates]
        set tq [expr {[tcl::mathop::+ {*}$rates] / double([llength $rates])}]
        set spread [spread_pct $rates]
    } else {
        set tq [expr {$test_ratio * [lindex $ip 8]}]
        set spread 0.0
        bench::note "test pump not simulated: its charge rate is taken as $test_ratio times the pump current at code 8"
    }

    set figures [dict create \
        bands $fits ip $ip tq $tq tq_spread_pct $spread ip8 [lindex $ip 8] \
        tdiv [dict get $divider tdiv] treset [dict get $pump treset] \
        cpu [tcl::mathop::+ 0.0 {*}[dict values $spent]]]
    dict for {part cpu} $spent { bench::note [format "CPU %-10s %6.1f s" $part $cpu] }
    bench::note "block runs took [expr {([clock milliseconds] - $started) / 1000}] s of wall time"
    check $figures

    # Error of the bank fit on extra bands, for the log only
    set extra {}
    foreach band $check {
        if {[missing $table [list $band] $voltages] ne ""} { lappend extra $band }
    }
    if {[llength $extra]} {
        set saved $spent
        set guesses [table_guesses $table $extra]
        set commands {}
        set index 0
        foreach lane [share $extra $guesses] {
            incr index
            if {[llength $lane]} { lappend commands [list blocks::oscillator_lane check_$index [segments $lane $voltages $guesses]] }
        }
        set checked {}
        foreach result [lanes $commands] { lappend checked {*}$result }
        lassign [check_interpolation $table $checked] worst where
        bench::note [format "bank fit against %d extra bands: worst %+.3f%% (%s), %.0f s CPU" \
            [llength $extra] $worst $where [expr {[tcl::mathop::+ 0.0 {*}[dict values $spent]] - [dict get $figures cpu]}]]
        set spent $saved
    }
    return $figures
}

