# ---------------------------------------------------------------------------
# testpump.tcl    test pump charge, pump current, trim and leakage
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib testpump.tcl]

bench::setup
set vdd    [bench::vdd]
set cscale [bench::param cscale]

set fref      250e6
set dividers  {10 16 20}
set widths    {1 2 3 4}
set settle    6e-9
set edge      20e-12
set release   0.2e-9
set start     0.8e-9
set c1        [expr {3e-12 * $cscale}]
set c2        [expr {100e-15 * $cscale}]
set test_gain 16
set outs      {0.20 0.35 0.50}
set default   8

# At -40 C the open switch nodes float and plain trap rings on the kit
# inverters at a T0P edge, which stops the solver and moves a step by 0.6%.
# Damped trap with a tight truncation check matches 2 ps steps within
# 0.05%, and 1 TOhm on every node adds 0.5 pA at most. Cold runs take the
# 10 GOhm shunt, whose 50 pA at 0.50 V on OUT and TPOUT is read as leakage,
# so the leak figure reads high when cold.
set shunt     [bench::shunt 1e12]
set options   ".option method=trap xmu=0.4 trtol=1 itl4=100 klu rshunt=$shunt"

# ---------------------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------------------

# Logic level from kc_logic, through a kit inverter like every control
proc level_line {name node level} {
    return [bench::driver $name $node [bench::level $level]]
}

# Same, with changes at given times as {initial time level ...}
proc timed_line {name node changes} {
    return [bench::driver $name $node [bench::level $changes]]
}

proc alter_level {name level} {
    global vdd
    return "alter vdrive_$name dc = [expr {$level ? 0 : $vdd}]"
}

proc alter_code {code} {
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines [alter_level trim$bit [expr {($code >> $bit) & 1}]]
    }
    return [join $lines "\n"]
}

# kc_bias drives IBIAS and VPRE once its netlist holds devices. Until then a
# bench sink of 10 uA and a 0.25 V source stand in, and the log says so.
proc bias_is_real {} {
    set handle [open $::env(SIGNOFF_NETLIST) r]
    set text [read $handle]
    close $handle
    set first [string first ".subckt kc_bias " [string tolower $text]]
    if {$first < 0} { return 0 }
    set last [string first ".ends" [string tolower $text] $first]
    set body [lrange [split [string range $text $first $last] "\n"] 1 end-1]
    foreach line $body {
        if {[regexp -nocase {^\s*[nmx]} $line]} { return 1 }
    }
    return 0
}

# IBIAS_VCO feeds a diode like the one kc_vco holds
proc bias_lines {} {
    if {[bias_is_real]} {
        return [join [list \
            [level_line pwren PWREN 1] \
            "Xbias PWREN IBIAS IBIAS_VCO VPRE VDD VSS kc_bias" \
            "Nvco_diode IBIAS_VCO IBIAS_VCO VDD VDD pmos_lvt l=40n nfin=16"] "\n"]
    }
    return [join [list \
        "Ibias IBIAS VSS 10u" \
        "Vvpre VPRE VSS 0.25"] "\n"]
}

# Supplies, bias, select and pumps. The select's UPSS and TSEL drivers
# default to UPSS low and TSEL low, which passes T0P to the test pump, as
# in an N_CAL window.
proc pump_lines {{out OUT} {tpout TPOUT} {select kc_tsel} {inputs ""}} {
    if {$inputs eq ""} { set inputs [join [list [level_line upss UPSS 0] [level_line tsel TSEL 0]] "\n"] }
    return [join [list \
        "Vsupply VDD 0 {vdd}" \
        "Vground VSS 0 0" \
        [bias_lines] \
        $inputs \
        "Xselect UPSS T0P TSEL TP VDD VSS $select" \
        "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE $out $tpout VDD VSS kc_cp"] "\n"]
}

proc code_lines {code} {
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines [level_line trim$bit TRIM$bit [expr {($code >> $bit) & 1}]]
    }
    return [join $lines "\n"]
}

# T0P from a kit inverter pair fed through 1 kOhm
proc t0p_lines {source} {
    return [bench::driver t0p T0P $source -cells {INVx1_ASAP7_75t_L INVx1_ASAP7_75t_L} -resistance 1k]
}

