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

finish
