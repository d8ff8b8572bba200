#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_model.tcl    behavioural loop locking at N = 16
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib model.tcl]
source [file join $root tests harness.tcl]

proc check {name good {detail ""}} {
    global passed failed
    if {$good} {
        incr passed
    } else {
        puts "FAILED $name $detail"
        incr failed
    }
}

# Sampled linear loop: each REF edge puts Ip times the error on C2, then the
# filter and the oscillator run freely for one period (Euler, 1 ps steps)
proc linear_step {error cycles ip gain r c1 c2 period} {
    set vctrl 0.0
    set vc1 0.0
    set dt 1e-12
    set steps [expr {int(round($period / $dt))}]
    set result {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend result $error
        set vctrl [expr {$vctrl + $ip * $error / $c2}]
        for {set i 0} {$i < $steps} {incr i} {
            set current [expr {($vctrl - $vc1) / $r}]
            set error [expr {$error - $gain * $vctrl * $dt}]
            set vctrl [expr {$vctrl - $current * $dt / $c2}]
            set vc1 [expr {$vc1 + $current * $dt / $c1}]
        }
    }
    return $result
}

# Square wave sampled every 5 ps, with 20 ps linear edges rising at each
# of rises and falling 2 ns later
proc square {time rises} {
    foreach rise $rises {
        set start [expr {$rise - 10e-12}]
        set fall [expr {$start + 2e-9}]
        if {$time <= $start} continue
        if {$time < $start + 20e-12} { return [expr {0.7 * ($time - $start) / 20e-12}] }
        if {$time <= $fall} { return 0.7 }
        if {$time < $fall + 20e-12} { return [expr {0.7 * (1 - ($time - $fall) / 20e-12)}] }
    }
    return 0.0
}

proc write_table {path rows} {
    set handle [open $path w]
    puts $handle "time v(ref) v(fb) v(vctrl) v(vc1)"
    foreach row $rows { puts $handle $row }
    close $handle
}

