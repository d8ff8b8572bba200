#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop.tcl    closed loop on transistors, with the model beside it
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib model.tcl]
source [file join $here lib loop.tcl]

bench::setup
set corner [bench::corner]
set vdd    [bench::vdd]

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

set N          16
set fref       250e6
set period     [expr {1.0 / $fref}]
set ftarget    [expr {$N * $fref}]
set settle_ns  160
set judge_ns   400
set slice_ns   10
set budget_s   1800
set lock_lag   30e-12
set step_lag   100e-12
set qstar      9.54e14
set ctotal     [expr {3.1e-12 * [bench::param cscale]}]

loop::set_divider $N
bench::note "corner $corner, N = $N, target [format %.3f [expr {$ftarget / 1e9}]] GHz"

# ---------------------------------------------------------------------------
# Band and oscillator gain, measured on the transistor deck
# ---------------------------------------------------------------------------

# Same rule as the band search: the fastest band whose frequency at VPRE
# does not exceed the target, so that lock lies above VPRE.
set vpre 0.25
set low 0
set high 31
while {$low < $high} {
    set middle [expr {($low + $high) / 2}]
    set f [loop::oscillator_frequency $middle $vpre]
    if {$f > $ftarget} { set low [expr {$middle + 1}] } else { set high $middle }
}
set band $low
set points {}
foreach v {0.25 0.35 0.45} {
    lappend points [list $v [loop::oscillator_frequency $band $v]]
}
lassign [loop::fit_quadratic $points 0.35] f0 kvco k2
set vlock [loop::solve_frequency $f0 $kvco $k2 0.35 $ftarget]
if {$vlock < 0.20 || $vlock > 0.50} {
    bench::fail "band $band reaches [format %.3f [expr {$ftarget / 1e9}]] GHz at VCTRL = [format %.3f $vlock] V, outside the fine window"
}
bench::note "band $band: f(0.35 V) = [format %.4f [expr {$f0 / 1e9}]] GHz, Kvco = [format %.3f [expr {$kvco / 1e9}]] GHz/V, lock at VCTRL = [format %.3f $vlock] V"

# ---------------------------------------------------------------------------
# Pump code from the measured gain
# ---------------------------------------------------------------------------

set ip_target [expr {$qstar * $ctotal * $N / $kvco}]
set currents [loop::pump_currents $vlock]
set trim 0
set best ""
for {set code 0} {$code < 16} {incr code} {
    set error [expr {abs(log([lindex $currents $code] / $ip_target))}]
    if {$best eq "" || $error < $best} { set best $error; set trim $code }
}
set ip [lindex $currents $trim]
bench::note "pump target [format %.2f [expr {$ip_target * 1e6}]] uA, trim code $trim gives [format %.2f [expr {$ip * 1e6}]] uA"
loop::set_codes $band $trim

# ---------------------------------------------------------------------------
# Slice: CPU time of the whole transistor deck
# ---------------------------------------------------------------------------

set slice [loop::open_run slice transistor $vlock [expr {$slice_ns * 1e-9}]]
set cpu   [dict get $slice cpu]
set steps [dict get $slice steps]
set estimate [expr {$cpu * $judge_ns / double($slice_ns)}]
set form [expr {$estimate > $budget_s ? "two-run" : "full"}]
bench::note "slice: $slice_ns ns of the transistor deck took [format %.1f $cpu] s CPU in $steps steps; $judge_ns ns would take [format %.0f $estimate] s, so the $form form is used"

# The fit runs are short and see the bias still settling, so the oscillator
# is fitted again to the end of the slice, with the divider as its load.
set late {}
foreach edge [dict get $slice ck] {
    if {$edge > 0.6 * $slice_ns * 1e-9} { lappend late $edge }
}
set f_slice [measure::frequency $late]
bench::note [format "in place: %.4f GHz at VCTRL = %.4f V, %+.2f%% from the fit" \
    [expr {$f_slice / 1e9}] $vlock [expr {100.0 * ($f_slice / $ftarget - 1)}]]
