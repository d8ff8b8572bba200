# ---------------------------------------------------------------------------
# model.tcl    behavioural loop decks and their phase error
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]
if {![namespace exists ::bench]} { source [file join [file dirname [info script]] bench.tcl] }

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable defaults {
        n           16
        f0          4.0e9
        kvco        2.8e9
        vref        0.35
        k2          0
        cin         20e-15
        phase0      0.75
        ip          17e-6
        mismatch    0
        treset      50e-12
        tdelay      30e-12
        trise       20e-12
        vdd         0.7
        rscale      1
        cscale      1
        cwire       0.15f
        vpre        0.25
        band        0
        trim        8
        fref        250e6
        ref_edge    20e-12
        vctrl       0.35
        vc1         ""
        phase_error 200e-12
        ref_delay   ""
        tstop       400e-9
        maxstep     5e-12
        table       loop.txt
        pfd         kc_pfd_beh
        cp          kc_cp_beh
        vco         kc_vco_beh
        div         kc_div_beh
        controls    ""
    }
}

proc model::fail {message} {
    error "model: $message"
}

proc model::options {arguments} {
    variable defaults
    if {[llength $arguments] % 2} { fail "options come in name value pairs: $arguments" }
    set options $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} { fail "unknown option $name" }
        dict set options $key $value
    }
    foreach key {n f0 kvco vref k2 ip vdd rscale cscale fref vctrl tstop maxstep tdelay} {
        if {![string is double -strict [dict get $options $key]]} { fail "$key is not a number: [dict get $options $key]" }
    }
    foreach {key top} {band 31 trim 15} {
        set code [dict get $options $key]
        if {![string is integer -strict $code] || $code < 0 || $code > $top} { fail "$key must be a code from 0 to $top, not $code" }
    }
    if {[dict get $options vc1] eq ""} { dict set options vc1 [dict get $options vctrl] }
    set n [dict get $options n]
    if {$n != int($n) || $n < 4} { fail "n must be a whole number of 4 or more, not $n" }
    return $options
}

# Parameters are written only onto behavioural cells, which are the only
# ones that take them.
proc model::instance {name nodes cell parameters} {
    set line "$name [join $nodes] $cell"
    if {[string match *_beh $cell]} {
        foreach {key value} $parameters { append line " $key=$value" }
    }
    return $line
}

# ---------------------------------------------------------------------------
# Timing of the first edges
# ---------------------------------------------------------------------------

proc model::start_frequency {options} {
    dict with options {
        set offset [expr {$vctrl - $vref}]
        return [expr {$f0 + $kvco * $offset + $k2 * $offset * $offset}]
    }
}

# The first FB edge follows CK rising edge ceil(n/2), and CK rises where
# the oscillator phase passes a whole cycle.
proc model::first_feedback {options} {
    set frequency [start_frequency $options]
    if {$frequency <= 0} { fail "the oscillator does not run at VCTRL = [dict get $options vctrl] V" }
    set n [dict get $options n]
    set edge [expr {int(ceil($n / 2.0))}]
    set phase0 [dict get $options phase0]
    set first [expr {ceil($phase0) - $phase0}]
    if {$first == 0} { set first 1.0 }
    return [expr {($first + $edge - 1) / $frequency + [dict get $options tdelay]}]
}

# REF delay that puts the first REF crossing phase_error ahead of FB
proc model::reference_delay {options} {
    if {[dict get $options ref_delay] ne ""} { return [dict get $options ref_delay] }
    set period [expr {1.0 / [dict get $options fref]}]
    set delay [expr {[first_feedback $options] - [dict get $options phase_error] - [dict get $options ref_edge] / 2.0}]
    while {$delay < 0} { set delay [expr {$delay + $period}] }
    return $delay
}

# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

proc model::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Ideal control levels, one source a net
proc model::controls {options} {
    set n [dict get $options n]
    set levels [list PFDEN 1 SSARM 0 TP 0 CPEN 1 PRE 0 PWREN 1 RSTN 1 TDEL 0 T0ARM 0]
    foreach name {TRIM3 TRIM2 TRIM1 TRIM0} bit [bits [dict get $options trim] 4] { lappend levels $name $bit }
    foreach name {BAND4 BAND3 BAND2 BAND1 BAND0} bit [bits [dict get $options band] 5] { lappend levels $name $bit }
    foreach name {P3 P2 P1 P0} bit [bits [expr {int($n) / 2}] 4] { lappend levels $name $bit }
    lappend levels S [expr {int($n) % 2}]
    set lines {}
    foreach {name bit} $levels {
        lappend lines [format "V%-6s %-6s 0 %s" [string tolower $name] $name [expr {$bit ? "{vdd}" : 0}]]
    }
    return $lines
}

