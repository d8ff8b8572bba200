#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_blocks.tcl    block figures for the model against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib blocks.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

# The bench stops the process on a failure, and a test must go on
proc bench::fail {message} { error "bench: $message" }

set notes {}
proc bench::note {text} { lappend ::notes $text }

set scratch [scratch_folder test_blocks run]
set env(SIGNOFF_VDD) 0.7

# ---------------------------------------------------------------------------
# Bank fit
# ---------------------------------------------------------------------------

# Period in ps of a bank with unequal bit weights, and its frequency
set weights {140 9.5 19 41 80 165 12}
proc bank_period {band} {
    set period 0.0
    foreach weight $::weights bit [blocks::bits $band] { set period [expr {$period + $weight * $bit}] }
    return [expr {$period * 1e-12}]
}
proc samples {bands} { lmap band $bands {list $band [bank_period $band]} }

set expected [lmap weight $weights {expr {$weight * 1e-12}}]
test bank_weights          {blocks::bank_fit [samples {0 1 2 4 8 12 16}]} $expected 1e-16
test bank_weights_reversed {blocks::bank_fit [samples {16 12 8 4 2 1 0}]} $expected 1e-16
test bank_weights_mixed    {blocks::bank_fit [samples {3 5 6 9 17 18 30 31}]} $expected 1e-16
test bank_period_31        {blocks::bank_period [blocks::bank_fit [samples {0 1 2 4 8 12 16}]] 31} [expr {(454.5 + 12 * 961 / 1024.0) * 1e-12}] 1e-16
test bank_no_bit4          {blocks::bank_fit [samples {0 1 2 4 8 12 15}]} {error: bench: bands 0, 1, 2, 4, 8, 12, 15 do not separate every bank bit and the curvature}
test bank_too_few          {blocks::bank_fit [samples {0 1 2 4 8 16}]} {error: bench: bands 0, 1, 2, 4, 8, 16 do not separate every bank bit and the curvature}
test bank_bad_period       {blocks::bank_fit {{0 1e-10} {1 abc}}} {error: bench: band 1 has a period of 'abc'}
test bank_bad_band         {blocks::bank_fit {{32 1e-10}}} {error: bench: no band 32}

test bits_22       {blocks::bits 22} {1 0 1 1 0 1 0.47265625}

# ---------------------------------------------------------------------------
# Band table and fits
# ---------------------------------------------------------------------------

# f(v) = f(0.35) + kvco (v - 0.35) + k2 (v - 0.35)^2, with the period at
# each voltage linear in the bank capacitance
proc frequency {band v} {
    set f35 [expr {1.0 / [bank_period $band]}]
    return [expr {$f35 * (1.0 + 1.1 * ($v - 0.35) - 0.8 * ($v - 0.35) ** 2)}]
}
proc found {bands voltages} {
    set result {}
    foreach band $bands {
        foreach v $voltages { lappend result [list $band $v [frequency $band $v]] }
    }
    return $result
}

set found [found {0 1 2 4 8 16 5 9} {0.25 0.35 0.45}]
set table [blocks::band_table $found {0.25 0.35 0.45}]
test table_simulated    {dict get $table 9 0.45} [list [frequency 9 0.45] 1]
test table_interpolated {lindex [dict get $table 27 0.25] 0} [frequency 27 0.25] 1e3
test table_flag         {lindex [dict get $table 27 0.25] 1} 0
test table_only_vpre    {dict keys [dict get [blocks::band_table [found {0 1 2 4 8 12 16} 0.25] {0.25 0.35}] 3]} 0.25
test table_bad_frequency {blocks::band_table {{0 0.25 0} {1 0.25 1e9}} 0.25} {error: bench: band 0 at 0.25 V has no frequency ('0')}

