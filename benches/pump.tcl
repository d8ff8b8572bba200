#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# pump.tcl    detector and pump at lock: phase error and spur
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib blocks.tcl]
source [file join $here lib pump.tcl]

bench::setup
set corner [bench::corner]
set vdd    [bench::vdd]
set cscale [bench::param cscale]
set sigma  [bench::param vt_sigma]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set fref      250e6
set period    [expr {1.0 / $fref}]
set divider   16
set target    [expr {$divider * $fref}]
set vpre      0.25
set window    {0.20 0.50}
set span      0.02
set code      8
set seeds     [pump::seed_list $pump::seeds]
set probes    {12e-12 -12e-12}
set cells     $pump::seed_cells
set harmonics 5
set timeout   900

# The first REF edge leaves the source at 0.5 ns, after PFDEN has released
# the detector reset. Charge is read 0.3 ns before each REF edge, when both
# pumps have long been off.
set enable    0.1e-9
set first     0.5e-9
set lead      0.3e-9
set edge      20e-12

# C2 is counted with the VCTRL parasitics, 100 fF in all
set c1        [expr {3e-12 * $cscale}]
set c2        [expr {0.1e-12 * $cscale}]

bench::note "corner $corner, N = $divider, REF [expr {$fref / 1e6}] MHz, pump code $code, vt sigma [expr {$sigma * 1e3}] mV for one fin"

# ---------------------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------------------

foreach name {level_line code_lines wire_lines} { interp alias {} $name {} pump::$name }

# Clock at REF, or at FB with one offset for each cycle, through a source
# resistance and a kit inverter pair. REF and FB take the same path, so
# they reach the detector with the offset of their sources.
proc clock_line {name node offsets} {
    global vdd period first edge
    set points [list 0 0]
    set cycle 0
    foreach offset $offsets {
        set rise [expr {$first + $cycle * $period + $offset}]
        set fall [expr {$rise + $period / 2.0}]
        foreach {at from to} [list $rise 0 $vdd $fall $vdd 0] {
            lappend points [format %.6g $at] $from [format %.6g [expr {$at + $edge}]] $to
        }
        incr cycle
    }
    return [bench::driver $name $node "PWL([join $points { }])" \
        -cells {INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L} -resistance 1k]
}

set options $pump::options

proc seed_include {seed} {
    return [pump::seed_include $seed $::sigma]
}

# ---------------------------------------------------------------------------
# Detector, pumps and filter held at lock
# ---------------------------------------------------------------------------
# No oscillator: FB is a 250 MHz clock whose offset to REF is set cycle by
# cycle. The run starts from the operating point with VCTRL and VC1 at the
# lock voltage and the detector held reset, so the bias, the dummy branch
# and the replica amplifier start settled. The oscillator's VCTRL input is
# taken as 10 fF, as in the testpump bench.

