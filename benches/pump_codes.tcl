#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# pump_codes.tcl    loop pump current of every trim code
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib testpump.tcl]

set kit      INVx1_ASAP7_75t_L
set out      0.35
set outs     {0.20 0.35 0.50}
set default  8
set matched  {0 8 15}
set options  ".option method=trap xmu=0.4 trtol=1 itl4=100 rshunt=%shunt%"

# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

# Ratio of each code's current to the one below
proc step_ratios {codes} {
    if {[llength $codes] != 16} { bench::fail "[llength $codes] code currents, 16 needed" }
    set steps {}
    foreach lower [lrange $codes 0 end-1] upper [lrange $codes 1 end] {
        if {$lower <= 0} { bench::fail "code current $lower is not positive" }
        lappend steps [expr {$upper / $lower}]
    }
    return $steps
}

# Largest UP less DN current in percent of UP alone, over every code and OUT
proc matching_worst {log codes outs} {
    set worst 0.0
    foreach code $codes {
        foreach level $outs {
            set tag c${code}_[out_tag $level]
            set up [bench::value $log up_$tag]
            if {$up <= 0} { bench::fail "UP alone gives $up A at code $code and OUT = $level V" }
            set value [expr {100.0 * abs([bench::value $log both_$tag] / $up)}]
            bench::note [format "TRIM = %2d, OUT = %.2f V: Ip = %.2f uA, UP less DN = %.3f%%" $code $level [expr {$up * 1e6}] $value]
            if {$value > $worst} { set worst $value }
        }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------------------

# Logic level through a kit inverter, so each source carries the complement
proc level_line {node level} {
    global vdd kit
    return "V$node ${node}_source VSS DC [expr {$level ? 0 : $vdd}]\nX$node VSS VDD ${node}_source $node $kit"
}

proc timed_line {node changes} {
    global vdd kit
    set points "0 [expr {[lindex $changes 0] ? 0 : $vdd}]"
    foreach {time level} [lrange $changes 1 end] {
        append points " $time [expr {$level ? $vdd : 0}] [expr {$time + 20e-12}] [expr {$level ? 0 : $vdd}]"
    }
    return "V$node ${node}_source VSS PWL($points)\nX$node VSS VDD ${node}_source $node $kit"
}

proc alter_code {code} {
    global vdd
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? 0 : $vdd}]"
    }
    return [join $lines "\n"]
}

proc code_lines {code} {
    set lines {}
    foreach bit {3 2 1 0} { lappend lines [level_line TRIM$bit [expr {($code >> $bit) & 1}]] }
    return [join $lines "\n"]
}

# IBIAS_VCO feeds a diode like the one in kc_vco
proc pump_lines {} {
    return [join [list \
        "Vsupply VDD 0 {vdd}" \
        "Vground VSS 0 0" \
        [level_line PWREN 1] \
        "Xbias PWREN IBIAS IBIAS_VCO VPRE VDD VSS kc_bias" \
        "Nvco_diode IBIAS_VCO IBIAS_VCO VDD VDD pmos_lvt l=40n nfin=16" \
        [level_line TP 0] \
        [level_line PRE 0] \
        "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE OUT TPOUT VDD VSS kc_cp"] "\n"]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc main {} {
    global vdd out outs default matched options
    bench::setup
    set vdd [bench::vdd]

    # Cold operating points of the trim codes need the shunt
    set options [string map [list %shunt% [bench::shunt 1e12]] $options]
    set static [expr {[bench::cold] ? ".option rshunt=[bench::shunt]" : ""}]

    # Every code at one OUT
    set control {}
    for {set code 0} {$code < 16} {incr code} {
        lappend control [alter_code $code] "op" "let current = i(vout)" "echo \"ip_code_$code = \$&current\""
    }
    set body [join [list \
        [pump_lines] \
        [level_line UP 1] \
        [level_line UPB 0] \
        [level_line DN 0] \
        [level_line DNB 1] \
        [level_line CPEN 1] \
        [code_lines $default] \
        "Vout OUT VSS $out" \
        "Vtpout TPOUT VSS $out" \
        $static \
        ".control" [join $control "\n"] ".endc"] "\n"]
    set log [bench::run [bench::deck codes "pump current of every trim code" $body]]
    set codes [trim_currents $log]

    # UP and DN together at both ends and the middle. Both switches are on
    # for 2 ns, so OUT takes the UP less DN current, and UP alone follows.
    # A reset restores every source, so the code is set after it.
    set control {}
    foreach code $matched {
        foreach level $outs {
            set tag c${code}_[out_tag $level]
            lappend control "alterparam vout = $level" "reset" [alter_code $code] "tran 5p 8n 0 %limit%" \
                "meas tran both_$tag avg i(vout) from=4n to=5n" \
                "meas tran up_$tag avg i(vout) from=7n to=8n"
        }
    }
    lappend control "rusage everything"
    set body [join [list \
        $options \
        ".param vout = 0.35" \
        [pump_lines] \
        [timed_line UP [list 0 3e-9 1 5e-9 0 6e-9 1]] \
        [timed_line UPB [list 1 3e-9 0 5e-9 1 6e-9 0]] \
        [timed_line DN [list 0 3e-9 1 5e-9 0]] \
        [timed_line DNB [list 1 3e-9 0 5e-9 1]] \
        [level_line CPEN 1] \
        [code_lines $default] \
        "Vout OUT VSS {vout}" \
        "Vtpout TPOUT VSS {vout}" \
        ".control" [join $control "\n"] ".endc"] "\n"]
    set log [bench::transient matching "pump UP and DN together at three codes" $body]

    set worst [matching_worst $log $matched $outs]

    # Figures
    for {set code 0} {$code < 16} {incr code} {
        bench::note [format "TRIM = %2d: Ip = %.3f uA at OUT = %.2f V" $code [lindex $codes $code] $out]
    }
    set steps [step_ratios $codes]

    bench::figure ip_code0_ua [lindex $codes 0]
    bench::figure ip_code8_ua [lindex $codes $default]
    bench::figure ip_code15_ua [lindex $codes 15]
    bench::figure trim_ratio [trim_ratio $codes]
    bench::figure step_min [tcl::mathfunc::min {*}$steps]
    bench::figure step_max [tcl::mathfunc::max {*}$steps]
    bench::figure updn_mismatch_pct $worst
    bench::cpu_note
    bench::cpu_total_note
}

# The tests source this file for its procedures alone
if {[file normalize $argv0] eq [file normalize [info script]]} { main }
