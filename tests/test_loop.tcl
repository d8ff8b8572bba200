#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_loop.tcl    loop bench figures against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib loop.tcl]
source [file join $root tests harness.tcl]

# A failed check must raise here, where the bench would exit
proc bench::fail {message} { error "bench: $message" }
proc bench::note {text} {}
set env(SIGNOFF_CSCALE) 1.0

# Rising edges of a clock of period from start, count edges
proc clock_edges {start period count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} { lappend edges [expr {$start + $k * $period}] }
    return $edges
}

# ---------------------------------------------------------------------------
# Oscillator fit
# ---------------------------------------------------------------------------

# f = 4 GHz + 3 GHz/V (v - 0.35) + 1 GHz/V^2 (v - 0.35)^2
proc quadratic {v} { expr {4e9 + 3e9 * ($v - 0.35) + 1e9 * ($v - 0.35) ** 2} }
set points [list [list 0.25 [quadratic 0.25]] [list 0.35 [quadratic 0.35]] [list 0.45 [quadratic 0.45]]]
test fit_known    {loop::fit_quadratic $points 0.35} {4e9 3e9 1e9} 1.0
test fit_shuffled {loop::fit_quadratic [lreverse $points] 0.35} {4e9 3e9 1e9} 1.0
test fit_other_reference {lrange [loop::fit_quadratic $points 0.25] 0 1} [list [quadratic 0.25] 2.8e9] 1.0
test fit_two_points {loop::fit_quadratic [lrange $points 0 1] 0.35} {error: bench: the fit takes three points}
test fit_falling  {loop::fit_quadratic {{0.25 5e9} {0.35 4e9} {0.45 3e9}} 0.35} {error: bench: the oscillator gain is not positive*} glob

test solve_linear    {loop::solve_frequency 4e9 3e9 0 0.35 4.3e9} 0.45 1e-9
test solve_quadratic {loop::solve_frequency 4e9 3e9 1e9 0.35 [quadratic 0.45]} 0.45 1e-9
test solve_below     {loop::solve_frequency 4e9 3e9 1e9 0.35 [quadratic 0.30]} 0.30 1e-9

# ---------------------------------------------------------------------------
# Ring supply start level
# ---------------------------------------------------------------------------

# VR at 0.30 V to 1 ns, then at 0.44 V: the mean from 1.5 ns is 0.44 V,
# and from 0.5 ns it weighs both levels by time
set ring [dict create times {0 1e-9 1e-9 2e-9 3e-9} vr {0.30 0.30 0.44 0.44 0.44}]
test ring_mean_late  {loop::ring_mean $ring 1.5e-9} 0.44 1e-12
test ring_mean_both  {loop::ring_mean $ring 0.5e-9} [expr {(0.30 * 0.5 + 0.44 * 2.0) / 2.5}] 1e-12
test ring_mean_none  {loop::ring_mean [dict create times {0 1e-9} ck {}] 0} {error: bench: the run holds no ring supply}
test ring_mean_after {loop::ring_mean $ring 5e-9} {error: bench: the run ends before 5.0 ns}

# Supply 0.40 V at 0.25 V, 0.44 V at 0.35 V and 0.50 V at 0.45 V in band 7:
# the level at 0.30 V lies on the line through the lower two, at 0.42 V on
# that through the upper two, in whichever order the points were stored
array set loop::supply {7/0.45 0.50 7/0.25 0.40 7/0.35 0.44 9/0.30 0.60}
test ring_level_low   {loop::set_ring_level 7 0.30} 0.42 1e-9
test ring_level_high  {loop::set_ring_level 7 0.42} 0.482 1e-9
test ring_level_kept  {set loop::ring_level} 0.482 1e-9
test ring_level_band  {loop::set_ring_level 9 0.30} {error: bench: band 9 has 1 ring supply points}
array unset loop::supply
set loop::ring_level ""

