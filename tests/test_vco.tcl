#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_vco.tcl    oscillator bench measurements against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches vco.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

set scratch [scratch_folder test_vco]

# Sampled waveform: times and values of an expression in t, 1 ps apart
proc wave {stop expression} {
    set times {}
    set values {}
    for {set k 0} {$k * 1e-12 <= $stop} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

set pi [expr {acos(-1)}]

# ---------------------------------------------------------------------------
# Ring period
# ---------------------------------------------------------------------------

set cases [file join $root tests cases]

# Four differential stages 45 degrees apart, 1 ps samples. The frequency is
# an expression in t, so that it can change during the record.
proc ring {stop phase_expression} {
    set times {}
    set stages {{{} {}} {{} {}} {{} {}} {{} {}}}
    for {set k 0} {$k * 1e-12 <= $stop} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        set phase [expr $phase_expression]
        for {set stage 0} {$stage < 4} {incr stage} {
            set swing [expr {0.2 * sin($phase - $stage * $::pi / 4)}]
            lset stages $stage 0 end+1 [expr {0.2 + $swing}]
            lset stages $stage 1 end+1 [expr {0.2 - $swing}]
        }
    }
    return [list $times $stages]
}

lassign [ring 2e-9 {2 * $::pi * 4e9 * $t}] times stages
test "4 GHz ring over one and a quarter periods" {
    lindex [ring_period $times $stages 0.5e-9 0.8125e-9] 0
} 250e-12 0.01e-12
test "span of the stream with the most periods" {
    lrange [ring_period $times $stages 0.51e-9 1.3e-9] 1 2
} {0.53125e-9 1.28125e-9} 0.01e-12

lassign [ring 2e-9 {2 * $::pi * 2e9 * $t}] times stages
test "2 GHz ring is not read as 4 GHz" {
    lindex [ring_period $times $stages 0.5e-9 1.125e-9] 0
} 500e-12 0.01e-12

# 2 GHz up to 1 ns, then 4 GHz: only the window counts
lassign [ring 2e-9 {$t < 1e-9 ? 2 * $::pi * 2e9 * $t : 2 * $::pi * (2 + 4e9 * ($t - 1e-9))}] times stages
test "window keeps the later period" {
    lindex [ring_period $times $stages 1.1e-9 1.5e-9] 0
} 250e-12 0.01e-12
test "window keeps the earlier period" {
    lindex [ring_period $times $stages 0.1e-9 0.95e-9] 0
} 500e-12 0.01e-12

# Stage 2 runs late by 20 ps from 0.5 ns on: its rising and falling
# periods across the step read 20 ps long, the others stay
lassign [ring 2e-9 {2 * $::pi * 4e9 * $t}] times stages
set late {}
foreach t $times {
    set phase [expr {2 * $::pi * 4e9 * ($t < 0.5e-9 ? $t : $t - 20e-12) - $::pi / 4}]
    lappend late [expr {0.2 * sin($phase)}]
}
lset stages 1 [list [lmap swing $late { expr {0.2 + $swing} }] [lmap swing $late { expr {0.2 - $swing} }]]
test "mean of the eight streams" {
    lindex [ring_period $times $stages 0.4e-9 0.8e-9] 0
} [expr {250e-12 + 2 * 20e-12 / 8}] 0.05e-12
test "sides of a stage swapped give the same period" {
    set swapped [lmap stage $stages { lreverse $stage }]
    lindex [ring_period $times $swapped 0.4e-9 0.8e-9] 0
} [expr {250e-12 + 2 * 20e-12 / 8}] 0.05e-12

# Stage 1 alone crosses more often: the span comes from it in either order
lassign [ring 2e-9 {2 * $::pi * 4e9 * $t}] times stages
lassign [ring 2e-9 {2 * $::pi * 2e9 * $t}] - slow
set mixed [list [lindex $slow 0] [lindex $slow 1] [lindex $stages 0]]
test "most periods win, fast stage last" {
    lrange [ring_period $times $mixed 0.1e-9 0.9e-9] 1 2
} {0.125e-9 0.875e-9} 0.01e-12
test "most periods win, fast stage first" {
    lrange [ring_period $times [lreverse $mixed] 0.1e-9 0.9e-9] 1 2
} {0.125e-9 0.875e-9} 0.01e-12

