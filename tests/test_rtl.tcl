#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_rtl.tcl    logic in Icarus and through d_cosim
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib logic.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

set scratch [scratch_folder test_rtl]

# Host values of one scenario around the behavioural loop
proc scenario {name args} {
    global scratch
    set tag [join [concat $name [regsub -all {[^A-Za-z0-9]+} $args _]] _]
    set compiled [logic::compile kc_logic_tb [file join $scratch $tag.vvp] [concat KC_CASE=$name $args]]
    return [logic::host_values [logic::simulate $compiled]]
}

proc failures {script} {
    if {[catch {uplevel 1 $script} result]} { return "error: $result" }
    return $result
}

# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

test reset_unknowns {
    logic::reset_unknowns [logic::simulate [logic::compile kc_logic_reset_tb [file join $scratch reset.vvp]]]
} 0

# Stand-in logic with two undriven bits must count them, and a file that
# does not compile must stop the bench
test reset_counts_undriven {
    set compiled [logic::compile kc_logic_reset_tb [file join $scratch unknown.vvp] {} [list [file join $cases kc_logic_unknown.sv]]]
    logic::reset_unknowns [logic::simulate $compiled]
} 2
test reset_broken_source {
    outcome { logic::compile kc_logic_reset_tb [file join $scratch broken.vvp] {} [list [file join $cases kc_logic_broken.sv]] }
} "error: logic: iverilog failed on kc_logic_reset_tb*" glob
test reset_no_count {
    outcome { logic::reset_unknowns "reset: unknown bits after 4 cycles in reset = 0" }
} "error: logic: the reset bench printed no count"

# ---------------------------------------------------------------------------
# Host lines
# ---------------------------------------------------------------------------

test host_values {
    logic::host_values "noise\nhost: lock_cycle = 512\nhost: d1 = -3\nhost: done\n"
} {lock_cycle 512 d1 -3}
test host_not_done {
    outcome { logic::host_values "host: lock_cycle = 512\n" }
} "error: logic: the host never printed done"
test host_garbled {
    outcome { logic::host_values "host: lock_cycle = 5x12\nhost: done\n" }
} "error: logic: unparsed host line 'host: lock_cycle = 5x12'"
test host_error {
    outcome { logic::host_values "host: error no lock within 8000 cycles\nhost: done\n" }
} "error: logic: host error: no lock within 8000 cycles"
test host_twice {
    outcome { logic::host_values "host: n0 = 1\nhost: n0 = 2\nhost: done\n" }
} "error: logic: host printed n0 twice"

# ---------------------------------------------------------------------------
# CPU count
# ---------------------------------------------------------------------------
# Own user 15 s and system 2.5 s, waited-for children 410 s and 72.5 s, at
# 100 ticks a second; the name holds a space and a parenthesis

test stat_seconds { bench::stat_seconds [read_case logic_stat.txt] 100 } 500.0 1e-9
test stat_seconds_ticks { bench::stat_seconds [read_case logic_stat.txt] 250 } 200.0 1e-9
test stat_short {
    outcome { bench::stat_seconds [read_case logic_stat_short.txt] 100 }
} "error: the stat line has 13 fields after the name, not 15 or more"
test stat_garbled {
    outcome { bench::stat_seconds [string map {" 41000 " " 41k00 "} [read_case logic_stat.txt]] 100 }
} "error: CPU field '41k00' of the stat line is not a count"
test stat_no_name {
    outcome { bench::stat_seconds "27566 S 27564" 100 }
} "error: no process name in the stat line '27566 S 27564'"
test stat_no_ticks {
    outcome { bench::stat_seconds [read_case logic_stat.txt] "" }
} "error: clock ticks '' are not a positive count"
test cpu_now_grows {
    set before [bench::cpu_now]
    exec sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done}
    expr {[bench::cpu_now] > $before && $before >= 0}
} 1

# ---------------------------------------------------------------------------
# Checks on made-up host values
# ---------------------------------------------------------------------------