set fits [blocks::band_fits $table {0.25 0.35 0.45}]
set f35 [expr {1.0 / [bank_period 20]}]
test fit_count     {llength $fits} 32
test fit_band20    {dict get [lindex $fits 20] f0} $f35 1e3
test fit_kvco20    {dict get [lindex $fits 20] kvco} [expr {1.1 * $f35}] 1e3
test fit_k2_20     {dict get [lindex $fits 20] k2} [expr {-0.8 * $f35}] 1e4
test fit_measured  {lmap index {4 5 6} {dict get [lindex $fits $index] measured}} {1 1 0}
test fit_missing   {blocks::band_fits [dict remove $table 7] {0.25 0.35 0.45}} {error: bench: band 7 is missing from the band table}
test fit_no_voltage {blocks::band_fits [dict replace $table 7 [dict remove [dict get $table 7] 0.35]] {0.25 0.35 0.45}} {error: bench: band 7 has no frequency at 0.35 V}
set falling [dict replace $table 3 [dict create 0.25 {5e9 1} 0.35 {4.5e9 1} 0.45 {4e9 1}]]
test fit_falling   {blocks::band_fits $falling {0.25 0.35 0.45}} {error: bench: the oscillator gain is not positive*} glob

test missing_bands {blocks::missing $table {3 4 5 6} {0.25 0.35 0.45}} {3 6}
test residual_exact {blocks::bank_residual $found} 0.0 1e-9
lset found 0 2 [expr {1.02 * [lindex $found 0 2]}]
test residual_shows {expr {[blocks::bank_residual $found] > 0.1}} 1
test table_no_vpre  {blocks::band_table [found {0 1 2 4 8 12 16} 0.35] {0.25 0.35}} {error: bench: no band was simulated at VPRE (0.25 V)}

# A bank 3% slow from band 10 on at VPRE only, which the fit cannot follow:
# a band between simulated ones takes their errors, and the ratio at
# 0.45 V follows the nearest simulated bands
proc bent {band v} { expr {[frequency $band $v] / ($band >= 10 && $v == 0.25 ? 1.03 : 1.0)} }
set found {}
foreach band {0 1 2 4 8 16} { lappend found [list $band 0.25 [bent $band 0.25]] }
foreach band {9 12} { foreach v {0.25 0.45} { lappend found [list $band $v [bent $band $v]] } }
set table [blocks::band_table $found {0.25 0.45}]
set bank [blocks::bank_fit [lmap item [lsearch -all -inline -index 1 $found 0.25] {list [lindex $item 0] [expr {1.0 / [lindex $item 2]}]}]]
set error12 [expr {(1.0 / [bent 12 0.25]) / [blocks::bank_period $bank 12]}]
set error16 [expr {(1.0 / [bent 16 0.25]) / [blocks::bank_period $bank 16]}]
test bent_between {lindex [dict get $table 13 0.25] 0} [expr {1.0 / ([blocks::bank_period $bank 13] * ($error12 + ($error16 - $error12) / 4.0))}] 1e3
test bent_simulated  {dict get $table 12 0.25} [list [bent 12 0.25] 1]
set ratio9 [expr {[bent 9 0.25] / [bent 9 0.45]}]
set ratio12 [expr {[bent 12 0.25] / [bent 12 0.45]}]
test bent_ratio   {lindex [dict get $table 11 0.45] 0} [expr {[lindex [dict get $table 11 0.25] 0] / ($ratio9 + ($ratio12 - $ratio9) * 2 / 3.0)}] 1e3
test bent_beyond  {lindex [dict get $table 30 0.45] 0} [expr {[lindex [dict get $table 30 0.25] 0] / $ratio12}] 1e3
test bent_below   {lindex [dict get $table 3 0.45] 0} [expr {[lindex [dict get $table 3 0.25] 0] / $ratio9}] 1e3
test bent_flag    {lindex [dict get $table 9 0.45] 1} 1

test interpolate_between {blocks::interpolate {{4 1.0} {8 2.0}} 5} 1.25 1e-12
test interpolate_reversed {blocks::interpolate {{8 2.0} {4 1.0}} 7} 1.75 1e-12
test interpolate_below   {blocks::interpolate {{4 1.0} {8 2.0}} 0} 1.0 1e-12
test interpolate_above   {blocks::interpolate {{4 1.0} {8 2.0}} 31} 2.0 1e-12
test interpolate_on      {blocks::interpolate {{4 1.0} {8 2.0}} 8} 2.0 1e-12
test interpolate_empty   {blocks::interpolate {} 3} {error: bench: nothing to interpolate band 3 from}

