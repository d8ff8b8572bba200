#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# arm.tcl    one T0 pulse from divider to loop filter
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib arm.tcl]

bench::setup
set vdd    [bench::vdd]
set cscale [bench::param cscale]

set period    0.25
set release   0.2
set arm_at    8.6
set stop      19.7
set preset    0.30
set sample    1.0e-9
set test_gain 16
set default   8
set c1        [expr {3e-12 * $cscale}]
set c2        [expr {100e-15 * $cscale}]

# Damped trap with a shunt on every node, as in the test pump bench, to
# keep the kit inverters from ringing at a T0P edge when cold
set options ".option method=trap xmu=0.4 klu rshunt=1e12"

# The deck holds no ring, so its ladder starts at 5 ps. Against 2 ps this
# halves the steps and moves the armed event by 0.1 fC. At ff the 5 and
# 4 ps rungs stall within the first hundred steps, so ff starts at 3 ps.
set ladder {5p 4p 3p 2p 1p 0.5p}
if {[bench::corner] eq "ff"} { set ladder [lrange $ladder 2 end] }

# Ground is node 0 itself, with no VSS source. A 0 V source on VSS raised
# this deck from 3.2 to 5.3 Newton iterations a time step.
set ground 0

# ---------------------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------------------

# Static logic level through a kit inverter
proc level_lines {node level {supply VDD}} {
    global ground
    return [split [bench::driver [string tolower $node] $node [bench::level $level] -supply $supply -ground $ground] "\n"]
}

# Logic level changing at the given times in ns, as {initial time level ...}
proc timed_lines {node changes {supply VDD}} {
    global ground
    set seconds [lindex $changes 0]
    foreach {time level} [lrange $changes 1 end] { lappend seconds [expr {$time * 1e-9}] $level }
    return [split [bench::driver [string tolower $node] $node [bench::level $seconds] -supply $supply -ground $ground] "\n"]
}

# CK through 1 kOhm and a kit inverter pair
proc clock_lines {supply} {
    global vdd period ground
    set high [expr {$period / 2.0 - 0.02}]
    set waveform "PULSE(0 $vdd 0.05n 20p 20p ${high}n ${period}n)"
    return [split [bench::driver ck CK $waveform -cells {INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L} \
        -supply $supply -ground $ground -resistance 1k] "\n"]
}

proc trim_lines {code} {
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines {*}[level_lines TRIM$bit [expr {($code >> $bit) & 1}]]
    }
    return $lines
}

# Bias with the oscillator's input diode on IBIAS_VCO
proc bias_lines {} {
    global ground
    return [concat [level_lines PWREN 1] [list \
        "Xbias PWREN IBIAS IBIAS_VCO VPRE VDD $ground kc_bias" \
        "Nvco_diode IBIAS_VCO IBIAS_VCO VDD VDD pmos_lvt l=80n nfin=20"]]
}

