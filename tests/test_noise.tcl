#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_noise.tcl    impulse sensitivity, shaping and jitter integration
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib noise.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]
keep_bench_running

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

set pi [expr {acos(-1.0)}]
set cases [file join $root tests cases]

# ---------------------------------------------------------------------------
# Impulse sensitivity
# ---------------------------------------------------------------------------
# Crossings of a 250 ps ring with gamma(x) = 0.6 sin(2 pi x) + 0.1, where
# each kick of 1 fC into a 20 fC node moves every later crossing. The
# period drifts by up to 0.2 ps over the run, as VR does after start-up.

set period 250e-12
set qmax 20e-15
set charge 1e-15

proc true_gamma {phase} { expr {0.6 * sin(2.0 * acos(-1.0) * $phase) + 0.1} }

proc ring_crossings {kicks charges {cycles 200} {drift 0.0} {sign 1.0}} {
    global period qmax pi
    set crossings {}
    set shift 0.0
    set next 0
    for {set c 0} {$c < $cycles} {incr c} {
        set time [expr {1e-9 + $c * $period + $drift * $c * $c + $shift}]
        while {$next < [llength $kicks] && [lindex $kicks $next] < $time} {
            set kick [lindex $kicks $next]
            set last [expr {$time - $period}]
            set phase [expr {($kick - $last) / $period}]
            set advance [expr {$sign * [true_gamma $phase] * [lindex $charges $next] / $qmax * $period / (2.0 * $pi)}]
            set shift [expr {$shift - $advance}]
            set time [expr {$time - $advance}]
            incr next
        }
        lappend crossings $time
    }
    return $crossings
}

proc gamma_errors {found} {
    set worst 0.0
    foreach pair [lrange $found 1 end] {
        lassign $pair phase gamma
        set worst [expr {max($worst, abs($gamma - [true_gamma $phase]))}]
    }
    return [format %.3f $worst]
}

set kicks [noise::kick_times 3e-9 $period 30]
set charges [lrepeat 30 $charge]
set crossings [ring_crossings $kicks $charges]
test isf_sine { gamma_errors [noise::isf $crossings $kicks $charges $qmax] } 0.000 0.01
test isf_period { lindex [noise::isf $crossings $kicks $charges $qmax] 0 } $period 1e-15

# Drift of the period, as the fit must take up
set drifting [ring_crossings $kicks $charges 200 2e-16]
test isf_drift { gamma_errors [noise::isf $drifting $kicks $charges $qmax] } 0.000 0.02

# A kick of twice the charge reads the same gamma; a factor 2 or a swapped
# sign in the reading shows as an error near the amplitude
set doubled [lrepeat 30 [expr {2 * $charge}]]
test isf_double_charge { gamma_errors [noise::isf [ring_crossings $kicks $doubled] $kicks $doubled $qmax] } 0.000 0.01
test isf_half_told { expr {[gamma_errors [noise::isf [ring_crossings $kicks $doubled] $kicks $charges $qmax]] > 0.3} } 1
test isf_sign { expr {[gamma_errors [noise::isf [ring_crossings $kicks $charges 200 0.0 -1.0] $kicks $charges $qmax]] > 0.3} } 1

# Phases spread over the cycle
test isf_phases {
    set phases [lmap pair [lrange [noise::isf $crossings $kicks $charges $qmax] 1 end] {lindex $pair 0}]
    list [expr {[tcl::mathfunc::min {*}$phases] < 0.1}] [expr {[tcl::mathfunc::max {*}$phases] > 0.9}]
} {1 1}

# Fewer kicks measured than asked, when the run ends early
test isf_short_run { noise::isf [lrange $crossings 0 60] $kicks $charges $qmax } \
    "error: noise: 20 kicks measured of 30 asked*" glob
test isf_no_kicks { noise::isf $crossings {} {} $qmax } "error: noise: no kicks asked"
test isf_garbled { noise::isf [lreplace $crossings 5 5 abc] $kicks $charges $qmax } "error: *abc*" glob
test isf_backwards { noise::isf [lreplace $crossings 5 5 0.0] $kicks $charges $qmax } "error: noise: crossings do not rise*" glob

test periodic_wrap { noise::periodic {{0.1 1.0} {0.9 3.0}} 0.0 } 2.0 1e-12
test periodic_inside { noise::periodic {{0.1 1.0} {0.5 3.0}} 0.3 } 2.0 1e-12

# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------
# A flat -100 dBc/Hz from 1 to 10 MHz holds 1e-10 x 9e6 = 9e-4, so the rms
# phase is sqrt(1.8e-3) = 42.43 mrad and the jitter at 4 GHz is 1.688 ps.

set grid [noise::grid 1e6 1e7 20]
test integrate_flat { noise::integrate $grid [lrepeat [llength $grid] 1e-10] } 9e-4 1e-12
test jitter_flat { expr {[noise::jitter [noise::integrate $grid [lrepeat [llength $grid] 1e-10]] 4e9] * 1e12} } 1.688 0.001

# 1/f^2 and 1/f are exact under the power-law rule
test integrate_f2 { noise::integrate $grid [lmap f $grid {expr {1e4 / ($f * $f)}}] } [expr {1e4 * (1e-6 - 1e-7)}] 1e-15
test integrate_f1 { noise::integrate $grid [lmap f $grid {expr {1e-4 / $f}}] } [expr {1e-4 * log(10.0)}] 1e-12

test integrate_garbled { noise::integrate {1e6 2e6 x} {1 2 3} } "error: *" glob
test integrate_negative { noise::integrate {1e6 2e6} {1e-10 -1e-10} } "error: noise: a PSD cannot be negative"
test integrate_falling { noise::integrate {2e6 1e6} {1e-10 1e-10} } "error: noise: frequencies must rise from above zero"
test dbc { noise::dbc 2e-10 } -100.0 1e-9

# ---------------------------------------------------------------------------
# Loop shaping
# ---------------------------------------------------------------------------
# A continuous loop (fref far above, no C2, no delay) has
# G = Q (1 + s tz) / s^2, so each shaping is checked against it directly.

set loop {ip 10e-6 kvco 5.0e9 n 16 r 20e3 c1 3.1e-12 c2 0 fref 1e13 delay 0}
set q [expr {10e-6 * 5.0e9 / (16 * 3.1e-12)}]
set tz [expr {20e3 * 3.1e-12}]

proc direct {frequency} {
    global q tz pi
    set w [expr {2.0 * $pi * $frequency}]
    # G = -Q/w^2 (1 + j w tz)
    set re [expr {-$q / ($w * $w)}]
    set im [expr {-$q * $tz / $w}]
    set one_re [expr {1.0 + $re}]
    set denominator [expr {$one_re * $one_re + $im * $im}]
    return [list [expr {1.0 / $denominator}] [expr {($re * $re + $im * $im) / $denominator}]]
}

foreach frequency {1e5 3e6 1e7 5e7} {
    test closed_loop_$frequency { noise::closed_loop $loop $frequency } [direct $frequency] 2e-3
}

set inputs {osc 1e-12 pump 1e-24 resistor 1e-16 ref_dbc -150}
test shaped_low {
    set shaped [noise::shaped $loop $inputs 1e3]
    list [expr {[dict get $shaped ref] / (2e-15 * 256)}] [expr {[dict get $shaped osc] < 1e-18}]
} {1.0 1} 1e-3
test shaped_high {
    set shaped [noise::shaped $loop $inputs 1e10]
    list [expr {[dict get $shaped osc] / 1e-12}] [expr {[dict get $shaped ref] < 1e-17}]
} {1.0 1} 1e-3
test shaped_pump_low {
    dict get [noise::shaped $loop $inputs 1e3] pump
} [expr {1e-24 * pow(2.0 * $pi * 16 / 10e-6, 2)}] 1e-15
test shaped_resistor_high {
    dict get [noise::shaped $loop $inputs 1e9] resistor
} [expr {1e-16 * pow(5.0e9 / 1e9, 2)}] 1e-18

# A white pump and flat sources through the whole estimate: the reference
# alone, flat at -150 dBc/Hz times N^2 well inside the loop
test estimate_reference {
    set estimate [noise::estimate {ip 10e-6 kvco 5.0e9 n 16 r 20e3 c1 3.1e-12 c2 0 fref 1e13 delay 0} 4e9 {apply {f {expr 0.0}}} {1e3 1e-30 1e10 1e-30} 0.0 0.0]
    dict get [noise::at_offset $estimate 1e4] ref
} [expr {-150 + 20 * log10(16)}] 0.05
test estimate_bad_duty { noise::estimate $loop 4e9 {apply {f {expr 0.0}}} {1e3 1e-12 1e10 1e-12} 2.0 0.0 } \
    "error: noise: pump duty 2.0 is not a share of the period"

