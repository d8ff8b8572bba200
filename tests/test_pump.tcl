#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_pump.tcl    pump bench readings against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach file {bench.tcl measure.tcl loop.tcl pump.tcl} {
    source [file join $root benches lib $file]
}

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

keep_bench_running
set scratch [scratch_folder test_pump run]

# ---------------------------------------------------------------------------
# Mismatch draws
# ---------------------------------------------------------------------------

set draws [pump::normals 7 4000]
set mean [expr {[tcl::mathop::+ {*}$draws] / 4000.0}]
set spread [expr {sqrt([tcl::mathop::+ {*}[lmap value $draws {expr {($value - $mean) ** 2}}]] / 3999.0)}]
test normals_count    { llength $draws } 4000
test normals_mean     { set mean } 0.0 0.05
test normals_sigma    { set spread } 1.0 0.05
test normals_repeat   { expr {[pump::normals 7 5] eq [lrange $draws 0 4]} } 1
test normals_seeds    { expr {[pump::normals 8 5] ne [lrange $draws 0 4]} } 1
test normals_bad_seed { outcome { pump::normals 0 5 } } {error: bench: seed '0' is not a whole number above 0}

# Devices of cell_a and cell_b get their draws in that order, cell_skip none
set cells [read_case pump_cells.spice]
lassign [pump::mismatch_netlist $cells {cell_a cell_b} 3 0.02 _seed3] text devices
set expected [lmap value [pump::normals 3 3] fins {4 1 16} {format %.6g [expr {0.02 / sqrt($fins) * $value}]}]
set shifts {}
foreach {- value} [regexp -all -inline {delvtrand=(\S+)} $text] { lappend shifts $value }
test mismatch_devices { set devices } 3
test mismatch_shifts  { set shifts } $expected
test mismatch_scaled  { expr {abs([lindex $shifts 2] / [lindex $shifts 0] - [lindex [pump::normals 3 3] 2] / [lindex [pump::normals 3 3] 0] / 2.0)} } 0.0 1e-5
test mismatch_names   { regexp -all -inline -line {^\.subckt \S+} $text } {{.subckt cell_a_seed3} {.subckt cell_b_seed3}}
test mismatch_kept    { regexp -line {^C1 OUT VSS \{1f\*cscale\} m=1$} $text } 1
test mismatch_ends    { llength [regexp -all -inline -line {^\.ends} $text] } 2
test mismatch_missing { outcome { pump::mismatch_netlist $cells {cell_a cell_c} 3 0.02 _s } } \
    {error: bench: the netlist has no subcircuit cell_c}
test mismatch_no_fin  { outcome { pump::mismatch_netlist [read_case pump_nofin.spice] {cell_a} 3 0.02 _s } } \
    {error: bench: cell_a has a device with no fin count: N1 OUT IN VDD VDD pmos_lvt l=20n}
test mismatch_sigma   { outcome { pump::mismatch_netlist $cells {cell_a} 3 0 _s } } \
    {error: bench: vt sigma '0' is not a positive number}

# ---------------------------------------------------------------------------
# Charge and zero-charge offset
# ---------------------------------------------------------------------------

# VC1 rises 1 mV and VCTRL 2 mV in the first cycle, then VC1 falls 0.5 mV
set times {0 1e-9 2e-9 3e-9 4e-9}
set vc1   {0.3 0.3005 0.301 0.3005 0.3}
set vctrl {0.3 0.301 0.302 0.3015 0.301}
test charges_known { pump::cycle_charges $times $vc1 $vctrl {0 2e-9 4e-9} 3e-12 0.1e-12 } \
    [list [expr {3e-12 * 1e-3 + 0.1e-12 * 2e-3}] [expr {-3e-12 * 1e-3 - 0.1e-12 * 1e-3}]] 1e-21
test charges_middle { pump::cycle_charges $times $vc1 $vctrl {0.5e-9 1.5e-9} 3e-12 0.1e-12 } \
    [list [expr {3e-12 * 0.5e-3 + 0.1e-12 * 1e-3}]] 1e-21
test charges_outside { outcome { pump::cycle_charges $times $vc1 $vctrl {0 5e-9} 3e-12 0.1e-12 } } \
    {error: bench: measure: no sample at 5e-09 s, the record runs from 0 to 4e-09 s}
test charges_one { outcome { pump::cycle_charges $times $vc1 $vctrl {0} 3e-12 0.1e-12 } } \
    {error: bench: charges need two sample times at least, not 1}

# 10 uA of pump with the zero at -3 ps: Q = Ip (offset + 3 ps)
proc line_charge {offset} { expr {10e-6 * ($offset + 3e-12)} }
set points [list [list 12e-12 [line_charge 12e-12]] [list -12e-12 [line_charge -12e-12]]]
test zero_known    { pump::zero_crossing $points } {-3e-12 10e-6} 1e-17
test zero_reversed { pump::zero_crossing [lreverse $points] } {-3e-12 10e-6} 1e-17
test zero_three    { pump::zero_crossing [linsert $points 1 [list 0 [line_charge 0]]] } {-3e-12 10e-6} 1e-17