# Filter 2.6 mV above the diode from 1 ns, 1 mV below before: the offset
# from 1 ns is +2.6 mV in either column order, and -2.6 mV with the two
# waveforms swapped
set probe [dict create time {0 0.5e-9 1e-9 1.5e-9} v(xvco.filter) {0.369 0.369 0.3726 0.3726} v(ibias_vco) {0.370 0.370 0.370 0.370}]
test filter_offset_above {loop::filter_offset $probe 1e-9} 0.0026 1e-12
test filter_offset_order {loop::filter_offset [dict create time {0 0.5e-9 1e-9 1.5e-9} v(ibias_vco) {0.370 0.370 0.370 0.370} v(xvco.filter) {0.369 0.369 0.3726 0.3726}] 1e-9} 0.0026 1e-12
test filter_offset_below {loop::filter_offset [dict create time {0 0.5e-9 1e-9 1.5e-9} v(ibias_vco) {0.369 0.369 0.3726 0.3726} v(xvco.filter) {0.370 0.370 0.370 0.370}] 1e-9} -0.0026 1e-12
test filter_offset_late  {loop::filter_offset $probe 2e-9} {error: bench: filter probe: the table ends before 2.0 ns}
test filter_offset_columns {loop::filter_offset [dict create time {0 1e-9} v(xvco.filter) {0.37 0.37}] 0} {error: bench: filter probe: the table has no column v(ibias_vco)}
test filter_offset_garbled {loop::filter_offset [dict create time {0 1e-9 2e-9} v(xvco.filter) {0.37 x 0.37} v(ibias_vco) {0.37 0.37 0.37}] 0} {error: bench: filter probe: *} glob

# ---------------------------------------------------------------------------
# Divider delay and expected edges
# ---------------------------------------------------------------------------

set run [dict create ck [clock_edges 1e-9 250e-12 60] fb [list 2.03e-9 6.03e-9 10.03e-9]]
test delay_known {loop::divider_delay $run} 30e-12 1e-15
dict set run fb {2.03e-9 3e-9}
test delay_none_late {loop::divider_delay $run} {error: bench: no FB edge after 5.0 ns}

set slice [dict create fb {2e-9 6.1e-9 10.1e-9}]
test edge_same_frequency {loop::expected_edge $slice 0.3 0.3 3e9 4e9} 6.1e-9 1e-15
test edge_scaled   {loop::expected_edge $slice 0.30 [expr {0.30 + 4e9 / 3e9}] 3e9 4e9} [expr {0.1e-9 + 6.0e-9 / 2}] 1e-15
test edge_none     {loop::expected_edge [dict create fb {1e-9}] 0.3 0.3 3e9 4e9} {error: bench: the slice shows no FB edge*} glob
test reference_time {loop::reference_time 8e-9 30e-12 20e-12} 7.95e-9 1e-18

# Carried on past the slice in whole FB periods of N / f
loop::set_divider 16
test edge_after_slice {loop::expected_edge $slice 0.3 0.3 3e9 4e9 12e-9} 14.1e-9 1e-15
test edge_after_scaled {loop::expected_edge $slice 0.30 [expr {0.30 + 4e9 / 3e9}] 3e9 4e9 10.5e-9} \
    [expr {0.1e-9 + 10.0e-9 / 2 + 2e-9 * 3}] 1e-15

# Closed runs end half a nanosecond past the last REF edge read
proc edges_within {length} {
    set count 0
    for {set k 0} {$k * 4e-9 + 10e-12 <= $length} {incr k} { incr count }
    return $count
}
test run_length_settling {loop::run_length 59 4e-9} 236.5e-9 1e-15
test run_length_cycles   {loop::run_length 10 4e-9} 40.5e-9 1e-15
test run_length_60_edges {edges_within [loop::run_length 59 4e-9]} 60
test run_length_11_edges {edges_within [loop::run_length 10 4e-9]} 11
test run_length_other_period {loop::run_length 10 2e-9} 20.5e-9 1e-15
test run_length_zero     {loop::run_length 0 4e-9} {error: bench: the last REF edge read must be a whole number above 0, not 0}
test run_length_text     {loop::run_length ten 4e-9} {error: bench: the last REF edge read must be*} glob
test run_length_period   {loop::run_length 10 -4e-9} {error: bench: the reference period must be above zero, not -4e-9}

# ---------------------------------------------------------------------------
# Top-deck variants
# ---------------------------------------------------------------------------