# ---------------------------------------------------------------------------
# Oscillator groups
# ---------------------------------------------------------------------------
# Flat gamma g and white noise S: S_phi = count (g/qmax)^2 S / (2 pi f)^2

test group_white {
    set spectra [lrepeat 4 {1e3 1e-12 1e10 1e-12}]
    set group [noise::node_group {{0.0 0.5} {0.5 0.5}} 20e-15 8 $spectra]
    noise::group_sphi $group 4e9 1e6
} [expr {8 * pow(0.5 / 20e-15, 2) * 1e-24 / pow(2.0 * $pi * 1e6, 2)}] 1e-9
test group_mean_free {
    # gamma = sin has no mean, so white noise maps through its mean square, 1/2
    set spectra [lrepeat 64 {1e3 1e-12 1e10 1e-12}]
    set gamma {}
    for {set k 0} {$k < 64} {incr k} { lappend gamma [list [expr {$k / 64.0}] [expr {sin(2.0 * $pi * $k / 64.0)}]] }
    expr {[noise::group_sphi [noise::node_group $gamma 1.0 1 $spectra] 4e9 1e6] * pow(2.0 * $pi * 1e6, 2) / 1e-24}
} 0.5 1e-3
test group_one_point { noise::node_group {{0 1}} 1e-15 8 {{1e3 1e-12 1e10 1e-12}} } \
    "error: noise: 1 noise points, two or more needed"

# Jitter of each group through the loop, against the continuous error
# function of the loop above integrated here on the same grid
set white [noise::node_group {{0.0 0.5} {0.5 0.5}} 20e-15 8 [lrepeat 4 {1e3 1e-12 1e10 1e-12}]]
set double [noise::node_group {{0.0 1.0} {0.5 1.0}} 20e-15 8 [lrepeat 4 {1e3 1e-12 1e10 1e-12}]]
proc direct_rms {group} {
    set grid [noise::grid]
    set psd [lmap f $grid {expr {[noise::group_sphi $group 4e9 $f] * [lindex [direct $f] 0] / 2.0}}]
    return [noise::jitter [noise::integrate $grid $psd] 4e9]
}
test group_rms_white { expr {[lindex [noise::group_rms $loop 4e9 [list $white] 4e9] 0] / [direct_rms $white]} } 1.0 5e-3
test group_rms_doubled { expr {[lindex [noise::group_rms $loop 4e9 [list $double] 4e9] 0] / [lindex [noise::group_rms $loop 4e9 [list $white] 4e9] 0]} } 2.0 1e-9
test group_rms_order { noise::group_rms $loop 4e9 [list $white $double] 4e9 } [list [direct_rms $white] [expr {2 * [direct_rms $white]}]] 1e-14
test group_rms_reversed { noise::group_rms $loop 4e9 [list $double $white] 4e9 } [list [expr {2 * [direct_rms $white]}] [direct_rms $white]] 1e-14
test group_rms_sum {
    set estimate [noise::estimate $loop 4e9 [list noise::oscillator_sphi [list $white $double] 4e9] {1e3 1e-30 1e10 1e-30} 0.0 0.0]
    set rms [dict get $estimate rms]
    lassign [dict get $rms groups] first second
    expr {sqrt($first * $first + $second * $second) / [dict get $rms osc]}
} 1.0 1e-9
test group_rms_none { noise::group_rms $loop 4e9 {} 4e9 } "error: noise: no node groups"
test group_rms_garbled { noise::group_rms $loop 4e9 {{gamma}} 4e9 } "error: *" glob
test group_rms_bad_loop { noise::group_rms {ip 10e-6} 4e9 [list $white] 4e9 } "error: *no kvco*" glob

# ---------------------------------------------------------------------------
# Ring period before the kicks
# ---------------------------------------------------------------------------