# Charge counted twice doubles the slope but keeps the zero; an offset
# read at twice its size moves it
test zero_double_charge { pump::zero_crossing [lmap point $points {list [lindex $point 0] [expr {2 * [lindex $point 1]}]}] } \
    {-3e-12 20e-6} 1e-17
test zero_double_offset { lindex [pump::zero_crossing [lmap point $points {list [expr {2 * [lindex $point 0]}] [lindex $point 1]}]] 0 } \
    -6e-12 1e-17

# UP and DN the wrong way round give a charge that falls as FB lags more
test zero_sign { outcome { pump::zero_crossing [lmap point $points {list [lindex $point 0] [expr {-[lindex $point 1]}]}] } } \
    {error: bench: the net charge falls by 1e-05 C/s as FB lags more, so UP and DN act the wrong way round}
test zero_same_offset { outcome { pump::zero_crossing {{1e-12 1e-16} {1e-12 2e-16}} } } \
    {error: bench: the offsets do not differ, so no slope can be read}
test zero_one_point   { outcome { pump::zero_crossing {{1e-12 1e-16}} } } \
    {error: bench: a zero-charge line needs two offsets at least, not 1}
test zero_garbled     { outcome { pump::zero_crossing {{1e-12 nan} {2e-12 1e-16}} } } {error: bench: 'nan' is not a number}

# A seed 10 ps early at the lock offset has 0.1 fC too much UP charge at 10 uA
test seed_known      { pump::zero_from_slope -3e-12 0.1e-15 10e-6 } -13e-12 1e-17
test seed_other_side { pump::zero_from_slope -3e-12 -0.05e-15 10e-6 } 2e-12 1e-17
test seed_half_slope { pump::zero_from_slope -3e-12 0.1e-15 5e-6 } -23e-12 1e-17
test seed_bad_slope  { outcome { pump::zero_from_slope -3e-12 0.1e-15 -10e-6 } } \
    {error: bench: the slope -1e-05 C/s is not positive}

# Worst over seeds by magnitude, in either order
set errors {{1 -13.4e-12} {2 5.2e-12} {3 9.9e-12}}
test worst_negative  { pump::worst $errors } {1 -13.4e-12}
test worst_reversed  { pump::worst [lreverse $errors] } {1 -13.4e-12}
test worst_positive  { pump::worst {{4 2e-12} {5 14e-12} {6 -13.9e-12}} } {5 14e-12}
test worst_positive_reversed { pump::worst {{6 -13.9e-12} {5 14e-12} {4 2e-12}} } {5 14e-12}
test worst_empty     { outcome { pump::worst {} } } \
    {error: bench: no mismatch seeds gave a phase error, so there is no worst case}
test worst_garbled   { outcome { pump::worst {{1 2e-12} {2 -}} } } {error: bench: seed 2: '-' is not a number}

# ---------------------------------------------------------------------------
# Pump current spread over the seeds
# ---------------------------------------------------------------------------

# 10 uA nominal: seed 2 lies 15% high and seed 1 14% low, so seed 2 is the
# worst in either order; a low seed wins when it lies further out
set currents {{1 8.6e-6} {2 11.5e-6} {3 10.2e-6}}
test spread_high          { pump::current_spread 10e-6 $currents } {2 11.5e-6 15.0} 1e-9
test spread_high_reversed { pump::current_spread 10e-6 [lreverse $currents] } {2 11.5e-6 15.0} 1e-9
test spread_low           { pump::current_spread 10e-6 {{4 8.0e-6} {5 11.9e-6}} } {4 8.0e-6 -20.0} 1e-9
test spread_low_reversed  { pump::current_spread 10e-6 {{5 11.9e-6} {4 8.0e-6}} } {4 8.0e-6 -20.0} 1e-9
test spread_nominal       { lindex [pump::current_spread 5e-6 $currents] 2 } 130.0 1e-9
test spread_one           { pump::current_spread 10e-6 {{7 10.5e-6}} } {7 10.5e-6 5.0} 1e-9
test spread_empty   { outcome { pump::current_spread 10e-6 {} } } \
    {error: bench: no mismatch seed gave a pump current, so there is no spread}
test spread_garbled { outcome { pump::current_spread 10e-6 {{1 9e-6} {2 -}} } } \
    {error: bench: seed 2: pump current '-' is not a positive number}
test spread_no_current { outcome { pump::current_spread 10e-6 {{1 9e-6} {2 0}} } } \
    {error: bench: seed 2: pump current '0' is not a positive number}
