# ---------------------------------------------------------------------------
# logic.tcl    logic builds, host lines and logic case checks
# ---------------------------------------------------------------------------

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # k* = 4.0 ps against T0 = 1/(N·250 MHz) gives 1000/N counts for one T0
    variable t0_counts 1000.0

    # Cycle bounds of the checks, counted from the release of reset
    variable lock_bound     1000
    variable flag_bound     4000
    variable recover_bound  4000
}

proc logic::fail {message} {
    error "logic: $message"
}

# ---------------------------------------------------------------------------
# Builds and runs
# ---------------------------------------------------------------------------

# Compiled simulation of the logic. top is kc_logic_cosim (the d_cosim
# wrapper), kc_logic_tb (the behavioural loop) or kc_logic_reset_tb, and
# defines is a list of NAME=VALUE. The logic is rtl/*.sv unless other
# files are given.
proc logic::compile {top output {defines {}} {logic {}}} {
    variable root
    set sources [list [file join $root tb $top.sv]]
    if {$top ne "kc_logic_reset_tb"} { lappend sources [file join $root tb kc_host.sv] }
    if {[llength $logic] == 0} { set logic [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]] }
    if {[llength $logic] == 0} { fail "no logic sources under [file join $root rtl]" }
    lappend sources {*}$logic
    set flags {}
    foreach define $defines { lappend flags -D$define }
    if {[catch {exec iverilog -g2012 {*}$flags -o $output {*}$sources 2>@1} message]} {
        fail "iverilog failed on $top: $message"
    }
    if {![file isfile $output]} { fail "iverilog wrote no $output" }
    return $output
}

# Output of vvp on a compiled file, which must end normally
proc logic::simulate {compiled {timeout 300}} {
    if {[catch {exec timeout $timeout vvp -n $compiled 2>@1} text options]} {
        fail "vvp failed on [file tail $compiled]: $text"
    }
    return $text
}

# One ngspice run of a d_cosim deck, through the bench runner. The log is
# read for a co-simulator that did not load before any other reason.
proc logic::ngspice {deck {timeout 1800}} {
    set status [catch {bench::attempt $deck $timeout} text]
    cosim_check [bench::read_text [file rootname [file normalize $deck]].log]
    if {$status} { fail $text }
    return $text
}

# ---------------------------------------------------------------------------
# Model settings
# ---------------------------------------------------------------------------

# Settings of model::scenario for a case: band_scale, static (a current
# into the filter), gain (of the pump) and late (the FB lag in lock, held
# by a sink of Ip8·lag/Tref)
proc logic::model_settings {settings ip8} {
    set result [dict create]
    foreach {key value} $settings {
        switch -- $key {
            band_scale { dict set result band_scale $value }
            static     { dict set result offset_current $value }
            gain       { dict set result pump_scale $value }
            late       { dict set result offset_current [expr {-$value * 250e6 * $ip8}] }
            default    { fail "unknown case setting $key" }
        }
    }
    return $result
}

# Code that would bring a difference measured at code 8 to 1000/N, on the
# geometric 10% scale of the trim
proc logic::ideal_code {difference n} {
    variable t0_counts
    if {$difference <= 0} { fail "no positive difference to place: $difference" }
    return [expr {8 + log($t0_counts / ($difference * double($n))) / log(1.1)}]
}

# Pump gain that moves the ideal code to the target code
proc logic::gain_for_code {ideal target} {
    return [expr {pow(1.1, $ideal - $target)}]
}

# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

# A d_cosim run that did not load its file still exits 0 with idle outputs
proc logic::cosim_check {text} {
    foreach pattern {
        {(?n)^.*Unable to open input file.*$} {(?in)^.*mismatched.*$} {(?in)^.*d_cosim.*error.*$}
        {(?in)^.*cannot open.*\.vvp.*$}
    } {
        if {[regexp -- $pattern $text found]} { fail "the co-simulator did not load: '[string trim $found]'" }
    }
    return 1
}

# Host lines of a run as a dict of key and integer. A protocol error, a
# garbled host line or a run that never printed done fails.
proc logic::host_values {text} {
    set values [dict create]
    set done 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![string match "host:*" $line]} { continue }
        if {[regexp {^host: error (.*)$} $line -> reason]} { fail "host error: $reason" }
        if {$line eq "host: done"} { set done 1; continue }
        if {![regexp {^host: ([a-z_0-9]+) = (-?[0-9]+)$} $line -> key value]} { fail "unparsed host line '$line'" }
        if {[dict exists $values $key]} { fail "host printed $key twice" }
        dict set values $key $value
    }
    if {!$done} { fail "the host never printed done" }
    return $values
}