set steady {}
for {set k 0} {$k < 12} {incr k} { lappend steady [expr {0.3e-9 + $k * 252e-12}] }
test period_steady { noise::mean_period $steady 1e-9 } 252e-12 1e-18
test period_start_skipped { noise::mean_period [concat {0.05e-9 0.2e-9} $steady] 0.29e-9 } 252e-12 1e-18
test period_too_few { noise::mean_period $steady 2.8e-9 } "error: noise: 2 rising crossings after 2.8e-09 s, three or more needed for a period"
test period_none { noise::mean_period {} 0 } "error: noise: 0 rising crossings*" glob
test period_reversed { noise::mean_period [lreverse $steady] 0 } "error: noise: the crossings after 0 s are not in time order"
test period_deck_limit {
    set ::env(SIGNOFF_VDD) 0.7
    set ::env(SIGNOFF_NETLIST) [file join $::cases noise_vco_filter.spice]
    proc ::fixture {vctrl band} { return "XV VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS PWREN BFAST CKP CKN VDDV 0 kc_vco" }
    set deck [noise::period_deck 0.257 8 3e-9]
    rename ::fixture {}
    unset ::env(SIGNOFF_NETLIST)
    list [regexp -line {^\.tran 0\.5p 3e-09 0 %limit%$} $deck] [regexp {wrdata ring_period.txt v\(op1\) v\(on1\)} $deck] [regexp {kc_vco_probe} $deck]
} {1 1 1}

# ---------------------------------------------------------------------------
# Ring bias filter in the netlist
# ---------------------------------------------------------------------------

proc filter_of {name} { noise::bias_filter [bench::read_text [file join $::cases $name]] }

test filter_values { dict get [filter_of noise_vco_filter.spice] r } 70e3 1e-6
test filter_capacitor { dict get [filter_of noise_vco_filter.spice] c } 3e-12 1e-18
test filter_time {
    set filter [filter_of noise_vco_filter.spice]
    expr {[dict get $filter r] * [dict get $filter c]}
} 210e-9 1e-15
test filter_reversed { set filter [filter_of noise_vco_reversed.spice]; list [dict get $filter r] [dict get $filter c] } {35e3 6e-12} 1e-18
test filter_no_resistor { filter_of noise_vco_no_resistor.spice } "error: noise: kc_vco has no bias filter resistor into FILTER*" glob
test filter_no_capacitor { filter_of noise_vco_no_capacitor.spice } "error: noise: kc_vco has no bias filter capacitor from FILTER to VDD*" glob
test filter_garbled { filter_of noise_vco_garbled.spice } "error: noise: kc_vco bias filter R44: noise: value '{seventy*rscale}' is not a number" exact
test filter_capacitor_to_ground { filter_of noise_vco_swapped.spice } "error: noise: kc_vco has no bias filter capacitor*" glob
test filter_missing_file { filter_of no_such_netlist.spice } "error: noise: the netlist holds no kc_vco"
test value_suffixes { lmap word {70k {3p*cscale} 1meg 2.5e-3 {200f}} {noise::spice_value $word} } {70000.0 3e-12 1000000.0 0.0025 2e-13} 1e-20

# ---------------------------------------------------------------------------
# ngspice noise output
# ---------------------------------------------------------------------------

set scratch [scratch_folder noise]
foreach name {noise_no_ac.sp noise_resistor.sp} { file copy -force [file join $cases $name] $scratch }

# 4kT/R of 1 kOhm at 27 C is 4.071 pA/rtHz
test noise_resistor {
    bench::attempt [file join $scratch noise_resistor.sp] 60
    lindex [noise::read_spectrum [file join $scratch noise_resistor.txt]] 1
} 4.0714e-12 1e-15

# An input source with no AC value: ngspice runs no noise analysis and
# writes no spectrum, and both the run and the reading must fail
test noise_no_ac_run { bench::attempt [file join $scratch noise_no_ac.sp] 60 } "error: ngspice failed on noise_no_ac.sp*" glob
test noise_no_ac_read { noise::read_spectrum [file join $scratch noise_no_ac.txt] } \
    "error: noise: no noise output noise_no_ac.txt: the .noise run gave no spectrum"
test noise_garbled { noise::read_spectrum [file join $cases noise_garbled.txt] } "error: noise: *four*" glob
test psd_at_log { noise::psd_at {1e3 1e-9 1e5 1e-10} 1e4 } [expr {pow(10.0, -19)}] 1e-24

finish