test spread_short   { outcome { pump::current_spread 10e-6 {{1 9e-6} {2}} } } \
    {error: bench: '2' is not a seed and a current}
test spread_no_nominal { outcome { pump::current_spread nan $currents } } \
    {error: bench: nominal pump current 'nan' is not a positive number}
test spread_negative_nominal { outcome { pump::current_spread -10e-6 $currents } } \
    {error: bench: nominal pump current '-10e-6' is not a positive number}

# Seed lists
test seed_list          { pump::seed_list {3 1 2} } {3 1 2}
test seed_list_bench    { llength [pump::seed_list $pump::seeds] } 10
test seed_list_empty    { outcome { pump::seed_list {} } } \
    {error: bench: the bench names no mismatch seeds, so the pump current has no spread}
test seed_list_twice    { outcome { pump::seed_list {1 2 1} } } {error: bench: seed 1 is named twice}
test seed_list_garbled  { outcome { pump::seed_list {1 x} } } {error: bench: seed 'x' is not a whole number above 0}
test seed_list_zero     { outcome { pump::seed_list {0 1} } } {error: bench: seed '0' is not a whole number above 0}

# A bench with no seeds stops before any run
set saved $pump::seeds
set pump::seeds {}
test seed_currents_empty { outcome { pump::seed_currents 0.02 0.3 8 10 } } \
    {error: bench: the bench names no mismatch seeds, so the pump current has no spread}
set pump::seeds $saved

# ---------------------------------------------------------------------------
# Cycles from a table
# ---------------------------------------------------------------------------

# REF rises at 0.5 and 4.5 ns, FB 5 ps late then 7 ps early, and VC1 and
# VCTRL step up 2 mV in the first cycle and down 1 mV in the second
set table [dict create time {} v(ref) {} v(fb) {} v(vctrl) {} v(vc1) {}]
for {set k 0} {$k <= 8500} {incr k} {
    set time [expr {$k * 1e-12}]
    set ref [expr {($time > 0.5e-9 && $time < 2.5e-9) || ($time > 4.5e-9 && $time < 6.5e-9) ? 0.7 : 0.0}]
    set fb [expr {($time > 0.505e-9 && $time < 2.5e-9) || ($time > 4.493e-9 && $time < 6.5e-9) ? 0.7 : 0.0}]
    set level [expr {$time < 0.6e-9 ? 0.3 : $time < 4.6e-9 ? 0.302 : 0.301}]
    foreach name {time v(ref) v(fb) v(vctrl) v(vc1)} value [list $time $ref $fb $level $level] { dict lappend table $name $value }
}
set cycles [pump::read_cycles $table 0.5e-9 4e-9 0.3e-9 3e-12 0.1e-12 0.35]
test cycles_samples { dict get $cycles samples } {0.2e-9 4.2e-9 8.2e-9} 1e-15
test cycles_charges { dict get $cycles charges } [list [expr {3.1e-12 * 2e-3}] [expr {-3.1e-12 * 1e-3}]] 1e-20
test cycles_offsets { dict get $cycles offsets } {5e-12 -7e-12} 1.1e-12
test cycles_missing { outcome { pump::read_cycles [dict remove $table v(vc1)] 0.5e-9 4e-9 0.3e-9 3e-12 0.1e-12 0.35 } } \
    {error: measure: no column v(vc1) (have time v(ref) v(fb) v(vctrl))}
test cycles_no_fb { outcome { pump::read_cycles [dict replace $table v(fb) [lrepeat 8501 0.0]] 0.5e-9 4e-9 0.3e-9 3e-12 0.1e-12 0.35 } } \
    {error: bench: no FB edge within half a period of the REF edge at 5.0*e-10 s} glob

# ---------------------------------------------------------------------------
# Ripple and spur
# ---------------------------------------------------------------------------

# 1 mV at fref, 0.5 mV at 2 fref and a 3 mV drift over the cycle
set period 4e-9
set times {}
set values {}
for {set k 0} {$k <= 5000} {incr k} {
    set time [expr {1e-9 + $k * 1e-12}]
    set phase [expr {2.0 * acos(-1.0) * ($time - 1.2e-9) / $period}]
    lappend times $time
    lappend values [expr {0.3 + 1e-3 * sin($phase) + 0.5e-3 * cos(2.0 * $phase) + 3e-3 * ($time - 1.2e-9) / $period}]
}
test harmonics_known { pump::harmonics $times $values 1.2e-9 $period 3 } {1e-3 0.5e-3 0} 1e-8
test harmonics_short { outcome { pump::harmonics [lrange $times 0 100] [lrange $values 0 100] 1.02e-9 0.05e-9 10 } } \
    {error: bench: 51 samples in the cycle are too few for 10 harmonics}