proc cycle_body {name suffix include offsets vlock {start ""}} {
    global period first lead
    set stop [expr {$first + [llength $offsets] * $period - $lead + 0.05e-9}]
    return [join [list [circuit_lines $suffix $include $offsets $start] \
        ".ic v(VCTRL)=$vlock v(VC1)=$vlock" \
        $start \
        ".save v(REF) v(FB) v(UP) v(DN) v(VCTRL) v(VC1)" \
        ".tran 1p [format %.6g $stop] 0 %limit%" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata $name.txt v(REF) v(FB) v(UP) v(DN) v(VCTRL) v(VC1)" \
        "rusage everything" \
        ".endc"] "\n"]
}

proc circuit_lines {suffix include offsets start} {
    global code enable
    set zeros [lrepeat [llength $offsets] 0]
    return [join [list \
        $include \
        [expr {$start eq "" ? $::options : ".option method=trap rshunt=1e12 itl1=1000"}] \
        "Vsupply VDD 0 {vdd}" \
        "Vground VSS 0 0" \
        [clock_line ref REF $zeros] \
        [clock_line fb FB $offsets] \
        [bench::driver pfden PFDEN [bench::level [list 0 $enable 1]]] \
        [level_line ssarm 0] [level_line tsel 0] [level_line t0p 0] \
        [level_line cpen 1] [level_line pre 0] \
        [code_lines $code] \
        [join [blocks::bias_lines $suffix] "\n"] \
        "Xdetector REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD VSS kc_pfd$suffix" \
        "Xselect UPSS T0P TSEL TP VDD VSS kc_tsel$suffix" \
        "Xpump UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE VCTRL VC1 VDD VSS kc_cp$suffix" \
        "Xfilter VCTRL VC1 VSS kc_lf" \
        "Coscillator VCTRL VSS {10f*cscale}" \
        "Xphok_load VSS VDD PHOK phok_load INVx1_ASAP7_75t_L" \
        [wire_lines {REF FB UP UPB DN DNB UPSS PHOK TP VCTRL VC1 IBIAS VPRE IBIAS_VCO}]] "\n"]
}

# The same circuit in an operating point, VCTRL and VC1 held by sources
# as the transient's .ic holds them. A plain op would leave the filter
# floating, and at ff its replica amplifier then latched with the dummy
# node at VSS.
proc hold_body {vlock {suffix ""} {include ""} {start ""} {first {}}} {
    return [join [list [circuit_lines $suffix $include {0} $start] \
        $start \
        "Vhold_vctrl VCTRL VSS $vlock" \
        "Vhold_vc1 VC1 VSS $vlock" \
        ".control" {*}$first "op" "print all" ".endc"] "\n"]
}

proc cycle_job {name suffix include offsets vlock {start ""}} {
    global timeout
    return [list $name "pump bench: $name" [cycle_body $name $suffix $include $offsets $vlock $start] $timeout cycle_result]
}

proc cycle_result {name cost} {
    global first period lead c1 c2 vdd
    set table [measure::read_table [file join $bench::dir $name.txt]]
    return [dict merge $cost [pump::read_cycles $table $first $period $lead $c1 $c2 [expr {$vdd / 2.0}]]]
}

# A seed's own operating point at lock, as a nodeset for its transient.
# At ff no single method found every seed's point: seeds 2 and 6 needed
# plain Newton from the nominal nodeset, and seed 4 gmin stepping without
# it. Newton alone goes first, with ngspice's own stepping turned off,
# because a failed stepping took up to 200 s. A failed Newton also falls
# back to ngspice's transient operating point, which ran 60 to 70 s at ff
# before it failed too, so the first try turns that off (a step of 0).
proc seed_start {seed suffix include nominal} {
    global timeout vlock
    set newton ".option method=trap rshunt=1e12 itl1=1000"
    set stepping ".option method=trap noopiter rshunt=1e12 itl1=1000"
    set tries [list \
        "Newton from the nominal nodeset" [string map [list $newton "$newton gminsteps=0 srcsteps=0"] \
            [hold_body $vlock $suffix $include $nominal {"optran 1 0 0 0 1n 0"}]] \
        "gmin stepping" [string map [list $newton $stepping] [hold_body $vlock $suffix $include "* no nodeset"]] \
        "gmin stepping from the nominal nodeset" [string map [list $newton $stepping] [hold_body $vlock $suffix $include $nominal]]]
    foreach {method body} $tries {
        if {![catch {bench::attempt [bench::deck hold_seed$seed "pump bench: seed $seed at lock" $body] $timeout} log]} {
            if {$method ne [lindex $tries 0]} { bench::note "seed $seed: operating point at lock by $method" }
            return [nodeset_include $log seed$seed]
        }
    }
    bench::fail "seed $seed: no operating point at lock by any of [join [dict keys $tries] {, }]: $log"
}

# Node voltages of the nominal operating point as a nodeset file. Given
# that, plain Newton finds a seed's operating point in a tenth of the time
# that gmin stepping takes from nothing.
proc nodeset_include {log {name nominal}} {
    set lines [pump::nodeset $log {vdd vss vctrl vc1} 100]
    set path [file join $bench::dir ${name}_nodeset.spice]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return ".include \"$path\""
}

# ---------------------------------------------------------------------------
# Oscillator: band and gain at 4.0 GHz
# ---------------------------------------------------------------------------

loop::begin "oscillator"
blocks::ring_supply

proc frequency {name points} {
    set segments {}
    set guesses [blocks::first_guesses [lsort -unique [lmap point $points {lindex $point 0}]]]
    foreach point $points {
        lassign $point band v
        lappend segments [list $band $v [dict get $guesses $band]]
    }
    return [lmap found [blocks::oscillator_lane $name $segments] {lindex $found 2}]
}

proc probe {band} {
    global vpre
    set f [lindex [frequency probe_$band [list [list $band $vpre]]] 0]
    bench::note [format "band %2d at %.3f V: %.4f GHz" $band $vpre [expr {$f / 1e9}]]
    return $f
}

lassign [loop::band_search probe $target] band found
array set probed $found
if {![info exists probed($band)]} { set probed($band) [probe $band] }
if {$probed($band) > $target} { bench::fail "no band is at or below [expr {$target / 1e9}] GHz at VPRE" }

# Two points around the lock voltage, first guessed from the tt gain of
# about 1.2 /V of the frequency, and measured again around the result when
# it lies more than one step outside them
set estimate [expr {$vpre + ($target - $probed($band)) / (1.2 * $probed($band))}]
for {set attempt 1} {$attempt <= 2} {incr attempt} {
    set estimate [expr {min(max($estimate, [lindex $window 0] + $span), [lindex $window 1] - $span)}]
    set v_low [expr {$estimate - $span}]
    set v_high [expr {$estimate + $span}]
    lassign [frequency gain_$attempt [list [list $band $v_low] [list $band $v_high]]] f_low f_high
    if {$f_high <= $f_low} { bench::fail "band $band does not speed up from $v_low to $v_high V" }
    set estimate [expr {$v_low + ($target - $f_low) * ($v_high - $v_low) / ($f_high - $f_low)}]
    if {$estimate > $v_low - $span && $estimate < $v_high + $span} break
}
set kvco [expr {($f_high - $f_low) / ($v_high - $v_low)}]
if {$kvco <= 0} { bench::fail "band $band does not speed up from $v_low to $v_high V" }
set vlock [expr {$v_low + ($target - $f_low) / $kvco}]
if {$vlock < [lindex $window 0] || $vlock > [lindex $window 1]} {
    bench::fail [format "band %d reaches %.1f GHz at VCTRL = %.3f V, outside the fine window" $band [expr {$target / 1e9}] $vlock]
}
bench::note [format "band %d: %.4f GHz at %.3f V and %.4f GHz at %.3f V, Kvco %.3f GHz/V, lock at VCTRL = %.4f V" \
    $band [expr {$f_low / 1e9}] $v_low [expr {$f_high / 1e9}] $v_high [expr {$kvco / 1e9}] $vlock]
loop::end "oscillator"

# ---------------------------------------------------------------------------
# Pump currents and leakage
# ---------------------------------------------------------------------------

loop::begin "operating points"
set variants [list nominal "" "" 0]
foreach seed $seeds {
    lassign [seed_include $seed] include devices
    lappend variants seed$seed _seed$seed $include $devices
}
bench::note "seeds [join $seeds {, }]: delvtrand on each of [lindex $variants end] devices of [join $cells {, }], sigma vt_sigma/sqrt(nfin); the bench drivers and kc_lf stay nominal"

foreach {variant suffix include devices} $variants {
    set log [bench::run [bench::deck static_$variant "pump bench: pump currents, $variant" \
        [pump::static_body $suffix $include $vlock $code [expr {$variant eq "nominal"}]]] $timeout]
    set up($variant) [bench::value $log up_current]
    if {$up($variant) <= 0} { bench::fail "$variant: UP gives [format %.4g $up($variant)] A" }
    if {$variant eq "nominal"} {
        foreach state {idle off} {
            foreach node {out tpout} { set leak($state,$node) [bench::value $log ${state}_$node] }
        }
    }
}

foreach seed $seeds {
    bench::note [format "seed %2d: UP %.3f uA at code %d, %+.1f%% of nominal" $seed [expr {$up(seed$seed) * 1e6}] $code \
        [expr {100.0 * ($up(seed$seed) / $up(nominal) - 1.0)}]]
}
lassign [pump::current_spread $up(nominal) [lmap seed $seeds {list $seed $up(seed$seed)}]] spread_seed spread_current spread
bench::note [format "pump current spread at code %d: worst seed %d at %.3f uA against %.3f uA nominal, %+.1f%%" \
    $code $spread_seed [expr {$spread_current * 1e6}] [expr {$up(nominal) * 1e6}] $spread]
bench::note [format "leakage at %.4f V, %s C, into VCTRL and VC1: %+.3f and %+.3f nA with both pumps idle as in lock, %+.3f and %+.3f nA with both disabled" \
    $vlock [bench::temp] [expr {$leak(idle,out) * 1e9}] [expr {$leak(idle,tpout) * 1e9}] \
    [expr {$leak(off,out) * 1e9}] [expr {$leak(off,tpout) * 1e9}]]
loop::end "operating points"

# ---------------------------------------------------------------------------
# Zero-charge offset, nominal devices
# ---------------------------------------------------------------------------

# The probe run starts from the nominal operating point at lock, as the
# lock run does, which spares it a second round of gmin stepping
loop::begin "nominal offsets"
set log [bench::run [bench::deck nominal_op "pump bench: nominal operating point at lock" [hold_body $vlock]] $timeout]
set start [nodeset_include $log]
set run [dict get [loop::run_jobs [list [cycle_job nominal_probe "" "" $probes $vlock $start]]] nominal_probe]
set points {}
foreach offset [dict get $run offsets] charge [dict get $run charges] source $probes {
    lappend points [list $offset $charge]
    bench::note [format "nominal: FB %+.2f ps late at the source, %+.2f ps at the detector, net charge %+.4f fC" \
        [expr {$source * 1e12}] [expr {$offset * 1e12}] [expr {$charge * 1e15}]]
}
lassign [pump::zero_crossing $points] zero slope
set skew 0.0
foreach offset [dict get $run offsets] source $probes { set skew [expr {$skew + ($offset - $source) / [llength $probes]}] }
set source_zero [expr {$zero - $skew}]
bench::note [format "nominal zero-charge offset %+.3f ps, slope %.3f uA against %.3f uA of UP current alone" \
    [expr {$zero * 1e12}] [expr {$slope * 1e6}] [expr {$up(nominal) * 1e6}]]
loop::end "nominal offsets"

loop::begin "seed operating points"
foreach seed $seeds {
    set starts($seed) [seed_start $seed _seed$seed [lindex [seed_include $seed] 0] $start]
}
bench::note "the probe and lock runs start from the nominal operating point at lock, and each seed from its own"
loop::end "seed operating points"

# ---------------------------------------------------------------------------
# Lock run and mismatch seeds
# ---------------------------------------------------------------------------
# Every seed runs one cycle at the nominal zero-charge offset. Its own
# slope is the nominal slope scaled by its UP current, so its small charge
# gives its own zero-charge offset. The nominal lock run takes two cycles,
# which show how far the first cycle is from settled.

loop::begin "lock and seeds"
set jobs [list [cycle_job lock "" "" [list $source_zero $source_zero] $vlock $start]]
foreach seed $seeds {
    lappend jobs [cycle_job seed$seed _seed$seed [lindex [seed_include $seed] 0] [list $source_zero] $vlock $starts($seed)]
}
set runs [loop::run_jobs $jobs]

set lock [dict get $runs lock]
lassign [dict get $lock charges] first_charge settled_charge
bench::note [format "nominal at the zero-charge offset: %+.4f fC in the first cycle, %+.4f fC in the second, so %+.3f ps of error left and %+.3f ps between first and settled cycle" \
    [expr {$first_charge * 1e15}] [expr {$settled_charge * 1e15}] \
    [expr {-$settled_charge / $slope * 1e12}] [expr {($settled_charge - $first_charge) / $slope * 1e12}]]

# A large charge left at the zero-charge offset means that the charge is
# not a straight line in the offset there, and the seeds' offsets below are
# extrapolated from it
set left [expr {-$settled_charge / $slope}]
if {abs($left) > 2e-12} {
    bench::note [format "the charge is not linear in the offset: %+.1f ps of error left at the zero-charge offset, so the seed figures below are extrapolations" [expr {$left * 1e12}]]
}

set errors {}
foreach seed $seeds {
    set run [dict get $runs seed$seed]
    set own [expr {$slope * $up(seed$seed) / $up(nominal)}]
    set offset [lindex [dict get $run offsets] 0]
    set charge [lindex [dict get $run charges] 0]
    set error [pump::zero_from_slope $offset $charge $own]
    lappend errors [list $seed $error]
    bench::note [format "seed %2d: UP %.3f uA, %+.4f fC at %+.2f ps, zero-charge offset %+.3f ps" \
        $seed [expr {$up(seed$seed) * 1e6}] [expr {$charge * 1e15}] [expr {$offset * 1e12}] [expr {$error * 1e12}]]
}
lassign [pump::worst $errors] worst_seed worst
bench::note [format "static phase error: worst seed %d at %+.3f ps" $worst_seed [expr {$worst * 1e12}]]
loop::end "lock and seeds"

# ---------------------------------------------------------------------------
# Reference spur
# ---------------------------------------------------------------------------

set from [lindex [dict get $lock samples] 1]
set amplitudes [pump::harmonics [dict get $lock times] [dict get $lock vctrl] $from $period $harmonics]
bench::note [format "ripple read on VCTRL over the second reference cycle of the nominal lock run, %.3f to %.3f ns, after the straight line between its ends is taken off; Fourier sums over that whole cycle" \
    [expr {$from * 1e9}] [expr {($from + $period) * 1e9}]]
set harmonic 0
foreach amplitude $amplitudes {
    incr harmonic
    bench::note [format "harmonic %d at %4.0f MHz: %.4g uV, %.2f dBc at %.1f GHz" $harmonic [expr {$harmonic * $fref / 1e6}] \
        [expr {$amplitude * 1e6}] [pump::spur_dbc $kvco $amplitude $fref $harmonic] [expr {$target / 1e9}]]
}
set spur [pump::spur_dbc $kvco [lindex $amplitudes 0] $fref]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set total [bench::cpu_now]
foreach {part spent} $loop::parts {
    bench::note [format "CPU %-20s %6.1f s" $part $spent]
}
bench::note [format "CPU %-20s %6.1f s at corner %s" "pump bench" $total $corner]

pump::report {spur_dbc static_phase_error_ps zero_offset_ps kvco_ghz_per_v vlock_v band ip_ua ip8_spread_pct leak_vctrl_na leak_vc1_na bench_cpu_s} \
    [dict create spur_dbc $spur static_phase_error_ps [expr {abs($worst) * 1e12}] zero_offset_ps [expr {$zero * 1e12}] \
        kvco_ghz_per_v [expr {$kvco / 1e9}] vlock_v $vlock band $band ip_ua [expr {$up(nominal) * 1e6}] \
        ip8_spread_pct [expr {abs($spread)}] \
        leak_vctrl_na [expr {$leak(idle,out) * 1e9}] leak_vc1_na [expr {$leak(idle,tpout) * 1e9}] bench_cpu_s $total] \
    {band %d}
bench::cpu_total_note
