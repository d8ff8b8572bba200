#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop.tcl    closed loop on transistors, with the model beside it
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib model.tcl]
source [file join $here lib loop.tcl]

# Progress lines must reach the log as each part starts and ends
fconfigure stdout -buffering line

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
set settle_ns  240
set judge_ns   400
set slice_ns   10
set budget_s   1800
set step       65e-12
set step_low   50e-12
set step_high  80e-12
set step_lag   100e-12
set preset_tol 3e-4
set settled    6e-9
set qstar      9.54e14
set ctotal     [expr {3.1e-12 * [bench::param cscale]}]

loop::set_divider $N
bench::note "corner $corner, N = $N, target [format %.3f [expr {$ftarget / 1e9}]] GHz"

# ---------------------------------------------------------------------------
# Band and oscillator gain, measured on the transistor deck
# ---------------------------------------------------------------------------

loop::begin "band search"
set vpre 0.25
proc probe {band} {
    global vpre
    return [loop::oscillator_frequency $band $vpre]
}
set band [lindex [loop::band_search probe $ftarget] 0]
loop::end "band search"

loop::begin "oscillator fit"
set voltages {0.25 0.35 0.45}
set points {}
foreach v $voltages f [loop::oscillator_frequencies $band $voltages] {
    lappend points [list $v $f]
}
lassign [loop::fit_quadratic $points 0.35] f0 kvco k2
set vlock [loop::solve_frequency $f0 $kvco $k2 0.35 $ftarget]
if {$vlock < 0.20 || $vlock > 0.50} {
    bench::fail "band $band reaches [format %.3f [expr {$ftarget / 1e9}]] GHz at VCTRL = [format %.3f $vlock] V, outside the fine window"
}
bench::note "band $band: f(0.35 V) = [format %.4f [expr {$f0 / 1e9}]] GHz, Kvco = [format %.3f [expr {$kvco / 1e9}]] GHz/V, lock at VCTRL = [format %.3f $vlock] V"
bench::note "ring supply at the lock point [loop::set_ring_level $band $vlock] V, the start level of VR in the slice and the cycles"
loop::end "oscillator fit"

# ---------------------------------------------------------------------------
# Pump code from the measured gain
# ---------------------------------------------------------------------------

loop::begin "pump currents"
set ip_target [expr {$qstar * $ctotal * $N / $kvco}]
set trim [loop::pump_code $vlock $ip_target]
set ip [loop::pump_current $vlock $trim]
bench::note "pump target [format %.2f [expr {$ip_target * 1e6}]] uA, trim code $trim gives [format %.2f [expr {$ip * 1e6}]] uA"
loop::set_codes $band $trim
loop::end "pump currents"

# ---------------------------------------------------------------------------
# Slice: CPU time of the whole transistor deck
# ---------------------------------------------------------------------------

loop::begin "slice"
set slice_s [expr {$slice_ns * 1e-9}]
set slice [dict get [loop::run_jobs [list [loop::open_job slice transistor $vlock $slice_s]]] slice]
set cpu   [dict get $slice cpu]
set steps [dict get $slice steps]
set estimate [expr {$cpu * $judge_ns / double($slice_ns)}]
set form [expr {$estimate > $budget_s ? "two-run" : "full"}]
bench::note "slice: $slice_ns ns of the transistor deck took [format %.1f $cpu] s CPU in $steps steps at a [dict get $slice limit] limit; $judge_ns ns would take [format %.0f $estimate] s, so the $form form is used"

# The fit runs are short and see the bias still settling, so the oscillator
# is fitted again to the end of the slice, with the divider as its load.
set f_slice [loop::in_place_frequency $slice $settled $slice_s]
bench::note [format "in place: %.4f GHz at VCTRL = %.4f V, %+.3f%% from the fit" \
    [expr {$f_slice / 1e9}] $vlock [expr {100.0 * ($f_slice / $ftarget - 1)}]]
set f0 [expr {$f0 + $f_slice - $ftarget}]
set vstart [loop::solve_frequency $f0 $kvco $k2 0.35 $ftarget]
set tdelay [loop::divider_delay $slice]
set path ""
foreach edge [dict get $slice ref] {
    if {$edge > 0.5 * $loop::tref_probe} { set path [expr {$edge - $loop::tref_probe}]; break }
}
if {$path eq ""} { bench::fail "the slice shows no reference edge" }
bench::note [format "preset VCTRL %.4f V from the slice and the fitted gain; divider CK to FB %.1f ps; reference path %.1f ps" \
    $vstart [expr {$tdelay * 1e12}] [expr {$path * 1e12}]]
