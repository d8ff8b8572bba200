#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_study.tcl    corner-study tables against known answers
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set argv0 test
source [file join $root benches study.tcl]

# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

source [file join $root tests harness.tcl]

# Names of cases that fail today and stay in as listed misses
set listed_misses {}

set cases tests/cases
set rows [study::read_rows $cases/study_rows.toml]
set base [study::read_values $cases/study_base.csv]
set doubled [study::read_values $cases/study_doubled.csv]

# ---------------------------------------------------------------------------
# Rows and corners
# ---------------------------------------------------------------------------

test rows_names       { lsort [dict keys $rows] } {code error overlap width}
test rows_corners     { list [dict get $rows code corners] [dict get $rows width corners] } {tt {}}
test rows_window      { dict get $rows width min } 40
test rows_max_only    { list [dict get $rows error min] [dict get $rows error max] } {{} 3}
test rows_of_bench    { study::rows_of $rows {vco shot} } {overlap width error}
test rows_missing     { outcome { study::read_rows $cases/nothing.toml } } {error: study: no file tests/cases/nothing.toml}
test rows_included   { dict keys [study::read_rows $cases/study_corners.toml] } overlap
test corners_ss       { dict get [study::read_corners $cases/study_corners.toml] ss rscale } 1.15
test corners_cwire    { dict get [study::read_corners $cases/study_corners.toml] tt cwire } 0.15f
test corners_none     { outcome { study::read_corners $cases/study_rows.toml } } "error: study: $cases/study_rows.toml holds no \[\[corner\]\]"
test limit_window     { study::limit_text [dict get $rows width] } {40 to 60 ps}
test limit_max        { study::limit_text [dict get $rows error] } {≤ 3 ps}
test limit_min        { study::limit_text [dict get $rows overlap] } {≥ 5 %}

# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

# The nearer side of a window sets the margin, and a miss is negative
test margin_low       { study::margin [dict get $rows width] 43 } 3 1e-12
test margin_high      { study::margin [dict get $rows width] 55 } 5 1e-12
test margin_max       { study::margin [dict get $rows error] 1.0 } 2 1e-12
test margin_missed    { study::margin [dict get $rows error] 4.5 } -1.5 1e-12
test margin_min       { study::margin [dict get $rows overlap] 4.0 } -1 1e-12
test margin_garbled   { outcome { study::margin [dict get $rows error] nan } } {error: study: figure 'nan' is not a number}

# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------

test values_count     { llength $base } 4
test values_first     { lindex $base 2 } {overlap {tt temp=-40.0} 10.4}
test values_missing   { outcome { study::read_values $cases/study_none.csv } } {error: study: no file tests/cases/study_none.csv}
test values_nan       { outcome { study::read_values $cases/study_garbled.csv } } {error: study: tests/cases/study_garbled.csv line 3: 'nan' is not a number}
test values_short     { outcome { study::read_values $cases/study_short.csv } } {error: study: tests/cases/study_short.csv line 2: 4 fields, 5 expected}
test values_header    { outcome { study::read_values $cases/study_header.csv } } {error: study: tests/cases/study_header.csv: header 'name,value' is not that of values.csv}
test plain_where      { study::plain_where "tt cwire=0.30f temp=-40.0" cwire } {tt temp=-40.0}

# ---------------------------------------------------------------------------
# Base against doubled
# ---------------------------------------------------------------------------

set names {width error overlap}
set forward [study::compare $rows $names $base $doubled]
set backward [study::compare $rows $names $doubled $base]

test compare_lines    { llength $forward } 4
test compare_width    { lrange [lindex $forward 0] 0 2 } {width tt {40 to 60 ps}}
test compare_width_margins { lrange [lindex $forward 0] 3 end } {50 10 57 3 -7} 1e-12
test compare_error    { lrange [lindex $forward 1] 3 end } {1.0 2.0 2.0 1.0 -1.0} 1e-12
test compare_cold     { lrange [lindex $forward 2] 1 2 } {{tt temp=-40.0} {≥ 5 %}}
test compare_cold_margins { lrange [lindex $forward 2] 3 end } {10.4 5.4 9.6 4.6 -0.8} 1e-12
test compare_hot      { lrange [lindex $forward 3] 3 end } {8.0 3.0 4.0 -1.0 -4.0} 1e-12