set behaviour [dict create f0 4e9 kvco 5e9 vref 0.35 k2 0 tdelay 40e-12 cin 20e-15]
set settling_deck [loop::top settling $behaviour]
set oscillator_deck [loop::top oscillator {}]
test settling_drops_band   {regexp -line {^Xdband0\s} $settling_deck} 0
test settling_drops_wire   {regexp -line {^Cw\d+\s+P3\s} $settling_deck} 0
test settling_keeps_cpen   {regexp -line {^Xdcpen\s} $settling_deck} 1
test settling_keeps_ssarm  {regexp -line {^Cw\d+\s+SSARM\s} $settling_deck} 1
# The settling run takes the sparse solver, the transistor runs KLU
test solver_settling   {loop::solver_options settling} {.options method=trap}
test solver_transistor {loop::solver_options transistor} {.options method=trap klu}
test solver_oscillator {loop::solver_options oscillator} {.options method=trap klu}
# With kc_div gone its T0P output is held low, which kc_tsel passes at TSEL low
test settling_holds_t0p    {regexp -line {^X\S+\s+VSS\s+VDD\s+VDD\s+T0P\s+INVx1_ASAP7_75t_L$} $settling_deck} 1
test oscillator_keeps_band {regexp -line {^Xdband0\s} $oscillator_deck} 1
test oscillator_drops_cpen {regexp -line {^Vcpen\s} $oscillator_deck} 0
test oscillator_keeps_pwren {regexp -line {^Xdpwren\s} $oscillator_deck} 1
set env(SIGNOFF_VDD) 0.7
loop::set_codes 8 2
set bank [loop::bank_state transistor]
test bank_selected   {regexp {v\(xvco\.kop1_3\)=0 } $bank} 1
test bank_unselected {regexp {v\(xvco\.kon4_4\)=0\.7$} $bank} 1
test bank_count      {llength [regexp -all -inline {v\(xvco\.} $bank]} 40
test bank_settling   {loop::bank_state settling} {}
test drop_missing {loop::drop_controls "Vcpen cpen_s 0 0\nXdcpen VSS VDD cpen_s CPEN INVx1_ASAP7_75t_L" {cpen}} \
    {error: bench: the top deck has no line for control cpen}

# BFAST is low in every top-deck run, because each starts from lock
test settling_drops_bfast   {regexp -line {^Xdbfast\s} $settling_deck} 0
test oscillator_keeps_bfast {regexp -line {^Xdbfast\s} $oscillator_deck} 1
test oscillator_vco_bfast   {regexp -line {^Xvco\s.*\sPWREN BFAST CKP\s} $oscillator_deck} 1
test bfast_low_by_default   {regexp -line {^\.param bfast=0$} [loop::parameters {}]} 1

# Bias state read from a listing, with the filter preset from IBIAS_VCO
set listing [read [set handle [open [file join $root tests cases loop_bias_print.txt] r]]]
close $handle
rename loop::pump_deck loop::pump_deck_run
proc loop::pump_deck {args} { return $::listing }
test bias_state_plain {loop::bias_state 0.30 xbias} \
    {.ic v(xbias.ng)=2.874512e-01 v(xbias.pg)=3.910221e-01 v(xbias.nr)=4.812345e-02 v(xbias.e)=2.501000e-01 v(xbias.vt)=6.998000e-01}
test bias_state_filter {lrange [loop::bias_state 0.30 xbias 1] 6 end} \
    {v(ibias_vco)=4.217350e-01 v(xvco.delay)=0.7 v(xvco.bfastb)=0.7}
test bias_state_filter_level {set loop::filter_level} 4.217350e-01

# The filter and header gate start below the diode by the probe's offset,
# and the ring supply at its running level; the settling deck holds none
set bench::dir [scratch_folder loop_body]
set loop::filter_offset [dict create transistor 0.0026 oscillator -0.001]
set loop::ring_level 0.4342
set cycles_deck [loop::body cycles transistor {} 0.30 1e-9 {}]
test body_filter_low {regexp -line {^\.ic v\(xvco\.vr\)=0\.4342 v\(xvco\.filter\)=0\.419135 v\(xvco\.hgate\)=0\.419135$} $cycles_deck} 1
test body_filter_once {llength [regexp -all -inline {xvco\.filter} $cycles_deck]} 1
test body_saves_ring {regexp -line {^\.save .* v\(xvco\.vr\)$} $cycles_deck} 1
test body_oscillator_high {regexp {xvco\.filter\)=0\.422735 } [loop::body osc oscillator {} 0.30 1e-9 {}]} 1
test body_settling_none {regexp {xvco\.(filter|hgate|vr)} [loop::body settling settling {tref 7.9e-9 tpfden 6.9e-9 cpen 1} 0.30 1e-9 {f0 4e9 kvco 5e9 vref 0.35 k2 0 tdelay 40e-12 cin 10e-15}]} 0
set loop::filter_offset [dict create]
set loop::ring_level ""

