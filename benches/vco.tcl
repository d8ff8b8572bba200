#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# vco.tcl    oscillator bands, fine window, start-up and bias
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib noise.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set window_low      0.20
set window_high     0.50
set window_mid      0.35
set settle_periods  2.0
set window_periods  1.25
set first_settle    1.2e-9
set first_period    300e-12
set first_supply    0.6
set steps_per_cycle 100
set step_rungs      3
set target_ghz      4.0
set vpre            0.25
set step_targets    {2.5 10 5.0 20}
set startup_band    16
set startup_by      10e-9
set precharge_c     3.1p
set bias_rungs      25
set bias_wait       256e-9
set bias_stop       400e-9
set handover_span   4e-9

# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

proc read_log {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc mean {values} {
    if {[llength $values] == 0} { error "mean of no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Period of the ring from the zero crossings of its four differential
# stages in both directions, each of the eight streams read from its first
# to its last crossing in the window. Each stage is {positive negative}.
# Returns the mean period and the first and last crossing of the stream
# with the most whole periods, earliest first on a tie.
proc ring_period {times stages from to} {
    if {[llength $stages] == 0} { error "no ring stages" }
    set periods {}
    set span {}
    set most 0
    foreach stage $stages {
        if {[llength $stage] != 2} { error "a stage is {positive negative}" }
        lassign $stage positive negative
        if {[llength $positive] != [llength $times] || [llength $negative] != [llength $times]} {
            error "a stage and the times differ in length"
        }
        set difference [lmap p $positive n $negative { expr {$p - $n} }]
        foreach direction {rise fall} {
            set inside {}
            foreach edge [measure::crossings $times $difference 0 $direction] {
                if {$edge > $from && $edge < $to} { lappend inside $edge }
            }
            set count [expr {[llength $inside] - 1}]
            if {$count < 1} continue
            lappend periods [expr {([lindex $inside end] - [lindex $inside 0]) / $count}]
            if {$count > $most || ($count == $most && [lindex $inside 0] < [lindex $span 0])} {
                set most $count
                set span [list [lindex $inside 0] [lindex $inside end]]
            }
        }
    }
    if {[llength $periods] == 0} {
        error [format "no stage crosses twice in one direction from %.4f to %.4f ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return [list [mean $periods] {*}$span]
}

# Node voltages of the first operating point that ngspice lists before a
# transient, as a dict in lower case without the branch currents
proc initial_solution {text} {
    set lines [split [string map [list "\r" ""] $text] "\n"]
    set start [lsearch -regexp $lines {^\s*Initial Transient Solution\s*$}]
    if {$start < 0} { error "the log lists no initial transient solution" }
    set header [lsearch -start $start -regexp $lines {^\s*-+\s+-+\s*$}]
    if {$header < 0} { error "the initial transient solution has no table" }
    set solution [dict create]
    foreach line [lrange $lines $header+1 end] {
        if {[string trim $line] eq ""} break
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![measure::is_number [lindex $words 1]]} {
            error "unparsed line in the initial transient solution: '[string trim $line]'"
        }
        lassign $words node value
        if {[string match "*#branch" $node]} continue
        dict set solution [string tolower $node] $value
    }
    if {[dict size $solution] == 0} { error "the initial transient solution is empty" }
    return $solution
}

# The band that holds the target nearest the middle of its window. Each band
# is {code f_low f_high}; returns {code vctrl kvco share} or nothing.
proc band_for {target bands window_low window_high} {
    set best ""
    foreach band $bands {
        lassign $band code low high
        if {$high <= $low} { error "band $code does not rise with VCTRL" }
        if {$target < $low || $target > $high} continue
        set distance [expr {abs(($low + $high) / 2.0 - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $band
            set best_distance $distance
        }
    }
    if {$best eq ""} { return {} }
    lassign $best code low high
    set share [expr {($target - $low) / ($high - $low)}]
    set span [expr {$window_high - $window_low}]
    return [list $code [expr {$window_low + $share * $span}] [expr {($high - $low) / $span}] $share]
}

# Band that the logic's search picks for a target, the fastest whose
# frequency at VPRE does not exceed it, with the step up to the next faster
# band at VPRE and the bound on that step, 0.224 Kvco/f - 0.976/N, with
# Kvco/f taken at the target. Returns {code step bound}, or {} when every
# band at VPRE lies above the target or none lies above the picked one.
proc band_step {target n bands window_low window_high vpre} {
    set share [expr {($vpre - $window_low) / ($window_high - $window_low)}]
    set at {}
    foreach band $bands {
        lassign $band code low high
        if {![string is double -strict $low] || ![string is double -strict $high]} { error "band $code is not a number" }
        if {$high <= $low} { error "band $code does not rise with VCTRL" }
        lappend at [list $code [expr {$low + $share * ($high - $low)}] [expr {($high - $low) / ($window_high - $window_low)}]]
    }
    set picked ""
    set faster ""
    foreach band [lsort -real -index 1 $at] {
        lassign $band code f
        if {$f <= $target} { set picked $band } elseif {$faster eq ""} { set faster $band }
    }
    if {$picked eq "" || $faster eq ""} { return {} }
    lassign $picked code f kvco
    set step [expr {[lindex $faster 1] / $f - 1.0}]
    return [list $code $step [expr {0.224 * $kvco / $target - 0.976 / $n}]]
}

# Mean over the last span of a record, trapezoidal, so that the
# alternating points of a trapezoidal run at rest average out
proc final_mean {times values span} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { error "times and values differ in length or are too short" }
    set stop [lindex $times end]
    set from [expr {$stop - $span}]
    if {$span <= 0 || $from < [lindex $times 0]} { error "the record is shorter than the span of $span s" }
    set sum 0.0
    foreach time [lrange $times 1 end] value [lrange $values 1 end] previous_time [lrange $times 0 end-1] previous [lrange $values 0 end-1] {
        if {$time <= $from} continue
        if {$previous_time < $from} {
            set previous [expr {$previous + ($value - $previous) * ($from - $previous_time) / ($time - $previous_time)}]
            set previous_time $from
        }
        set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $previous_time)}]
    }
    return [expr {$sum / $span}]
}

# Start-up verdict from the rising CKP edges: ten edges within the limit after
# PWREN, and the last cycles within 10 percent of the expected frequency.
# Returns {ok seconds_to_tenth_edge}.
proc startup_check {edges enable limit expected} {
    set after {}
    foreach edge $edges {
        if {$edge > $enable} { lappend after $edge }
    }
    if {[llength $after] < 10 || [lindex $after 9] - $enable > $limit} { return [list 0 $limit] }
    set late [measure::frequency [lrange $after end-4 end]]
    set ok [expr {abs($late / $expected - 1) < 0.1}]
    return [list $ok [expr {[lindex $after 9] - $enable}]]
}

# Mean 20 to 80 percent transition time over the last five edges
proc transition_time {times values swing direction} {
    if {$direction eq "rise"} { lassign {0.2 0.8} from to } else { lassign {0.8 0.2} from to }
    set start [measure::crossings $times $values [expr {$from * $swing}] $direction]
    set stop [measure::crossings $times $values [expr {$to * $swing}] $direction]
    set widths {}
    foreach a [lrange $start end-4 end] {
        foreach b $stop {
            if {$b > $a} { lappend widths [expr {$b - $a}]; break }
        }
    }
    if {[llength $widths] == 0} { error "no $direction edges to time" }
    return [mean $widths]
}

# Time at which the record last enters the band of the fraction around its
# final value, interpolated between the samples on either side of the edge
proc settle_time {times values fraction} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { error "times and values differ in length or are too short" }
    set final [lindex $values end]
    set band [expr {$fraction * abs($final)}]
    set settled [lindex $times 0]
    set was_outside 0
    foreach time $times value $values {
        set outside [expr {abs($value - $final) > $band}]
        if {$was_outside && !$outside} {
            set edge [expr {$previous > $final ? $final + $band : $final - $band}]
            set settled [expr {$previous_time + ($edge - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set was_outside $outside
        set previous $value
        set previous_time $time
    }
    return $settled
}

# Largest move, in percent, of the mean over one span after a handover
# against the mean over the span before it. Spans follow one another from
# one span after the handover to the end of the record, so the switching
# edge itself is left out.
proc handover_pct {times values at span} {
    set before [measure::mean $times $values [expr {$at - $span}] $at]
    if {$before == 0} { error "the record is zero before the handover" }
    set largest ""
    set from [expr {$at + $span}]
    while {$from + $span <= [lindex $times end] * (1 + 1e-12)} {
        set to [expr {min($from + $span, [lindex $times end])}]
        set moved [expr {100.0 * abs([measure::mean $times $values $from $to] / $before - 1)}]
        if {$largest eq "" || $moved > $largest} { set largest $moved }
        set from $to
    }
    if {$largest eq ""} { error "the record ends within two spans of the handover" }
    return $largest
}

# ---------------------------------------------------------------------------
# Fixture
# ---------------------------------------------------------------------------
# kc_vco has its own supply (vvco) so that its current can be read. Logic
# levels reach the cells through kit inverters, so each source carries the
# complement. VCTRL is a plain source, because the input is a gate. The
# second INVx1 and CLP stand for the divider's CK input and kc_obuf. kc_bias
# has its own enable so that the sweep need not wait for it. BFAST is low
# in every run of a ring already going, and high from the start to the end
# of the bias wait in a run that raises PWREN, as the logic drives it.

set fixture {
.option method=trap rshunt=1e10
.param code=@CODE@
vdd  VDD  0 {vdd}
vvco VDDV 0 {vdd}
@PWREN_SOURCE@
XPW  0 VDD PWRENB_IN PWREN INVx1_ASAP7_75t_L
@BFAST_SOURCE@
XBF  0 VDD BFASTB_IN BFAST INVx1_ASAP7_75t_L
vb4  BN4 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vb3  BN3 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vb2  BN2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vb1  BN1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vb0  BN0 0 {vdd*(1-code+2*floor(code/2))}
XB4  0 VDD BN4 BAND4 INVx1_ASAP7_75t_L
XB3  0 VDD BN3 BAND3 INVx1_ASAP7_75t_L
XB2  0 VDD BN2 BAND2 INVx1_ASAP7_75t_L
XB1  0 VDD BN1 BAND1 INVx1_ASAP7_75t_L
XB0  0 VDD BN0 BAND0 INVx1_ASAP7_75t_L
vct  VCTRL 0 @VCTRL@
XV   VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS PWREN BFAST CKP CKN VDDV 0 kc_vco
XBI  BIASEN ICP IBIAS VPRE VDD 0 kc_bias
vbib BIASENB_IN 0 @BIAS_SOURCE@
XBE  0 VDD BIASENB_IN BIASEN INVx1_ASAP7_75t_L
NCP  ICP ICP VDD VDD pmos_lvt l=40n nfin=4
XLP  0 VDD CKP LOADP INVx1_ASAP7_75t_L
XLN  0 VDD CKN LOADN INVx1_ASAP7_75t_L
CLP  CKP 0 1f
.nodeset v(xv.vr)={vdd} v(xv.op1)={vdd} v(xv.op2)={vdd} v(xv.op3)={vdd} v(xv.op4)={vdd}
.nodeset v(xv.on1)=0 v(xv.on2)=0 v(xv.on3)=0 v(xv.on4)=0
}

# PWREN rises at the given time, or is high throughout when none is given.
# kc_bias shares it unless it is already running.
proc fixture {vctrl code {pwren_at ""} {bias_running 0}} {
    if {$pwren_at eq ""} {
        set source "vpwb PWRENB_IN 0 0"
        set bias 0
        set fast "vbfb BFASTB_IN 0 {vdd}"
    } else {
        set edge "pwl(0 {vdd} $pwren_at {vdd} [expr {$pwren_at + 20e-12}] 0)"
        set source "vpwb PWRENB_IN 0 $edge"
        set bias [expr {$bias_running ? 0 : $edge}]
        set fall [expr {$pwren_at + $::bias_wait}]
        set fast "vbfb BFASTB_IN 0 pwl(0 0 $fall 0 [expr {$fall + 20e-12}] {vdd})"
    }
    return [string map [list @VCTRL@ $vctrl @CODE@ $code @PWREN_SOURCE@ $source @BIAS_SOURCE@ $bias @BFAST_SOURCE@ $fast] $::fixture]
}

# ---------------------------------------------------------------------------
# Band sweep
# ---------------------------------------------------------------------------
# Every band and end of the window is a run of its own from an operating
# point. A run that goes on from another band leaves each unit it drops
# with its far plate near 0 V, and that plate takes tens of ns to reach
# VDD through its 1 MOhm, so the ring ran 0.8% fast for ns afterwards.
#
# The preset is a state seen in a settled cycle: VR at the mean of the code
# before, stage 1 at 0.44 of VR on both sides and stages 2 to 4 at the
# rails. The far plates of unused units start at VDD less the offset of
# their node from half of VR, so that they sit at VDD once the ring runs.
# From the old preset of every stage at the rails the ring took 1.5 ns to
# settle, and it ran 0.2% slow for tens of ns on the offset plates.
#
# The stopped ring needs gmin stepping, about 1 s of CPU an operating
# point, so a first run lists every node and the sweep takes the list as
# nodesets. Each run then converges in a few iterations.

proc sweep_preset {} {
    set lines {}
    set ring [list "v(xv.vr)={vrg}" "v(xv.op1)={0.44*vrg}" "v(xv.on1)={0.44*vrg}"]
    foreach stage {2 3 4} { lappend ring "v(xv.op$stage)=0" "v(xv.on$stage)={vrg}" }
    lappend lines ".ic [join $ring]"

    foreach stage {1 2 3 4} {
        foreach side {op on} {
            set node [expr {$stage == 1 ? "0.44*vrg" : $side eq "op" ? "0" : "vrg"}]
            set plates {}
            for {set bit 0} {$bit < 5} {incr bit} {
                set unused "(1-floor(code/[expr {1 << $bit}])+2*floor(code/[expr {2 << $bit}]))"
                lappend plates "v(xv.k$side${stage}_$bit)={$unused*(vdd+$node-0.5*vrg)}"
            }
            lappend lines ".ic [join $plates]"
        }
    }
    return [join $lines "\n"]
}

# Preset nodes stay out of the nodesets. The band lines, their inverters
# and kc_vco's own band inverters swap rails with their bit, which the
# first run has at 0, so those follow the code. Without that every code
# with a bit set went through gmin stepping.
proc sweep_nodesets {solution} {
    set pairs {}
    dict for {node value} $solution {
        if {[regexp {^xv\.(vr|o[pn][1-4]|ko[pn][1-4]_[0-4])$} $node]} continue
        if {[regexp {^(?:bn|band)([0-4])$|^xb([0-4])\.|^xv\.bandb([0-4])$} $node -> a b c]} {
            set bit "$a$b$c"
            set set_bit "(floor(code/[expr {1 << $bit}])-2*floor(code/[expr {2 << $bit}]))"
            lappend pairs "v($node)={$value+(vdd-2*$value)*$set_bit}"
        } else {
            lappend pairs "v($node)=$value"
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $pairs]} {incr index 8} {
        lappend lines ".nodeset [join [lrange $pairs $index $index+7]]"
    }
    return [join $lines "\n"]
}

proc sweep_vectors {} {
    set vectors {}
    foreach stage {1 2 3 4} { lappend vectors "v(xv.op$stage)" "v(xv.on$stage)" }
    return [concat $vectors v(ckp) v(xv.vr) i(vvco)]
}

proc sweep_body {nodesets control} {
    global vdd window_low first_supply
    set vrg [format %.4f [expr {$first_supply * $vdd}]]
    return [join [list ".param vset=$window_low vrg=$vrg" [fixture "{vset}" 0] ".option klu" [sweep_preset] $nodesets \
        ".save [join [sweep_vectors]]" $control] "\n"]
}

# A short run at the first code for the node list
proc sweep_start_deck {} {
    return [sweep_body "" ".control\ntran 1p 2p 0 %limit%\n.endc"]
}

# Code 0 settles for 1.2 ns at one rung, because its period and VR are
# not known yet. Run lengths and steps of the others follow the period
# guessed for each code: 1.15 times that of code 0 for code 1, then a
# straight line through the two codes before with 3% to spare. The window
# holds a whole period of at least one stream down to a guess 7% short.
# Steps are a hundredth of the guess up to three rungs of the ladder
# (6 ps at the first). The slowest band read its period 0.02% long at
# 6.6 ps against 2 ps, and stalled on the kit inverters at 9 ps.
proc sweep_deck {nodesets} {
    global vdd window_low window_high settle_periods window_periods first_settle first_period first_supply
    global steps_per_cycle step_rungs
    set lines [list ".control" "set wr_singlescale" "set wr_vecnames"]
    foreach voltage [list $window_low $window_high] end {low high} {
        lappend lines "let guess = $first_period" "let supply = [expr {$first_supply * $vdd}]"
        for {set code 0} {$code < 32} {incr code} {
            if {$code == 0} {
                lappend lines "let from = $first_settle" "let step = %limit%"
            } else {
                lappend lines "let from = $settle_periods * guess" "let step = guess / $steps_per_cycle" \
                    "if step > $step_rungs * %limit%" "let step = $step_rungs * %limit%" "end"
            }
            lappend lines \
                "let stop = from + $window_periods * guess" \
                "echo run $end $code \$&from \$&stop" \
                "alterparam code=$code" \
                "alterparam vset=$voltage" \
                "alterparam vrg=\$&supply" \
                "reset" \
                "tran \$&step \$&stop 0 \$&step" \
                "wrdata sweep_${end}_$code.txt [join [sweep_vectors]]" \
                "let stage = v(xv.op4) - v(xv.on4)" \
                "meas tran rise_last when stage=0 rise=last" \
                "meas tran fall_last when stage=0 fall=last" \
                "meas tran supply_mean avg v(xv.vr) from=\$&from to=\$&stop" \
                "let period = 2 * abs(rise_last - fall_last)" \
                "let supply = supply_mean"
            if {$code == 0} {
                lappend lines "let guess = 1.15 * period"
            } else {
                lappend lines "let guess = 1.03 * (2 * period - \$previous)" "if guess < period" "let guess = period" "end"
            }
            # vectors stay with the run that made them, variables do not
            lappend lines "set previous = \"\$&period\""
        }
    }
    lappend lines ".endc"
    return [sweep_body $nodesets [join $lines "\n"]]
}

# Frequency and kc_vco current of one run. CKP must follow the ring over
# the run after its first half.
proc band_result {path from to vdd} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set stages {}
    foreach stage {1 2 3 4} {
        lappend stages [list [measure::column $table v(xv.op$stage)] [measure::column $table v(xv.on$stage)]]
    }
    lassign [ring_period $times $stages $from $to] period first last

    set counts {}
    foreach values [list [measure::column $table v(ckp)] [lmap p [lindex $stages 3 0] n [lindex $stages 3 1] { expr {$p - $n} }]] \
            level [list [expr {$vdd / 2}] 0] {
        set count 0
        foreach edge [measure::crossings $times $values $level rise] {
            if {$edge > $from / 2 && $edge < $to} { incr count }
        }
        lappend counts $count
    }
    lassign $counts clock ring
    if {$clock < 2 || abs($clock - $ring) > 1} { error "CKP rose $clock times where the ring rose $ring times" }

    set current [measure::column $table i(vvco)]
    return [list [expr {1.0 / $period}] [expr {[measure::mean_power $times $current $vdd $first $last] / $vdd}]]
}

proc main {} {
    global vdd temp f i window_low window_high window_mid target_ghz first_supply vpre step_targets
    global startup_band startup_by precharge_c bias_rungs

    set dir [bench::setup]
    set vdd [bench::vdd]
    set temp [bench::temp]

    cd $dir

    # Band sweep
    set started [clock milliseconds]
    set text [bench::transient sweep_start "vco operating point for the sweep" [sweep_start_deck] 300 $temp]
    if {[catch {initial_solution $text} solution]} { bench::fail "sweep_start.log: $solution" }
    set text [bench::transient sweep "vco band sweep over the fine window" [sweep_deck [sweep_nodesets $solution]] 1500 $temp]
    foreach end {low high} {
        for {set code 0} {$code < 32} {incr code} {
            if {![regexp -line "^run $end $code (\\S+) (\\S+)\\s*\$" $text -> from to]} { bench::fail "the sweep log has no window for code $code at the $end end" }
            if {[catch {band_result sweep_${end}_$code.txt $from $to $vdd} found]} { bench::fail "sweep_${end}_$code.txt: $found" }
            lassign $found frequency i($end,$code)
            set f($end,$code) [expr {$frequency / 1e9}]
        }
    }
    bench::note "band sweep took [expr {([clock milliseconds] - $started) / 1000}] s of wall time"

    # Band figures
    set bands {}
    set ranges {}
    set kvco_pct {}
    set handle [open tuning.txt w]
    puts $handle "# band f020_ghz f050_ghz"
    for {set code 0} {$code < 32} {incr code} {
        set low $f(low,$code)
        set high $f(high,$code)
        set kvco [expr {($high - $low) / ($window_high - $window_low)}]
        lappend bands [list $code $low $high]
        lappend ranges [list [expr {min($low, $high)}] [expr {max($low, $high)}]]
        lappend kvco_pct [expr {100.0 * $kvco / (($low + $high) / 2)}]
        puts $handle [format "%2d %.4f %.4f" $code $low $high]
        bench::note [format "band %d f020 %.2f f050 %.2f GHz kvco %.2f GHz/V" $code $low $high $kvco]
    }
    close $handle

    set lows {}
    set highs {}
    foreach range $ranges {
        lappend lows [lindex $range 0]
        lappend highs [lindex $range 1]
    }
    bench::figure f_low_ghz [tcl::mathfunc::min {*}$lows]
    bench::figure f_high_ghz [tcl::mathfunc::max {*}$highs]
    bench::figure overlap_min_pct [measure::overlap_min_pct $ranges]
    bench::figure kvco_min_pct_per_v [tcl::mathfunc::min {*}$kvco_pct]
    bench::figure kvco_max_pct_per_v [tcl::mathfunc::max {*}$kvco_pct]

    foreach {target n} $step_targets {
        if {[catch {band_step $target $n $bands $window_low $window_high $vpre} found]} { bench::fail $found }
        if {$found eq ""} {
            bench::note "band step at $target GHz: no band lies on both sides of it at $vpre V"
            continue
        }
        lassign $found code step bound
        bench::note [format "band step at %.1f GHz, N = %d: band %d, %.1f%% to the next faster band at %.2f V, bound %.1f%%, %s" \
            $target $n $code [expr {100 * $step}] $vpre [expr {100 * $bound}] [expr {$step <= $bound ? "within" : "over"}]]
    }

    if {[catch {band_for $target_ghz $bands $window_low $window_high} found]} { bench::fail $found }
    if {$found eq ""} {
        bench::note "no band holds $target_ghz GHz inside the window"
    } else {
        lassign $found code vctrl kvco share
        bench::figure band_4g $code %d
        bench::figure vctrl_4g_v $vctrl %.3f
        bench::figure kvco_4g_ghz_per_v $kvco
        bench::figure ivco_4g_ma [expr {1e3 * ($i(low,$code) + $share * ($i(high,$code) - $i(low,$code)))}]
    }

    # Start-up from a common-mode state. Both sides of every pair start
    # equal, in the 0-1-0-1 pattern that the even ring of inverters would
    # hold without the preset. No kick is given. Every other node starts at
    # 0 V with the supply up, and PWREN rises 1 ns later.
    set level [expr {$vdd / 2}]
    set pattern {}
    foreach stage {1 2 3 4} value [list 0 $vdd 0 $vdd] {
        lappend pattern "v(xv.op$stage)=$value" "v(xv.on$stage)=$value"
    }
    set body [fixture $window_mid $startup_band 1e-9]
    append body "\n.option klu\n.ic [join $pattern]\n.save v(ckp) v(pwren)\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append body "tran 1p [expr {$startup_by + 2.5e-9}] 0 %limit% uic\nwrdata startup.txt v(ckp) v(pwren)\n.endc"
    bench::transient startup "vco start-up from equal sides" $body 1800 $temp

    set table [measure::read_table startup.txt]
    set times [measure::column $table time]
    set clock [measure::column $table v(ckp)]
    set enable [lindex [measure::crossings $times [measure::column $table v(pwren)] $level rise] 0]
    if {$enable eq ""} { bench::fail "PWREN never rose in the start-up run" }
    set expected [expr {1e9 * ($f(low,$startup_band) + $f(high,$startup_band)) / 2}]
    lassign [startup_check [measure::crossings $times $clock $level rise] $enable $startup_by $expected] ok seconds
    bench::figure startup_ok $ok %d
    bench::figure startup_ns [expr {1e9 * $seconds}] %.3f
    foreach direction {rise fall} {
        if {[catch {transition_time $times $clock $vdd $direction} width]} { bench::fail "CKP: $width" }
        bench::figure ckp_${direction}_ps [expr {1e12 * $width}] %.2f
    }


    # Bias start-up, precharge and the ring bias filter. kc_bias runs with
    # its two consumers from every inner node at 0 V and at VDD. kc_vco is
    # the probe cell with its ring nodes and VR held at one level, so that
    # the ring draws nothing and VR reads the header current. A switch closes
    # VPRE onto the filter's 3.1 pF at time zero, and BFAST falls at the end
    # of the bias wait. The deck holds no ring, so its step limit is 25
    # rungs of the ladder (50 ps at the first). It runs with gear, because
    # trapezoidal steps of 10 ps and up stalled on the kit inverter at ff
    # and -40 C, and at rest the pump current alternated by up to 3% from
    # point to point. The final values are means over the last 1 ns.
    global bias_wait bias_stop handover_span
    set nodes {ng pg nr a b c e x su vt pwrenb}
    set filter_nodes {filter feed hgate fine bypass delay}
    set probe [noise::probe_cell $::env(SIGNOFF_NETLIST)]
    set held [format %.4f [expr {$first_supply * $vdd}]]
    set ok 1
    foreach start [list 0 $vdd] name {zero full} {
        set ic {}
        foreach node $nodes { lappend ic "v(xbi.$node)=$start" }
        foreach node $filter_nodes { lappend ic "v(xv.$node)=$start" }
        set body "
$probe
.option method=gear rshunt=1e10
vdd  VDD 0 {vdd}
vcp  VDD CPS 0
vvc  IVCOP IVCO 0
vpwb PWRENB_IN 0 0
XPW  0 VDD PWRENB_IN PWREN INVx1_ASAP7_75t_L
vbfb BFASTB_IN 0 pwl(0 0 $bias_wait 0 [expr {$bias_wait + 20e-12}] {vdd})
XBF  0 VDD BFASTB_IN BFAST INVx1_ASAP7_75t_L
XBI  PWREN ICP IVCO VPRE VDD 0 kc_bias
NCP  ICP ICP CPS CPS pmos_lvt l=40n nfin=4
vct  VCTRL 0 $window_mid
vrh  HOLD 0 $held
vvr  VR 0 $held
XV   VCTRL 0 0 0 0 0 IVCOP PWREN BFAST CKP CKN VDD 0 HOLD HOLD HOLD HOLD HOLD HOLD HOLD HOLD VR kc_vco_probe
NSW  VPRE VDD LOAD 0 nmos_lvt l=20n nfin=2
CPR  LOAD 0 {$precharge_c*cscale}
.ic [join $ic] v(load)=0
.save v(load) v(vpre) i(vcp) i(vvc) i(vvr)
.control
set wr_singlescale
set wr_vecnames
let step = $bias_rungs * %limit%
tran 1p $bias_stop 0 \$&step uic
wrdata bias_$name.txt v(load) v(vpre) i(vcp) i(vvc) i(vvr)
.endc"
        bench::transient bias_$name "kc_bias and the ring bias filter from $start V" $body 1800 $temp

        set table [measure::read_table bias_$name.txt]
        set times [measure::column $table time]
        set final {}
        foreach vector {i(vcp) i(vvc) v(vpre) i(vvr)} {
            if {[catch {final_mean $times [measure::column $table $vector] 1e-9} value]} { bench::fail "bias_$name.txt: $value" }
            lappend final $value
        }
        lassign $final cp vco vpre header
        set cp [expr {1e6 * $cp}]
        set vco [expr {1e6 * $vco}]
        bench::note [format "bias from %s V: IBIAS_CP %.2f uA, IBIAS_VCO %.2f uA, VPRE %.3f V, header %.1f uA into VR at %s V" \
            $start $cp $vco $vpre [expr {1e6 * $header}] $held]
        if {$cp < 5 || $cp > 20 || $vco < 10 || $vco > 40} { set ok 0 }

        # Header current over the bias wait and after BFAST falls
        set current [measure::column $table i(vvr)]
        if {[catch {handover_pct $times $current $bias_wait $handover_span} moved]} { bench::fail "bias_$name.txt: $moved" }
        set waiting [lmap time $times value $current {expr {$time <= $bias_wait ? $value : [break]}}]
        set settle [settle_time [lrange $times 0 [llength $waiting]-1] $waiting 0.01]
        bench::note [format "bias from %s V: header within 1%% of its level at the end of the bias wait from %.1f ns, moved %.3f%% after BFAST fell" \
            $start [expr {1e9 * $settle}] $moved]
        lappend handovers $moved
        lappend settles $settle
        if {$name eq "zero"} {
            set settled [settle_time [measure::column $table time] [measure::column $table v(load)] 0.02]
            set results [list $cp $vco $vpre $settled]
        }
    }
    bench::figure bias_startup_ok $ok %d
    lassign $results cp vco vpre settled
    bench::figure ibias_cp_ua $cp %.2f
    bench::figure ibias_vco_ua $vco %.2f
    bench::figure vpre_v $vpre %.4f
    bench::figure vpre_settle_ns [expr {1e9 * $settled}] %.1f
    bench::figure bias_handover_pct [tcl::mathfunc::max {*}$handovers] %.4f
    bench::figure bias_settle_ns [expr {1e9 * [tcl::mathfunc::max {*}$settles]}] %.1f

    # VCTRL input capacitance, for information. Its operating point is that
    # of a running ring, which may not converge, so a failure leaves a note.
    set body [string map [list "vct  VCTRL 0 $window_mid" "vct  VCTRL 0 dc $window_mid ac 1"] [fixture $window_mid $startup_band]]
    append body "\n.control\nac lin 1 100meg 100meg\nlet cin = abs(imag(i(vct))) / (2 * pi * 100e6)\nprint cin\n.endc"
    set deck [bench::deck vctrl_cin "VCTRL input capacitance" $body $temp]
    catch {exec ngspice -b $deck >& vctrl_cin.log}
    if {[regexp -line {^cin\s*=\s*(\S+)} [read_log vctrl_cin.log] -> cin] && [string is double -strict $cin]} {
        bench::figure vctrl_cin_ff [expr {1e15 * $cin}] %.2f
    } else {
        bench::note "VCTRL capacitance not measured, see vctrl_cin.log"
    }
    bench::cpu_note
    bench::cpu_total_note
}

# The tests source this file for its procedures alone
if {[file normalize $argv0] eq [file normalize [info script]]} { main }