# Error of the rule against extra bands: the largest magnitude, either sign,
# and a simulated point is left out
set check_table [dict create 3 [dict create 0.25 {4.0e9 0} 0.35 {4.4e9 1}] 7 [dict create 0.25 {3.0e9 0}]]
test check_worst_first  {lindex [blocks::check_interpolation $check_table {{3 0.25 4.04e9} {7 0.25 2.97e9}}] 0} [expr {100 * (3.0 / 2.97 - 1)}] 1e-9
test check_where_first  {lindex [blocks::check_interpolation $check_table {{3 0.25 4.04e9} {7 0.25 2.97e9}}] 1} {band 7 at 0.25 V}
test check_worst_second {lindex [blocks::check_interpolation $check_table {{7 0.25 2.97e9} {3 0.25 4.1e9}}] 0} [expr {100 * (4.0 / 4.1 - 1)}] 1e-9
test check_where_second {lindex [blocks::check_interpolation $check_table {{7 0.25 2.97e9} {3 0.25 4.1e9}}] 1} {band 3 at 0.25 V}
test check_simulated    {blocks::check_interpolation $check_table {{3 0.35 5e9}}} {0.0 {}}

# ---------------------------------------------------------------------------
# Band selection
# ---------------------------------------------------------------------------

# Bands 0 to 31 falling from 6.1 to 3.0 GHz at VPRE in 100 MHz steps
set table [dict create]
for {set band 0} {$band < 32} {incr band} {
    dict set table $band 0.25 [list [expr {6.1e9 - $band * 0.1e9}] 1]
}
test select_exact     {blocks::select_band $table 4.0e9} 21
test select_between   {blocks::select_band $table 4.05e9} 21
test select_top       {blocks::select_band $table 7e9} 0
test select_none      {blocks::select_band $table 2.5e9} -1
set shuffled [dict create]
foreach band [lreverse [dict keys $table]] { dict set shuffled $band [dict get $table $band] }
test select_reversed  {blocks::select_band $shuffled 4.05e9} 21
test selected_n10_20  {blocks::selected_bands $table} {11 14 16 19 21 24 26 29 31}
test selected_some    {blocks::selected_bands $table {16 20}} {11 21}
test selected_reverse {blocks::selected_bands $table {20 16}} {11 21}
test selected_margin  {blocks::selected_bands $table {16 20} 0.03} {10 11 20 21}
test selected_small   {blocks::selected_bands $table {16 20} 0.01} {11 21}

# ---------------------------------------------------------------------------
# Oscillator windows
# ---------------------------------------------------------------------------

set windows [blocks::schedule {{3 0.25 200e-12} {3 0.35 200e-12} {5 0.35 250e-12}}]
test schedule_first  {lrange [lindex $windows 0] 2 4} {0.0 1.6e-09 2.04e-09} 1e-15
test schedule_second {lrange [lindex $windows 1] 2 4} {2.04e-09 2.79e-09 3.23e-09} 1e-15
test schedule_third  {lrange [lindex $windows 2] 2 4} {3.23e-09 3.98e-09 4.53e-09} 1e-15
test steps_control   {blocks::steps $windows blocks::control_level} {pwl(0 0.25 2.04e-09 0.25 2.06e-09 0.35)}
test steps_bit1      {blocks::steps $windows {blocks::band_level 1}} {pwl(0 0 3.23e-09 0 3.25e-09 0.7)}
test steps_bit2      {blocks::steps $windows {blocks::band_level 2}} {pwl(0 0.7 3.23e-09 0.7 3.25e-09 0)}
test steps_bit3      {blocks::steps $windows {blocks::band_level 3}} {pwl(0 0.7 1 0.7)}
test segments_alternate {blocks::segments {3 5} {0.25 0.45} {3 2e-10 5 3e-10}} {{3 0.25 2e-10} {3 0.45 2e-10} {5 0.45 3e-10} {5 0.25 3e-10}}
test segments_skip {blocks::segments {3 5} {0.25 0.35 0.45} {3 2e-10 5 3e-10} [dict create 3 [dict create 0.25 {4e9 1} 0.35 {4.4e9 0}]]} \
    {{3 0.35 2e-10} {3 0.45 2e-10} {5 0.45 3e-10} {5 0.35 3e-10} {5 0.25 3e-10}}
test share_balanced  {blocks::share {1 2 3 4} {1 1e-10 2 2e-10 3 3e-10 4 4e-10}} {{1 4} {2 3}}

