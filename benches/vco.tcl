#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# vco.tcl    oscillator bands, fine window, start-up and bias
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set window_low      0.20
set window_high     0.50
set window_mid      0.35
set settle          0.4e-9
set step_settle     0.4e-9
set periods         3
set steps_per_cycle 100
set target_ghz      4.0
set startup_band    16
set startup_by      10e-9
set precharge_c     3.1p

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

# Frequency between two times, rising and falling edges averaged so that a
# drifting duty cycle cancels. Returns the frequency and the first and last
# rising edge used.
proc window_frequency {times values level from to} {
    set frequencies {}
    foreach direction {rise fall} {
        set edges {}
        foreach edge [measure::crossings $times $values $level $direction] {
            if {$edge > $from && $edge < $to} { lappend edges $edge }
        }
        if {[llength $edges] < 4} { error "[llength $edges] $direction edges from $from to $to s, 4 needed" }
        lappend frequencies [measure::frequency $edges]
        if {$direction eq "rise"} { set span [list [lindex $edges 0] [lindex $edges end]] }
    }
    return [list [mean $frequencies] {*}$span]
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

# Last time the record lies outside the fraction of its final value
proc settle_time {times values fraction} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { error "times and values differ in length or are too short" }
    set final [lindex $values end]
    set settled [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $final) > $fraction * abs($final)} { set settled $time }
    }
    return $settled
}

# ---------------------------------------------------------------------------
# Fixture
# ---------------------------------------------------------------------------
# kc_vco has its own supply (vvco) so that its current can be read. Logic
# levels reach the cells through kit inverters, so each source carries the
# complement. VCTRL is a plain source, because the input is a gate. The
# second INVx1 and CLP stand for the divider's CK input and kc_obuf. kc_bias
# has its own enable so that the sweep need not wait for it.

set fixture {
.option method=trap rshunt=1e10
.param code=@CODE@
vdd  VDD  0 {vdd}
vvco VDDV 0 {vdd}
@PWREN_SOURCE@
XPW  0 VDD PWRENB_IN PWREN INVx1_ASAP7_75t_L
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
XV   VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS PWREN CKP CKN VDDV 0 kc_vco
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
    } else {
        set edge "pwl(0 {vdd} $pwren_at {vdd} [expr {$pwren_at + 20e-12}] 0)"
        set source "vpwb PWRENB_IN 0 $edge"
        set bias [expr {$bias_running ? 0 : $edge}]
    }
    return [string map [list @VCTRL@ $vctrl @CODE@ $code @PWREN_SOURCE@ $source @BIAS_SOURCE@ $bias] $::fixture]
}

# ---------------------------------------------------------------------------
# Band sweep
# ---------------------------------------------------------------------------
# One deck steps through the 32 codes. Each run starts from the preset state
# with PWREN high and VCTRL at the bottom of the window, and VCTRL steps to
# the top once enough cycles have been seen. Run lengths and time steps follow
# the period of the code before, since every code is slower than the one
# before it. Steps are capped at the ladder's limit. The operating point of
# the stopped ring often fails to converge, so the sweep avoids it.

proc sweep_deck {} {
    global settle step_settle periods vdd window_low window_high steps_per_cycle
    set level [expr {$vdd / 2}]
    set lines [list ".control" "set wr_singlescale" "set wr_vecnames" "let period = 220e-12"]
    for {set code 0} {$code < 32} {incr code} {
        # the codes where a higher bit sets in slow down the most
        set slower [expr {$code % 16 == 0 ? 1.3 : $code % 8 == 0 ? 1.2 : 1.1}]
        lappend lines \
            "let guess = $slower * period" \
            "let switch = $settle + ($periods + 1.2) * guess" \
            "let stop = switch + $step_settle + ($periods + 1.2) * guess" \
            "let step = guess / $steps_per_cycle" \
            "if step > %limit%" "let step = %limit%" "end" \
            "alterparam code=$code" \
            "alterparam switch=\$&switch" \
            "reset" \
            "tran \$&step \$&stop 0 \$&step" \
            "wrdata sweep_$code.txt v(ckp) v(vctrl) i(vvco)" \
            "meas tran first when v(ckp)=$level rise=1 td=$settle" \
            "meas tran second when v(ckp)=$level rise=2 td=$settle" \
            "let period = second - first" \
            "echo switch $code \$&switch"
    }
    lappend lines ".endc"
    set source "pwl(0 $window_low {switch} $window_low {switch+20p} $window_high)"
    set preset {}
    foreach stage {1 2 3 4} { lappend preset "v(xv.op$stage)=$vdd" "v(xv.on$stage)=0" }
    return ".param switch=2n\n[fixture $source 0]\n.ic [join $preset]\n[join $lines \n]"
}