test harmonics_outside { outcome { pump::harmonics $times $values 3e-9 $period 1 } } \
    {error: bench: measure: no sample at 7e-09 s, the record runs from 1e-09 to 6e-09 s}

# 5 GHz/V and 0.1 mV at 250 MHz: Kvco A / (2 fref) = 1e-3, so -60 dBc
test spur_known    { pump::spur_dbc 5e9 1e-4 250e6 } -60.0 1e-9
test spur_second   { pump::spur_dbc 5e9 1e-4 250e6 2 } [expr {-60.0 - 20.0 * log10(2.0)}] 1e-9
test spur_double   { pump::spur_dbc 5e9 2e-4 250e6 } [expr {-60.0 + 20.0 * log10(2.0)}] 1e-9
test spur_zero     { outcome { pump::spur_dbc 5e9 0 250e6 } } {error: bench: amplitude '0' is not a positive number}
test spur_gain     { outcome { pump::spur_dbc -5e9 1e-4 250e6 } } {error: bench: Kvco '-5e9' is not a positive number}

# ---------------------------------------------------------------------------
# Operating point and figures
# ---------------------------------------------------------------------------

set log [ngspice_log pump xpump.vbn 0.354 vctrl 0.26 drive_ref_0 0.7 n.xpump.n1#di 0.7 up 0.0]
test nodeset_lines   { pump::nodeset $log {vctrl} } {{.nodeset v(xpump.vbn)=0.354} {.nodeset v(up)=0.0}}
test nodeset_garbled { outcome { pump::nodeset [string map {0.354 nan} $log] {} } } {error: bench: operating point: xpump.vbn = nan}
test nodeset_few     { outcome { pump::nodeset $log {} 5 } } {error: bench: the operating point gave 3 node voltages, 5 needed}

# Figures are kept in a list here rather than printed
proc bench::figure {name value {format %.4g}} { lappend ::printed "$name = [format $format $value]" }
proc report {names values} {
    set ::printed {}
    if {[catch {pump::report $names $values} message]} { return "error: $message" }
    return [join $::printed "\n"]
}
set figures [dict create spur_dbc -85.77 static_phase_error_ps 13.44]
test report_good    { report {spur_dbc static_phase_error_ps} $figures } "spur_dbc = -85.77\nstatic_phase_error_ps = 13.44"
test report_missing { report {spur_dbc static_phase_error_ps} [dict remove $figures static_phase_error_ps] } \
    {error: bench: no figure static_phase_error_ps was measured}
test report_none    { report {spur_dbc} [dict remove $figures spur_dbc] } {error: bench: no figure spur_dbc was measured}

# ---------------------------------------------------------------------------
# Failed runs
# ---------------------------------------------------------------------------
# The lock and seed runs go through loop::run_jobs, alone in this process
# or side by side in child processes. A run that stalls at every step
# limit must stop the bench with its reason either way.

set run_dir [file join $scratch run]
set env(SIGNOFF_DIR) $run_dir
set env(SIGNOFF_HEADER) [file join $scratch header.spice]
set env(SIGNOFF_NETLIST) [file join $scratch cells.spice]
set env(SIGNOFF_CORNER) tt
set env(SIGNOFF_VDD) 0.7
set env(SIGNOFF_TEMP) 25
set handle [open $env(SIGNOFF_HEADER) w]
puts $handle ".param vdd=0.7 cwire=0.15f"
close $handle
close [open $env(SIGNOFF_NETLIST) w]
set bench::dir $run_dir

proc job {name file} {
    return [list $name "test_pump: $name" [read_case $file] 60 list]
}

test stall_alone { outcome { loop::run_jobs [list [job stall bench_limit_stall.sp]] } } \
    {error: bench: stall.sp: '*Timestep too small*'; see *stall.log} glob
test good_alone { dict keys [loop::run_jobs [list [job good bench_limit.sp]]] } good

set child [file join $scratch child.tcl]
set handle [open $child w]
foreach file {bench.tcl measure.tcl loop.tcl pump.tcl} {
    puts $handle [list source [file join $root benches lib $file]]
}
puts $handle [list proc read_case {name} [info body read_case]]
puts $handle [list set cases $cases]
puts $handle [list proc job {name file} [info body job]]
puts $handle "bench::setup"
puts $handle {loop::run_jobs [list [job good bench_limit.sp] [job stall bench_limit_stall.sp]]}
puts $handle {puts "both ran"}
close $handle
lassign [run [info nameofexecutable] $child] code output
test stall_side_exit   { set code } 1
test stall_side_reason { regexp {bench: stall\.sp: '[^']*Timestep too small[^']*'} $output } 1
test stall_side_names  { regexp -line {^bench: side-by-side runs failed: stall$} $output } 1
test stall_side_good   { regexp -line {^# good: .* s CPU, \d+ steps at a 2p step limit} $output } 1

finish
