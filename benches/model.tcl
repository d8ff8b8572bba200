#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl    behavioural loop: calibration, loop figures and self-test
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib model.tcl]

bench::setup
set corner [bench::corner]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set fref       250e6
set self_tests {20}
set cal_only   {10 11 12 13 14 15 16 17 18 19}
set r5_scales  {0.3 3.0}
set r5_n       16
set budget     840

# The self-test runs at N = 20 alone, the case of the single-shot reset
# error (R2), and every other N runs its calibration. The pump gain is
# forced to each end of the trim only at ss and ff, where the calibrated
# code lies nearest an end.

# ---------------------------------------------------------------------------
# Block figures at this corner
# ---------------------------------------------------------------------------

set library [file join $here lib blocks.tcl]
if {[file readable $library]} {
    source $library
    set blocks [blocks::measure]
    bench::note "block figures measured at corner $corner in [format %.1f [dict get $blocks cpu]] s CPU"
} else {
    set blocks [model::typical_blocks]
    bench::note "no block measurement library yet: typical tt figures are used at corner $corner, not this corner's own"
}
if {[catch {model::check_blocks $blocks} message]} { bench::fail $message }
set measured [lmap entry [dict get $blocks bands] {dict get $entry measured}]
bench::note "bands simulated on transistors: [llength [lsearch -all $measured 1]] of 32"
bench::note [format "pump %.2f uA at code 0, %.2f uA at code 8, %.2f uA at code 15; test pump %.1f uA at code 8" \
    [expr {[lindex [dict get $blocks ip] 0] * 1e6}] [expr {[dict get $blocks ip8] * 1e6}] \
    [expr {[lindex [dict get $blocks ip] 15] * 1e6}] [expr {[dict get $blocks tq] * 1e6}]]

set settings [dict create blocks $blocks vdd [bench::vdd] \
    rscale [bench::param rscale] cscale [bench::param cscale] cwire [bench::param cwire]]

# ---------------------------------------------------------------------------
# Worst mismatch seed of the pump
# ---------------------------------------------------------------------------
# At ss and ff, where the calibrated codes lie nearest the ends of the
# trim, the pump bench's seeds are drawn again here and one calibration
# runs with the pump scaled to the seed furthest from nominal.

set seed_cpu 0.0
if {$corner ne "tt"} {
    source [file join $here lib pump.tcl]
    lassign [pump::seed_currents [bench::param vt_sigma] $blocks::pump_v $blocks::pump_code 900] \
        seed_nominal seed_pairs seed_cpu
    foreach pair $seed_pairs {
        lassign $pair seed current
        bench::note [format "seed %2d: UP %.3f uA at code %d, %+.1f%% of nominal" $seed [expr {$current * 1e6}] \
            $blocks::pump_code [expr {100.0 * ($current / $seed_nominal - 1.0)}]]
    }
    lassign [pump::current_spread $seed_nominal $seed_pairs] seed_worst seed_current seed_deviation
    set seed_scale [expr {$seed_current / $seed_nominal}]
    set seed_n [model::seed_divider $seed_scale]
    bench::note [format "worst seed %d: %.3f uA against %.3f uA nominal at OUT = %.2f V (%+.1f%%), calibrated at N = %d with pump_scale %.4f (%.1f s CPU in operating points)" \
        $seed_worst [expr {$seed_current * 1e6}] [expr {$seed_nominal * 1e6}] $blocks::pump_v $seed_deviation \
        $seed_n $seed_scale $seed_cpu]
}

# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------