# Count of unknown output bits printed by the reset bench
proc logic::reset_unknowns {text} {
    if {![regexp {(?n)^reset_unknowns = ([0-9]+)$} $text -> count]} { fail "the reset bench printed no count" }
    return $count
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
# Each check takes the host values of one case and returns the list of its
# failed checks, empty when the case passes.

proc logic::value {values key} {
    if {![dict exists $values $key]} { return "" }
    return [dict get $values $key]
}

# Adds a failure when a condition on host values does not hold. A missing
# value fails the check.
proc logic::expect {failures_name values condition text} {
    upvar 1 $failures_name failures
    foreach key [regexp -all -inline {\$[a-z_0-9]+} $condition] {
        set key [string range $key 1 end]
        if {![dict exists $values $key]} {
            lappend failures "$text: no $key"
            return
        }
    }
    if {![dict with values {expr $condition}]} {
        set shown {}
        foreach key [regexp -all -inline {\$[a-z_0-9]+} $condition] {
            set key [string range $key 1 end]
            lappend shown "$key = [dict get $values $key]"
        }
        lappend failures "$text ([join [lsort -unique $shown] {, }])"
    }
}

# Reset to lock within the lock bound, with no flag and one search
proc logic::check_cold {values} {
    variable lock_bound
    set failures {}
    expect failures $values "\$lock_cycle <= $lock_bound" "lock within $lock_bound cycles"
    expect failures $values {$band_flag == 0 && $acq_flag == 0} "no flag"
    expect failures $values {$searches_end == 1} "a single search"
    return $failures
}

# Trim gain of a code against code 8
proc logic::trim_gain {code} {
    return [expr {pow(1.46, ($code >> 2) - 2) * pow(1.10, $code & 3)}]
}

# Calibration at the default code, then a code whose predicted difference
# lies within 6% of 1000/N (half a 10% step and a count)
proc logic::check_cal {values n} {
    variable t0_counts
    set failures [check_cold $values]
    expect failures $values {$cal_flag == 0 && $cal_abort == 0} "calibration neither flagged nor cut short"
    expect failures $values {$flags_end == 0} "no flag at the end"
    if {[llength $failures] == 0} {
        set predicted [expr {([dict get $values ncal] - [dict get $values n0]) * [trim_gain [dict get $values trim]]}]
        set target [expr {$t0_counts / $n}]
        if {abs($predicted / $target - 1.0) > 0.06} {
            lappend failures [format "predicted T0 difference %.1f at code %d against %.1f" $predicted [dict get $values trim] $target]
        }
    }
    return $failures
}

# Calibration, then readings of 1 to 3 T0 within 20% of k·1000/N
proc logic::check_selftest {values n} {
    variable t0_counts
    set failures [check_cal $values $n]
    expect failures $values {$abort0 == 0 && $abort1 == 0 && $abort2 == 0 && $abort3 == 0} "no sample cut short"
    foreach k {1 2 3} {
        set key reading$k
        if {![dict exists $values $key]} { lappend failures "no $key"; continue }
        set expected [expr {$k * $t0_counts / $n}]
        set error [expr {[dict get $values $key] / $expected - 1.0}]
        if {abs($error) > 0.20} {
            lappend failures [format "%s = %d against %.1f (%+.0f%%)" $key [dict get $values $key] $expected [expr {100 * $error}]]
        }
    }
    return [concat $failures [check_histogram $values]]
}

# Histogram after the three readings: each bin read holds as many counts as
# readings landed in it, the zero bin none, and a cleared bin reads 0
proc logic::check_histogram {values} {
    set failures {}
    foreach k {1 2 3} {
        if {![dict exists $values bin$k]} { lappend failures "no bin$k"; return $failures }
    }
    foreach k {1 2 3} {
        set landed 0
        foreach j {1 2 3} {
            if {[dict get $values bin$j] == [dict get $values bin$k]} { incr landed }
        }
        expect failures $values "\$hist$k == $landed" "bin [dict get $values bin$k] holds $landed of the readings"
    }
    set landed 0
    foreach j {1 2 3} {
        if {[dict get $values bin$j] == 32} { incr landed }
    }
    expect failures $values "\$hist_zero == $landed" "bin 32 holds $landed of the readings"
    expect failures $values {$hist_cleared == 0} "bin cleared by HCLEAR"
    return $failures
}

# A calibration asked in the bias wait, before a search that ends flagged,
# ends with ABORT
proc logic::check_flagged_cal {values} {
    set failures {}
    expect failures $values {$band_flag == 1} "band flag"
    expect failures $values {$flagged_cal_abort == 1} "calibration cut short by the flagged search"
    return $failures
}

# A calibration written on the cycle that a new search restarts the loop
# ends with ABORT
proc logic::check_restart {values} {
    variable lock_bound
    set failures {}
    expect failures $values "\$lock_cycle <= $lock_bound" "lock within $lock_bound cycles"
    expect failures $values {$cal_flag == 0 && $cal_abort == 0} "first calibration neither flagged nor cut short"
    expect failures $values {$restart_abort == 1} "calibration at the restart refused"
    expect failures $values {$searches_end == 2} "two searches"
    return $failures
}

# The loop closes at the default code after a search that follows a
# calibration away from it
proc logic::check_research {values} {
    variable lock_bound
    set failures {}
    expect failures $values "\$lock_cycle <= $lock_bound" "lock within $lock_bound cycles"
    expect failures $values {$cal_flag == 0 && $cal_abort == 0} "calibration neither flagged nor cut short"
    expect failures $values {$trim != 8} "calibration away from code 8"
    expect failures $values {$trim_relock == 8} "default code after the new search"
    expect failures $values {$searches_end == 2 && $flags_end == 0} "two searches and no flag"
    return $failures
}

# Reset asserted while locked: BFAST high in reset, low again at the end of
# the bias wait (two synchroniser cycles, 64 of bias and the falling edge),
# the same edge that raises PRE, and lock again
proc logic::check_reset_in_lock {values} {
    variable lock_bound
    set failures {}
    expect failures $values "\$lock_cycle <= $lock_bound" "lock within $lock_bound cycles"
    expect failures $values {$bfast_in_reset == 1} "BFAST high in reset"
    expect failures $values {$bfast_wait >= 66 && $bfast_wait <= 67} "BFAST low at the end of the bias wait"
    expect failures $values {$pre_at_bfast_fall == 1} "PRE high as BFAST falls"
    expect failures $values "\$relock_cycle <= $lock_bound" "lock again within $lock_bound cycles"
    return $failures
}

# A sample refused after lock and after a new search, and taken after the
# calibration between them
proc logic::check_refusal {values n} {
    variable lock_bound
    set failures {}
    expect failures $values "\$lock_cycle <= $lock_bound" "lock within $lock_bound cycles"
    expect failures $values {$band_flag == 0 && $acq_flag == 0 && $relock_flags == 0} "no flag"
    expect failures $values {$refused_lock == 1} "sample refused before calibration"
    expect failures $values {$cal_flag == 0 && $cal_abort == 0} "calibration neither flagged nor cut short"
    expect failures $values {$abort0 == 0} "sample taken after calibration"
    expect failures $values {$refused_search == 1} "sample refused after a new search"
    expect failures $values {$searches_end == 2} "two searches"
    return $failures
}

# Calibration with the pump gain beyond one end: clamped to the end code
# and flagged
proc logic::check_clamp {values end} {
    set failures {}
    expect failures $values "\$trim == $end" "trim clamped to code $end"
    expect failures $values {$cal_flag == 1} "calibration flagged"
    expect failures $values {$cal_abort == 0} "calibration completed"
    return $failures
}

# A target that no band reaches: a flag within the flag bound
proc logic::check_unreachable {values} {
    variable flag_bound
    set failures {}
    if {[dict exists $values lock_cycle]} {
        lappend failures "lock declared at cycle [dict get $values lock_cycle] with the target out of reach"
        return $failures
    }
    expect failures $values "\$flag_cycle <= $flag_bound" "flag within $flag_bound cycles"
    expect failures $values {$band_flag == 1 || $acq_flag == 1} "band or acquisition flag"
    return $failures
}

# Lock lost after a kick 100 cycles after the declaration, then recovery
# or the flag within the recovery bound
proc logic::check_lostlock {values} {
    variable recover_bound
    set failures {}
    expect failures $values {$lost == 1} "loss of lock detected"
    expect failures $values {$recovered == 1 || $acq_flag == 1} "recovery or flag"
    expect failures $values "\$end_cycle - \$kick_cycle <= $recover_bound" "ended within $recover_bound cycles of the kick"
    return $failures
}