# Sources and instances of the closed loop, then the run and its table
proc model::loop_body {args} {
    variable root
    set options [options $args]
    set period [expr {1.0 / [dict get $options fref]}]
    set edge [dict get $options ref_edge]
    set width [expr {$period / 2.0 - $edge}]
    set delay [reference_delay $options]
    set lines {}

    lappend lines ".include \"[file join $root model kc_behav.sp]\""

    # Supplies and controls
    lappend lines "Vsupply VDD 0 {vdd}" "Vvpre   VPRE 0 [dict get $options vpre]"
    if {[dict get $options controls] ne ""} {
        lappend lines [dict get $options controls]
    } else {
        lappend lines {*}[controls $options]
    }

    # Reference
    lappend lines [format "Vref REF 0 PULSE(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" $delay $edge $edge $width $period]

    # Loop
    dict with options {
        lappend lines \
            [instance Xpfd {REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD 0} $pfd [list treset $treset]] \
            [instance Xcp {UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS_CP VPRE VCTRL VC1 VDD 0} $cp \
                [list ip $ip mismatch $mismatch]] \
            "Xlf VCTRL VC1 0 kc_lf" \
            [instance Xvco [concat {VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS_VCO PWREN} [expr {[string match *_beh $vco] ? "" : 0}] {CKP CKN VDD 0}] $vco \
                [list f0 $f0 kvco $kvco vref $vref k2 $k2 cin $cin phase0 $phase0]] \
            [instance Xdiv {CKP P3 P2 P1 P0 S RSTN TDEL T0ARM FB T0P VDD 0} $div \
                [list n [expr {int($n)}] tdelay $tdelay trise $trise]]
    }

    # Preset filter and run
    lappend lines \
        ".ic v(VCTRL)=[dict get $options vctrl] v(VC1)=[dict get $options vc1]" \
        ".option method=trap" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [dict get $options maxstep] [dict get $options tstop] 0 [dict get $options maxstep]" \
        "wrdata [dict get $options table] v(ref) v(fb) v(vctrl) v(vc1)" \
        "rusage everything" \
        ".endc"
    return [join $lines "\n"]
}

# A whole deck that needs no PDK, with its own corner parameters
proc model::loop_deck {title args} {
    variable root
    set options [options $args]
    set filter [file join $root build netlist kc_lf.spice]
    if {![file readable $filter]} { fail "no $filter: run make netlists" }
    set corner {}
    foreach key {vdd rscale cscale cwire} { append corner " $key=[dict get $options $key]" }
    set lines [list "* $title" \
        ".param$corner" \
        ".include \"$filter\"" \
        [loop_body {*}$args] \
        ".end"]
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

# Rising edges of REF and FB from a loop table, at half the REF swing
proc model::edges {path} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set reference [measure::column $table v(ref)]
    set low [tcl::mathfunc::min {*}$reference]
    set high [tcl::mathfunc::max {*}$reference]
    if {$high - $low < 0.1} { fail "REF in $path does not switch" }
    set level [expr {($low + $high) / 2.0}]
    return [list \
        [measure::crossings $times $reference $level rise] \
        [measure::crossings $times [measure::column $table v(fb)] $level rise]]
}

# FB rising edge less REF rising edge for every REF edge, in seconds
proc model::phase_errors {path} {
    lassign [edges $path] reference feedback
    if {[llength $reference] == 0} { fail "no REF edge in $path" }
    return [measure::phase_errors $reference $feedback]
}

# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

namespace eval model {
    variable block_keys {bands ip tq tq_spread_pct ip8 tdiv treset cpu}
    variable band_keys  {f0 kvco k2 measured}
}

# Typical figures until the block runs are available. The bands are read
# from the oscillator bench's recorded tt tuning curves (8.25 GHz in band 0
# and 1.92 GHz in band 31 at 0.35 V, period linear in the code) with Kvco/f
# of 1.2 /V from band 8 (5.35 GHz/V near 4.46 GHz). The pump currents follow
# the trim's design ratios (coarse 1.46, fine 1.10, 10 uA at code 8) and the
# test pump is taken as an exact 16x mirror, so none of these is a run.
proc model::typical_blocks {} {
    set fast [expr {1.0 / 8.25e9}]
    set slow [expr {1.0 / 1.92e9}]
    set bands {}
    for {set band 0} {$band < 32} {incr band} {
        set f0 [expr {1.0 / ($fast + ($slow - $fast) * $band / 31.0)}]
        lappend bands [dict create f0 $f0 kvco [expr {1.2 * $f0}] k2 0.0 measured 0]
    }
    set ip {}
    for {set code 0} {$code < 16} {incr code} {
        lappend ip [expr {10e-6 / 1.46 ** 2 * 1.46 ** ($code / 4) * 1.10 ** ($code % 4)}]
    }
    set ip8 [lindex $ip 8]
    return [dict create bands $bands ip $ip tq [expr {16 * $ip8}] tq_spread_pct 0.0 \
        ip8 $ip8 tdiv 30e-12 treset 50e-12 cpu 0.0]
}