# Loop pump off and the filter preset until PRE falls at release, default code
proc idle_pump_lines {} {
    global release default
    return [join [list \
        [level_line up UP 0] \
        [level_line upb UPB 1] \
        [level_line dn DN 0] \
        [level_line dnb DNB 1] \
        [level_line cpen CPEN 0] \
        [timed_line pre PRE [list 1 $release 0]] \
        [code_lines $default]] "\n"]
}

# ---------------------------------------------------------------------------
# Static runs: trim, pump current, leakage
# ---------------------------------------------------------------------------

# OUT and TPOUT are held by sources that read the current. The loop pump
# current is read at VPRE, where every test pulse starts.
set control {}
lappend control "op" "let vpre_now = v(VPRE)" {echo "vpre_v = $&vpre_now"}
lappend control {alter vout dc = $&vpre_now} {alter vtpout dc = $&vpre_now}
lappend control [alter_level cpen 1] [alter_level up 1] [alter_level upb 0]
for {set code 0} {$code < 16} {incr code} {
    lappend control [alter_code $code] "op" "let current = i(vout)" "echo \"ip_code_$code = \$&current\""
}
lappend control [alter_code $default]
foreach out $outs {
    set tag [string map {. _} $out]
    lappend control "alter vout dc = $out" "op" "let current = i(vout)" "echo \"ip_at_$tag = \$&current\""
}

# Both pumps off
lappend control [alter_level cpen 0] [alter_level up 0] [alter_level upb 1]
foreach out $outs {
    set tag [string map {. _} $out]
    lappend control "alter vout dc = $out" "alter vtpout dc = $out" "op" \
        "let into_out = -i(vout)" "let into_tpout = -i(vtpout)" \
        "echo \"leak_out_$tag = \$&into_out\"" "echo \"leak_tpout_$tag = \$&into_tpout\""
}

# Plain Newton lost code 14 at ff, on a driver node, and every later point
# with it. Dynamic gmin stepping from the start finds each point.
set static_options ".option rshunt=$shunt noopiter"

set body [join [list \
    [pump_lines] \
    [t0p_lines "DC 0"] \
    [level_line up UP 0] \
    [level_line upb UPB 1] \
    [level_line dn DN 0] \
    [level_line dnb DNB 1] \
    [level_line cpen CPEN 0] \
    [level_line pre PRE 0] \
    [code_lines $default] \
    "Vout OUT VSS 0.25" \
    "Vtpout TPOUT VSS 0.25" \
    $static_options \
    ".control" [join $control "\n"] ".endc"] "\n"]
set deck [bench::deck static "testpump static runs" $body]
set log [bench::run $deck]
set static_cpu [bench::deck_cpu $deck]
bench::note [format "static: %.2f s CPU in operating points, corner %s" $static_cpu [bench::corner]]

set vpre [bench::value $log vpre_v]
set codes [trim_currents $log]
set ip [lindex $codes $default]
set currents [pump_currents $log $outs]
set leak [leakage_na $log $outs]

# ---------------------------------------------------------------------------
# UP and DN mismatch
# ---------------------------------------------------------------------------

# UP and DN are asserted together, so OUT takes exactly Iup - Idn. A lone UP
# or DN pulse would also move the dummy node and its replica loop. The
# operating point leaves the pump settled, so both rise 1 ns in and the
# current is read over the nanosecond after that.
set control {}
foreach out $outs {
    set tag [string map {. _} $out]
    lappend control "alterparam vout = $out" "reset" "tran 1p 3n 0 %limit%" \
        "meas tran both_$tag avg i(vout) from=2n to=3n"
}
set together [list 0 1e-9 1]
set apart [list 1 1e-9 0]
set body [join [list \
    $options \
    ".param vout = 0.35" \
    [pump_lines] \
    [t0p_lines "DC 0"] \
    [timed_line up UP $together] \
    [timed_line upb UPB $apart] \
    [timed_line dn DN $together] \
    [timed_line dnb DNB $apart] \
    [level_line cpen CPEN 1] \
    [level_line pre PRE 0] \
    [code_lines $default] \
    "Vout OUT VSS {vout}" \
    "Vtpout TPOUT VSS {vout}" \
    ".control" [join $control "\n"] ".endc"] "\n"]