set listing [string map {"ibias_vco = 4.217350e-01" "ibias_vco = nan"} $listing]
test bias_state_garbled_diode {loop::bias_state 0.31 xbias 1} {error: bench: bias state: the operating point gave no IBIAS_VCO}
set listing [string map {"ibias_vco = nan\n" ""} $listing]
test bias_state_no_diode {loop::bias_state 0.32 xbias 1} {error: bench: bias state: the operating point gave no IBIAS_VCO}
test bias_state_no_diode_plain {llength [loop::bias_state 0.32 xbias]} 6
rename loop::pump_deck {}
rename loop::pump_deck_run loop::pump_deck

# ---------------------------------------------------------------------------
# Counts, corrections, power and step error
# ---------------------------------------------------------------------------

# Sixteen CK edges in each 4 ns cycle
set reference [clock_edges 10e-9 4e-9 12]
set run [dict create ref $reference ck [clock_edges 10.1e-9 250e-12 200]]
test count_exact {loop::count_error $run 16 0 10} 0
dict set run ck [lsort -real [concat [clock_edges 10.1e-9 250e-12 200] 26.2e-9]]
test count_one_extra {loop::count_error $run 16 0 10} 1
dict set run ck [lreplace [clock_edges 10.1e-9 250e-12 200] 20 20]
test count_one_missing {loop::count_error $run 16 0 10} 1
test count_too_few_edges {loop::count_error $run 16 5 10} {error: bench: the run holds*} glob

# CK edges 1 ps either side of the REF edges, in turn, as in lock
set straddling {}
for {set k 0} {$k < 240} {incr k} {
    set shift [expr {$k % 16 == 0 ? ($k % 32 == 0 ? 1e-12 : -1e-12) : 0}]
    lappend straddling [expr {6e-9 + $k * 250e-12 + $shift}]
}
test count_straddling {loop::count_error [dict create ref $reference ck $straddling] 16 0 10} 0
test count_straddling_extra {loop::count_error [dict create ref $reference ck [lsort -real [concat $straddling 21.1e-9]]] 16 0 10} 1
test count_straddling_missing {loop::count_error [dict create ref $reference ck [lreplace $straddling 100 100]] 16 0 10} 1
set late_start [dict create ref $reference ck [lrange $straddling 16 end]]
test count_straddling_record_start {loop::count_error $late_start 16 0 10} 0

# The filter charges up by 0.3 fC a cycle: C1 = 3 pF takes 0.1 mV
proc ramp_run {reference errors slope} {
    set times {}
    set vc1 {}
    set vctrl {}
    for {set k 0} {$k <= 600} {incr k} {
        set t [expr {8e-9 + $k * 0.1e-9}]
        lappend times $t
        lappend vc1 [expr {0.3 + $slope * ($t - 8e-9) / 4e-9}]
        lappend vctrl [expr {0.3 + $slope * ($t - 8e-9) / 4e-9}]
    }
    return [dict create ref $reference errors $errors times $times vc1 $vc1 vctrl $vctrl]
}
set lag [lrepeat 10 20e-12]
test sign_right   {loop::wrong_corrections [ramp_run $reference $lag 1e-4] 0 10} 0
test sign_swapped {loop::wrong_corrections [ramp_run $reference $lag -1e-4] 0 10} 10
set mixed [list 20e-12 -20e-12 20e-12 -20e-12 20e-12 20e-12 20e-12 20e-12 20e-12 20e-12]
test sign_lead_cycles {loop::wrong_corrections [ramp_run $reference $mixed 1e-4] 0 10} 2
set near [list 20e-12 -5e-12 -5e-12 20e-12 20e-12 20e-12 20e-12 20e-12 20e-12 20e-12]
test sign_lock_point_below {loop::wrong_corrections [ramp_run $reference $near 1e-4] 0 10 -9e-12} 0
test sign_lock_point_zero  {loop::wrong_corrections [ramp_run $reference $near 1e-4] 0 10} 2
test sign_lock_point_above {loop::wrong_corrections [ramp_run $reference $near 1e-4] 0 10 30e-12} 10