# Every figure present and a number, or an error naming the first that is not
proc model::check_blocks {blocks} {
    variable block_keys
    variable band_keys
    if {[catch {dict size $blocks}]} { fail "the block figures are not a dict" }
    foreach key $block_keys {
        if {![dict exists $blocks $key]} { fail "block figure $key is missing" }
    }
    set bands [dict get $blocks bands]
    if {[llength $bands] != 32} { fail "block figure bands has [llength $bands] entries, not 32" }
    set band 0
    foreach entry $bands {
        foreach key $band_keys {
            if {[catch {dict get $entry $key} value]} { fail "band $band has no $key" }
            if {![string is double -strict $value]} { fail "band $band $key is not a number: $value" }
        }
        if {[dict get $entry f0] <= 0 || [dict get $entry kvco] <= 0} { fail "band $band has f0 or kvco of zero or less" }
        incr band
    }
    set currents [dict get $blocks ip]
    if {[llength $currents] != 16} { fail "block figure ip has [llength $currents] entries, not 16" }
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0} { fail "pump current $current is not a positive number" }
    }
    foreach key {tq tq_spread_pct ip8 tdiv treset cpu} {
        set value [dict get $blocks $key]
        if {![string is double -strict $value]} { fail "block figure $key is not a number: $value" }
    }
    foreach key {tq ip8} {
        if {[dict get $blocks $key] <= 0} { fail "block figure $key must be above zero" }
    }
    return $blocks
}

# Frequency of a band at VCTRL, and its slope there
proc model::band_frequency {blocks band vctrl {scale 1.0}} {
    set entry [lindex [dict get $blocks bands] $band]
    set offset [expr {$vctrl - 0.35}]
    return [expr {$scale * ([dict get $entry f0] + [dict get $entry kvco] * $offset \
        + [dict get $entry k2] * $offset * $offset)}]
}

proc model::band_gain {blocks band vctrl {scale 1.0}} {
    set entry [lindex [dict get $blocks bands] $band]
    return [expr {$scale * ([dict get $entry kvco] + 2 * [dict get $entry k2] * ($vctrl - 0.35))}]
}