set good {
    lock_cycle 512 band 15 band_flag 0 acq_flag 0 searches 1 n0 4096 ncal 4156 trim 8 cal_flag 0
    cal_abort 0 cal_cycles 8781 d_ss0 60 abort0 0 reading1 61 bin1 39 abort1 0 reading2 123
    bin2 47 abort2 0 reading3 183 bin3 54 abort3 0 hist1 1 hist2 1 hist3 1 hist_zero 0
    hist_cleared 0 searches_end 1 flags_end 0
}
test check_good {
    logic::check_selftest $good 16
} {}
test check_reading_half {
    failures { logic::check_selftest [dict replace $good reading2 62] 16 }
} {{reading2 = 62 against 125.0 (-50%)}}
test check_reading_double {
    failures { logic::check_selftest [dict replace $good reading1 125] 16 }
} {{reading1 = 125 against 62.5 (+100%)}}
test check_restart {
    failures { logic::check_selftest [dict replace $good searches_end 2] 16 }
} {{a single search (searches_end = 2)}}
# Two readings in one bin, given in both orders, and a bin left after HCLEAR
test check_hist_shared {
    logic::check_selftest [dict replace $good bin3 47 hist2 2 hist3 2] 16
} {}
test check_hist_shared_first {
    logic::check_selftest [dict replace $good bin1 47 hist1 2 hist2 2] 16
} {}
test check_hist_one_of_two {
    failures { logic::check_selftest [dict replace $good bin3 47 hist2 1 hist3 2] 16 }
} {{bin 47 holds 2 of the readings (hist2 = 1)}}
test check_hist_double {
    failures { logic::check_selftest [dict replace $good hist2 2] 16 }
} {{bin 47 holds 1 of the readings (hist2 = 2)}}
test check_hist_zero {
    failures { logic::check_selftest [dict replace $good hist_zero 1] 16 }
} {{bin 32 holds 0 of the readings (hist_zero = 1)}}
test check_hist_kept {
    failures { logic::check_selftest [dict replace $good hist_cleared 1] 16 }
} {{bin cleared by HCLEAR (hist_cleared = 1)}}
test check_hist_missing {
    failures { logic::check_selftest [dict remove $good hist3] 16 }
} {{bin 54 holds 1 of the readings: no hist3}}

# Sample refusal before calibration and after a new search
set refusal {
    lock_cycle 512 band 15 band_flag 0 acq_flag 0 searches 1 refused_lock 1 n0 4096 ncal 4156
    trim 8 cal_flag 0 cal_abort 0 cal_cycles 8777 d_ss0 60 abort0 0 relock_flags 0
    refused_search 1 searches_end 2 flags_end 8
}
test check_refusal_good {
    logic::check_refusal $refusal 16
} {}
test check_refusal_accepted {
    failures { logic::check_refusal [dict replace $refusal refused_lock 0] 16 }
} {{sample refused before calibration (refused_lock = 0)}}
test check_refusal_after_search {
    failures { logic::check_refusal [dict replace $refusal refused_search 0] 16 }
} {{sample refused after a new search (refused_search = 0)}}
test check_refusal_after_cal {
    failures { logic::check_refusal [dict replace $refusal abort0 1] 16 }
} {{sample taken after calibration (abort0 = 1)}}

test check_missing {
    failures { logic::check_cal [dict remove $good cal_flag] 16 }
} {{calibration neither flagged nor cut short: no cal_flag}}
test check_trim_wrong {
    failures { logic::check_cal [dict replace $good trim 10] 16 }
} {{predicted T0 difference 72.6 at code 10 against 62.5}}
test check_late_lock {
    failures { logic::check_cold [dict replace $good lock_cycle 1001] }
} {{lock within 1000 cycles (lock_cycle = 1001)}}
test check_clamp_wrong_end {
    failures { logic::check_clamp {trim 0 cal_flag 1 cal_abort 0} 15 }
} {{trim clamped to code 15 (trim = 0)}}
test check_unreachable_locked {
    failures { logic::check_unreachable {lock_cycle 600 band 0 band_flag 0 acq_flag 0} }
} {{lock declared at cycle 600 with the target out of reach}}
test check_lostlock_kept {
    failures { logic::check_lostlock {kick_cycle 613 lost 0 recovered 1 end_cycle 900 acq_flag 0} }
} {{loss of lock detected (lost = 0)}}