set log [bench::transient mismatch "testpump UP and DN together" $body]

set mismatch [mismatch_pct $log $currents $outs]

# ---------------------------------------------------------------------------
# Test pulses
# ---------------------------------------------------------------------------

# Every pulse starts from PRE released at VPRE, one run each. The oscillator
# input on VCTRL is taken as 10 fF of the 20 fF the filter leaves to its loads.
# Pulses of the same width at two dividers (N = 10 and 20) are run once.
#
# VC1 and VCTRL need about 20 ns to meet at ss, so both are read 6 ns after
# the pulse and the settled step is their charge over C1 + C2. At tt that
# reading of a one-T0 pulse at N = 20 was 0.01% below the two nodes after
# 20 ns. The same weighted voltage holds within 1 uV from 50 ps after the
# PRE release on, so the pulse follows the release by 0.6 ns.
set control [list "save v(VC1) v(VCTRL)"]
set runs {}
set simulated [dict create]
foreach n $dividers {
    set t0 [expr {1.0 / ($n * $fref)}]
    foreach k $widths {
        set width [expr {$k * $t0}]
        set name n${n}_w$k
        set key [format %.6g $width]
        if {[dict exists $simulated $key]} {
            set source [dict get $simulated $key]
            lappend runs [list $name $n $k $width $source]
            bench::note [format "N = %d, %d T0 is the %.2f ns pulse of %s and takes its reading" $n $k [expr {$width * 1e9}] $source]
            continue
        }
        dict set simulated $key $name
        lappend runs [list $name $n $k $width]
        set stop [expr {$start + $width + $settle}]
        set sample [expr {$stop - 0.1e-9}]
        lappend control "alterparam width = [expr {$width - $edge}]" "reset" \
            "tran 1p [format %.4g $stop] 0 %limit%" \
            "meas tran vc1_before_$name find v(VC1) at=[expr {$start - 0.2e-9}]" \
            "meas tran vctrl_before_$name find v(VCTRL) at=[expr {$start - 0.2e-9}]" \
            "meas tran vc1_after_$name find v(VC1) at=$sample" \
            "meas tran vctrl_after_$name find v(VCTRL) at=$sample" \
            "meas tran vc1_peak_$name max v(VC1) from=$release to=$stop" \
            "meas tran vctrl_peak_$name max v(VCTRL) from=$release to=$stop"
    }
}
set body [join [list \
    $options \
    ".param width = 400p" \
    [pump_lines VCTRL VC1] \
    [t0p_lines "PULSE(0 {vdd} $start $edge $edge {width} 1)"] \
    [idle_pump_lines] \
    "Xfilter VCTRL VC1 VSS kc_lf" \
    "Coscillator VCTRL VSS {10f*cscale}" \
    ".control" [join $control "\n"] ".endc"] "\n"]
set log [bench::transient pulses "testpump test pulses" $body]

lassign [test_steps $log $runs $ip $c1 $c2 $test_gain] step_error peak per_width

# ---------------------------------------------------------------------------
# Window kinds
# ---------------------------------------------------------------------------

# Each window kind of the register table, with the TSEL, SSARM and T0ARM
# levels that kc_logic drives in it. The armed input carries its pulse at
# N = 16: T0P one T0, as in N_CAL, and UPSS two T0, a self-test pulse in
# the middle of its 1 to 3 T0. TSEL leaves its closed-loop level of 0 on the
# window's opening edge, before the pulse. Each window runs from PRE
# released at VPRE, and a 0 V source between TPOUT and VC1 reads the test
# charge, which must be 16 Ip times the armed width, or none where nothing
# is armed. The same runs on kc_tsel_beh, the model's select, must put the
# charge that the cell puts.
set windows {
    N0    0 0 0
    N_CAL 0 0 1
    BASE  1 0 0
    PULSE 1 1 0
}
set window_t0     [expr {1.0 / (16 * $fref)}]
set window_widths [dict create UPSS [expr {2 * $window_t0}] T0P $window_t0]
set window_open   0.4e-9
set window_stop   [expr {$start + [dict get $window_widths UPSS] + 0.3e-9}]
set window_from   [expr {$window_open - 0.1e-9}]