# Two runs side by side unless KC_MODEL_JOBS says otherwise, self-tests
# first since they are the longest
set jobs {}
foreach n $self_tests { lappend jobs $n selftest $n $settings }
foreach n $cal_only { lappend jobs $n cal $n $settings }
if {$corner ne "tt"} {
    foreach scale $r5_scales {
        lappend jobs pump$scale cal $r5_n [dict merge $settings [dict create pump_scale $scale name model_cal_pump$scale]]
    }
}
if {$corner ne "tt"} {
    lappend jobs seed cal $seed_n [dict merge $settings [dict create pump_scale $seed_scale name model_cal_seed$seed_worst]]
}
if {[catch {model::scenarios $jobs [bench::width KC_MODEL_JOBS 2]} runs]} { bench::fail $runs }
set results [dict create]
dict for {key result} $runs {
    if {[string is integer -strict $key]} { dict set results $key $result }
}
set cpu_runs 0.0
dict for {key result} $runs { set cpu_runs [expr {$cpu_runs + [dict get $result cpu]}] }
dict for {n result} $results {
    bench::note [format "N = %2d: %s run, %.1f s CPU, done at %.2f us" $n \
        [expr {$n in $self_tests ? "self-test" : "calibration"}] [dict get $result cpu] \
        [expr {[dict get $result done_time] * 1e6}]]
}

# ---------------------------------------------------------------------------
# Lock from reset
# ---------------------------------------------------------------------------
# Lock time is judged by the lock bench. Every run here starts from reset,
# so its lock cycle is logged as it comes.

foreach n [lsort -integer [dict keys $results]] {
    set cycle [model::host_value [dict get $results $n] lock_cycle]
    bench::note [format "N = %2d: lock declared at cycle %d, %.3f us after reset release" $n $cycle [expr {$cycle / $fref * 1e6}]]
}

# ---------------------------------------------------------------------------
# Calibration and loop figures
# ---------------------------------------------------------------------------

set kres_all {}
set loops [dict create]
set codes {}
foreach n [lsort -integer [dict keys $results]] {
    set result [dict get $results $n]
    set band [model::host_value $result band]
    set code [model::host_value $result trim]
    set flag [model::host_value $result cal_flag]
    set n0   [model::host_value $result n0]
    set ncal [model::host_value $result ncal]
    if {[catch {model::loop_figures $settings $n $band $code} figures]} { bench::fail $figures }
    dict set loops $n $figures
    lappend codes $code
    set kres [dict get $figures kres]
    lappend kres_all $kres
    set measured_kres [expr {$ncal > $n0 ? 1.0 / ($n * $fref) / ($ncal - $n0) : 0.0}]
    bench::note [format "N = %2d: band %2d, N0 %d, N_CAL %d (%.2f ps a count at code 8), code %2d, flag %d, Ip %.2f uA, Kvco %.3f GHz/V at %.3f V, k_RES %.2f ps" \
        $n $band $n0 $ncal [expr {$measured_kres * 1e12}] $code $flag [expr {[dict get $figures ip] * 1e6}] \
        [expr {[dict get $figures kvco] * 1e-9}] [dict get $figures vlock] [expr {$kres * 1e12}]]
    if {$flag || $code < 1 || $code > 14} {
        bench::note "N = $n: calibration left no code to spare at an end of the trim (code $code, flag $flag)"
    }
}
bench::note "calibrated codes for N = 10 to 20: $codes"
set kres_worst [model::extreme max $kres_all]

# ---------------------------------------------------------------------------
# Self-test readings
# ---------------------------------------------------------------------------

set bist_all {}
foreach n $self_tests {
    set result [dict get $results $n]
    set zero [model::host_value $result d_ss0]
    set readings [lmap key {d1 d2 d3} {model::host_value $result $key}]
    set kres [dict get $loops $n kres]
    set t0 [expr {1.0 / ($n * $fref)}]
    if {[catch {model::bist_error_pct $kres $t0 $zero $readings} error]} { bench::fail $error }
    bench::note [format "N = %2d: D_SS0 %d, D for 1 to 3 T0: %s, read as %s ps against %s ps, worst %.1f %%" \
        $n $zero $readings \
        [join [lmap reading $readings {format %.0f [expr {$kres * ($reading - $zero) * 1e12}]}] " "] \
        [join [lmap k {1 2 3} {format %.0f [expr {$k * $t0 * 1e12}]}] " "] $error]
    lappend bist_all $error
}
set bist_worst [model::extreme max $bist_all]

bench::figure kres_ps        [expr {$kres_worst * 1e12}] %.3f
bench::figure bist_error_pct $bist_worst                 %.2f

# ---------------------------------------------------------------------------
# Lock window (R3)
# ---------------------------------------------------------------------------