# ---------------------------------------------------------------------------
# Model settings
# ---------------------------------------------------------------------------

test settings_late {
    dict get [logic::model_settings {late 30e-12} 10e-6] offset_current
} -7.5e-8 1e-12
test settings_all {
    logic::model_settings {band_scale 0.4 static 5e-9 gain 2.5} 10e-6
} {band_scale 0.4 offset_current 5e-9 pump_scale 2.5}
test settings_unknown {
    outcome { logic::model_settings {temperature 125} 10e-6 }
} "error: logic: unknown case setting temperature"

# D = 62.5 at N = 16 is on target at code 8; D = 125 is 7.27 codes lower
test ideal_on_target { logic::ideal_code 62.5 16 } 8.0 1e-9
test ideal_high_gain { logic::ideal_code 125 16 } 0.7274 1e-3
test ideal_none { outcome { logic::ideal_code 0 16 } } "error: logic: no positive difference to place: 0"

# From ideal code 8, one step beyond code 0 needs 1.1^9 more gain, and one
# beyond code 15 needs 1.1^8 less
test gain_beyond_0  { logic::gain_for_code 8.0 -1 } 2.3579 1e-4
test gain_beyond_15 { logic::gain_for_code 8.0 16 } 0.46651 1e-5

# ---------------------------------------------------------------------------
# Behavioural loop
# ---------------------------------------------------------------------------
# Band 15 holds 4 GHz in the bench's band table. Ip at code 8 gives a T0
# difference of 60 counts at every N, 4% under 1000/N.

foreach n {10 16 20} {
    test cold_n$n { logic::check_cold [scenario cold KC_N=$n] } {}
}
test cold_band_n16 { dict get [scenario cold KC_N=16] band } 15
test selftest_n10 { logic::check_selftest [scenario selftest KC_N=10] 10 } {}
test selftest_n20 { logic::check_selftest [scenario selftest KC_N=20] 20 } {}
test leakstep_n16 { logic::check_selftest [scenario leakstep KC_N=16] 16 } {}
test late_30ps { logic::check_cal [scenario cal KC_N=16 KC_LATE=30.0] 16 } {}

# One step beyond each end of the trim at N = 16
test gain_high { logic::check_clamp [scenario cal KC_N=16 KC_GAIN=2.4] 0 } {}
test gain_low  { logic::check_clamp [scenario cal KC_N=16 KC_GAIN=0.45] 15 } {}

# Band tables scaled so that no band reaches the target
test bands_slow { logic::check_unreachable [scenario cold KC_N=20 KC_BANDS=0.45] } {}
test bands_fast { logic::check_unreachable [scenario cold KC_N=10 KC_BANDS=1.8] } {}

test lostlock { logic::check_lostlock [scenario lostlock KC_N=16] } {}
test refusal { logic::check_refusal [scenario refusal KC_N=16] 16 } {}

# Commands against restarts and flagged searches
test flagged_cal_slow { logic::check_flagged_cal [scenario flagcal KC_N=20 KC_BANDS=0.45] } {}
test flagged_cal_fast { logic::check_flagged_cal [scenario flagcal KC_N=10 KC_BANDS=1.8] } {}
test restart_command  { logic::check_restart [scenario restart KC_N=16] } {}
test research_trim    { logic::check_research [scenario research KC_N=16 KC_GAIN=1.6] } {}
test check_research_kept {
    failures { logic::check_research {lock_cycle 512 cal_flag 0 cal_abort 0 trim 3 trim_relock 3 searches_end 2 flags_end 0} }
} {{default code after the new search (trim_relock = 3)}}
test check_restart_accepted {
    failures { logic::check_restart {lock_cycle 512 cal_flag 0 cal_abort 0 restart_abort 0 searches_end 2} }
} {{calibration at the restart refused (restart_abort = 0)}}