proc window_body {select} {
    global options start edge window_open window_stop window_from window_widths windows
    set lines [list $options ".param tsel = 0 ssarm = 0 t0arm = 0"]
    if {$select eq "kc_tsel_beh"} { lappend lines ".include \"[bench::path model/kc_behav.sp]\"" }
    set inputs [join [list \
        [bench::driver tsel TSEL "PWL(0 {vdd} $window_open {vdd} [expr {$window_open + $edge}] {vdd*(1-tsel)})"] \
        [bench::driver upss UPSS "PULSE(0 {vdd*ssarm} $start $edge $edge [expr {[dict get $window_widths UPSS] - $edge}] 1)" \
            -cells {INVx1_ASAP7_75t_L INVx1_ASAP7_75t_L} -resistance 1k]] "\n"]
    lappend lines \
        [pump_lines VCTRL TPOUT $select $inputs] \
        [t0p_lines "PULSE(0 {vdd*t0arm} $start $edge $edge [expr {[dict get $window_widths T0P] - $edge}] 1)"] \
        "Vsense TPOUT VC1 0" \
        "Xfilter VCTRL VC1 VSS kc_lf" \
        "Coscillator VCTRL VSS {10f*cscale}" \
        [idle_pump_lines] \
        ".control"
    foreach {name tsel ssarm t0arm} $windows {
        lappend lines "alterparam tsel = $tsel" "alterparam ssarm = $ssarm" "alterparam t0arm = $t0arm" "reset" \
            "tran 1p [format %.4g $window_stop] 0 %limit%" \
            "meas tran charge_$name integ i(vsense) from=[format %.4g $window_from] to=[format %.4g $window_stop]"
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

set window_log [bench::transient windows "testpump window kinds on kc_tsel" [window_body kc_tsel]]
set model_log [bench::transient windows_model "testpump window kinds on kc_tsel_beh" [window_body kc_tsel_beh]]
lassign [window_targets $windows $window_widths $ip $test_gain $window_t0] expected units
set cell_charges [window_charges $window_log $windows]
set model_charges [window_charges $model_log $windows]
foreach {name tsel ssarm t0arm} $windows {
    set armed "no pulse"
    foreach {input level} [list UPSS $ssarm T0P $t0arm] {
        if {$level} { set armed [format "a %.0f ps pulse on %s" [expr {[dict get $window_widths $input] * 1e12}] $input] }
    }
    bench::note [format "%s (TSEL %d, SSARM %d, T0ARM %d), %s: test charge %.2f fC on kc_tsel and %.2f fC on kc_tsel_beh, expected %.2f fC" \
        $name $tsel $ssarm $t0arm $armed [expr {[dict get $cell_charges $name] * 1e15}] \
        [expr {[dict get $model_charges $name] * 1e15}] [expr {[dict get $expected $name] * 1e15}]]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

bench::note [expr {[bias_is_real] ? "IBIAS and VPRE from kc_bias" : "IBIAS from a 10 uA bench sink and VPRE from a 0.25 V bench source, kc_bias has no devices yet"}]
bench::note [format "VPRE = %.4f V" $vpre]
for {set code 0} {$code < 16} {incr code} {
    bench::note [format "TRIM = %2d: Ip = %.2f uA" $code [lindex $codes $code]]
}
if {![monotonic $codes]} { bench::note "trim codes are not monotonic" }

bench::figure tp_step_error_pct $step_error
bench::figure tp_charge_spread_pct [spread_pct $per_width]
bench::figure tp_peak_v $peak
bench::figure ip_ua $ip
bench::figure updn_mismatch_pct $mismatch
bench::figure leak_na $leak
bench::figure trim_ratio [trim_ratio $codes]
bench::figure tsel_window_error_pct [window_error_pct $cell_charges $expected $units]
bench::figure tsel_model_error_pct [window_error_pct $model_charges $cell_charges $units]
bench::cpu_note
bench::cpu_total_note