# Charges that follow the error, as a pump does: C1 steps by q/C1 just
# after each REF edge
proc step_run {reference errors charges} {
    set times {}
    set vc1 {}
    set vctrl {}
    for {set k 0} {$k <= 480} {incr k} {
        set t [expr {8e-9 + $k * 0.1e-9}]
        set v 0.3
        foreach edge $reference charge $charges {
            if {$charge ne "" && $t >= $edge + 0.2e-9} { set v [expr {$v + $charge / 3e-12}] }
        }
        lappend times $t
        lappend vc1 $v
        lappend vctrl 0.3
    }
    return [dict create ref $reference errors $errors times $times vc1 $vc1 vctrl $vctrl]
}

# Ten cycles of a step at ss, typed in from a loop bench log: the pump's
# zero-charge error is near -3.2 ps and the settling run's lock point
# -6.31 ps, so cycle 6 (-4.31 ps, -0.013 fC) lies between them. Swapped
# charges fit no rising line, so only the lock point judges them, and
# cycle 6 is then right.
set ss_errors [lmap e {59.31 43.67 27.65 14.37 3.85 -4.31 -10.44 -15.05 -18.46 -20.95} {expr {$e * 1e-12}}]
set ss_charges [lmap q {0.778 0.562 0.367 0.212 0.088 -0.013 -0.086 -0.140 -0.181 -0.212} {expr {$q * 1e-15}}]
set ss_zero [loop::zero_charge_error $ss_errors $ss_charges]
test zero_charge_ss {expr {$ss_zero > -4.0e-12 && $ss_zero < -2.5e-12}} 1
test sign_between_lock_points {loop::wrong_corrections [step_run $reference $ss_errors $ss_charges] 0 10 -6.31e-12} 0
test sign_swapped_linear {loop::wrong_corrections [step_run $reference $ss_errors [lmap q $ss_charges {expr {-$q}}]] 0 10 -6.31e-12} 9
test sign_outside_both {loop::wrong_corrections [step_run $reference $ss_errors [lreplace $ss_charges 4 4 -0.02e-15]] 0 10 -6.31e-12} 1

# Zero-charge fit: a line of 12.3 uA about -3 ps, both orders, flat, swapped, garbled
set line_errors [lmap e {40 25 10 -5 -20} {expr {$e * 1e-12}}]
set line_charges [lmap e $line_errors {expr {12.3e-6 * ($e + 3e-12)}}]
test zero_charge_line   {loop::zero_charge_error $line_errors $line_charges} -3e-12 1e-16
test zero_charge_order  {loop::zero_charge_error [lreverse $line_errors] [lreverse $line_charges]} -3e-12 1e-16
test zero_charge_flat   {loop::zero_charge_error $line_errors [lrepeat 5 1e-16]} {}
test zero_charge_falls  {loop::zero_charge_error $line_errors [lmap q $line_charges {expr {-$q}}]} {}
test zero_charge_garbled {loop::zero_charge_error $line_errors [lreplace $line_charges 1 1 nan]} {error: bench: zero-charge fit: 'nan' is not a number}
test zero_charge_short  {loop::zero_charge_error $line_errors [lrange $line_charges 0 3]} {error: bench: zero-charge fit: 5 errors and 4 charges}

# 1 mA from 0.7 V is 0.7 mW
set times {}
set currents {}
for {set k 0} {$k <= 500} {incr k} {
    lappend times [expr {$k * 0.1e-9}]
    lappend currents -1e-3
}
set run [dict create ref [clock_edges 5e-9 4e-9 11] times $times idd $currents]
test power_known {loop::power $run 0.7 0 10} 0.7e-3 1e-12
dict set run idd [lrepeat 501 1e-3]
test power_sign {loop::power $run 0.7 0 10} -0.7e-3 1e-12

set a [dict create errors {100e-12 60e-12 30e-12 10e-12 5e-12 2e-12 1e-12 0 0 0 0}]
set b [dict create errors {100e-12 62e-12 35e-12 12e-12 5e-12 2e-12 1e-12 0 0 0 0}]
test step_error_known   {loop::step_error $a $b 100e-12} 5.0 1e-9
test step_error_swapped {loop::step_error $b $a 100e-12} 5.0 1e-9
test step_error_short   {loop::step_error [dict create errors {1 2}] $b 100e-12} {error: bench: too few cycles*} glob

# ---------------------------------------------------------------------------
# Per-cycle corrections after a phase step
# ---------------------------------------------------------------------------