test "window shorter than a period fails" {
    ring_period $times $stages 0.5e-9 0.7e-9
} "error: no stage crosses twice*" glob
test "flat ring fails" {
    set flat [lrepeat [llength $times] 0.2]
    ring_period $times [list [list $flat $flat]] 0 2e-9
} "error: no stage crosses twice*" glob
test "stage shorter than the times fails" {
    ring_period $times [list [list [lrange [lindex $stages 0 0] 1 end] [lindex $stages 0 1]]] 0 2e-9
} "error: *differ in length" glob
test "stage that is not a pair fails" {
    ring_period $times [list [lindex $stages 0 0]] 0 2e-9
} "error: a stage is*" glob

# ---------------------------------------------------------------------------
# One run of the sweep
# ---------------------------------------------------------------------------

# A table as the sweep writes it: 4 GHz ring, CKP at the given frequency,
# kc_vco drawing 0.8 mA with a ripple
proc sweep_table {name clock_hz} {
    lassign [ring 1.5e-9 {2 * $::pi * 4e9 * $t}] times stages
    set lines [list "time v(xv.op1) v(xv.on1) v(xv.op2) v(xv.on2) v(xv.op3) v(xv.on3) v(xv.op4) v(xv.on4) v(ckp) v(xv.vr) i(vvco)"]
    foreach t $times index [lsearch -all $times *] {
        set row [list $t]
        foreach stage $stages { lappend row [lindex $stage 0 $index] [lindex $stage 1 $index] }
        set clock [expr {$clock_hz == 0 ? 0.0 : 0.35 - 0.35 * sin(2 * $::pi * $clock_hz * $t)}]
        lappend row $clock 0.42 [expr {-0.8e-3 - 0.3e-3 * sin(2 * $::pi * 8e9 * $t)}]
        lappend lines $row
    }
    return [write $name [join $lines "\n"]]
}

test "frequency and current of a run" {
    band_result [sweep_table sweep_good.txt 4e9] 0.5e-9 0.8125e-9 0.7
} {4e9 0.8e-3} {1e-6}
test "CKP at half the ring frequency fails" {
    band_result [sweep_table sweep_half.txt 2e9] 0.5e-9 0.8125e-9 0.7
} "error: CKP rose * times where the ring rose * times" glob
test "CKP stuck fails" {
    band_result [sweep_table sweep_stuck.txt 0] 0.5e-9 0.8125e-9 0.7
} "error: CKP rose 0 times*" glob
test "missing table fails" {
    band_result [file join $scratch none.txt] 0.5e-9 0.8125e-9 0.7
} "error: *no table*" glob

# ---------------------------------------------------------------------------
# Operating point for the nodesets
# ---------------------------------------------------------------------------