# Swapped runs swap the margins and turn every change over
test compare_swapped  { lrange [lindex $backward 0] 3 end } {57 3 50 10 7} 1e-12
test compare_swapped_hot { lrange [lindex $backward 3] 3 end } {4.0 -1.0 8.0 3.0 4.0} 1e-12

# The largest loss and the least margin, whatever the order of the lines
test loss_forward     { lindex [study::largest_loss $forward] 0 } width
test loss_reversed    { lindex [study::largest_loss [lreverse $forward]] 0 } width
test loss_swapped     { lrange [study::largest_loss $backward] 0 1 } {overlap {tt temp=-40.0}}
test loss_swapped_reversed { lrange [study::largest_loss [lreverse $backward]] 0 1 } {overlap {tt temp=-40.0}}
test least_forward    { lrange [study::least_margin $forward] 0 1 } {overlap {tt temp=125.0}}
test least_reversed   { lrange [study::least_margin [lreverse $forward]] 0 1 } {overlap {tt temp=125.0}}
test least_swapped    { lrange [study::least_margin $backward] 0 1 } {error tt}
test least_swapped_reversed { lrange [study::least_margin [lreverse $backward]] 0 1 } {error tt}

# A row that one run lacks is kept, with no change
set partial [study::compare $rows $names [lrange $base 0 0] $doubled]
test compare_partial  { lrange [lindex $partial 1] 3 end } {none none 2.0 1.0 none}
test compare_twice    { outcome { study::compare $rows $names [concat $base [lrange $base 0 0]] $doubled } } {error: study: base run gives width at 'tt' twice}
test compare_no_run   { lrange [lindex [study::compare $rows $names {} {}] 0] 1 end } {none {40 to 60 ps} none none none none none}

# ---------------------------------------------------------------------------
# Logs and decks
# ---------------------------------------------------------------------------

set verdicts [study::read_verdicts $cases/study_sim.txt]
test verdict_met      { lindex [dict get $verdicts trim_code8] 0 } {met on the schematic}
test verdict_missed   { lindex [dict get $verdicts width] 0 } missed
test verdict_missing  { outcome { study::read_verdicts $cases/study_nolog.txt } } {error: study: no file tests/cases/study_nolog.txt}
test bench_faults     { bench_faults $cases/study_sim.txt } {shot {the command of bench shot exited with 1}}

# The resistor node and the block output lack {cwire}, the source nodes
# are held, and the subcircuit and control nets are not top-level nets
test unloaded_nets    { study::unloaded_nets [study::read_text $cases/study_deck.sp] } {out ref_in}
test unloaded_empty   { outcome { study::unloaded_nets "* title\n.end\n" } } {error: study: the deck has no element at its top level}

# The benches' own loads go on exactly those nets, and leave none bare
set deck_text [study::read_text $cases/study_deck.sp]
test wire_loads       { split [bench::wire_loads $deck_text] "\n" } {{Cwire_top_out out 0 {cwire}} {Cwire_top_ref_in ref_in 0 {cwire}}}
test wire_loads_done  { study::unloaded_nets "$deck_text\n[bench::wire_loads $deck_text]" } {}
test wire_loads_held  { bench::wire_loads "Vsupply VDD 0 0.7\nVin in 0 0\nRload in VDD 1k" } {}
test behavioural      { study::behavioural "* model run\n* behavioural deck: no wire loads\nR1 a 0 1" } 1
test not_behavioural  { study::behavioural $deck_text } 0

# ---------------------------------------------------------------------------
# Wire-load runs and their document
# ---------------------------------------------------------------------------

test corners_logic    { list [bench_corners logic {tt ss}] [bench_corners logic {ss ff}] [bench_corners vco {ss ff}] } {tt {} {ss ff}}
test base_at_tt       { base_at [concat $base {{code all 10.1}} {{width ss 44}}] tt } {{width tt 50} {error tt 1.0} {overlap {tt temp=-40.0} 10.4} {overlap {tt temp=125.0} 8.0} {code all 10.1}}
test base_at_ss       { base_at [concat $base {{width ss 44}}] ss } {{width ss 44}}