set overtime [model::extreme max [lmap {n result} $results {dict get $result overtime_ns}]]
if {$overtime > 1e-3} {
    bench::note [format "R3: UP or DN alone stayed high beyond 100 ps for up to %.3f ns of a run while lock was declared" $overtime]
} else {
    bench::note "R3: lock was never held with |FB - REF| above 100 ps in these runs"
}

# ---------------------------------------------------------------------------
# Calibration at the ends of the trim range (R5)
# ---------------------------------------------------------------------------

if {$corner ne "tt"} {
    foreach scale $r5_scales {
        set result [dict get $runs pump$scale]
        bench::note [format "R5: pump gain x%s at N = %d: code %d, calibration flag %d (%.1f s CPU)" \
            $scale $r5_n [model::host_value $result trim] [model::host_value $result cal_flag] [dict get $result cpu]]
    }
} else {
    bench::note "R5: the pump gain is forced to the ends of the trim at ss and ff only"
}

# ---------------------------------------------------------------------------
# Calibration at the worst seed
# ---------------------------------------------------------------------------

if {$corner ne "tt"} {
    set result [dict get $runs seed]
    set code [model::host_value $result trim]
    set flag [model::host_value $result cal_flag]
    set cycle [model::host_value $result lock_cycle]
    set lock_us [expr {$cycle / $fref * 1e6}]
    bench::note [format "worst seed %d at N = %d: code %d, calibration flag %d, lock declared at cycle %d, %.3f us after reset release (%.1f s CPU)" \
        $seed_worst $seed_n $code $flag $cycle $lock_us [dict get $result cpu]]
    set misses [model::seed_misses $code $flag $lock_us]
    if {[llength $misses]} {
        bench::note "worst seed $seed_worst misses: [join $misses {; }]"
    } else {
        bench::note "worst seed $seed_worst: a code to spare at each end of the trim, no flag, and lock within 4 us"
    }
} else {
    bench::note "the worst mismatch seed is calibrated at ss and ff only"
}

bench::note [format "CPU: block runs %.1f s, model runs %.1f s, seed operating points %.1f s" [dict get $blocks cpu] $cpu_runs $seed_cpu]

# ---------------------------------------------------------------------------
# Bandwidth and phase margin
# ---------------------------------------------------------------------------

set gain_library [file join $here lib loopgain.tcl]
if {![file readable $gain_library]} { bench::fail "no loop-gain analysis ($gain_library), so bandwidth and phase margin cannot be given" }
source $gain_library

set bws {}
set pms {}
dict for {n figures} $loops {
    set analysis [loopgain::analyse [dict filter $figures key ip kvco n r c1 c2 fref delay]]
    set bw [expr {[dict get $analysis bw_hz] / 1e6}]
    set pm [dict get $analysis pm_deg]
    bench::note [format "N = %2d: bandwidth %.2f MHz, phase margin %.1f deg (loop delay %.0f ps)" \
        $n $bw $pm [expr {[dict get $figures delay] * 1e12}]]
    lappend bws $bw
    lappend pms $pm
}

# One trim step low at N = 20 (R9)
set result [dict get $results 20]
set code [expr {max([model::host_value $result trim] - 1, 0)}]
set figures [model::loop_figures $settings 20 [model::host_value $result band] $code]
set analysis [loopgain::analyse [dict filter $figures key ip kvco n r c1 c2 fref delay]]
bench::note [format "R9: N = 20 with code %d, one step low: bandwidth %.2f MHz, phase margin %.1f deg at corner %s" \
    $code [expr {[dict get $analysis bw_hz] / 1e6}] [dict get $analysis pm_deg] $corner]

bench::figure bw_min_mhz [model::extreme min $bws] %.3f
bench::figure bw_max_mhz [model::extreme max $bws] %.3f
bench::figure pm_min_deg [model::extreme min $pms] %.2f

# ---------------------------------------------------------------------------
# Jitter estimate at 4.0 GHz
# ---------------------------------------------------------------------------
# The ring's own noise comes from kicks and frozen .noise of the transistor
# ring at the band and lock voltage of N = 16, the pump's from .noise at
# lock, and both are shaped by the calibrated loop. Transients carry no
# device noise, so nothing here is read from a noisy run.

source [file join $here lib noise.tcl]