set solution [initial_solution [read_case vco_initial_solution.txt]]
test "node voltages read" {
    list [dict get $solution xv.vr] [dict get $solution xv.vs] [dict get $solution xpw.x_pm_invx1_asap7_75t_l%a.1]
} {0.42 0.00620024 2.78472e-11} 1e-12
test "branch currents left out" {
    llength [lsearch -all [dict keys $solution] *#branch]
} 0
test "every node of the listing" {
    dict size $solution
} 15
test "garbled node voltage fails" {
    initial_solution [read_case vco_initial_garbled.txt]
} "error: unparsed line * 'xv.vs *0.0062oops'" glob
test "log without a listing fails" {
    initial_solution "Circuit: * deck\nNo. of Data Rows : 16\n"
} "error: the log lists no initial transient solution" glob

test "preset nodes left out of the nodesets" {
    set text [sweep_nodesets $solution]
    list [regexp {v\(xv\.vs\)=0\.00620024} $text] [regexp {v\(xv\.(vr|op1|kop1_0)\)} $text] [llength [regexp -all -inline {(?n)^\.nodeset } $text]]
} {1 0 2}
set vdd 0.7
test "every band at both ends, code 0 at one rung" {
    set deck [sweep_deck ""]
    list [llength [regexp -all -inline {(?n)^tran } $deck]] [llength [regexp -all -inline {(?n)^let step = %limit%$} $deck]] \
        [regexp {(?n)^echo run low 31 } $deck] [regexp {(?n)^echo run high 0 } $deck] [regexp {(?n)^alterparam vset=0.50$} $deck]
} {64 2 1 1 1}
test "far plates of unused units follow the code" {
    set preset [sweep_preset]
    list [regexp -- {v\(xv\.kop2_3\)=\{\(1-floor\(code/8\)\+2\*floor\(code/16\)\)\*\(vdd\+0-0\.5\*vrg\)\}} $preset] \
        [regexp -- {v\(xv\.kon3_0\)=\{\(1-floor\(code/1\)\+2\*floor\(code/2\)\)\*\(vdd\+vrg-0\.5\*vrg\)\}} $preset] \
        [regexp -- {v\(xv\.kop1_4\)=\{[^ ]*\(vdd\+0\.44\*vrg-0\.5\*vrg\)\}} $preset]
} {1 1 1}
test "band lines follow their bit" {
    sweep_nodesets [dict create bn3 0.7 xb1.n_y_7 1e-7 xv.bandb4 0.6997 xv.vs 0.0062]
} ".nodeset v(bn3)={0.7+(vdd-2*0.7)*(floor(code/8)-2*floor(code/16))} v(xb1.n_y_7)={1e-7+(vdd-2*1e-7)*(floor(code/2)-2*floor(code/4))} v(xv.bandb4)={0.6997+(vdd-2*0.6997)*(floor(code/16)-2*floor(code/32))} v(xv.vs)=0.0062"

# ---------------------------------------------------------------------------
# Band for a target frequency
# ---------------------------------------------------------------------------

set bands {{7 3.6 4.8} {8 3.0 4.2} {9 3.95 5.1}}
test "band nearest the middle" {
    band_for 4.0 $bands 0.2 0.5
} {7 0.3 4.0 0.3333} 1e-3
test "same band in reverse order" {
    band_for 4.0 [lreverse $bands] 0.2 0.5
} {7 0.3 4.0 0.3333} 1e-3
test "band holding the target at its bottom" {
    lindex [band_for 5.05 $bands 0.2 0.5] 0
} 9
test "no band holds the target" {
    band_for 6.0 $bands 0.2 0.5
} {}
test "a band that falls with VCTRL fails" {
    band_for 4.0 {{3 4.5 3.9}} 0.2 0.5
} "error: band 3 does not rise*" glob
test "garbled band fails" {
    band_for 4.0 {{3 x 4.4}} 0.2 0.5
} "error: *" glob

# At 0.25 V (a sixth of the window) band 8 reads 3.2, band 7 3.9 and band 9
# 4.2 GHz. For 4.0 GHz the search picks band 7, whose step to band 9 is
# 4.2/3.9 - 1, and with its 6 GHz/V the bound is 0.224 * 6 / 4 - 0.976 / 20.
set step_bands {{7 3.6 5.4} {8 3.0 4.2} {9 4.0 5.2}}
test "band step picks the fastest below" {
    band_step 4.0 20 $step_bands 0.2 0.5 0.25
} [list 7 [expr {4.2 / 3.9 - 1}] [expr {0.224 * 6.0 / 4.0 - 0.976 / 20}]] 1e-9
test "band step in reverse order" {
    band_step 4.0 20 [lreverse $step_bands] 0.2 0.5 0.25
} [list 7 [expr {4.2 / 3.9 - 1}] [expr {0.224 * 6.0 / 4.0 - 0.976 / 20}]] 1e-9
test "band step at N = 10 below every band but one" {
    band_step 3.5 10 $step_bands 0.2 0.5 0.25
} [list 8 [expr {3.9 / 3.2 - 1}] [expr {0.224 * 4.0 / 3.5 - 0.0976}]] 1e-9
test "band step with no band below" {
    band_step 3.0 10 $step_bands 0.2 0.5 0.25
} {}
test "band step with no band above" {
    band_step 4.5 20 $step_bands 0.2 0.5 0.25
} {}
test "band step of a falling band fails" {
    band_step 4.0 20 {{3 4.5 3.9} {4 3.0 4.0}} 0.2 0.5 0.25
} "error: band 3 does not rise*" glob
test "band step of a garbled band fails" {
    band_step 4.0 20 {{3 x 4.4} {4 3.0 4.0}} 0.2 0.5 0.25
} "error: band 3 is not a number" exact

# ---------------------------------------------------------------------------
# Start-up verdict
# ---------------------------------------------------------------------------

set edges {}
for {set k 0} {$k < 20} {incr k} { lappend edges [expr {1.3e-9 + $k * 0.4e-9}] }
test "regular start" {
    startup_check $edges 0.3e-9 10e-9 2.5e9
} {1 4.6e-9} 1e-12
test "tenth edge too late" {
    startup_check $edges 0.3e-9 4e-9 2.5e9
} {0 4e-9} 1e-12
test "wrong frequency" {
    lindex [startup_check $edges 0.3e-9 10e-9 3.0e9] 0
} 0
test "edges before PWREN do not count" {
    startup_check [lrange $edges 0 11] 1.0e-9 10e-9 2.5e9
} {1 3.9e-9} 1e-12
test "too few edges" {
    startup_check [lrange $edges 0 8] 0.3e-9 10e-9 2.5e9
} {0 1e-8} 1e-12

# ---------------------------------------------------------------------------
# Transition and settling times
# ---------------------------------------------------------------------------

# 10 ps rise, 20 ps fall, 0.7 V swing, 200 ps period
set times {}
set values {}
for {set cycle 0} {$cycle < 6} {incr cycle} {
    set t0 [expr {$cycle * 200e-12}]
    foreach dt {0 10e-12 100e-12 120e-12} v {0 0.7 0.7 0} {
        lappend times [expr {$t0 + $dt}]
        lappend values $v
    }
}
test "rise time 20 to 80 percent" {
    transition_time $times $values 0.7 rise
} 6e-12 1e-15
test "fall time 20 to 80 percent" {
    transition_time $times $values 0.7 fall
} 12e-12 1e-15
test "no edges fails" {
    transition_time {0 1e-9} {0.1 0.1} 0.7 rise
} "error: no rise edges*" glob

set times {}
set values {}
for {set k 0} {$k <= 2000} {incr k} {
    lappend times [expr {$k * 0.1e-9}]
    lappend values [expr {0.25 * (1 - exp(-$k * 0.1e-9 / 10e-9))}]
}
test "settling to 2 percent" {
    settle_time $times $values 0.02
} [expr {10e-9 * log(50)}] 0.2e-9
# 5 ns samples: the edge is interpolated between them
set times {}
set rising {}
set falling {}
for {set k 0} {$k <= 40} {incr k} {
    set t [expr {$k * 5e-9}]
    lappend times $t
    lappend rising [expr {0.25 * (1 - exp(-$t / 20e-9))}]
    lappend falling [expr {0.25 * (1 + exp(-$t / 20e-9))}]
}
test "settling from below between coarse samples" {
    settle_time $times $rising 0.02
} [expr {20e-9 * log(50)}] 1.5e-9
test "settling from above between coarse samples" {
    settle_time $times $falling 0.02
} [expr {20e-9 * log(50)}] 1.5e-9
# Points alternating about 9.777 uA every 50 ps, then a ramp
set times {}
set values {}
for {set k 0} {$k <= 100} {incr k} {
    lappend times [expr {$k * 50e-12}]
    lappend values [expr {$k % 2 ? 9.766e-6 : 9.788e-6}]
}
test "final mean of alternating points" {
    final_mean $times $values 1e-9
} 9.777e-6 1e-12
test "final mean of a ramp from inside a step" {
    final_mean {0 1e-9 2e-9} {0 1 3} 1.5e-9
} [expr {(0.25 * 1.5 + 2.0) / 1.5}] 1e-9
test "final mean over more than the record fails" {
    final_mean {0 1e-9} {1 1} 2e-9
} "error: the record is shorter*" glob
test "final mean of unequal lengths fails" {
    final_mean {0 1e-9 2e-9} {1 1} 1e-9
} "error: *" glob

test "settling of unequal lengths fails" {
    settle_time {0 1} {0} 0.02
} "error: *" glob

# ---------------------------------------------------------------------------
# Bias filter handover
# ---------------------------------------------------------------------------

# Header current of 600 uA that steps at 256 ns, 0.1 ns samples to 400 ns
proc header {step {at 256e-9} {drift 0}} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        set value 600e-6
        if {$t > $at} { set value [expr {600e-6 * (1 + $step + $drift * (1 - exp(-($t - $at) / 210e-9)))}] }
        lappend values $value
    }
    return [list $times $values]
}
test "no move across the handover" {
    handover_pct {*}[header 0] 256e-9 4e-9
} 0.0 1e-9
test "step up of 2 percent" {
    handover_pct {*}[header 0.02] 256e-9 4e-9
} 2.0 1e-6
test "step down of 2 percent" {
    handover_pct {*}[header -0.02] 256e-9 4e-9
} 2.0 1e-6
test "drift after the handover is read at its largest" {
    handover_pct {*}[header 0 256e-9 -0.01] 256e-9 4e-9
} [expr {100 * 0.01 * (1 - exp(-(396e-9 - 256e-9) / 210e-9))}] 0.01
test "a step before the handover is not a move" {
    handover_pct {*}[header 0.02 200e-9] 256e-9 4e-9
} 0.0 1e-9
test "record ending at the handover fails" {
    handover_pct {*}[header 0] 398e-9 4e-9
} "error: the record*" glob
test "zero record fails" {
    handover_pct {0 1e-9 2e-9 3e-9 4e-9} {0 0 0 0 0} 1e-9 1e-9
} "error: the record is zero*" glob