# A sampled type-II loop at the loop's own per-cycle gains: each cycle
# removes 27% of the error through R and 1.7% of the summed error through
# C1, both in proportion to Ip Kvco / N
proc step_response {gain step lock_point} {
    set proportional [expr {0.27 * $gain}]
    set integral [expr {0.017 * $gain}]
    set error $step
    set sum 0.0
    set errors {}
    for {set k 0} {$k < 11} {incr k} {
        lappend errors [expr {$lock_point + $error}]
        set sum [expr {$sum + $error}]
        set error [expr {$error - $proportional * $error - $integral * $sum}]
    }
    return $errors
}

set transistor [step_response 1.0 65e-12 8e-12]
test corrections_same_gain {loop::correction_error $transistor [step_response 1.0 65e-12 -3e-12]} 0.0 1e-9
test corrections_gain_2x   {loop::correction_error $transistor [step_response 2.0 65e-12 0]} 100.0 1e-6
test corrections_gain_half {loop::correction_error $transistor [step_response 0.5 65e-12 0]} 50.0 1e-6
test corrections_gain_13_value {loop::correction_error $transistor [step_response 1.13 65e-12 0]} 13.0 1e-6

# The agreement row allows 20%. The first correction scales exactly with
# the loop gain and the later ones less, so a gain 13% off reads 13% and
# passes the row. These two stay in as listed misses.
lappend listed_misses corrections_gain_13_high_fails corrections_gain_13_low_fails
test corrections_gain_13_high_fails {expr {[loop::correction_error $transistor [step_response 1.13 65e-12 0]] > 20}} 1
test corrections_gain_13_low_fails  {expr {[loop::correction_error $transistor [step_response 0.87 65e-12 0]] > 20}} 1
test corrections_gain_30_high_fails {expr {[loop::correction_error $transistor [step_response 1.3 65e-12 0]] > 20}} 1

# Corrections 40, 30, 20, 10 ps against 44, 30, 20, 10 ps, in both orders
set first  {100e-12 60e-12 30e-12 10e-12 0 0}
set second {100e-12 56e-12 26e-12 6e-12 -4e-12 0}
test corrections_known   {loop::correction_error $first $second} 10.0 1e-9
test corrections_swapped {loop::correction_error $second $first} [expr {100.0 * 4 / 44}] 1e-9
test corrections_late_cycle {loop::correction_error $first {100e-12 60e-12 30e-12 10e-12 -5e-12}} 50.0 1e-9
test corrections_beyond_four {loop::correction_error $first {100e-12 60e-12 30e-12 10e-12 0 -50e-12}} 0.0 1e-9

test corrections_short   {loop::correction_error {100e-12 60e-12 30e-12 10e-12} $second} {error: bench: the transistor run gives 4 phase errors, 5 are needed}
test corrections_model_short {loop::correction_error $first {}} {error: bench: the model run gives 0 phase errors, 5 are needed}
test corrections_garbled {loop::correction_error $first {100e-12 56e-12 nan 6e-12 -4e-12}} {error: bench: model phase error 'nan' is not a number}
test corrections_text    {loop::correction_error {100e-12 60ps 30e-12 10e-12 0} $second} {error: bench: transistor phase error '60ps' is not a number}
test corrections_flat    {loop::correction_error {10e-12 10e-12 9e-12 8e-12 7e-12} $second} {error: bench: the transistor correction in cycle 1 is below 0.1 ps}

test lock_point_known {loop::lock_point [concat {50e-12 40e-12} [lrepeat 5 2e-12] [lrepeat 5 4e-12]]} 3e-12 1e-18
test lock_point_short {loop::lock_point {1e-12 2e-12}} {error: bench: a lock point needs ten cycles, the run gives 2}

# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

test bits_five   {loop::bits 22 5 band} {band0 0 band1 1 band2 1 band3 0 band4 1}
test divider_16  {loop::set_divider 16; dict get $loop::codes p3} 1
test divider_17s {loop::set_divider 17; list [dict get $loop::codes p3] [dict get $loop::codes s]} {1 1}
test divider_low {loop::set_divider 9} {error: bench: N = 9 is outside 10 to 20}


# ---------------------------------------------------------------------------
# Band search
# ---------------------------------------------------------------------------

# Bands 200 MHz apart from 8 GHz down: the fastest at or below the target
proc stub_band {band} { expr {8e9 - 0.2e9 * $band} }
test band_exact      { lindex [loop::band_search stub_band 4.0e9] 0 } 20
test band_between    { lindex [loop::band_search stub_band 4.1e9] 0 } 20
test band_top        { lindex [loop::band_search stub_band 9e9] 0 } 0
test band_probes     { expr {[dict size [lindex [loop::band_search stub_band 4.1e9] 1]] <= 5} } 1
test band_probed     { dict get [lindex [loop::band_search stub_band 4.1e9] 1] 15 } 5e9 1e-3