# Nets of the deck outside the blocks, supplies left out
proc deck_nets {lines} {
    set nets {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^[Xx]} { set pins [lrange $words 1 end-1] }
            {^[VvRrCcNn]} { set pins [lrange $words 1 2] }
            default { set pins {} }
        }
        foreach net $pins {
            if {[string toupper $net] ni {0 VSS VDD VDDD} && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

proc wire_lines {lines} {
    global ground
    set loads {}
    set nets [deck_nets $lines]
    foreach net $nets { lappend loads "Cwire_$net $net $ground {cwire}" }
    return $loads
}

# ---------------------------------------------------------------------------
# Loop pump current
# ---------------------------------------------------------------------------

# UP on with OUT and TPOUT held at the preset level, default trim code
set lines [list "Vsupply VDD 0 {vdd}"]
lappend lines {*}[bias_lines] {*}[trim_lines $default]
foreach {node level} {UP 1 UPB 0 DN 0 DNB 1 CPEN 1 PRE 0 TSEL 0 UPSS 0 T0P 0} {
    lappend lines {*}[level_lines $node $level]
}
lappend lines "Xselect UPSS T0P TSEL TP VDD $ground kc_tsel" \
    "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE OUT TPOUT VDD $ground kc_cp" \
    "Vout OUT $ground $preset" "Vtpout TPOUT $ground $preset"
set nets [concat VDD [lsearch -all -inline -not -regexp [deck_nets $lines] {(?i)^(OUT|TPOUT|T0P|drive_t0p_.*)$}]]
lappend lines {*}[wire_lines $lines]
lappend lines ".control" "op" "let current = i(vout)" {echo "ip = $&current"}

# Idle state for the transient's start
lappend lines "alter vdrive_cpen dc = $vdd" "alter vdrive_up dc = $vdd" "alter vdrive_upb dc = 0" "op" "print all" ".endc"
set log [bench::run [bench::deck pump "arm loop pump current" [join $lines "\n"]]]
set ip [bench::value $log ip]
if {$ip <= 0} { bench::fail "loop pump current is not positive: $ip A" }
set expected [expr {$test_gain * $ip * $period * 1e-9}]
set idle [idle_nodes $log {xbias xpump xselect} [string tolower $nets]]

# ---------------------------------------------------------------------------
# Transient run
# ---------------------------------------------------------------------------

# Loop open with the test pump on T0P, TSEL low as in N_CAL. N = 16 (P = 8,
# S = 0). T0ARM is held low over the first two FB rises after RSTN and then
# raised. T0P comes on the second FB rise after it, and one FB rise with
# T0ARM held high follows the armed one.
proc run_case {name title t0arm} {
    global options release stop preset default idle ground ladder
    set lines [list $options "Vsupply VDD 0 {vdd}" "Vdivider VDDD 0 PWL(0 0 50p {vdd})"]
    lappend lines {*}[clock_lines VDDD] {*}[bias_lines] {*}[trim_lines $default]
    foreach {node level} {P3 1 P2 0 P1 0 P0 0 S 0 TDEL 0} {
        lappend lines {*}[level_lines $node $level VDDD]
    }
    foreach {node level} {UP 0 UPB 1 DN 0 DNB 1 CPEN 0 PRE 0 TSEL 0 UPSS 0} {
        lappend lines {*}[level_lines $node $level]
    }
    lappend lines {*}[timed_lines RSTN [list 0 $release 1] VDDD] {*}[timed_lines T0ARM $t0arm VDDD]
    lappend lines "Xdiv CK P3 P2 P1 P0 S RSTN TDEL T0ARM FB T0P VDDD $ground kc_div" \
        "Xselect UPSS T0P TSEL TP VDD $ground kc_tsel" \
        "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE VCTRL VC1 VDD $ground kc_cp" \
        "Xfilter VCTRL VC1 $ground kc_lf"

    # next stages: detector FB input, oscillator input on VCTRL
    lappend lines "Xfb_load $ground VDDD FB fb_next INVx1_ASAP7_75t_L" \
        "Coscillator VCTRL $ground {10f*cscale}"
    lappend lines {*}[wire_lines $lines]

    # The divider has no DC operating point, so the run starts from zero
    # with its own supply ramping. The pump and bias start from their idle
    # operating point instead, because the test pump's replica loop takes
    # longer than the whole run to settle from zero. VDD is set too, since
    # uic leaves every node without a value at 0 V and the 4 pF on the
    # pump's VBP would then kick it above the supply.
    set initial [list "v(VC1)=$preset" "v(VCTRL)=$preset"]
    dict for {node volts} $idle { lappend initial "v($node)=$volts" }
    lappend lines ".ic [join $initial { }]" ".tran 1p ${stop}n 0 %limit% uic" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata $name.txt v(fb) v(t0p) v(t0arm) v(vc1) v(vctrl)" ".endc"
    bench::transient $name $title [join $lines "\n"] 1800 "" $ladder
    return [measure::read_table [file join $bench::dir $name.txt]]
}

set table [run_case arm "arm, T0ARM low for two FB rises, then raised" [list 0 $arm_at 1]]
set time [measure::column $table time]

# Filter charge a fixed delay after RSTN and after each FB rise, so that the
# first FB rise falls inside a sampled interval too
set rises {}
foreach edge [measure::crossings $time [measure::column $table v(fb)] [expr {$vdd / 2}] rise] {
    if {$edge > $release * 1e-9} { lappend rises $edge }
}
if {[llength $rises] < 4} { bench::fail "FB rose [llength $rises] times, four are needed" }
set instants [concat [expr {$release * 1e-9 + $sample}] [sample_instants $rises $sample [expr {$stop * 1e-9}]]]
if {[lindex $rises 0] <= [lindex $instants 0]} { bench::fail "FB rose before the first charge sample" }
set charges [filter_charges $time [measure::column $table v(vc1)] [measure::column $table v(vctrl)] $c1 $c2 $instants]

set arm_rise [lindex [measure::crossings $time [measure::column $table v(t0arm)] [expr {$vdd / 2}] rise] 0]
if {$arm_rise eq ""} { bench::fail "T0ARM never rose" }
arm_placement $rises $arm_rise 1.5e-9 2.5e-9 3
lassign [split_events $instants $charges [expr {$expected / 4.0}] $arm_rise 2 3] unarmed_events armed_events

set unarmed_t0p 0
set armed_t0p 0
foreach edge [measure::crossings $time [measure::column $table v(t0p)] [expr {$vdd / 2}] rise] {
    if {$edge <= $release * 1e-9} continue
    if {$edge < $arm_rise} { incr unarmed_t0p } else { incr armed_t0p }
}
set vc1 [measure::column $table v(vc1)]
bench::note [format "%d intervals sampled, VC1 %.4f V to %.4f V, T0ARM up at %.3f ns" \
    [expr {[llength $instants] - 1}] [lindex $vc1 0] [lindex $vc1 end] [expr {$arm_rise * 1e9}]]
bench::note "T0P pulses: $unarmed_t0p with T0ARM low, $armed_t0p after it rose"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

bench::note [format "Ip = %.2f uA, expected test charge %.2f fC" [expr {$ip * 1e6}] [expr {$expected * 1e15}]]
foreach step $armed_events { bench::note [format "armed event %.2f fC" [expr {$step * 1e15}]] }
foreach step $unarmed_events { bench::note [format "unarmed event %.2f fC" [expr {$step * 1e15}]] }
bench::figure arm_pulses_armed [llength $armed_events] %d
bench::figure arm_pulses_unarmed [llength $unarmed_events] %d
bench::figure arm_charge_error_pct [charge_error_pct $armed_events $expected] %.2f
bench::cpu_note
bench::cpu_total_note