# A study folder as the runs leave it: one doubled shot run at tt with a
# deck that leaves two nets bare and a behavioural deck
set scratch [scratch_folder study]
set wire [file join $scratch wire]
set out [wire_out $wire doubled tt shot]
file mkdir [file join $out spec shot tt]
file copy $cases/study_doubled.csv [file join $out spec values.csv]
file copy $cases/study_deck.sp [file join $out spec shot tt lock.sp]
file copy $cases/study_behavioural.sp [file join $out spec shot tt model_lock.sp]
file copy $cases/study_sim.txt $out.log
record [file join $wire doubled.tt.shot.record] [list "run shot | doubled | tt | signoff sim x shot --corner tt --at cwire=0.30f | exit 0 | 3.0 min | HEAD"]

test records          { wire_records $wire } {{shot doubled tt {signoff sim x shot --corner tt --at cwire=0.30f} {exit 0} {3.0 min} HEAD}}
set garbled [file join $scratch garbled]
file mkdir $garbled
record [file join $garbled doubled.tt.shot.record] [list "run shot | doubled | tt | exit 0"]
test records_garbled  { outcome { wire_records $garbled } } "error: study: [file join $garbled doubled.tt.shot.record]: 4 fields, 7 expected"
test records_none     { outcome { wire_records [file join $scratch none] } } "error: study: [file join $scratch none] holds no wire-load run"

set saved [list $config $wire_benches]
set config $cases/study_rows.toml
set wire_benches {shot vco}
proc wire_doc {args} {
    global wire scratch
    set doc [file join $scratch wire_loads.rst]
    set code [write_wire_doc [options $args [list -doc $doc -base "" -base_commit "" -notes "" -folder $wire]]]
    return [list $code [string map {"\n" " "} [study::read_text $doc]]]
}
lassign [wire_doc -base $cases/study_base.csv -base_commit HEAD] code text
test doc_code         { set code } 0
test doc_same         { string match "*on commit HEAD and the base side on commit HEAD. Both sides have the same cells, decks and benches.*" $text } 1
test doc_cwire        { string match "*to cwire = 0.30f on every local net*" $text } 1
test doc_unrun        { string match "*not run for vco at tt, any bench at ss and any bench at ff.*" $text } 1
test doc_bare         { string match "*- shot      - tt/lock.sp      - out, ref_in*" $text } 1
test doc_behavioural  { string match "*decks of the shot bench (model_lock.sp) carry no wire load*" $text } 1
test doc_sections     { list [string match "*2 Nets without a wire load*" $text] [string match "*3 Shot bench*" $text] } {1 1}
test doc_width        { string match "*``width``      - tt      - 40 to 60 ps      - 50      - 10      - 57      - 3      - -7*" $text } 1
test doc_fault        { string match "*The doubled run at tt gave no figures: the command of bench shot exited with 1.*" $text } 1
test doc_no_ss        { string match "*``width``      - ss*" $text } 0
test doc_unknown      { lindex [wire_doc -base $cases/study_base.csv -base_commit 0000000] 0 } 1
test doc_unknown_text { string match "*could not be compared*" [lindex [wire_doc -base $cases/study_base.csv -base_commit 0000000] 1] } 1
test doc_no_commit    { outcome { wire_doc -base $cases/study_base.csv } } {error: study: a base values.csv needs the commit that made it (-base_commit)}
lassign [wire_doc] code text
test doc_no_base      { set code } 1
test doc_no_base_text { string match "*The base side has not been given yet, so its columns read none.*" $text } 1
test doc_no_base_rows { string match "*``width``      - tt      - 40 to 60 ps      - none      - none      - 57      - 3      - none*" $text } 1
lassign $saved config wire_benches

# Condition records of the crossing runs
test record_fields    { record_fields "condition ss_cold | slow and cold | ss | vdd 0.665 | signoff sim x | exit 0 | 3.0 min | abc" 8 } {ss_cold {slow and cold} ss {vdd 0.665} {signoff sim x} {exit 0} {3.0 min} abc}
test record_short     { outcome { record_fields "condition ss_cold | ss | exit 0" 8 } } {error: study: condition record 'condition ss_cold | ss | exit 0' has 3 fields, 8 expected}
test record_garbled   { outcome { record_fields "ss_cold | ss" 8 } } {error: study: 'ss_cold | ss' is not a condition record}

finish