# Frequency and kc_vco current on each side of the VCTRL step
proc band_result {path switch} {
    global settle step_settle vdd
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set clock [measure::column $table v(ckp)]
    set current [measure::column $table i(vvco)]
    set result {}
    foreach {from to} [list $settle $switch [expr {$switch + $step_settle}] [lindex $times end]] {
        if {[catch {window_frequency $times $clock [expr {$vdd / 2}] $from $to} found]} {
            bench::fail "[file tail $path]: $found"
        }
        lassign $found frequency first last
        lappend result $frequency [expr {[measure::mean_power $times $current $vdd $first $last] / $vdd}]
    }
    return $result
}

proc main {} {
    global vdd temp f i window_low window_high window_mid target_ghz
    global startup_band startup_by precharge_c

    set dir [bench::setup]
    set vdd [bench::vdd]
    set temp [bench::temp]

    cd $dir

    # Band sweep
    set started [clock milliseconds]
    set text [bench::transient sweep "vco band sweep over the fine window" [sweep_deck] 1500 $temp]
    for {set code 0} {$code < 32} {incr code} {
        if {![regexp -line "^switch $code (\\S+)" $text -> switch]} { bench::fail "the sweep log has no switch time for code $code" }
        lassign [band_result sweep_$code.txt $switch] low i(low,$code) high i(high,$code)
        set f(low,$code) [expr {$low / 1e9}]
        set f(high,$code) [expr {$high / 1e9}]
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
    append body "\n.ic [join $pattern]\n.control\nset wr_singlescale\nset wr_vecnames\n"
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


    # Bias start-up and precharge. kc_bias runs alone with its two
    # consumers' diodes, from every inner node at 0 V and at VDD. A switch
    # closes VPRE onto the filter's 3.1 pF at time zero.
    set nodes {ng pg nr a b c e x su vt pwrenb}
    set ok 1
    foreach start [list 0 $vdd] name {zero full} {
        set ic {}
        foreach node $nodes { lappend ic "v(xbi.$node)=$start" }
        set body "
.option method=trap rshunt=1e10
vdd  VDD 0 {vdd}
vcp  VDD CPS 0
vvc  VDD VCS 0
vpwb PWRENB_IN 0 0
XPW  0 VDD PWRENB_IN PWREN INVx1_ASAP7_75t_L
XBI  PWREN ICP IVCO VPRE VDD 0 kc_bias
NCP  ICP ICP CPS CPS pmos_lvt l=40n nfin=4
NVC  IVCO IVCO VCS VCS pmos_lvt l=80n nfin=32
NSW  VPRE VDD LOAD 0 nmos_lvt l=20n nfin=2
CPR  LOAD 0 {$precharge_c*cscale}
.ic [join $ic] v(load)=0
.control
set wr_singlescale
set wr_vecnames
tran 1p 400n 0 %limit% uic
wrdata bias_$name.txt v(load) v(vpre) i(vcp) i(vvc)
.endc"
        bench::transient bias_$name "kc_bias start-up from $start V" $body 1800 $temp

        set table [measure::read_table bias_$name.txt]
        set cp [expr {1e6 * [lindex [measure::column $table i(vcp)] end]}]
        set vco [expr {1e6 * [lindex [measure::column $table i(vvc)] end]}]
        set vpre [lindex [measure::column $table v(vpre)] end]
        bench::note [format "bias from %s V: IBIAS_CP %.2f uA, IBIAS_VCO %.2f uA, VPRE %.3f V" $start $cp $vco $vpre]
        if {$cp < 5 || $cp > 20 || $vco < 10 || $vco > 40} { set ok 0 }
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
}

# The tests source this file for its procedures alone
if {[file normalize $argv0] eq [file normalize [info script]]} { main }