test deck_band_sources {
    set body [blocks::oscillator_deck osc $windows]
    list [regexp -all -line {^vb[0-4] BN[0-4] 0 pwl\(} $body] [regexp -all {floor\(code} $body] [regexp {\.tran 1p 4\.53e-09 0 %limit%} $body]
} {5 0 1}
test deck_bfast_low {
    set body [blocks::oscillator_deck osc $windows]
    list [regexp -all -line {^vbfb BFASTB_IN 0 \{vdd\}$} $body] [regexp -all -line {^XV .* PWREN BFAST CKP CKN .*kc_vco$} $body]
} {1 1}
test bias_lines_diode {lindex [blocks::bias_lines] 2} {Nvco_diode IBIAS_VCO IBIAS_VCO VDD VDD pmos_lvt l=80n nfin=20}

# A clock whose period is 250 ps before 2 ns and 200 ps after
set times {}
set values {}
for {set k 0} {$k <= 4000} {incr k} {
    set t [expr {$k * 1e-12}]
    set phase [expr {$t < 2e-9 ? $t / 250e-12 : 8.0 + ($t - 2e-9) / 200e-12}]
    lappend times $t
    lappend values [expr {0.35 + 0.35 * sin(2 * acos(-1) * $phase)}]
}
test window_4ghz  {blocks::window_frequency $times $values 0.35 0.1e-9 1.9e-9} 4e9 2e5
test window_5ghz  {blocks::window_frequency $times $values 0.35 2.05e-9 3.9e-9} 5e9 2e5
test window_short {blocks::window_frequency $times $values 0.35 2.05e-9 2.35e-9} {error: 1 rise edges from 2.050 to 2.350 ns, 2 needed}
set flat [measure::read_table [file join $cases blocks_osc_flat.txt]]
test window_no_edges {
    blocks::window_frequencies $flat {{12 0.35 0 0.5e-9 2.5e-9}} 0.35
} {error: bench: band 12 at 0.35 V: 0 rise edges from 0.500 to 2.500 ns, 2 needed}
set table [dict create time $times v(ckp) $values]
test window_list {
    lindex [blocks::window_frequencies $table {{7 0.25 0 0.1e-9 1.9e-9} {7 0.35 2e-9 2.05e-9 3.9e-9}} 0.35] 1
} [list 7 0.35 5e9] 2e5

# ---------------------------------------------------------------------------
# Pump currents and test charge
# ---------------------------------------------------------------------------

lassign [blocks::pump_figures [read_case blocks_pump_good.txt]] ip up dn
test pump_up8   {lindex $up 8} [expr {7.46e-6 * 1.1 ** 8}] 1e-11
test pump_dn8   {lindex $dn 8} [expr {0.98 * 7.46e-6 * 1.1 ** 8}] 1e-11
test pump_mean8 {lindex $ip 8} [expr {0.99 * 7.46e-6 * 1.1 ** 8}] 1e-11
test pump_count {llength $ip} 16
test pump_missing {blocks::pump_figures [read_case blocks_pump_missing.txt]} {error: bench: the log has no value for dn_3}
test pump_garbled {blocks::pump_figures [read_case blocks_pump_garbled.txt]} {error: bench: up_5 is not a number: 7.4e-0x6}
test pump_dn_sign {blocks::pump_figures [string map {"dn_2              =  -" "dn_2              =  "} [read_case blocks_pump_good.txt]]} \
    {error: bench: trim code 2: UP gives * A and DN * A, both must be positive} glob

lassign [blocks::pump_figures [read_case blocks_pump_good.txt] {8}] ip up dn
set env(SIGNOFF_TEMP) 25
test pump_one_code  {list [llength $ip] [lindex $up 0]} [list 1 [expr {7.46e-6 * 1.1 ** 8}]] 1e-11
test pump_one_deck  {
    set deck [blocks::pump_deck {8}]
    list [regexp -all -line {^tran } $deck] [regexp -all {meas tran (up|dn)_8 } $deck] [regexp {_7 } $deck]
} {1 2 0}
test pump_all_deck  {regexp -all -line {^tran } [blocks::pump_deck]} 16

# Design steps from code 8 alone, and from two codes in either order
set from8 [blocks::design_currents {8} {1e-5}]
test design_from8   {lmap code {0 8 9 15} {lindex $from8 $code}} \
    [list [expr {1e-5 / 1.46 ** 2}] 1e-5 1.1e-5 [expr {1e-5 * 1.46 * 1.1 ** 3}]] 1e-12
set two [list [blocks::design_currents {4 12} {5e-6 2e-5}] [blocks::design_currents {12 4} {2e-5 5e-6}]]
set wanted [list [expr {5e-6 * 1.1}] [expr {5e-6 * 1.46}] [expr {2e-5 * 1.1 ** 3 / 1.46}] 5e-6 2e-5]
test design_two     {lmap code {5 8 11 4 12} {lindex $two 0 $code}} $wanted 1e-12
test design_swapped {lmap code {5 8 11 4 12} {lindex $two 1 $code}} $wanted 1e-12
test design_count   {llength $from8} 16
test design_short   {blocks::design_currents {4 8} {1e-5}} {error: bench: 1 pump currents for 2 codes}
test design_none    {blocks::design_currents {} {}} {error: bench: 0 pump currents for 0 codes}

# Options of the measurement, refused before any run
test measure_ratio  {blocks::measure -dividers {10 21}} {error: bench: blocks::measure: no divider ratio 21}
test measure_code   {blocks::measure -codes {8 16}} {error: bench: blocks::measure: no trim code 16}
test measure_test   {blocks::measure -test 2} {error: bench: blocks::measure: -test is 0 or 1, not 2}
test measure_pairs  {blocks::measure -codes} {error: bench: blocks::measure: options come in pairs: -codes}
test measure_empty  {blocks::measure -dividers {}} {error: bench: blocks::measure: no divider ratio or no trim code to measure}
test measure_margin {blocks::measure -margin 0.5} {error: bench: blocks::measure: -margin is a fraction from 0 to 0.1, not 0.5}
test measure_option {blocks::measure -bands {1 2}} {error: bench: blocks::measure: unknown option -bands}

set pairs {1 250e-12 2 500e-12}
test charge_rates    {blocks::charge_figures "charge_1 = 64e-15\ncharge_2 = 130e-15\n" $pairs} {256e-6 260e-6} 1e-12
test charge_negative {blocks::charge_figures "charge_1 = -64e-15\ncharge_2 = 130e-15\n" $pairs} {error: bench: the 1 T0 test pulse put -6.4e-14 C on the filter}
test charge_missing  {blocks::charge_figures "charge_1 = 64e-15\n" $pairs} {error: bench: the log has no value for charge_2}
test spread_of_rates {spread_pct {256e-6 260e-6}} [expr {100.0 * 4 / 258}] 1e-9

# ---------------------------------------------------------------------------
# Divider delay and reset overlap
# ---------------------------------------------------------------------------

# CK at 4 GHz from 50 ps, FB rising 45 ps after CK edges 10 and 26
set times {}
set ck {}
set fb {}
for {set k 0} {$k <= 7000} {incr k} {
    set t [expr {$k * 1e-12}]
    lappend times $t
    set phase [expr {fmod($t - 50e-12 + 1e-9, 250e-12)}]
    lappend ck [expr {$phase < 125e-12 ? 0.7 : 0.0}]
    set high [expr {($t >= 2.595e-9 && $t < 4.595e-9) || ($t >= 6.595e-9)}]
    lappend fb [expr {$high ? 0.7 : 0.0}]
}
set table [dict create time $times v(ck) $ck v(fb) $fb]
test divider_known    {blocks::divider_figure $table 0.2e-9} 45e-12 1.5e-12
test divider_no_fb    {blocks::divider_figure $table 7e-9} {error: bench: FB never rose after reset release}

# UP from 300 to 343 ps, DN from 302 to 341 ps
proc pulse_wave {rise fall} {
    set values {}
    foreach t $::times { lappend values [expr {$t >= $rise && $t < $fall ? 0.7 : 0.0}] }
    return $values
}
set times [sample_times 0.7e-9]
set up [pulse_wave 300e-12 343e-12]
set dn [pulse_wave 302e-12 341e-12]
test reset_known   {blocks::reset_figure [dict create time $times v(up) $up v(dn) $dn] 0.2e-9} 39e-12 1e-13
test reset_swapped {blocks::reset_figure [dict create time $times v(up) $dn v(dn) $up] 0.2e-9} 39e-12 1e-13
test reset_apart   {blocks::reset_figure [dict create time $times v(up) $up v(dn) [pulse_wave 400e-12 420e-12]] 0.2e-9} \
    {error: bench: UP and DN do not overlap with equal edges}
test reset_no_dn   {blocks::reset_figure [dict create time $times v(up) $up v(dn) [lrepeat [llength $times] 0.0]] 0.2e-9} \
    {error: bench: UP or DN gave no pulse with equal edges}

# ---------------------------------------------------------------------------
# Figure check
# ---------------------------------------------------------------------------

set good [dict create \
    bands [lrepeat 32 {f0 4e9 kvco 3e9 k2 -1e9 measured 1}] ip [lrepeat 16 1e-5] \
    tq 2.6e-4 tq_spread_pct 0.4 ip8 1e-5 tdiv 45e-12 treset 43e-12 cpu 200]
test check_good       {expr {[blocks::check $good] eq $good}} 1
test check_missing    {blocks::check [dict remove $good tdiv]} {error: bench: block figure tdiv is missing}
test check_short      {blocks::check [dict replace $good bands [lrepeat 31 {f0 4e9 kvco 3e9 k2 0 measured 1}]]} {error: bench: 31 bands, 32 needed}
test check_band_key   {blocks::check [dict replace $good bands [lreplace [dict get $good bands] 5 5 {f0 4e9 k2 0 measured 1}]]} {error: bench: band 5 has no kvco}
test check_nan        {blocks::check [dict replace $good treset nan]} {error: bench: block figure treset is 'nan'}
test check_negative   {blocks::check [dict replace $good tq -2.6e-4]} {error: bench: block figure tq is not positive: -2.6e-4}
test check_ip_count   {blocks::check [dict replace $good ip [lrepeat 15 1e-5]]} {error: bench: 15 pump currents, 16 needed}

# ---------------------------------------------------------------------------
# Lanes and CPU count
# ---------------------------------------------------------------------------

set env(SIGNOFF_DIR) [file join $scratch run]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} { set env($name) unused }
set bench::dir $env(SIGNOFF_DIR)
test lanes_results {blocks::lanes {{expr {6 * 7}} {string length abcd}}} {42 4}
test lanes_failure {blocks::lanes {{expr {1}} {bench::fail "no edges in band 3"}}} {error: bench: lane 2 (bench::fail) failed: bench: no edges in band 3}
test lanes_three   {blocks::lanes {a b c}} {error: bench: at most two lanes, not 3}
set env(KC_MODEL_JOBS) 1
test lanes_in_turn {blocks::lanes {{expr {6 * 7}} {string length abcd}}} {42 4}
test lanes_in_turn_failure {blocks::lanes {{bench::fail "no edges in band 3"} {expr {1}}}} {error: bench: lane 1 (bench::fail) failed: bench: no edges in band 3}
unset env(KC_MODEL_JOBS)


# Shunt on every node for cold operating points only
set env(SIGNOFF_TEMP) -40
test options_cold  {blocks::operating_point_options} {.option method=trap noopiter rshunt=1e10}
set env(SIGNOFF_TEMP) 0
test options_zero  {blocks::operating_point_options} {.option method=trap noopiter rshunt=1e10}
set env(SIGNOFF_TEMP) 125
test options_hot   {blocks::operating_point_options} {.option method=trap noopiter}
set env(SIGNOFF_TEMP) unused


# ---------------------------------------------------------------------------
# Cold shunt
# ---------------------------------------------------------------------------

set env(SIGNOFF_TEMP) -40
test shunt_cold      {list [bench::cold] [bench::shunt] [bench::shunt 1e12]} {1 1e10 1e10}
set env(SIGNOFF_TEMP) 0
test shunt_zero      {list [bench::cold] [bench::shunt 1e12]} {1 1e10}
set env(SIGNOFF_TEMP) 125
test shunt_hot       {list [bench::cold] [bench::shunt] [bench::shunt 1e12]} {0 {} 1e12}
set env(SIGNOFF_TEMP) unused

finish