set behaviour [dict create f0 $f0 kvco $kvco vref 0.35 k2 $k2 tdelay $tdelay ip $ip cin 20e-15]
loop::end "slice"

# ---------------------------------------------------------------------------
# Model settling run
# ---------------------------------------------------------------------------
# Its lock point places the phase step of the ten transistor cycles, so
# that they need not wait for the settling run's own

loop::begin "model settling run"
set settle_s [expr {$settle_ns * 1e-9}]
set settle_length [loop::run_length [expr {int(round($settle_s / $period)) - 1}] $period]
set model_settling [dict get [loop::run_jobs [list [loop::model_job model $behaviour $vstart $step_lag $settle_s]]] model]
set model_point [loop::lock_point [dict get $model_settling errors]]
bench::note [format "model settling: lock point %.2f ps" [expr {$model_point * 1e12}]]
loop::end "model settling run"

# ---------------------------------------------------------------------------
# Settling run and ten transistor cycles, side by side
# ---------------------------------------------------------------------------

# The ten-cycle run holds the loop open for its first 10 ns, as in the
# slice, so that the preset's frequency is measured in place before the
# detector is enabled
loop::begin "settling run and ten cycles"
if {$form eq "full"} {
    set settling_name "full transistor settling run"
    set fb_edge [loop::expected_edge $slice $vlock $vstart $kvco $f_slice]
    set settling_variant transistor
} else {
    # FB of the behavioural oscillator rises at k N / f + tdelay
    set settling_name "settling run, oscillator and divider behavioural"
    set k [expr {int(ceil(6e-9 * $ftarget / $N))}]
    set fb_edge [expr {$k * $N / $ftarget + $tdelay}]
    set settling_variant settling
}
set tref_settling [loop::reference_time $fb_edge $step_lag $path]
set fb_cycles [loop::expected_edge $slice $vlock $vstart $kvco $f_slice $slice_s]
set tref_cycles [loop::reference_time $fb_cycles [expr {$model_point + $step}] $path]
set cycles_length [loop::run_length 10 $period]
set runs [loop::run_jobs [list \
    [loop::closed_job settling $settling_variant $vstart $tref_settling $settle_length $behaviour] \
    [loop::closed_job cycles transistor $vstart $tref_cycles $cycles_length $behaviour]]]
set settling [loop::closed_result [dict get $runs settling] $tref_settling]
set cycles [loop::closed_result [dict get $runs cycles] $tref_cycles]

set errors [dict get $settling errors]
if {[llength $errors] < 40} { bench::fail "the settling run gave only [llength $errors] reference cycles" }
set lock_error [measure::largest_magnitude [lrange $errors end-19 end]]
set lock_point [loop::lock_point $errors]
bench::note [format "settling: first error %.1f ps, last 20 cycles within %.2f ps, lock point %.2f ps" \
    [expr {[lindex $errors 0] * 1e12}] [expr {$lock_error * 1e12}] [expr {$lock_point * 1e12}]]
bench::note "lock_error_ps from the $settling_name ([llength $errors] cycles, [format %.0f [dict get $settling cpu]] s CPU at a [dict get $settling limit] step limit)"

# A step outside the plan's 50 to 80 ps, where the model's lock point lies
# far from the transistors', runs the ten cycles again from the settling
# run's own
set placed [expr {[lindex [dict get $cycles errors] 0] - $lock_point}]
if {$placed < $step_low || $placed > $step_high} {
    bench::note [format "ten cycles: a step of %.1f ps from the lock point, outside %.0f to %.0f ps; run again from the settling run's lock point" \
        [expr {$placed * 1e12}] [expr {$step_low * 1e12}] [expr {$step_high * 1e12}]]
    set tref_cycles [loop::reference_time $fb_cycles [expr {$lock_point + $step}] $path]
    set runs [loop::run_jobs [list [loop::closed_job cycles transistor $vstart $tref_cycles $cycles_length $behaviour]]]
    set cycles [loop::closed_result [dict get $runs cycles] $tref_cycles]
}
loop::end "settling run and ten cycles"