# VCTRL at which a band runs at a frequency, by bisection over 0 to 0.7 V
proc model::lock_voltage {blocks band frequency {scale 1.0}} {
    set low 0.0
    set high 0.7
    if {([band_frequency $blocks $band $low $scale] - $frequency) * ([band_frequency $blocks $band $high $scale] - $frequency) > 0} {
        fail "band $band does not reach [format %.4g $frequency] Hz between 0 and 0.7 V"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {([band_frequency $blocks $band $middle $scale] - $frequency) * ([band_frequency $blocks $band $low $scale] - $frequency) > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ---------------------------------------------------------------------------
# Scenario deck
# ---------------------------------------------------------------------------

namespace eval model {
    variable cases {cold cal selftest leakstep lostlock}
    variable scenario_defaults {
        pump_scale     1.0
        band_scale     1.0
        offset_current 0.0
        leak_current   5e-9
        kick_step      0.1
        cpar           20e-15
        vpre           0.25
        fref           250e6
        rstn_time      10e-9
        maxstep        2e-9
        tstop          ""
        vdd            0.7
        rscale         1.0
        cscale         1.0
        cwire          0.15f
        sources        ""
        defines        ""
        timeout        1800
    }
    # Logic outputs, most significant bit first; SPARE bits are not bridged
    variable outputs {
        BAND4 BAND3 BAND2 BAND1 BAND0 TRIM3 TRIM2 TRIM1 TRIM0 P3 P2 P1 P0 S
        PWREN PFDEN CPEN PRE SSARM TSEL TDEL T0ARM LOCK FLAG OFF1 OFF0 LEAK KICK DONE
        BFAST SPARE0
    }
    # Measurement windows a case runs, each closed loop plus 4096 open cycles
    variable windows {cold 0 cal 2 selftest 10 leakstep 10 lostlock 0}
}

proc model::scenario_options {case n settings} {
    variable cases
    variable scenario_defaults
    variable windows
    if {$case ni $cases} { fail "unknown case $case (cases: $cases)" }
    if {![string is integer -strict $n] || $n < 10 || $n > 20} { fail "N must be a whole number from 10 to 20, not $n" }
    if {[catch {dict size $settings}]} { fail "settings are not a dict" }
    set options $scenario_defaults
    foreach {key value} $settings {
        if {$key in {blocks name}} continue
        if {![dict exists $scenario_defaults $key]} { fail "unknown setting $key" }
        dict set options $key $value
    }
    foreach key {pump_scale band_scale offset_current leak_current kick_step cpar vpre fref rstn_time maxstep vdd rscale cscale} {
        if {![string is double -strict [dict get $options $key]]} { fail "setting $key is not a number: [dict get $options $key]" }
    }
    if {[dict get $options tstop] eq ""} {
        set extra [expr {$case eq "lostlock" ? 10e-6 : 0.0}]
        dict set options tstop [expr {8e-6 + $extra + [dict get $windows $case] * 20e-6}]
    }
    dict set options blocks [check_blocks [expr {[dict exists $settings blocks] ? [dict get $settings blocks] : [typical_blocks]}]]
    return $options
}

# Band figures in GHz units from the BAND code, as tables over the code,
# which stays on whole values except while a bit switches
proc model::band_table {blocks scale} {
    set lines [list ".subckt kc_bands BAND4 BAND3 BAND2 BAND1 BAND0 F0 KVCO K2 VSS"]
    foreach bit {4 3 2 1 0} {
        lappend lines [format "Gb%d 0 code BAND%d VSS {%d/vdd}" $bit $bit [expr {1 << $bit}]]
    }
    lappend lines "Rcode code 0 1"
    set codes {}
    for {set code 0} {$code < 32} {incr code} { lappend codes $code }
    foreach key {f0 kvco k2} {
        set values [lmap entry [dict get $blocks bands] {format %.6g [expr {1e-9 * $scale * [dict get $entry $key]}]}]
        lappend lines \
            "A$key code [string toupper $key] table_$key" \
            ".model table_$key pwl(x_array=\[[join $codes]\] y_array=\[[join $values]\] input_domain=0.01 fraction=true)"
    }
    lappend lines ".ends kc_bands"
    return [join $lines "\n"]
}

# Reference clock, first rising through half the swing at 1.01 ns
# REF is a smooth function of time, and a repeating ramp on EDGES puts a
# breakpoint 1 ps after every REF crossing, so both edges reach the bridges
# within 1 ps. A PULSE source for REF set four breakpoints a cycle, and the
# small steps after each of them cost about 20 of the 27 time points of an
# open cycle. The ramp is a repeating PWL, because a PULSE with 2 ns ramps
# and no flat top set its breakpoints in the first period only.
proc model::reference_lines {fref} {
    if {![string is double -strict $fref] || $fref <= 0} { fail "the reference frequency must be a positive number, not $fref" }
    set first 1.01e-9
    set period [expr {1.0 / $fref}]
    set gain [expr {2.2 / (2 * acos(-1) * $fref * 20e-12)}]
    return [list \
        [format "Bref    REF 0 V={0.5*vdd*(1+tanh(%.6g*sin(2*pi*%.9g*(time-%.6g))))}" $gain $fref $first] \
        [format "Vedges  EDGES 0 PWL(0 0 %.9g 1 %.9g 0) r=0 td=%.6g" [expr {$period / 2}] $period [expr {$first + 1e-12}]]]
}

# Deck body of a case at N, with the compiled logic at vvp
proc model::deck {case n settings vvp} {
    return [scenario_body [scenario_options $case $n $settings] $n $vvp]
}

# Deck body of one scenario; the vvp file sits beside the deck
proc model::scenario_body {options n vvp} {
    variable outputs
    set blocks [dict get $options blocks]
    set fref [dict get $options fref]
    set period [expr {1.0 / $fref}]
    set t0 [expr {$period / $n}]
    set lines {}

    lappend lines ".include \"[file join $model::root model kc_behav.sp]\""
    lappend lines [band_table $blocks [dict get $options band_scale]]

    # Supplies, reset and reference
    lappend lines \
        "Vsupply VDD 0 {vdd}" \
        "Vvpre   VPRE 0 [dict get $options vpre]" \
        [format "Vrstn   RSTN 0 PWL(0 0 %.6g 0 %.6g {vdd})" [dict get $options rstn_time] [expr {[dict get $options rstn_time] + 20e-12}]] \
        {*}[reference_lines $fref]

    # Logic through the co-simulator
    set bridged [lmap name $outputs {string cat d_ [string tolower $name]}]
    set analog [lmap name $outputs {expr {[string match SPARE* $name] ? [continue] : $name}}]
    set digital [lmap name $analog {string cat d_ [string tolower $name]}]
    lappend lines \
        "Ain    \[RSTN REF FB PHOK\] \[d_rstn d_ref d_fb d_phok\] to_logic" \
        "Alogic \[d_rstn d_ref d_fb d_phok\] \[[join $bridged]\] logic" \
        "Aout   \[[join $digital]\] \[[join $analog]\] from_logic" \
        ".model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f)" \
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)" \
        ".model logic      d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=1p"

    # The oscillator stops once the host is done, so that the rest of the
    # run costs few steps.
    lappend lines \
        "Aoscen \[d_pwren ~d_done\] d_oscen osc_and" \
        "Aosc   \[d_oscen\] \[OSCEN\] from_logic" \
        ".model osc_and d_and(rise_delay=1p fall_delay=1p input_load=1f)"

    # Loop
    set ip [lmap current [dict get $blocks ip] {expr {$current * [dict get $options pump_scale]}}]
    set pump {}
    set code 0
    foreach current $ip {
        lappend pump [format "ip%d=%.6g" $code $current]
        incr code
    }
    set ip8 [expr {[dict get $blocks ip8] * [dict get $options pump_scale]}]
    set tq [expr {[dict get $blocks tq] * [dict get $options pump_scale]}]
    lappend lines \
        [format "Xpfd  REF FBPFD PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD 0 TDEL OFF1 OFF0 kc_pfd_shot treset=%.6g t0=%.6g" [dict get $blocks treset] $t0] \
        "Xcp   UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS_CP VPRE VCTRL VC1 VDD 0 kc_cp_trim [join $pump] ip8=[format %.6g $ip8] tq=[format %.6g $tq]" \
        "Xtsel UPSS T0P TSEL TP VDD 0 kc_tsel_beh" \
        "Xlf   VCTRL VC1 0 kc_lf" \
        [format "Cpar  VCTRL 0 %.6g" [dict get $options cpar]] \
        "Xband BAND4 BAND3 BAND2 BAND1 BAND0 F0 KVCO K2 0 kc_bands" \
        [format "Xosc  F0 KVCO K2 VCTRL OSCEN KICK P3 P2 P1 P0 S RSTN TDEL T0ARM FB T0P VDD 0 kc_oscdiv n=%d tdelay=%.6g t0=%.6g kick=%.6g" \
            $n [dict get $blocks tdiv] $t0 [dict get $options kick_step]] \
        "Rfb   FB FBPFD 1"

    # Test currents into VCTRL
    lappend lines \
        [format "Gleak 0 VCTRL LEAK 0 %.6g" [expr {[dict get $options leak_current] / [dict get $options vdd]}]] \
        [format "Ioffs 0 VCTRL %.6g" [dict get $options offset_current]]

    # Lock monitor
    # Time in ns for which UP or DN alone stayed high beyond 100 ps while
    # lock was declared, up to the end of the host's sequence.
    lappend lines \
        "Amon   \[UP DN\] \[m_up m_dn\] to_logic" \
        "Awide  \[m_up m_dn\] m_wide monitor_xor" \
        "Alate  m_wide m_late monitor_delay" \
        "Abad   \[m_wide m_late d_lock ~d_done\] m_bad monitor_and" \
        "Abadv  \[m_bad\] \[bad\] from_logic" \
        [format "Gover  0 overtime bad 0 %.6g" [expr {1e-6 / [dict get $options vdd]}]] \
        "Cover  overtime 0 1f" \
        "Rover  overtime 0 1e15" \
        ".model monitor_xor   d_xor(rise_delay=1f fall_delay=1f input_load=1f)" \
        ".model monitor_delay d_buffer(rise_delay=100p fall_delay=100p input_load=1f)" \
        ".model monitor_and   d_and(rise_delay=1f fall_delay=1f input_load=1f)"

    # Run
    # The default reltol of 1e-3 lets VCTRL settle 0.3 mV off, 2% of the
    # step of a one-period test pulse, so it is tightened tenfold.
    # KLU took 18% fewer Newton iterations and 34% fewer rejected steps
    # than the default solver in a self-test run at N = 20 at ff, with the
    # same host lines. No scenario deck runs .noise, which KLU breaks.
    # The run stops once the host is done, which it prints after its last
    # figure. The stop level is above the bridge's unknown level of vdd/2.
    # Only the monitor and DONE are saved, since every other figure comes
    # from the host's lines.
    # The step limit is half the 4 ns reference period, the spacing of the
    # REF breakpoints. A calibration run at N = 11 took 142,440 time points
    # at 2 ns, 197,120 at 1 ns and 221,640 at 4 ns, with the same host lines.
    set tstop [dict get $options tstop]
    set maxstep [dict get $options maxstep]
    lappend lines \
        ".ic v(VCTRL)=[dict get $options vpre] v(VC1)=[dict get $options vpre]" \
        ".option method=trap reltol=1e-4 klu" \
        ".save v(overtime) v(DONE)" \
        ".control" \
        [format "stop when v(DONE) > %.6g" [expr {0.75 * [dict get $options vdd]}]] \
        [format "tran %.6g %.6g 0 %.6g" $maxstep $tstop $maxstep] \
        "let overtime_ns = v(overtime)\[length(v(overtime)) - 1\]" \
        "print overtime_ns" \
        "rusage everything" \
        ".endc"
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Scenario run
# ---------------------------------------------------------------------------

# The logic, its host and the monitor, compiled into the run folder
proc model::compile {case n folder name sources {defines ""}} {
    variable root
    if {$sources eq ""} {
        set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
        if {[llength $rtl] == 0} { fail "no SystemVerilog in [file join $root rtl]" }
        set sources [list [file join $root tb kc_logic_cosim.sv] [file join $root tb kc_host.sv] {*}$rtl]
    }
    lappend sources [file join $root model kc_model_monitor.sv]
    foreach source $sources {
        if {![file readable $source]} { fail "no source $source" }
    }
    set vvp [file join $folder $name.vvp]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -DKC_CASE=$case -DKC_N=$n {*}[lmap define $defines {string cat -D $define}] -o $vvp {*}$sources 2>@1} message]} {
        fail "iverilog failed on case $case, N = $n: $message"
    }
    if {![file readable $vvp]} { fail "iverilog wrote no $vvp" }
    return $vvp
}

