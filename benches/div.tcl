#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# div.tcl    divider and output buffer bench
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib div.tcl]

bench::setup
set vdd    [bench::vdd]
set corner [bench::corner]

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

# A control pin as a list of {time level} in ns, driven through a kit
# inverter on the ramping logic supply
proc control {net schedule} {
    set changes {}
    foreach {time level} [join $schedule] {
        if {$changes eq ""} { lappend changes $level; continue }
        lappend changes [expr {$time * 1e-9}] $level
    }
    return [split [bench::driver $net $net [bench::level $changes] -supply vddk -ground 0] "\n"]
}

# Clocks through a series resistor and a kit inverter pair, CKN opposite
proc clocks {period names} {
    global vdd
    set high [expr {$period / 2.0 - 0.02}]
    set lines {}
    foreach {name delay} [list ck 0.05 ckn [expr {0.05 + $period / 2.0}]] {
        if {$name ni $names} continue
        set waveform "PULSE(0 $vdd ${delay}n 20p 20p ${high}n ${period}n)"
        lappend lines {*}[split [bench::driver $name $name $waveform \
            -cells {INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L} -supply vddk -ground 0 -resistance 1k] "\n"]
    }
    return $lines
}

# Step limits
# The divider decks hold no ring, so the ladder starts at 4 ps. Against
# 2 ps this takes a third fewer Newton iterations and moves the T0P width
# by 0.4 ps and the FB delay by 1 ps, while the TDEL difference holds. At
# ff that rung stalls within the first nanoseconds of every case, so ff
# starts one rung finer.
set ladder {4p 3p 2p 1p 0.5p}
if {$corner eq "ff"} { set ladder [lrange $ladder 1 end] }

