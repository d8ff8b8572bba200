# ---------------------------------------------------------------------------
# loopgain.tcl    open-loop gain, bandwidth and phase margin
# ---------------------------------------------------------------------------

namespace eval loopgain {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable keys   {ip kvco n r c1 c2 fref delay}
    variable pi     [expr {acos(-1.0)}]
}

proc loopgain::fail {message} {
    error "loopgain: $message"
}

# ---------------------------------------------------------------------------
# Complex numbers as {re im}
# ---------------------------------------------------------------------------

proc loopgain::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc loopgain::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc loopgain::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loopgain::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

proc loopgain::scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

# exp(x) - 1 without the cancellation near zero
proc loopgain::expm1 {x} {
    if {abs($x) < 1e-5} { return [expr {$x + $x * $x / 2.0 + $x * $x * $x / 6.0}] }
    return [expr {exp($x) - 1.0}]
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# Every key must be there as a plain decimal number, because Tcl would also
# read inf, nan and 0x10. Returns the values in the order of the keys.
proc loopgain::check {params} {
    variable number
    variable keys
    if {[catch {dict size $params}]} { fail "parameters are not a dictionary: $params" }
    foreach key [dict keys $params] {
        if {$key ni $keys} { fail "unknown key $key" }
    }
    set values {}
    foreach key $keys {
        if {![dict exists $params $key]} { fail "no $key" }
        set value [string trim [dict get $params $key]]
        if {![regexp $number $value]} { fail "$key is not a number: '$value'" }
        if {$key in {c2 delay}} {
            if {$value < 0} { fail "$key is negative: $value" }
        } elseif {$value <= 0} {
            fail "$key is not positive: $value"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
# The continuous gain is Q (1 + s tz) / (s^2 (1 + s tp)) exp(-s delay), with
# Q = Ip Kvco / (N C), C = C1 + C2, tz = R C1 and tp = R C1 C2 / C. The
# detector samples the phase error once a reference period T, so the loop
# sees the sum of that gain over every alias s + j k 2 pi fref. The sum is
# taken in closed form, as the modified z-transform of
#     1/s^2 + (tz - tp) (1/s - 1/(s + 1/tp))
# with the delay split into whole periods and a remainder below T.

proc loopgain::gain {params frequency} {
    variable pi
    lassign [check $params] ip kvco n r c1 c2 fref delay
    set q [expr {$ip * $kvco / ($n * ($c1 + $c2))}]
    set tz [expr {$r * $c1}]
    set tp [expr {$r * $c1 * $c2 / ($c1 + $c2)}]
    set period [expr {1.0 / $fref}]
    set whole [expr {floor($delay / $period)}]
    set rest [expr {max(0.0, $delay - $whole * $period)}]

    # w = exp(-s T) and 1 - w, written to keep precision when w T is small
    set theta [expr {2.0 * $pi * $frequency * $period}]
    set w [list [expr {cos($theta)}] [expr {-sin($theta)}]]
    set one_minus_w [list [expr {2.0 * pow(sin($theta / 2.0), 2)}] [expr {sin($theta)}]]
    set shift [list [expr {cos($whole * $theta)}] [expr {-sin($whole * $theta)}]]

    # Ramp and step, each starting after the delay
    set ratio [div $w $one_minus_w]
    set ramp [sub [scale [div $ratio $one_minus_w] $period] [scale $ratio $rest]]
    set step $ratio

    # Decay of the shunt pole, which vanishes with C2
    set decay {0.0 0.0}
    if {$c2 > 0} {
        set pole_step [expr {exp(-$period / $tp)}]
        set denominator [list \
            [expr {-[expm1 [expr {-$period / $tp}]] + $pole_step * [lindex $one_minus_w 0]}] \
            [expr {$pole_step * sin($theta)}]]
        set decay [scale [div $w $denominator] [expr {exp(-($period - $rest) / $tp)}]]
    }

    set sum [add $ramp [scale [sub $step $decay] [expr {$tz - $tp}]]]
    return [scale [mul $shift $sum] [expr {$q * $period}]]
}

proc loopgain::magnitude {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

proc loopgain::phase_deg {value} {
    variable pi
    return [expr {atan2([lindex $value 1], [lindex $value 0]) * 180.0 / $pi}]
}

# ---------------------------------------------------------------------------
# Bandwidth and phase margin
# ---------------------------------------------------------------------------

# The unity-gain frequency is the first fall of |L| through 1, found on a
# grid of 100 points a decade and then by bisection. The phase is unwrapped
# along the grid from -180 degrees at low frequency. A gain that never falls
# to 1 below fref/2 has no bandwidth and is an error.
proc loopgain::analyse {params} {
    variable pi
    lassign [check $params] ip kvco n r c1 c2 fref delay
    set q [expr {$ip * $kvco / ($n * ($c1 + $c2))}]
    set top [expr {$fref / 2.0}]
    set frequency [expr {sqrt($q) / (2000.0 * $pi)}]
    if {$frequency >= $top / 10.0} { fail "Q = $q s^-2 leaves no room below fref/2" }

    set value [gain $params $frequency]
    if {[magnitude $value] <= 1.0} { fail "the gain is below 1 at [format %.4g $frequency] Hz" }
    set phase [phase_deg $value]
    if {$phase > 0} { set phase [expr {$phase - 360.0}] }

    set factor [expr {pow(10.0, 0.01)}]
    set found 0
    while {$frequency < $top} {
        set next [expr {min($frequency * $factor, $top)}]
        set value [gain $params $next]
        set turn [expr {[phase_deg $value] - fmod($phase, 360.0)}]
        set turn [expr {$turn - 360.0 * round($turn / 360.0)}]
        if {[magnitude $value] <= 1.0} { set found 1; break }
        set frequency $next
        set phase [expr {$phase + $turn}]
    }
    if {!$found} { fail "the gain does not fall to 1 below fref/2 = [format %.4g $top] Hz" }

    set low $frequency
    set high $next
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [gain $params $middle]] > 1.0} { set low $middle } else { set high $middle }
    }
    set bandwidth [expr {sqrt($low * $high)}]
    set value [gain $params $bandwidth]
    set turn [expr {[phase_deg $value] - fmod($phase, 360.0)}]
    set turn [expr {$turn - 360.0 * round($turn / 360.0)}]
    return [dict create bw_hz $bandwidth pm_deg [expr {180.0 + $phase + $turn}]]
}