# Host lines and monitor lines of a run log. Every key is an integer, and
# the time of each line is that of the last stamp before it (50 ns apart).
proc model::host_lines {text} {
    set values [dict create]
    set times [dict create]
    set locks {}
    set now 0.0
    set done ""
    foreach line [split $text "\n\r"] {
        regexp {(host:.*|model:.*)$} $line line
        set line [string trim $line]
        if {[regexp {^model: time (\d+)$} $line -> stamp]} {
            set now [expr {$stamp * 1e-12}]
        } elseif {[regexp {^model: unknown output (\S+) at (\d+)$} $line -> bits stamp]} {
            fail "a logic output went unknown ($bits) at [format %.3f [expr {$stamp * 1e-6}]] us"
        } elseif {[regexp {^model: lock ([01]) at (\d+)$} $line -> level stamp]} {
            lappend locks [list $level [expr {$stamp * 1e-12}]]
        } elseif {[regexp {^model: done at (\d+)$} $line -> stamp]} {
            set done [expr {$stamp * 1e-12}]
        } elseif {[regexp {^host: error(.*)$} $line -> reason]} {
            fail "the host reported an error:[string trimright $reason]"
        } elseif {$line eq "host: done"} {
            dict set values done 1
            dict set times done $now
        } elseif {[regexp {^host: (\w+) = (-?\d+)$} $line -> key value]} {
            dict set values $key $value
            dict set times $key $now
        } elseif {[string match host:* $line]} {
            fail "host line not understood: '$line'"
        }
    }
    if {![dict exists $values done]} { fail "the host never printed 'host: done'" }
    dict unset values done
    return [dict create values $values times $times locks $locks done_time $done]
}