# One transient of the divider. Controls map a pin to its schedule in ns.
# The output buffer and CKN are placed only where a case measures the
# buffer, since they cost CPU at every step.
proc run_case {name title period stop controls {buffer 0} {rungs ""}} {
    global vdd ladder
    if {$rungs eq ""} { set rungs $ladder }
    set body [list ".option method=trap klu"]
    lappend body "Vddk vddk 0 PWL(0 0 50p $vdd)"
    lappend body "Vdiv vddd 0 PWL(0 0 50p $vdd)"
    if {$buffer} {
        lappend body "Vbuf vddo 0 PWL(0 0 50p $vdd)"
        lappend body {*}[clocks $period {ck ckn}]
    } else {
        lappend body {*}[clocks $period ck]
    }
    foreach pin {p3 p2 p1 p0 s rstn tdel t0arm} {
        lappend body {*}[control $pin [dict get $controls $pin]]
    }
    lappend body "Xdiv ck p3 p2 p1 p0 s rstn tdel t0arm fb t0p vddd 0 kc_div"

    # next stages: PFD and test pump select inputs, pad load
    lappend body "Xfbload 0 vddk fb fb_next INVx1_ASAP7_75t_L"
    lappend body "Xt0load 0 vddk t0p t0p_next INVx1_ASAP7_75t_L"
    set vectors "v(ck) v(fb) v(t0p) v(t0arm) i(vdiv)"
    if {$buffer} {
        lappend body "Xbuf ck ckn ckout vddo 0 kc_obuf"
        lappend body "Cout ckout 0 50f"
        append vectors " v(ckout) i(vbuf)"
    }

    # The run starts from zero with the supplies ramping, because the
    # dynamic flip-flops leave the operating point without a solution.
    lappend body ".tran 1p ${stop}n 0 %limit% uic"
    lappend body ".control" "set wr_singlescale" "set wr_vecnames" "run"
    lappend body "wrdata $name.txt $vectors"
    lappend body ".endc"
    bench::transient $name $title [join $body "\n"] 1800 "" $rungs
    return [measure::read_table [file join $bench::dir $name.txt]]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

set count_error 0
set duty_range {100 0}
set width_error 0
set widths_seen 0
set armed 0
set unarmed 0

# Divide by 10 at 5 GHz. T0ARM rises in the FB low time after the first FB
# edge. TDEL rises between the falls of R1 and R2 after the fourth, where
# the divider must hold it until R2 follows. The run ends once the T0P slot
# of the sixth FB rise after T0ARM has closed, since a pulse can start only
# at an FB rise.
set period 0.2
set arm 2.9
set controls [dict create \
    p3 {{0 0}} p2 {{0 1}} p1 {{0 0}} p0 {{0 1}} s {{0 0}} \
    rstn {{0 0} {0.3 1}} tdel {{0 0} {8.6 1}} t0arm [list {0 0} [list $arm 1]]]
set table [run_case div_n10 "divider, N = 10 at 5 GHz" $period 13.9 $controls]
lassign [count_errors $table $controls $period] error rises ck
set following 0
foreach edge $rises {
    if {$edge * 1e9 > $arm} { incr following }
}
if {$following < 6} { bench::fail "div_n10 holds $following FB rises after T0ARM, six are needed" }
set count_error [expr {max($count_error, $error)}]
set delays [fb_delays $rises $ck]
set before {}
set after {}
foreach edge $rises delay $delays {
    if {$edge * 1e9 < 8.6} { lappend before $delay } else { lappend after $delay }
}
set tdel_error [expr {abs([mean $after] - [mean $before]) * 1e12}]
bench::note "FB delay from CK [format %.1f [expr {[mean $before] * 1e12}]] ps, with TDEL [format %.1f [expr {[mean $after] * 1e12}]] ps"
set window [expr {$arm + 6 * 10 * $period}]
foreach pulse [pulses $table $controls] {
    lassign $pulse start rise fall
    set at [expr {$start * 1e9}]
    if {$at > $arm && $at <= $window} { incr armed } else { incr unarmed }
    if {$rise ne "" && $fall ne ""} {
        set width [expr {($fall - $rise) * 1e12}]
        bench::note "T0P pulse at [format %.3f [expr {$rise * 1e9}]] ns, [format %.1f $width] ps wide"
        set width_error [expr {max($width_error, abs($width - $period * 1e3))}]
        incr widths_seen
    }
}

# T0ARM at several phases of FB, divide by 10 at 5 GHz, in one run. The arm
# latch closes on the FB rise, so T0ARM is placed just before and just after
# an FB rise and on an FB fall. T0P comes on the second FB rise after
# T0ARM, or on the third when the latch missed it, so each arrival is held
# high for three FB cycles. Exactly one pulse, one CK period wide, must
# come in that window, with at least one FB rise after it while T0ARM is
# still high. A pulse outside the windows counts as unarmed. RSTN presets
# the arm flops and armck stops while RSTN holds the counter, so a T0ARM
# rise before the first FB rise after RSTN is lost. The logic holds T0ARM
# low for microseconds after reset, and the sweep starts after it.
set fb_rise [expr {[lindex $rises 1] * 1e9}]
set fb_fall ""
foreach edge [measure::crossings [measure::column $table time] [measure::column $table v(fb)] [expr {$vdd / 2}] fall] {
    if {$edge * 1e9 > $fb_rise} { set fb_fall [expr {$edge * 1e9}]; break }
}
if {$fb_fall eq ""} { bench::fail "div_n10 has no FB fall after its first rise" }

# Arrivals from the second FB rise of div_n10, whose edges the sweep repeats
# without TDEL
set cycle [expr {10 * $period}]
set hold [expr {3 * $cycle + 0.4}]
set phases [arm_phases $fb_rise $fb_fall $cycle]
set controls [dict create \
    p3 {{0 0}} p2 {{0 1}} p1 {{0 0}} p0 {{0 1}} s {{0 0}} \
    rstn {{0 0} {0.3 1}} tdel {{0 0}} t0arm [arm_schedule [dict values $phases] $hold]]

# The sweep starts at the rung that div_n10 ran at, because its FB edges are
# checked against those of div_n10 to 1 ps and the rungs differ by about
# 0.5 ps.
set rungs [lrange $ladder [lsearch -exact $ladder [dict get [bench::cost] limit]] end]
set table [run_case div_arm "divider, N = 10 at 5 GHz, T0ARM at four phases" $period \
    [expr {[lindex $phases end] + $hold}] $controls 0 $rungs]
set time [measure::column $table time]
set arrivals [measure::crossings $time [measure::column $table v(t0arm)] [expr {$vdd / 2}] rise]
set edges [measure::crossings $time [measure::column $table v(fb)] [expr {$vdd / 2}] rise]
if {[llength $arrivals] != [dict size $phases] || [llength $edges] == 0} {
    bench::fail "div_arm has [llength $arrivals] T0ARM rises for [dict size $phases] phases"
}
set expected {}
for {set index 1} {$fb_rise + ($index - 1) * $cycle < [lindex $phases end] + $hold} {incr index} {
    lappend expected [expr {($fb_rise + ($index - 1) * $cycle) * 1e-9}]
}
set drift [expr {[edge_drift $edges $expected] * 1e12}]
if {$drift > 1.0} { bench::fail "FB in div_arm lies [format %.2f $drift] ps off the edges of div_n10" }

set windows [lmap arrival $arrivals { list $arrival [expr {$arrival + $hold * 1e-9}] }]
set sorted [window_pulses [pulses $table $controls] $windows]
incr unarmed [llength [lindex $sorted end]]
set phase_counts {}
set phase_width_error 0
foreach label [dict keys $phases] arrival $arrivals found [lrange $sorted 0 end-1] {
    set nearest [lindex $edges 0]
    foreach edge $edges {
        if {abs($edge - $arrival) < abs($nearest - $arrival)} { set nearest $edge }
    }
    set widths {}
    foreach pulse $found {
        lassign $pulse start rise fall
        set width ""
        if {$rise ne "" && $fall ne ""} { set width [expr {($fall - $rise) * 1e12}] }
        if {$width eq ""} {
            set phase_width_error [expr {$period * 1e3}]
        } else {
            set phase_width_error [expr {max($phase_width_error, abs($width - $period * 1e3))}]
        }
        set shape [expr {$width eq "" ? "runt" : [format "%.1f ps" $width]}]
        lappend widths "$shape on FB rise [pulse_rise $edges $arrival $start]"
    }
    if {[llength $found] > 0} {
        set held 0
        foreach edge $edges {
            if {$edge > $arrival && $edge <= $arrival + $hold * 1e-9} { incr held }
        }
        if {$held <= [pulse_rise $edges $arrival [lindex $found end 0]]} {
            bench::fail "no FB rise follows the T0P pulse of phase $label while T0ARM is high"
        }
    }
    bench::note [format "T0ARM %s, %+.1f ps from the nearest FB rise: %d T0P pulse(s), %s" \
        $label [expr {($arrival - $nearest) * 1e12}] [llength $found] [join $widths ", "]]
    lappend phase_counts [llength $found]
}
set armed_least [tcl::mathfunc::min {*}$phase_counts]
set armed_most  [tcl::mathfunc::max {*}$phase_counts]

# Divide by 17, then 20, at 5 GHz with T0ARM low. P and S change early in the
# second FB high time, ahead of the terminal count. The run ends after the
# first interval at 20, since a further one repeats the same load.
set controls [dict create \
    p3 {{0 1}} p2 {{0 0}} p1 {{0 0} {6.2 1}} p0 {{0 0}} s {{0 1} {6.2 0}} \
    rstn {{0 0} {0.3 1}} tdel {{0 0}} t0arm {{0 0}}]
set table [run_case div_n17 "divider, N = 17 then 20 at 5 GHz" $period 10.3 $controls]
lassign [count_errors $table $controls $period] error rises
if {[llength $rises] < 3} { bench::fail "div_n17 holds [llength $rises] FB rises, three are needed" }
set count_error [expr {max($count_error, $error)}]
incr unarmed [llength [pulses $table $controls]]

# Divide by 16 at 4 GHz for power, with the buffer's output edges. The
# buffer stalls the first rung of the other cases, so this case starts one
# rung finer.
set period 0.25
set controls [dict create \
    p3 {{0 1}} p2 {{0 0}} p1 {{0 0}} p0 {{0 0}} s {{0 0}} \
    rstn {{0 0} {0.2 1}} tdel {{0 0}} t0arm {{0 0}}]
set table [run_case div_n16 "divider and output buffer, N = 16 at 4 GHz" $period 7.0 $controls 1 [lrange $ladder 1 end]]
lassign [count_errors $table $controls $period] error rises
set count_error [expr {max($count_error, $error)}]
incr unarmed [llength [pulses $table $controls]]
set time [measure::column $table time]
set from [lindex $rises end-1]
set to [lindex $rises end]
set div_power [measure::mean_power $time [measure::column $table i(vdiv)] $vdd $from $to]
set buf_power [measure::mean_power $time [measure::column $table i(vbuf)] $vdd $from $to]
set out [measure::column $table v(ckout)]
set lows [measure::crossings $time $out [expr {0.2 * $vdd}] rise]
set highs [measure::crossings $time $out [expr {0.8 * $vdd}] rise]
set rise_times {}
foreach low $lows {
    if {$low < $from || $low > $to} continue
    foreach high $highs {
        if {$high > $low} { lappend rise_times [expr {$high - $low}]; break }
    }
}
set obuf_rise [expr {[mean $rise_times] * 1e12}]
bench::note "buffer power [format %.0f [expr {$buf_power * 1e6}]] uW at 4 GHz into 50 fF"

# Divide by 10 at 6 GHz, the top band of the fast corner, over two FB
# cycles. The slow corner is held to 5 GHz.
if {$corner ne "ss"} {
    set period [expr {1.0 / 6.0}]
    set controls [dict create \
        p3 {{0 0}} p2 {{0 1}} p1 {{0 0}} p0 {{0 1}} s {{0 0}} \
        rstn {{0 0} {0.3 1}} tdel {{0 0}} t0arm {{0 0}}]
    set table [run_case div_6g "divider, N = 10 at 6 GHz" $period 4.9 $controls]
    lassign [count_errors $table $controls $period] error rises
    if {[llength $rises] < 3} { bench::fail "div_6g holds [llength $rises] FB rises, three are needed" }
    set count_error [expr {max($count_error, $error)}]
    incr unarmed [llength [pulses $table $controls]]
} else {
    bench::note "no 6 GHz run at the slow corner"
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

bench::note "FB duty cycle [format %.0f [lindex $duty_range 0]] to [format %.0f [lindex $duty_range 1]] %"
bench::figure count_error $count_error %d
bench::figure t0p_pulses_armed $armed %d
bench::figure t0p_pulses_unarmed $unarmed %d
bench::figure t0p_armed_least $armed_least %d
bench::figure t0p_armed_most $armed_most %d
bench::figure t0p_phase_width_error_ps $phase_width_error %.2f
bench::figure tdel_error_ps $tdel_error %.2f
bench::figure div_power_uw [expr {$div_power * 1e6}] %.1f
bench::figure obuf_rise_ps $obuf_rise %.2f
if {$widths_seen == 0} { bench::fail "no whole T0P pulse to measure" }
bench::figure t0p_width_error_ps $width_error %.2f
bench::cpu_note
bench::cpu_total_note