set n_jitter 16
set figures [dict get $loops $n_jitter]
set result [dict get $results $n_jitter]
set band [model::host_value $result band]
set code [model::host_value $result trim]
set vlock [dict get $figures vlock]
set f0 [expr {$n_jitter * $fref}]
bench::note [format "jitter: estimate from simulated sensitivities and device noise, not from a noisy run; N = %d, band %d, code %d, VCTRL %.3f V" \
    $n_jitter $band $code $vlock]

if {[catch {noise::ring $band $vlock $f0} ring]} { bench::fail $ring }
if {[catch {noise::pump $vlock $code} pump]} { bench::fail $pump }
set duty [expr {[dict get $blocks treset] * $fref}]
set kelvin [expr {[bench::temp] + 273.15}]
set resistor [expr {4.0 * $noise::boltzmann * $kelvin * [dict get $figures r]}]
set ring_f0 [expr {1.0 / [dict get $ring period]}]
bench::note [format "jitter: ring at %.4f GHz in the kick run against %.4f GHz wanted" [expr {$ring_f0 * 1e-9}] [expr {$f0 * 1e-9}]]
bench::note [format "jitter: pump duty %.4f (reset overlap %.1f ps), pump noise %.3g A/rtHz at 1 MHz with both on, resistor %.3g V/rtHz" \
    $duty [expr {[dict get $blocks treset] * 1e12}] [expr {sqrt([noise::psd_at [dict get $pump spectrum] 1e6])}] [expr {sqrt($resistor)}]]

set loop [dict filter $figures key {*}$loopgain::keys]
set oscillator [list noise::oscillator_sphi [dict get $ring groups] $ring_f0]
if {[catch {noise::estimate $loop $f0 $oscillator [dict get $pump spectrum] $duty $resistor} estimate]} { bench::fail $estimate }

bench::note "jitter: phase noise by source at the output, dBc/Hz (free = the ring free-running)"
bench::note [format "  %-10s %8s %8s %8s %8s %8s %8s" offset total osc pump resistor ref free]
foreach offset $noise::offsets {
    set row [noise::at_offset $estimate $offset]
    bench::note [format "  %-10s %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f" [format %.0e $offset] \
        [dict get $row total] [dict get $row osc] [dict get $row pump] [dict get $row resistor] [dict get $row ref] [dict get $row free]]
}
set groups [dict get $ring groups]
bench::note "jitter: the ring free-running by node group, dBc/Hz: the eight ring nodes, and VR with the header and bias behind it"
foreach offset $noise::offsets {
    bench::note [format "  %-10s ring nodes %7.1f   VR %7.1f" [format %.0e $offset] \
        [noise::dbc [noise::group_sphi [lindex $groups 0] $ring_f0 $offset]] [noise::dbc [noise::group_sphi [lindex $groups 1] $ring_f0 $offset]]]
}
set rms [dict get $estimate rms]
bench::note [format "jitter: rms from 10 kHz to 100 MHz, oscillator %.3f ps, pump %.3f ps, resistor %.3f ps, reference %.3f ps, total %.3f ps" \
    [expr {[dict get $rms osc] * 1e12}] [expr {[dict get $rms pump] * 1e12}] [expr {[dict get $rms resistor] * 1e12}] \
    [expr {[dict get $rms ref] * 1e12}] [expr {[dict get $rms total] * 1e12}]]
bench::note "jitter: the detector's own noise is not in the estimate; the divider's is taken inside the reference term"
noise::write_table $estimate [file join $bench::dir phase_noise.txt]
set cpu_jitter [expr {[dict get $ring cpu] + [dict get $pump cpu]}]
bench::note [format "CPU: jitter runs %.1f s (ring %.1f s, pump %.1f s)" $cpu_jitter [dict get $ring cpu] [dict get $pump cpu]]
bench::note [format "CPU: block, model, seed and jitter runs %.1f s in all, budget %d s a corner" \
    [expr {[dict get $blocks cpu] + $cpu_runs + $cpu_jitter + $seed_cpu}] $budget]

bench::figure jitter_rms_ps [expr {[dict get $rms total] * 1e12}] %.3f
bench::cpu_total_note