# One ngspice run in the scratch folder. An aborted run can still exit 0,
# so the log is read as well.
proc simulate {name text} {
    global scratch
    set handle [open [file join $scratch $name.sp] w]
    puts $handle $text
    close $handle
    set status [catch {exec sh -c "cd '$scratch' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set handle [open [file join $scratch $name.log] r]
    set log [read $handle]
    close $handle
    set clean [expr {!$status}]
    foreach pattern {{(?i)aborted} {Timestep too small} {(?m)^\s*(Error|ERROR|Fatal)\b} {(?i)no such vector}} {
        if {[regexp -- $pattern $log]} { set clean 0 }
    }
    check "ngspice run $name" $clean "($message, see $name.log)"
    if {!$clean} finish
    if {[regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $log -> cpu]} {
        puts "# $name: transient CPU time [format %.1f $cpu] s"
    }
}

# ---------------------------------------------------------------------------
# Setup
# ---------------------------------------------------------------------------

set osdi [file join $root build model kc_osc.osdi]
set filter [file join $root build netlist kc_lf.spice]
foreach needed [list $osdi $filter] {
    check "input [file tail $needed]" [file readable $needed] "(missing: run make model netlists)"
}
if {$failed} finish

set scratch [scratch_folder test_model]

set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1\nosdi $osdi"
close $handle

# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

# Known answer: FB 30 ps late on the first REF edge and 20 ps early on the
# second, so a swapped sign or a factor of two shows
set rows {}
for {set k 0} {$k <= 2000} {incr k} {
    set time [expr {$k * 5e-12}]
    lappend rows [format "%.6e %.6f %.6f 0.35 0.35" $time [square $time {2e-9 6e-9}] [square $time {2.03e-9 5.98e-9}]]
}
write_table [file join $scratch known.txt] $rows
set errors [model::phase_errors [file join $scratch known.txt]]
check "known phase errors" [expr {[llength $errors] == 2 \
    && abs([lindex $errors 0] - 30e-12) < 0.01e-12 && abs([lindex $errors 1] + 20e-12) < 0.01e-12}] "($errors)"

# Missing, garbled and flat tables must fail
check "missing table" [string match "error:*" [outcome {model::phase_errors [file join $scratch none.txt]}]]
write_table [file join $scratch garbled.txt] [list "0 0 0 0.35 0.35" "1e-9 0.7 x 0.35 0.35" "2e-9 0 0 0.35 0.35"]
check "garbled table" [string match "error:*" [outcome {model::phase_errors [file join $scratch garbled.txt]}]]
write_table [file join $scratch flat.txt] [list "0 0 0 0.35 0.35" "1e-9 0 0.7 0.35 0.35" "2e-9 0 0 0.35 0.35"]
check "flat REF" [string match "error:*REF*" [outcome {model::phase_errors [file join $scratch flat.txt]}]]

# REF placement at 4 GHz: CK edge 8 at 62.5 ps plus seven periods, 30 ps of
# divider delay, 200 ps of error and half of a 20 ps REF edge
set delay [model::reference_delay [model::options {}]]
check "reference delay" [expr {abs($delay - 1.6325e-9) < 1e-15}] "($delay)"
check "unknown option" [string match "error:*unknown option*" [outcome {model::loop_body gain 2}]]

# The transistor oscillator takes BFAST low, the behavioural one has no pin
set line [lsearch -inline -regexp [split [model::loop_body vco kc_vco] "\n"] {^Xvco }]
check "kc_vco instance with BFAST low" [expr {$line eq "Xvco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS_VCO PWREN 0 CKP CKN VDD 0 kc_vco"}] "($line)"
set line [lsearch -inline -regexp [split [model::loop_body] "\n"] {^Xvco }]
check "kc_vco_beh instance without BFAST" [string match "Xvco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS_VCO PWREN CKP CKN VDD 0 kc_vco_beh *" $line] "($line)"

# ---------------------------------------------------------------------------
# Oscillator
# ---------------------------------------------------------------------------

# Two oscillators at the ends of the fine window, through the subcircuit and
# with values away from its defaults, 2000 cycles of the slower one with trap
# and a maximum step of 1/50 of the faster period
set maximum [expr {1.0 / 3.3e9 / 50}]
simulate oscillator [join [list \
    "* behavioural oscillator at both ends of the fine window" \
    ".param vdd=0.7" \
    ".include \"[file join $root model kc_behav.sp]\"" \
    "Vdd VDD 0 0.7" \
    "Vlow vlow 0 0.20" \
    "Xlow vlow 0 0 0 0 0 0 VDD cklow cknlow VDD 0 kc_vco_beh f0=3.0e9 kvco=2.0e9 vref=0.35" \
    "Vhigh vhigh 0 0.50" \
    "Xhigh vhigh 0 0 0 0 0 0 VDD ckhigh cknhigh VDD 0 kc_vco_beh f0=3.0e9 kvco=2.0e9 vref=0.35" \
    ".option method=trap" \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    "tran $maximum [expr {2001.0 / 2.7e9}] 0 $maximum" \
    "wrdata oscillator.txt v(cklow) v(ckhigh)" \
    "rusage everything" ".endc" ".end"] "\n"]

set table [measure::read_table [file join $scratch oscillator.txt]]
set times [measure::column $table time]
foreach {column vctrl want} [list v(cklow) 0.20 2.7e9 v(ckhigh) 0.50 3.3e9] {
    set wave [measure::column $table $column]
    set edges [measure::crossings $times $wave 0.35 rise]
    set frequency [measure::frequency $edges]
    set error [expr {100.0 * ($frequency / $want - 1)}]
    check "frequency at $vctrl V" [expr {abs($error) < 0.1}] "([format %.4f $error] %)"
    puts "# frequency at $vctrl V: [format %.6g $frequency] Hz over [llength $edges] edges, error [format %.2e $error] %"
    set low [measure::crossings $times $wave 0.07 rise]
    set high [measure::crossings $times $wave 0.63 rise]
    set sum 0.0
    foreach a [lrange $low 0 99] b [lrange $high 0 99] { set sum [expr {$sum + $b - $a}] }
    set edge [expr {$sum / 100}]
    check "edge at $vctrl V" [expr {$edge > 10e-12 && $edge < 20e-12}] "([format %.1f [expr {$edge * 1e12}]] ps)"
}

# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

# tt-like values, filter preset at the lock voltage, FB 200 ps late
set step 200e-12
simulate loop [model::loop_deck "behavioural loop, N = 16, tt" \
    n 16 f0 4.0e9 kvco 2.8e9 vref 0.35 ip 17e-6 vdd 0.7 \
    vctrl 0.35 vc1 0.35 phase_error $step tstop 400e-9]

# ---------------------------------------------------------------------------
# Lock checks
# ---------------------------------------------------------------------------

set errors [model::phase_errors [file join $scratch loop.txt]]
set count [llength $errors]
check "reference cycles" [expr {$count == 100}] "(got $count)"
if {$count < 30} finish

# Starting error as preset, then shrinking with FB late, so UP must win
set first [lindex $errors 0]
check "start error" [expr {abs($first - $step) < 10e-12}] "([format %.1f [expr {$first * 1e12}]] ps)"
set shrinking 1
foreach earlier [lrange $errors 0 3] later [lrange $errors 1 4] {
    if {!($later > 0 && $later < $earlier - 5e-12)} { set shrinking 0 }
}
check "first cycles shrink" $shrinking "([lmap e [lrange $errors 0 4] {format %.1f [expr {$e * 1e12}]}] ps)"

# The first 16 cycles against the sampled linear loop (Kvco/f = 0.7 /V,
# C2 = 80 fF in the filter and 20 fF at the oscillator input). A factor of
# two in Ip, Kvco or R moves the third cycle by more than 30 ps.
set expected [linear_step $first 16 17e-6 0.7 20e3 3e-12 100e-15 4e-9]
set gap [measure::largest_magnitude [lmap a [lrange $errors 0 15] b $expected {expr {$a - $b}}]]
check "linear loop agreement" [expr {$gap < 3e-12}] "(largest gap [format %.2f [expr {$gap * 1e12}]] ps)"
puts "# largest gap to the sampled linear loop over 16 cycles [format %.2f [expr {$gap * 1e12}]] ps"

# No cycle slip: every error stays within a quarter of a REF period
set worst [measure::largest_magnitude $errors]
check "no cycle slip" [expr {$worst < 1e-9}] "(largest [format %.1f [expr {$worst * 1e12}]] ps)"

# Locked over the last 20 reference cycles
set last [measure::largest_magnitude [lrange $errors end-19 end]]
check "locked within 5 ps" [expr {$last < 5e-12}] "([format %.2f [expr {$last * 1e12}]] ps)"
puts "# largest error over the last 20 cycles [format %.2f [expr {$last * 1e12}]] ps"

# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

# Failures inside the scenario procedures raise errors here, not exits
proc bench::fail {message} { error "bench: $message" }

set typical [model::typical_blocks]
check "typical blocks" [string match "ok:*" [outcome {model::check_blocks $typical}]]
check "missing tq" [string match "error:*tq is missing*" [outcome {model::check_blocks [dict remove $typical tq]}]]
set garbled [dict get $typical bands]
lset garbled 5 [dict replace [lindex $garbled 5] kvco 5.3x9]
check "garbled kvco" [string match "error:*band 5 kvco*" [outcome {model::check_blocks [dict replace $typical bands $garbled]}]]
check "31 bands" [string match "error:*31 entries*" [outcome {model::check_blocks [dict replace $typical bands [lrange $garbled 0 30]]}]]
check "not a dict" [string match "error:*not a dict*" [outcome {model::check_blocks {bands}}]]

# Band 8 runs at f0 (1 + 1.2 (v - 0.35)), so 4 GHz sits below 0.35 V
set f0 [dict get [lindex [dict get $typical bands] 8] f0]
set want [expr {0.35 + (4e9 / $f0 - 1) / 1.2}]
set vlock [model::lock_voltage $typical 8 4e9]
check "lock voltage" [expr {abs($vlock - $want) < 1e-9}] "($vlock against $want)"
check "unreachable band" [string match "error:*does not reach*" [outcome {model::lock_voltage $typical 31 8e9}]]

# k_RES = N C / (Tc Itp Kvco): N = 16, 3.1 pF, 16.384 us, 160 uA, 1.2 f0 at lock
set figures [model::loop_figures [dict create blocks $typical] 16 8 8]
set want [expr {16 * 3.1e-12 / (16.384e-6 * 160e-6 * 1.2 * $f0)}]
check "k_RES" [expr {abs([dict get $figures kres] / $want - 1) < 1e-6}] "([dict get $figures kres] against $want)"
set doubled [model::loop_figures [dict create blocks $typical pump_scale 2] 16 8 8]
check "k_RES halves with the pump" [expr {abs([dict get $doubled kres] / $want - 0.5) < 1e-6}]
check "trim out of range" [string match "error:*trim 16*" [outcome {model::loop_figures [dict create blocks $typical] 16 8 16}]]

# Self-test error: 4 ps a count, T0 = 250 ps, zero reading 10
check "exact readings" [expr {[model::bist_error_pct 4e-12 250e-12 10 {72.5 135 197.5}] < 1e-9}]
set first [model::bist_error_pct 4e-12 250e-12 10 {66.25 135 197.5}]
set last [model::bist_error_pct 4e-12 250e-12 10 {72.5 135 210}]
check "worst error first" [expr {abs($first - 10) < 1e-9}] "($first)"
check "worst error last" [expr {abs($last - 6.6666667) < 1e-6}] "($last)"
check "garbled reading" [string match "error:*not a number*" [outcome {model::bist_error_pct 4e-12 250e-12 10 {72.5 x 197.5}}]]

# Worst values in both orders, and lock time from cycles at 250 MHz
check "largest first" [expr {[model::extreme max {9.5 7.2 8.1}] == 9.5}]
check "largest last" [expr {[model::extreme max {7.2 8.1 9.5}] == 9.5}]
check "smallest first" [expr {[model::extreme min {7.2 9.5 8.1}] == 7.2}]
check "smallest last" [expr {[model::extreme min {9.5 8.1 7.2}] == 7.2}]
check "garbled worst" [string match "error:*not a number*" [outcome {model::extreme max {7.2 x}}]]
check "no values" [string match "error:*no values*" [outcome {model::extreme min {}}]]
check "lock time" [expr {abs([model::lock_time_us {812 490 640} 250e6] - 3.248) < 1e-9}]

# ---------------------------------------------------------------------------
# Host lines
# ---------------------------------------------------------------------------

set text "model: time 50000\n Reference value :  6.1e-08host: lock_cycle = 812\nmodel: lock 1 at 3252011\nmodel: time 3300000\nhost: trim = -3\nhost: done\n"
set lines [model::host_lines $text]
check "host values" [expr {[dict get $lines values] eq {lock_cycle 812 trim -3}}] "([dict get $lines values])"
check "host times" [expr {abs([dict get $lines times lock_cycle] - 50e-9) < 1e-15 && abs([dict get $lines times trim] - 3.3e-6) < 1e-15}] "([dict get $lines times])"
check "lock events" [expr {[dict get $lines locks] eq {{1 3.252011e-6}}}] "([dict get $lines locks])"
check "no done" [string match "error:*never printed*" [outcome {model::host_lines "host: trim = 3\n"}]]
check "host error" [string match "error:*host reported an error: no lock*" [outcome {model::host_lines "host: error no lock\nhost: done\n"}]]
check "garbled host line" [string match "error:*not understood*" [outcome {model::host_lines "host: trim = 3.5\nhost: done\n"}]]
check "unknown output" [string match "error:*went unknown*" [outcome {model::host_lines "model: unknown output 1x0 at 5000\nhost: done\n"}]]
check "co-simulator not loaded" [string match "error:*did not load*" [outcome {model::scenario_read "Unable to open input file x.vvp\nhost: done" none.log}]]

# ---------------------------------------------------------------------------
# Calibration at a mismatch seed
# ---------------------------------------------------------------------------

test seed_low      { model::seed_divider 0.88 } 20
test seed_high     { model::seed_divider 1.12 } 10
test seed_nominal  { model::seed_divider 1.0 } 10
test seed_garbled  { outcome { model::seed_divider - } } {error: model: pump scale '-' is not a positive number}
test seed_zero     { outcome { model::seed_divider 0 } } {error: model: pump scale '0' is not a positive number}

test seed_holds    { model::seed_misses 13 0 2.1 } {}
test seed_ends     { model::seed_misses 1 0 3.99 } {}
test seed_code_15  { model::seed_misses 15 0 2.1 } {{code 15 leaves no code to spare}}
test seed_code_0   { model::seed_misses 0 0 2.1 } {{code 0 leaves no code to spare}}
test seed_flag     { model::seed_misses 14 1 2.1 } {{calibration flag set}}
test seed_slow     { model::seed_misses 7 0 4.2 } {{lock at 4.200 us, beyond 4.0 us}}
test seed_all      { llength [model::seed_misses 15 1 8.0] } 3
test seed_no_code  { outcome { model::seed_misses {} 0 2.1 } } {error: model: calibration code '' is not a whole number}
test seed_no_lock  { outcome { model::seed_misses 7 0 nan } } {error: model: lock time 'nan' us is not a positive number}

# ---------------------------------------------------------------------------
# Blocks in the model
# ---------------------------------------------------------------------------

set phasediv [file join $root build model kc_phasediv.osdi]
check "input kc_phasediv.osdi" [file readable $phasediv] "(missing: run make model)"
if {$failed} finish
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1\nosdi $osdi\nosdi $phasediv"
close $handle

# Single shot: REF at 2 ns, FB 50 ps later, OFF = 2, t0 = 250 ps gives a
# 550 ps UPSS. TP follows UPSS, so the test pump at code 3 puts
# tq ip3/ip8 for 550 ps on VC1 (160 uA, 6.244 uA, 10 uA), and the loop pump
# gives ip3 to OUT with UP and CPEN high. The divider runs
# on 4.25 GHz with P = 8, S = 1, so FB is 250 MHz, and T0ARM fires one
# 250 ps T0P at 40 ns. A detector armed between a REF edge and its FB edge
# 50 ps later must take the next pair. A second detector with TDEL high
# gives 800 ps, and
# the divider's FB keeps its period when TDEL rises at 19 ns. FB is read
# through a bridge pair, as the detector reads it.
set code3 [lindex [dict get $typical ip] 3]
simulate blocks [join [list \
    "* model blocks with known answers" \
    ".param vdd=0.7" \
    ".include \"[file join $root model kc_behav.sp]\"" \
    "Vdd VDD 0 0.7" \
    "Vref REF 0 PULSE(0 0.7 2n 1p 1p 1n 100n)" \
    "Vfb FB 0 PULSE(0 0.7 2.05n 1p 1p 1n 100n)" \
    "Vpfden PFDEN 0 0" \
    "Vssarm SSARM 0 PWL(0 0 1n 0 1.02n 0.7)" \
    "Voff1 OFF1 0 0.7" \
    "Voff0 OFF0 0 0" \
    "Xpfd REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD 0 low OFF1 OFF0 kc_pfd_shot treset=50p t0=250p" \
    "Xlate REF FB PFDEN SSARM UPL UPBL DNL DNBL UPSSL PHOKL VDD 0 high OFF1 OFF0 kc_pfd_shot treset=50p t0=250p" \
    "Vref4 REF4 0 PULSE(0 0.7 2n 1p 1p 1.9n 4n)" \
    "Vfb4 FB4 0 PULSE(0 0.7 2.05n 1p 1p 1.9n 4n)" \
    "Varm4 SSARM4 0 PWL(0 0 2.01n 0 2.03n 0.7)" \
    "Xnext REF4 FB4 PFDEN SSARM4 UPN UPBN DNN DNBN UPSSN PHOKN VDD 0 low low low kc_pfd_shot treset=50p t0=250p" \
    "Vtsel TSEL 0 0.7" \
    "Xtsel UPSS T0P TSEL TP VDD 0 kc_tsel_beh" \
    "Vlow low 0 0" \
    "Vhigh high 0 0.7" \
    "Vvc1 VC1 0 0.35" \
    "Vout OUT 0 0.35" \
    "Xcp high low low high TP high low low low high high IBIAS VPRE OUT VC1 VDD 0 kc_cp_trim ip3=$code3 tq=160u" \
    "Vf0 F0 0 4.25" \
    "Vtdel TDEL 0 PWL(0 0 19n 0 19.02n 0.7)" \
    "Vt0arm T0ARM 0 PWL(0 0 40n 0 40.02n 0.7)" \
    "Xosc F0 low low low high low high low low low high high TDEL T0ARM FBDIV T0P VDD 0 kc_oscdiv n=16 tdelay=30p t0=250p" \
    "Afbin \[FBDIV\] \[fb_d\] sense" \
    "Afbout \[fb_d\] \[FBCOPY\] copy" \
    ".model sense adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)" \
    ".model copy dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)" \
    ".option method=trap" \
    ".control" \
    "tran 10p 60n 0 50p" \
    "meas tran up_rise when v(upss)=0.35 rise=1" \
    "meas tran up_fall when v(upss)=0.35 fall=1" \
    "meas tran late_rise when v(upssl)=0.35 rise=1" \
    "meas tran next_rise when v(upssn)=0.35 rise=1" \
    "meas tran next_fall when v(upssn)=0.35 fall=1" \
    "meas tran late_fall when v(upssl)=0.35 fall=1" \
    "meas tran charge integ i(vvc1) from=0 to=10n" \
    "meas tran pump integ i(vout) from=10n to=11n" \
    "meas tran fb1 when v(fbcopy)=0.35 rise=1" \
    "meas tran fb2 when v(fbcopy)=0.35 rise=2" \
    "meas tran fb3 when v(fbcopy)=0.35 rise=3" \
    "meas tran fb6 when v(fbcopy)=0.35 rise=6" \
    "meas tran fb7 when v(fbcopy)=0.35 rise=7" \
    "meas tran t0p_rise when v(t0p)=0.35 rise=1" \
    "meas tran t0p_fall when v(t0p)=0.35 fall=1" \
    "meas tran t0p_top max v(t0p) from=42n to=60n" \
    "rusage everything" ".endc" ".end"] "\n"]
set handle [open [file join $scratch blocks.log] r]
set log [read $handle]
close $handle
foreach name {up_rise up_fall late_rise late_fall next_rise next_fall charge pump fb1 fb2 fb3 fb6 fb7 t0p_rise t0p_fall t0p_top} {
    set $name [bench::value $log $name]
}
set width [expr {$up_fall - $up_rise}]
check "single shot width" [expr {abs($width - 550e-12) < 1.5e-12}] "([format %.2f [expr {$width * 1e12}]] ps)"
check "single shot start" [expr {$up_rise > 2.0005e-9 && $up_rise < 2.02e-9}] "($up_rise)"
set want [expr {160e-6 * $code3 / 10e-6 * 550e-12}]
check "test pump charge" [expr {abs($charge / $want - 1) < 0.005}] "([format %.4g $charge] C against [format %.4g $want] C)"
check "loop pump at code 3" [expr {abs($pump / ($code3 * 1e-9) - 1) < 0.001}] "($pump)"
set period [expr {$fb2 - $fb1}]
check "FB period at N = 17" [expr {abs($period - 4e-9) < 1e-12}] "($period)"
set late [expr {$late_fall - $late_rise}]
check "TDEL one T0 more" [expr {abs($late - 800e-12) < 1.5e-12}] "([format %.2f [expr {$late * 1e12}]] ps)"
check "shot waits for the next REF" [expr {$next_rise > 6e-9 && $next_rise < 6.02e-9 && abs($next_fall - $next_rise - 50e-12) < 1.5e-12}] "($next_rise $next_fall)"
set steady [expr {$fb6 - $fb3 - 3 * 4e-9}]
check "FB steady through TDEL" [expr {abs($steady) < 1e-12}] "([format %.2f [expr {$steady * 1e12}]] ps)"
check "T0P width" [expr {abs($t0p_fall - $t0p_rise - 250e-12) < 1e-12 && $t0p_rise > 40.01e-9 && $t0p_rise < 40.03e-9}] "($t0p_rise $t0p_fall)"
check "one T0P" [expr {$t0p_top < 0.01}] "($t0p_top)"

# Reference of the scenario decks: REF crosses 0.35 V rising at 1.01 ns and
# falling at 3.01 ns, every 4 ns. A bridge pair reads it as the logic does,
# so each copied edge comes 1 ps (breakpoint) + 1 ps (bridge) + 10 ps (half
# the ramp) after the crossing, at the 2 ns step limit of the scenarios.
simulate reference [join [list \
    "* reference clock of the scenario decks" \
    ".param vdd=0.7" \
    {*}[model::reference_lines 250e6] \
    "Aref \[REF\] \[ref_d\] sense" \
    "Acopy \[ref_d\] \[COPY\] copy" \
    ".model sense adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)" \
    ".model copy dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)" \
    ".option method=trap reltol=1e-4" \
    ".control" \
    "tran 2n 40n 0 2n" \
    "meas tran copy_rise1 when v(copy)=0.35 rise=1" \
    "meas tran copy_rise9 when v(copy)=0.35 rise=9" \
    "meas tran copy_fall1 when v(copy)=0.35 fall=1" \
    "meas tran ref_early max v(ref) from=0 to=0.9n" \
    "rusage everything" ".endc" ".end"] "\n"]
set log [model::read_file [file join $scratch reference.log]]
foreach name {copy_rise1 copy_rise9 copy_fall1 ref_early} { set $name [bench::value $log $name] }
check "REF read 1 ps after its rising crossing" [expr {abs($copy_rise1 - 1.022e-9) < 0.5e-12}] "($copy_rise1)"
check "REF period 4 ns" [expr {abs($copy_rise9 - $copy_rise1 - 32e-9) < 0.5e-12}] "($copy_rise9)"
check "REF read 1 ps after its falling crossing" [expr {abs($copy_fall1 - 3.022e-9) < 0.5e-12}] "($copy_fall1)"
check "REF low before its first edge" [expr {$ref_early < 0.01}] "($ref_early)"
check "garbled reference frequency" [string match "error:*positive number*" [outcome {model::reference_lines 250x}]]
check "reference frequency of zero" [string match "error:*positive number*" [outcome {model::reference_lines 0}]]

# ---------------------------------------------------------------------------
# Scenario through the co-simulator
# ---------------------------------------------------------------------------

set header [write header.sp ".param vdd=0.7 rscale=1 cscale=1 cwire=0.15f\n.control\npre_osdi $phasediv\n.endc\n"]
array set env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $filter]
set bench::dir $scratch
set standin [file join $root tests cases model_standin.sv]
set short [dict create sources $standin tstop 200e-9]
set result [model::scenario cold 16 [dict merge $short [dict create name standin tstop 260e-9]]]
check "stand-in lock cycle" [expr {[dict get $result values] eq {lock_cycle 40}}] "([dict get $result values])"
check "stand-in lock event" [expr {abs([lindex [dict get $result locks] 0 1] - 173e-9) < 1e-9}] "([dict get $result locks])"
check "stand-in CPU" [expr {[dict get $result cpu] > 0}]
check "stand-in CPU from the .cpu file" [expr {[dict get $result cpu] == [bench::deck_cpu [file rootname [dict get $result log]].sp]}]
set log [model::read_file [dict get $result log]]
check "stand-in stops when done" [regexp -nocase {condition met: stop +when v\(done\) > 0.525} $log]
check "stand-in overtime read" [expr {[regexp -line {^overtime_ns\s*=\s*(\S+)$} $log -> value] && $value == [dict get $result overtime_ns]}]
check "stand-in never done" [string match "error:*never printed*" \
    [outcome {model::scenario cold 16 [dict merge $short [dict create name nodone defines KC_NODONE]]}]]
check "stand-in unknown output" [string match "error:*went unknown*" \
    [outcome {model::scenario cold 16 [dict merge $short [dict create name unknown defines KC_UNKNOWN]]}]]
check "stand-in error line" [string match "error:*host reported an error*" \
    [outcome {model::scenario cold 16 [dict merge $short [dict create name error defines KC_ERROR]]}]]
check "stand-in wrong ports" [string match "error:*did not load*" \
    [outcome {model::scenario cold 16 [dict merge $short [dict create name narrow defines KC_NARROW]]}]]
check "unknown case" [string match "error:*unknown case*" [outcome {model::scenario warm 16 $short}]]

# Two runs side by side, then one that fails beside one that passes
set results [model::scenarios [list \
    first cold 16 [dict merge $short [dict create name first tstop 260e-9]] \
    second cold 10 [dict merge $short [dict create name second tstop 260e-9]]]]
check "side by side" [expr {[dict get $results first values] eq {lock_cycle 40} && [dict get $results second values] eq {lock_cycle 40}}] "($results)"
check "side by side failure" [string match "error:*late: *never printed*" [outcome {model::scenarios [list \
    early cold 16 [dict merge $short [dict create name early tstop 260e-9]] \
    late cold 16 [dict merge $short [dict create name late defines KC_NODONE]]]}]]

# A run with no signoff header writes its own
unset env(SIGNOFF_HEADER)
set result [model::scenario cold 16 [dict merge $short [dict create name own tstop 260e-9]]]
check "own header" [expr {[dict get $result values] eq {lock_cycle 40}}] "([dict get $result values])"
check "N out of range" [string match "error:*from 10 to 20*" [outcome {model::scenario cold 9 $short}]]

finish