set f0 [expr {$f0 + $f_slice - $ftarget}]
set vstart [loop::solve_frequency $f0 $kvco $k2 0.35 $ftarget]
set tdelay [loop::divider_delay $slice]
set path ""
foreach edge [dict get $slice ref] {
    if {$edge > 0.5 * $loop::tref_probe} { set path [expr {$edge - $loop::tref_probe}]; break }
}
if {$path eq ""} { bench::fail "the slice shows no reference edge" }
bench::note [format "preset VCTRL %.4f V; divider CK to FB %.1f ps; reference path %.1f ps" \
    $vstart [expr {$tdelay * 1e12}] [expr {$path * 1e12}]]
set behaviour [dict create f0 $f0 kvco $kvco vref 0.35 k2 $k2 tdelay $tdelay ip $ip cin 20e-15]

# ---------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------

if {$form eq "full"} {
    set settling_name "full transistor settling run"
    set fb_edge [loop::expected_edge $slice $vlock $vstart $kvco $f_slice]
    set settling [loop::closed_run settling transistor $vstart \
        [loop::reference_time $fb_edge $step_lag $path] [expr {$settle_ns * 1e-9}] $behaviour]
} else {
    # FB of the behavioural oscillator rises at k N / f + tdelay
    set settling_name "settling run, oscillator and divider behavioural"
    set k [expr {int(ceil(6e-9 * $ftarget / $N))}]
    set fb_edge [expr {$k * $N / $ftarget + $tdelay}]
    set settling [loop::closed_run settling settling $vstart \
        [loop::reference_time $fb_edge $step_lag $path] [expr {$settle_ns * 1e-9}] $behaviour]
}
set errors [dict get $settling errors]
if {[llength $errors] < 40} { bench::fail "the settling run gave only [llength $errors] reference cycles" }
set lock_error [measure::largest_magnitude [lrange $errors end-19 end]]
set lock_point 0.0
foreach error [lrange $errors end-9 end] { set lock_point [expr {$lock_point + $error / 10.0}] }
bench::note [format "settling: first error %.1f ps, last 20 cycles within %.2f ps, lock point %.2f ps" \
    [expr {[lindex $errors 0] * 1e12}] [expr {$lock_error * 1e12}] [expr {$lock_point * 1e12}]]
bench::note "lock_error_ps from the $settling_name ([llength $errors] cycles, [format %.0f [dict get $settling cpu]] s CPU)"

# ---------------------------------------------------------------------------
# Ten reference cycles on transistors, started in lock
# ---------------------------------------------------------------------------

if {$form eq "full"} {
    set cycles $settling
    set cycles_name $settling_name
    set total [llength [dict get $cycles errors]]
    set count_error [loop::count_error $cycles $N [expr {$total - 11}] 10]
    set wrong       [loop::wrong_corrections $cycles 0 10 $lock_point]
    set power       [loop::power $cycles $vdd [expr {$total - 11}] 10]
} else {
    set fb_edge [loop::expected_edge $slice $vlock $vstart $kvco $f_slice]
    set cycles [loop::closed_run cycles transistor $vstart \
        [loop::reference_time $fb_edge $lock_lag $path] [expr {10.5 * $period}] $behaviour]
    set cycles_name "ten cycles on transistors started in lock"
    set count_error [loop::count_error $cycles $N 0 10]
    set wrong       [loop::wrong_corrections $cycles 0 10 $lock_point]
    set power       [loop::power $cycles $vdd 0 10]
}
bench::note "count_error, wrong_corrections and power_mw from the $cycles_name ([format %.0f [dict get $cycles cpu]] s CPU)"

# ---------------------------------------------------------------------------
# Model against transistors on the same phase step
# ---------------------------------------------------------------------------

set model [loop::model_run model $behaviour $vstart $step_lag [expr {$settle_ns * 1e-9}]]
set step_error [loop::step_error $settling $model $step_lag]
bench::note "step_error_pct: behavioural loop against the $settling_name, same start ([format %.0f [dict get $model cpu]] s CPU)"
loop::write_trace [file join $bench::dir lock.txt] $settling $model

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

bench::figure lock_error_ps     [expr {$lock_error * 1e12}]
bench::figure count_error       $count_error %d
bench::figure wrong_corrections $wrong %d
bench::figure power_mw          [expr {$power * 1e3}]
bench::figure step_error_pct    $step_error
bench::figure lock_point_ps     [expr {$lock_point * 1e12}]
bench::figure kvco_ghz_per_v    [expr {$kvco / 1e9}]
bench::figure band              $band %d
bench::figure trim              $trim %d
bench::figure slice_cpu_s       $cpu
bench::figure slice_steps       $steps %d