# Reset asserted while locked
test reset_in_lock { logic::check_reset_in_lock [scenario reset KC_N=16] } {}
test check_reset_bfast_low {
    failures { logic::check_reset_in_lock {lock_cycle 512 bfast_in_reset 0 bfast_wait 0 pre_at_bfast_fall 1 relock_cycle 522} }
} {{BFAST high in reset (bfast_in_reset = 0)} {BFAST low at the end of the bias wait (bfast_wait = 0)}}
test check_reset_bfast_late {
    failures { logic::check_reset_in_lock {lock_cycle 512 bfast_in_reset 1 bfast_wait 68 pre_at_bfast_fall 0 relock_cycle 522} }
} {{BFAST low at the end of the bias wait (bfast_wait = 68)} {PRE high as BFAST falls (pre_at_bfast_fall = 0)}}

# Bins of a small reading and of the two largest, at HCFG = 0
test bins_largest {
    set compiled [file join $scratch bins.vvp]
    exec iverilog -g2012 -o $compiled [file join $root rtl kc_self_test.sv] [file join $cases kc_self_test_bins_tb.sv]
    regexp -all -inline -line {^bins: reading (-?\d+) bin (\d+)$} [logic::simulate $compiled]
} {{bins: reading 5 bin 37} 5 37 {bins: reading 32724 bin 63} 32724 63 {bins: reading 32767 bin 63} 32767 63}

# ---------------------------------------------------------------------------
# d_cosim
# ---------------------------------------------------------------------------
# Reset releases at 20 ns. PWREN rises on the falling edge after the
# synchroniser and one register, and P = 8 shows the reset N of 16.

proc smoke {vvp {timeout 120}} {
    global cases scratch
    set text [read [set handle [open [file join $cases cosim_smoke.sp]]]]
    close $handle
    set deck [write smoke_$vvp.sp [string map [list %vvp% $vvp] $text]]
    set log [logic::ngspice $deck $timeout]
    return [list [bench::value $log pwren_rise] [bench::value $log pwren_early] \
                 [bench::value $log p3_late] [bench::value $log p0_late]]
}

logic::compile kc_logic_cosim [file join $scratch smoke.vvp] {KC_CASE=cold KC_N=16}
test cosim_pwren {
    lassign [smoke smoke.vvp] rise early p3 p0
    list [expr {$rise > 20e-9 && $rise < 40e-9}] [expr {$early < 0.5}] [expr {$p3 > 0.5}] [expr {$p0 < 0.5}]
} {1 1 1 1}
# Stand-in logic with undriven bits must end the case with a host error
test cosim_unknown_output {
    logic::compile kc_logic_cosim [file join $scratch unknown_cosim.vvp] {KC_CASE=cold} [list [file join $cases kc_logic_unknown.sv]]
    set text [read [set handle [open [file join $cases cosim_smoke.sp]]]]
    close $handle
    set deck [write smoke_unknown.sp [string map [list %vvp% unknown_cosim.vvp] $text]]
    outcome { logic::host_values [logic::ngspice $deck 120] }
} "error: logic: host error: logic output unknown (dout = *)" glob
# ngspice's stop message must fall between host lines, never inside one,
# with stand-in logic whose filler fills Icarus's output buffer
test cosim_stop_between_lines {
    logic::compile kc_logic_cosim [file join $scratch chatty.vvp] {KC_CASE=cold KC_N=16} [list [file join $cases kc_logic_chatty.sv]]
    set deck [write stop_chatty.sp [string map {%vvp% chatty.vvp} [read_case cosim_stop.sp]]]
    set values [logic::host_values [logic::ngspice $deck 120]]
    list [dict size $values] [dict get $values searches_end] [dict get $values flags_end]
} {7 1 0}
test cosim_missing_file {
    outcome { smoke nothere.vvp 10 }
} "error: logic: smoke_nothere.vvp.sp: the co-simulator did not load: no file nothere.vvp beside the deck"

finish