# One scenario in the bench folder: compile, run, read
proc model::scenario {case n settings} {
    if {[catch {scenario_run $case $n $settings} result]} { bench::fail $result }
    return $result
}

proc model::scenario_run {case n settings} {
    set options [scenario_options $case $n $settings]
    set name model_${case}_n$n
    if {[dict exists $settings name]} { set name [dict get $settings name] }
    set folder $bench::dir
    if {$folder eq ""} { fail "no run folder: bench::setup was not called" }
    set vvp [compile $case $n $folder $name [dict get $options sources] [dict get $options defines]]
    set body [deck $case $n $settings $vvp]
    if {[info exists ::env(SIGNOFF_HEADER)] && [info exists ::env(SIGNOFF_NETLIST)]} {
        set deck [bench::deck $name "model scenario $case, N = $n" $body "" 0]
    } else {
        set deck [own_deck $folder $name "model scenario $case, N = $n" $options $body]
    }
    set result [scenario_read [bench::run $deck [dict get $options timeout]] [file rootname $deck].log]

    # ngspice's analysis time is wall time, so the CPU comes from the .cpu file
    dict set result cpu [bench::deck_cpu $deck]
    return $result
}

# A deck for a bench with no corner, so no signoff header: the options'
# supply, passives and wire load, the filter cell and the phase divider
proc model::own_deck {folder name title options body} {
    variable root
    set filter [file join $root build netlist kc_lf.spice]
    set osdi [file join $root build model kc_phasediv.osdi]
    foreach needed [list $filter $osdi] {
        if {![file readable $needed]} { fail "no $needed: run make first" }
    }
    set corner {}
    foreach key {vdd rscale cscale cwire} { append corner " $key=[dict get $options $key]" }
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle [join [list "* $title" "* behavioural deck: no wire loads" ".param$corner" \
        ".control" "set num_threads=1" "pre_osdi $osdi" ".endc" \
        ".include \"$filter\"" $body ".end"] "\n"]
    close $handle
    return $path
}