# ---------------------------------------------------------------------------
# Fixture controls
# ---------------------------------------------------------------------------

test "BFAST low in a run of a ring already going" {
    regexp -line -inline {^vbfb .*$} [fixture 0.35 16]
} {{vbfb BFASTB_IN 0 {vdd}}}
test "BFAST high from the start to the end of the bias wait" {
    regexp -line -inline {^vbfb .*$} [fixture 0.35 16 1e-9]
} [list [format "vbfb BFASTB_IN 0 pwl(0 0 %s 0 %s {vdd})" [expr {1e-9 + 256e-9}] [expr {1e-9 + 256e-9 + 20e-12}]]]
test "kc_vco takes BFAST after PWREN" {
    regexp -line -inline {^XV .*$} [fixture 0.35 16]
} {{XV   VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS PWREN BFAST CKP CKN VDDV 0 kc_vco}}

# ---------------------------------------------------------------------------
# Tuning plot
# ---------------------------------------------------------------------------

set table [file join $scratch tuning.txt]
set handle [open $table w]
puts $handle "# band f020_ghz f050_ghz"
for {set code 0} {$code < 32} {incr code} {
    puts $handle "$code [expr {6.0 / (1 + 0.08 * $code)}] [expr {7.5 / (1 + 0.08 * $code)}]"
}
close $handle
set picture [file join $scratch tuning.png]
test "plot from 32 bands" {
    exec tclsh [file join $root benches plot_tuning.tcl] $table $picture
    expr {[file size $picture] > 1000}
} 1

set handle [open $table a]
puts $handle "32 1.0"
close $handle
test "plot refuses a garbled table" {
    catch {exec tclsh [file join $root benches plot_tuning.tcl] $table $picture 2>@1} message
    string match "*bad row*" $message
} 1

finish