# Breakpoint grid of the settling deck: 5 ps apart over 200 ps, a period
# long, from half a spacing after the REF delay on
proc grid_times {text} {
    if {![regexp {PWL\(([^)]*)\)} $text -> points]} { return "" }
    set times {}
    foreach {time level} $points { lappend times $time }
    return $times
}
set grid [loop::step_grid 7.9e-9]
test grid_delay     {regexp {td=7\.9025e-09 r=0\n} $grid} 1
test grid_first     {lrange [grid_times $grid] 0 2} {0 5e-12 1e-11} 1e-18
test grid_last      {lrange [grid_times $grid] end-1 end} {2e-10 4e-09} 1e-18
test grid_count     {llength [grid_times $grid]} 42
test grid_levels    {lrange [lindex [regexp -inline {PWL\(([^)]*)\)} $grid] 1] 0 5} {0 0 5e-12 1 1e-11 0}
test grid_load      {regexp -line {^Rgrid grid 0 1k$} $grid} 1
test grid_odd_count {
    set loop::grid_span 15e-12
    set times [grid_times [loop::step_grid 0]]
    lappend times [regexp -inline {td=\S+} [loop::step_grid 0]]
    set loop::grid_span 200e-12
    set times
} {0 5e-12 1e-11 1.5e-11 2e-11 4e-09 td=2.5e-12}
test grid_negative  {loop::step_grid -1e-9} {error: bench: the grid needs a REF delay of zero or more, not '-1e-9'}
test grid_text      {loop::step_grid late} {error: bench: the grid needs a REF delay*} glob
test grid_too_long  {
    set loop::grid_span 5e-9
    set result [outcome {loop::step_grid 1e-9}]
    set loop::grid_span 200e-12
    set result
} {error: bench: a grid of 5e-9 s in steps of 5e-12 s does not fit the 4e-9 s period}
rename loop::bias_state loop::bias_state_run
proc loop::bias_state {args} { return "" }
set closed [list tref 7.9e-9 tpfden 6.9e-9 cpen 1]
set settling_body [loop::body settling settling $closed 0.3 250e-9 $behaviour]
set loop::filter_offset [dict create transistor 0.0]
set loop::filter_level 0.37
set cycles_body [loop::body cycles transistor $closed 0.3 50e-9 $behaviour]
set loop::filter_offset [dict create]
rename loop::bias_state {}
rename loop::bias_state_run loop::bias_state
test grid_in_settling     {regexp -line {^Vgrid grid 0 PWL\(.*\) td=7\.9025e-09 r=0$} $settling_body} 1
test grid_not_in_cycles   {regexp -line {^Vgrid\s} $cycles_body} 0

# ---------------------------------------------------------------------------
# Step-limit ladders of the jobs
# ---------------------------------------------------------------------------

test ladder_settling   {loop::ladder settling} {5p 2p 1p 0.5p}
test ladder_transistor {loop::ladder transistor} {}
test ladder_oscillator {loop::ladder oscillator} {}

# A corner as signoff gives it, with empty cell files, and a tclsh that has
# sourced the bench library, because bench::fail ends the process
set cases [file join $root tests cases]
set scratch [scratch_folder test_loop home bin]
set corner [file join $scratch corner]
file mkdir $corner
foreach file {header.spice cells.spice} {
    set handle [open [file join $corner $file] w]
    puts $handle "* $file for the ladder tests"
    if {$file eq "header.spice"} { puts $handle ".param cwire=0.15f" }
    close $handle
}
set saved_env [array get env]
array set env [list HOME [file join $scratch home] SIGNOFF_DIR $corner SIGNOFF_HEADER [file join $corner header.spice] \
    SIGNOFF_NETLIST [file join $corner cells.spice] SIGNOFF_CORNER tt SIGNOFF_VDD 0.7 SIGNOFF_TEMP 25]
unset -nocomplain env(KC_LOOP_JOBS)
file copy -force [file join $cases ngspice_stall_5p.sh] [file join $scratch bin ngspice]