# Results from a run's log text
proc model::scenario_read {text log} {
    foreach pattern {{Unable to open input file} {mismatched}} {
        if {[regexp -nocase -- $pattern $text]} { fail "the co-simulator did not load ('$pattern'); see $log" }
    }
    set result [host_lines $text]
    set cpu ""
    regexp -- {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $text -> cpu
    if {![string is double -strict $cpu] || $cpu <= 0} { fail "no analysis time in $log" }
    dict set result cpu $cpu
    foreach {key label} {overtime_ns overtime_ns} {
        if {![regexp -line -- "^$label\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            fail "no $label in $log"
        }
        dict set result $key $value
    }
    dict set result log $log
    return $result
}

# ---------------------------------------------------------------------------
# Loop figures after calibration
# ---------------------------------------------------------------------------

namespace eval model {
    variable window_cycles 4096
    variable kstar         4.0e-12
}

# Pump, oscillator and filter figures of a calibrated loop. settings holds
# blocks, pump_scale, band_scale, rscale, cscale and cpar.
proc model::loop_figures {settings n band code} {
    variable window_cycles
    set options [scenario_options cold $n $settings]
    set blocks [dict get $options blocks]
    if {![string is integer -strict $band] || $band < 0 || $band > 31} { fail "band $band is not a code from 0 to 31" }
    if {![string is integer -strict $code] || $code < 0 || $code > 15} { fail "trim $code is not a code from 0 to 15" }
    set fref [dict get $options fref]
    set scale [dict get $options band_scale]
    set vlock [lock_voltage $blocks $band [expr {$n * $fref}] $scale]
    set kvco [band_gain $blocks $band $vlock $scale]
    set ip [expr {[lindex [dict get $blocks ip] $code] * [dict get $options pump_scale]}]
    set itp [expr {[dict get $blocks tq] * [lindex [dict get $blocks ip] $code] / [dict get $blocks ip8] * [dict get $options pump_scale]}]
    set r [expr {20e3 * [dict get $options rscale]}]
    set c1 [expr {3e-12 * [dict get $options cscale]}]
    set c2 [expr {80e-15 * [dict get $options cscale] + [dict get $options cpar]}]
    set tc [expr {$window_cycles / $fref}]
    set kres [expr {$n * ($c1 + $c2) / ($tc * $itp * $kvco)}]
    return [dict create ip $ip itp $itp kvco $kvco vlock $vlock r $r c1 $c1 c2 $c2 n $n fref $fref \
        delay [expr {[dict get $blocks tdiv] + [dict get $blocks treset]}] kres $kres]
}

# Worst relative error in percent of the readings of 1, 2, ... T0
proc model::bist_error_pct {kres t0 zero readings} {
    foreach value [list $kres $t0 $zero {*}$readings] {
        if {![string is double -strict $value]} { fail "self-test figure is not a number: $value" }
    }
    if {[llength $readings] == 0} { fail "no self-test readings" }
    set worst 0.0
    set periods 0
    foreach reading $readings {
        incr periods
        set error [expr {100.0 * abs($kres * ($reading - $zero) / ($periods * $t0) - 1)}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# Host value that must be there
proc model::host_value {result key} {
    set values [dict get $result values]
    if {![dict exists $values $key]} { fail "the host printed no $key" }
    return [dict get $values $key]
}

# Largest or smallest of a list of numbers
proc model::extreme {which values} {
    if {$which ni {max min}} { fail "extreme is max or min, not $which" }
    if {[llength $values] == 0} { fail "no values for the $which" }
    foreach value $values {
        if {![string is double -strict $value]} { fail "not a number: $value" }
    }
    return [tcl::mathfunc::$which {*}$values]
}

# Worst lock time in us from the host's lock cycles, counted from reset release
proc model::lock_time_us {cycles fref} {
    return [expr {[extreme max $cycles] / $fref * 1e6}]
}

# ---------------------------------------------------------------------------
# Calibration at a mismatch seed
# ---------------------------------------------------------------------------
# The calibration targets rise with N, so a pump current scaled below
# nominal is calibrated at N = 20, where its code lies nearest code 15,
# and one above nominal at N = 10, nearest code 0.

proc model::seed_divider {scale} {
    if {![string is double -strict $scale] || $scale != $scale || $scale <= 0} { fail "pump scale '$scale' is not a positive number" }
    return [expr {$scale < 1.0 ? 20 : 10}]
}

# What a seed's calibration leaves short of a code to spare at each end
# and of lock within the limit, as a list of reasons, empty when it holds
proc model::seed_misses {code flag lock_us {limit_us 4.0}} {
    foreach {name value} [list code $code flag $flag] {
        if {![string is integer -strict $value]} { fail "calibration $name '$value' is not a whole number" }
    }
    if {![string is double -strict $lock_us] || $lock_us != $lock_us || $lock_us <= 0} { fail "lock time '$lock_us' us is not a positive number" }
    set misses {}
    if {$flag} { lappend misses "calibration flag set" }
    if {$code < 1 || $code > 14} { lappend misses "code $code leaves no code to spare" }
    if {$lock_us > $limit_us} { lappend misses [format "lock at %.3f us, beyond %.1f us" $lock_us $limit_us] }
    return $misses
}

# ---------------------------------------------------------------------------
# Scenarios side by side
# ---------------------------------------------------------------------------
# Each scenario runs in a child tclsh that writes NAME.result, or its reason
# to NAME.reason, so that one failed run cannot stop the others midway. The
# children inherit the signoff settings through the environment.

proc model::scenarios {jobs {width 2}} {
    set folder $bench::dir
    if {$folder eq ""} { fail "no run folder: bench::setup was not called" }
    set script [file join $model::root benches lib model.tcl]
    set pending {}
    foreach {key case n settings} $jobs {
        set name model_${case}_n$n
        if {[dict exists $settings name]} { set name [dict get $settings name] }
        dict set settings name $name
        lappend pending [list $key $case $n $settings $name]
    }

    set running {}
    set results [dict create]
    set failures {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $width && [llength $pending]} {
            lassign [lindex $pending 0] key case n settings name
            set pending [lrange $pending 1 end]
            foreach suffix {result reason} { file delete [file join $folder $name.$suffix] }
            set input [file join $folder $name.settings]
            set handle [open $input w]
            puts $handle [list $case $n $settings]
            close $handle
            set process [exec [info nameofexecutable] $script child $folder $input >@ stdout 2>@ stderr &]
            lappend running [list $process $key $name]
        }
        after 2000
        set still {}
        foreach entry $running {
            lassign $entry process key name
            if {[file exists /proc/$process] && [lindex [split [read_file /proc/$process/stat] " "] 2] ne "Z"} {
                lappend still $entry
                continue
            }
            set result [file join $folder $name.result]
            set reason [file join $folder $name.reason]
            if {[file exists $result]} {
                dict set results $key [read_file $result]
            } elseif {[file exists $reason]} {
                lappend failures "$name: [string trim [read_file $reason]]"
            } else {
                lappend failures "$name: the run ended without a result"
            }
        }
        set running $still
    }
    if {[llength $failures]} { fail [join $failures "; "] }
    return $results
}

proc model::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Child process entry
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [lindex $::argv 0] eq "child"} {
    lassign [lrange $::argv 1 end] folder input
    set bench::dir $folder
    lassign [model::read_file $input] case n settings
    set name [dict get $settings name]
    if {[catch {model::scenario_run $case $n $settings} result]} {
        set handle [open [file join $folder $name.reason] w]
        puts $handle [string map {"\n" " "} $result]
        close $handle
        exit 1
    }
    set handle [open [file join $folder $name.result] w]
    puts $handle $result
    close $handle
    exit 0
}