# ---------------------------------------------------------------------------
# Ten reference cycles on transistors, a phase step from the lock point
# ---------------------------------------------------------------------------

set f_preset [loop::in_place_frequency $cycles $settled [expr {$tref_cycles - 1e-9}]]
set preset_error [expr {$f_preset / $ftarget - 1}]
bench::note [format "preset frequency error %+.4f%%: %.5f GHz at VCTRL = %.4f V, measured from %.0f ns to the detector enable in the ten-cycle run" \
    [expr {100.0 * $preset_error}] [expr {$f_preset / 1e9}] $vstart [expr {$settled * 1e9}]]
if {abs($preset_error) > $preset_tol} {
    bench::note [format "the preset is %+.4f%% from N fref, outside the %.2f%% aimed at" \
        [expr {100.0 * $preset_error}] [expr {100.0 * $preset_tol}]]
}

set cycles_name "ten cycles on transistors, a phase step from the lock point"
set count_error [loop::count_error $cycles $N 0 10]
set wrong       [loop::wrong_corrections $cycles 0 10 $lock_point]
set power       [loop::power $cycles $vdd 0 10]
set first_error [lindex [dict get $cycles errors] 0]
bench::note [format "ten cycles: first error %.1f ps, a step of %.1f ps from the lock point" \
    [expr {$first_error * 1e12}] [expr {($first_error - $lock_point) * 1e12}]]
bench::note "count_error, wrong_corrections and power_mw from the $cycles_name ([format %.0f [dict get $cycles cpu]] s CPU)"

# ---------------------------------------------------------------------------
# Model against transistors on the same phase step
# ---------------------------------------------------------------------------

# The model starts from the same step about its own lock point and from the
# frequency measured at the preset
loop::begin "model ten cycles"
set settling_error [loop::step_error $settling $model_settling $step_lag]
set offset [expr {$vstart - 0.35}]
set f_model [expr {$f0 + $kvco * $offset + $k2 * $offset * $offset}]
set stepped [dict replace $behaviour f0 [expr {$f0 + $f_preset - $f_model}]]
set model_lag [expr {$model_point + $first_error - $lock_point}]
set model_cycles [dict get [loop::run_jobs [list \
    [loop::model_job model_cycles $stepped $vstart $model_lag [expr {11.5 * $period}]]]] model_cycles]
bench::note [format "model: lock point %.2f ps, first error %.1f ps" \
    [expr {$model_point * 1e12}] [expr {[lindex [dict get $model_cycles errors] 0] * 1e12}]]
set step_error [loop::correction_error [dict get $cycles errors] [dict get $model_cycles errors] 4]
bench::note "step_error_pct: per-cycle corrections over four cycles, model against the $cycles_name"
bench::note [format "second figure: the model against the %s over %d ns, %.1f%% of the %.0f ps step" \
    $settling_name $settle_ns $settling_error [expr {$step_lag * 1e12}]]
loop::write_trace [file join $bench::dir lock.txt] $settling $model_settling $cycles $model_cycles $lock_point $model_point
loop::end "model ten cycles"

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------

set total [bench::cpu_now]
foreach {part spent} $loop::parts {
    bench::note [format "CPU %-30s %6.0f s" $part $spent]
}
bench::note [format "CPU %-30s %6.0f s at corner %s, against %.0f s" "loop bench" $total $corner $budget_s]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

bench::figure lock_error_ps      [expr {$lock_error * 1e12}]
bench::figure count_error        $count_error %d
bench::figure wrong_corrections  $wrong %d
bench::figure power_mw           [expr {$power * 1e3}]
bench::figure step_error_pct     $step_error
bench::figure settling_error_pct $settling_error
bench::figure lock_point_ps      [expr {$lock_point * 1e12}]
bench::figure preset_error_pct   [expr {100.0 * $preset_error}]
bench::figure kvco_ghz_per_v     [expr {$kvco / 1e9}]
bench::figure band               $band %d
bench::figure trim               $trim %d
bench::figure slice_cpu_s        $cpu
bench::figure slice_steps        $steps %d
bench::figure bench_cpu_s        $total
bench::cpu_total_note