proc child {script {stall 0}} {
    global root scratch cases
    set path [file join $scratch child.tcl]
    set handle [open $path w]
    if {$stall} { puts $handle [list set ::env(PATH) "[file join $scratch bin]:$::env(PATH)"] }
    puts $handle [list source [file join $root benches lib bench.tcl]]
    puts $handle [list source [file join $root benches lib loop.tcl]]
    puts $handle "proc cost_of {name cost} { return \$cost }"
    puts $handle "bench::setup"
    puts $handle [list set body [read_case bench_limit.sp]]
    puts $handle $script
    close $handle
    return [run [info nameofexecutable] $path]
}

proc last_line {result} { lindex [split [lindex $result 1] "\n"] end }

# A job alone runs in this process at its own first rung, and the bench
# ladder is left as it was
set result [child {
    set runs [loop::run_jobs [list [list alone {ladder alone} $body 60 cost_of {5p 2p}]]]
    puts [list [dict get $runs alone limit] $bench::limits]
}]
test alone_exit    {lindex $result 0} 0
test alone_note    {lindex [split [lindex $result 1] "\n"] 0} {# alone: * s CPU, * steps at a 5p step limit, corner tt} glob
test alone_limit   {lindex [last_line $result] 0} 5p
test alone_restored {lindex [last_line $result] 1} {2p 1p 0.5p}
test alone_card    {regexp -line {^\.tran 1p 400p 0 5p$} [bench::read_text [file join $corner alone.sp]]} 1

set result [child {
    set runs [loop::run_jobs [list [list default {ladder default} $body 60 cost_of {}]]]
    puts [dict get $runs default limit]
}]
test default_limit {last_line $result} 2p

# Side by side, each job keeps its own ladder, in either order
set result [child {
    set runs [loop::run_jobs [list [list coarse {ladder coarse} $body 60 cost_of {5p 2p}] \
        [list plain {ladder plain} $body 60 cost_of {}]]]
    puts [list [dict get $runs coarse limit] [dict get $runs plain limit]]
}]
test side_exit      {lindex $result 0} 0
test side_ladders   {last_line $result} {5p 2p}
set result [child {
    set runs [loop::run_jobs [list [list plain {ladder plain} $body 60 cost_of {}] \
        [list coarse {ladder coarse} $body 60 cost_of {5p 2p}]]]
    puts [list [dict get $runs coarse limit] [dict get $runs plain limit]]
}]
test side_swapped   {last_line $result} {5p 2p}

# A stall at 5 ps is run again at 2 ps, alone and side by side
set result [child {
    set runs [loop::run_jobs [list [list stall {ladder stall} $body 60 cost_of {5p 2p 1p}]]]
    puts [dict get $runs stall]
} 1]
test stall_exit   {lindex $result 0} 0
test stall_first  {lindex [split [lindex $result 1] "\n"] 0} {# stall: stalled at a 5p step limit after * s CPU and 50 steps, corner tt; again one rung finer} glob
test stall_cost   {lrange [last_line $result] 2 end} {steps 200 limit 2p}
set result [child {
    set runs [loop::run_jobs [list [list stall {ladder stall} $body 60 cost_of {5p 2p}] \
        [list plain {ladder plain} $body 60 cost_of {}]]]
    puts [list [dict get $runs stall limit] [dict get $runs plain limit]]
} 1]
test stall_side   {last_line $result} {2p 2p}

# A ladder whose last rung stalls, and one that is not in picoseconds, fail
set result [child {
    loop::run_jobs [list [list stall {ladder stall} $body 60 cost_of {5p}] [list plain {ladder plain} $body 60 cost_of {}]]
} 1]
test stall_last   {list [lindex $result 0] [last_line $result]} {1 {bench: side-by-side runs failed: stall}}
set result [child {
    loop::run_jobs [list [list stall {ladder stall} $body 60 cost_of {5p}]]
} 1]
test stall_alone  {list [lindex $result 0] [last_line $result]} {1 {bench: stall.sp: '*Timestep too small*'; see *}} glob
set result [child {
    loop::run_jobs [list [list garbled {ladder garbled} $body 60 cost_of {5 2p}]]
}]
test ladder_garbled {lindex $result 1} {bench: garbled: step limit '5' is not in picoseconds}
set result [child {
    loop::run_jobs [list [list garbled {ladder garbled} $body 60 cost_of {5ps}] [list plain {ladder plain} $body 60 cost_of {}]]
}]
test ladder_garbled_side {list [lindex $result 0] [last_line $result]} {1 {bench: side-by-side runs failed: garbled}}

array unset env
array set env $saved_env

finish
