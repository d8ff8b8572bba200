#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# study.tcl    crossing runs and the doubled wire-load study
# ---------------------------------------------------------------------------
# usage: tclsh benches/study.tcl crossings|crossings_doc|wire_loads|wire_loads_doc ?-option value ...?

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib study.tcl]
cd $root

set config   signoff/katabatic.toml
set limits   signoff/katabatic.limits.toml
set jobs     2
set signoff  signoff

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

set crossing_benches {vco div shot pump_codes testpump}

# Benches whose blocks hold no scaled resistor or capacitor
set passive_free     {div}
set crossing_folder  build/study/crossings
set wire_benches     {pump_codes shot div pump testpump vco arm lock model logic loop}
set wire_folder      build/study/wire_loads
set doubled          0.30f

# Bench that serves each block at the crossings, and why
set block_benches {
    kc_vco   vco        "band sweep, start-up and bias start-up"
    kc_obuf  div        "driven by the divider's own CK, the vco bench holds only a stand-in load"
    kc_div   div        "counts, T0P, T0ARM and TDEL"
    kc_pfd   shot       "single shot, lock window, reset width and dead zone"
    kc_cp    pump_codes "loop pump trim and UP/DN matching"
    kc_cp    testpump   "test pump steps, peak and leakage, which pump_codes does not drive"
    kc_bias  pump_codes "bias of the loop pump"
    kc_lf    testpump   "test steps land on C1 and C2"
    kc_tsel  testpump   "TSEL low selects T0P and TSEL high UPSS into the test pump, judged by its step and window rows"
}

# Crossing conditions, from the corners of the limits file:
# {name title corner {parameter value ...}}
proc crossings {} {
    global limits
    set corners [study::read_corners $limits]
    foreach name {ss ff} {
        if {![dict exists $corners $name]} { study::fail "$limits has no corner $name" }
    }
    set ss [dict get $corners ss]
    set ff [dict get $corners ff]
    set low [dict get $ss vdd]
    set cold [dict get $ff temp]
    set hot [dict get $ss temp]
    return [list \
        [list ss_cold "slow and cold" ss [list vdd $low temp $cold]] \
        [list ff_hot_low "fast and hot at low supply" ff [list vdd $low temp $hot]] \
        [list ss_fast_passives "slow transistors with fast passives" ss \
            [list rscale [dict get $ff rscale] cscale [dict get $ff cscale] temp $hot]] \
        [list ff_slow_passives "fast transistors with slow passives" ff \
            [list rscale [dict get $ss rscale] cscale [dict get $ss cscale] temp $cold]]]
}

proc at_options {changes} {
    set words {}
    foreach {name value} $changes { lappend words --at $name=$value }
    return $words
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc stamp {} { return [clock format [clock seconds] -format %H:%M:%S -gmt 1] }

proc commit {} {
    if {[catch {exec git rev-parse --short=12 HEAD} hash]} { return "unknown" }
    if {![catch {exec git status --porcelain --untracked-files=no -- cells spice benches model signoff} changed] && $changed ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

# One signoff sim, its output shown as it comes and kept in LOG. Returns
# the exit status; a run that printed nothing is an error.
proc signoff_run {command log} {
    file mkdir [file dirname $log]
    set out [open $log w]
    puts $out "\$ [join $command]"
    set pipe [open |[list {*}$command 2>@1] r]
    set lines 0
    while {[gets $pipe line] >= 0} {
        puts "    $line"
        puts $out $line
        incr lines
    }
    set status [catch {close $pipe} message options]
    close $out
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} { set code [lindex $error 2] }
    }
    if {$lines == 0} { study::fail "[join $command] printed nothing (exit $code)" }
    return $code
}

proc record {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc run_crossings {options} {
    global config jobs signoff crossing_folder passive_free
    set benches [dict get $options -benches]
    set wanted [dict get $options -conditions]
    set conditions [crossings]
    file mkdir $crossing_folder
    if {$wanted eq ""} {
        file delete {*}[glob -nocomplain -directory $crossing_folder *.record] [file join $crossing_folder run.txt]
    } else {
        set conditions [lmap condition $conditions { expr {[lindex $condition 0] in $wanted ? $condition : [continue]} }]
        if {[llength $conditions] == 0} { study::fail "no crossing is named $wanted" }
    }

    set hash [commit]
    set index 0
    foreach condition $conditions {
        lassign $condition name title corner changes
        incr index
        set out [file join $crossing_folder $name]

        # A block with no scaled resistor or capacitor gives the plain
        # corner's figures when only the passives move
        set chosen $benches
        if {[dict exists $changes rscale]} { set chosen [lmap bench $benches { expr {$bench in $passive_free ? [continue] : $bench} }] }

        # One signoff call a bench, so that a bench that ends is final even
        # where a later one is cut short
        puts "\[[stamp]\] crossing $index of [llength $conditions]: $title ($corner, $changes)"
        foreach bench $chosen {
            set out [file join $crossing_folder $name $bench]
            set command [list $signoff sim $config $bench --corner $corner {*}[at_options $changes] -j $jobs --out $out]
            puts "\[[stamp]\] $name, bench $bench: [join $command]"
            set started [clock seconds]
            set code [signoff_run $command $out.log]
            set minutes [expr {([clock seconds] - $started) / 60.0}]
            puts [format "\[%s\] %s, bench %s done in %.1f min, signoff exit %d" [stamp] $name $bench $minutes $code]
            record [file join $crossing_folder $name.$bench.record] \
                [list "condition $name | $title | $corner | $changes | [join $command] | exit $code | [format %.1f $minutes] min | $hash"]
        }
    }
}

# Condition records: those of run.txt, which an earlier form of this
# script wrote with one commit for all, then one file for each condition
proc crossing_records {} {
    global crossing_folder
    set records [dict create]
    set summary [file join $crossing_folder run.txt]
    if {[file exists $summary]} {
        set lines [split [string trim [study::read_text $summary]] "\n"]
        set commit [string range [lindex $lines 0] 7 end]
        foreach line [lrange $lines 2 end] {
            set fields [record_fields $line 7]
            dict lappend records [lindex $fields 0] [linsert $fields end $commit]
        }
    }
    foreach path [lsort [glob -nocomplain -directory $crossing_folder *.record]] {
        set fields [record_fields [string trim [study::read_text $path]] 8]
        dict lappend records [lindex $fields 0] $fields
    }
    if {[dict size $records] == 0} { study::fail "$crossing_folder holds no crossing run" }
    return $records
}

proc record_fields {line count} {
    if {![string match "condition *" $line]} { study::fail "'$line' is not a condition record" }
    set fields [lmap field [split [string range $line 10 end] |] { string trim $field }]
    if {[llength $fields] != $count} { study::fail "condition record '$line' has [llength $fields] fields, $count expected" }
    return $fields
}

# ---------------------------------------------------------------------------
# Crossings document
# ---------------------------------------------------------------------------

proc write_crossings_doc {options} {
    global config crossing_folder block_benches crossing_benches passive_free
    set rows [study::read_rows $config]
    set names [study::rows_of $rows $crossing_benches]
    set records [crossing_records]

    # Titles as this script now words them, in the order of the crossings
    set conditions {}
    set commits {}
    foreach condition [crossings] {
        lassign $condition name title corner changes
        if {![dict exists $records $name]} continue
        set runs [dict get $records $name]
        lappend conditions [list $name $title $corner $changes $runs]
        foreach run $runs {
            if {[lindex $run end] ni $commits} { lappend commits [lindex $run end] }
        }
    }
    set commit [join $commits " and "]

    set missed 0
    set sections {}
    set section 2
    foreach condition $conditions {
        lassign $condition name title corner changes runs
        incr section
        set ran {}
        set verdicts [dict create]
        set values {}
        set faults {}
        set minutes 0.0
        set codes {}
        set commands {}
        foreach run $runs {
            lassign $run - - - - command status spent hash
            set words [split $command " "]
            foreach word [lrange $words 3 end] {
                if {[string match -* $word]} break
                lappend ran $word
            }
            set out [lindex $words [lsearch -exact $words --out]+1]
            set verdicts [dict merge $verdicts [study::read_verdicts $out.log]]
            set csv [file join $out spec values.csv]
            if {[file exists $csv]} { lappend values {*}[study::read_values $csv] }
            lappend faults {*}[bench_faults $out.log]
            set minutes [expr {$minutes + [lindex $spent 0]}]
            lappend codes $status
            lappend commands "``$command`` (commit $hash, $status)"
        }
        set status [expr {[lsort -unique $codes] eq {{exit 0}} ? "exit 0" : "exit 1"}]
        set expected [expr {[dict exists $changes rscale] ? [lmap bench $crossing_benches { expr {$bench in $passive_free ? [continue] : $bench} }] : $crossing_benches}]
        set unrun [lmap bench $expected { expr {$bench in $ran ? [continue] : $bench} }]
        set before $missed

        set lines {}
        foreach row $names {
            set figures [lmap item $values { expr {[lindex $item 0] eq $row ? [study::number [lindex $item 2]] : [continue]} }]
            set verdict "not run"
            if {[dict exists $verdicts $row]} { set verdict [lindex [dict get $verdicts $row] 0] }
            set bench [lindex [split [dict get $rows $row figure] .] 0]
            if {$bench ni $ran} {
                if {$bench in $passive_free && [dict exists $changes rscale]} {
                    set verdict "not run, equal to the plain corner"
                } else {
                    incr missed
                }
                lappend lines [list "``$row``" [study::limit_text [dict get $rows $row]] none $verdict]
                continue
            }
            set held [dict get $rows $row corners]
            if {$held ne "" && $corner ni $held} {
                append verdict " (row held at [join $held {, }] only)"
            } elseif {![string match "met*" $verdict]} {
                incr missed
            }
            if {[llength $figures] == 0} { set figures {none} }
            lappend lines [list "``$row``" [study::limit_text [dict get $rows $row]] [join $figures ", "] $verdict]
        }
        set text [list [study::title "$section [crossing_heading $title]" =] ""]
        set outcome [expr {$missed == $before ? "met every row" : "did not meet every row"}]
        lappend text [wrap "The runs at $corner with [change_words $changes] took [format %.1f $minutes] minutes of wall time and $outcome. The table below gives every row of their benches."] ""
        if {[llength $unrun]} {
            lappend text [wrap "The [words $unrun] [expr {[llength $unrun] > 1 ? "benches were" : "bench was"}] not run at this condition."] ""
        }
        lappend text [study::table {Row Limit Figure Verdict} $lines "22 18 20 20"] ""
        foreach {bench fault} $faults {
            lappend text [wrap "The $bench bench gave no figures: $fault."] ""
        }
        lappend text [wrap "[expr {[llength $commands] > 1 ? "The runs were" : "The run was"}] [join $commands {, }]."] ""
        lappend sections [join $text "\n"]
    }

    set blocks {}
    foreach {block bench reason} $block_benches { lappend blocks [list $block $bench $reason] }
    set head [list [study::title "Katabatic-clock crossing runs" = 1] "" \
        [study::title "1 Conditions" =] "" \
        [wrap "Each block's shortest bench is run once, outside CI, at the crossings of the specification's ranges that the three sign-off corners leave out. Every figure below comes from simulation of the schematics (pre-layout, ideal resistors and capacitors, the locked wire load on every local net of the cells). The runs were made on [expr {[llength $commits] > 1 ? "commits" : "commit"}] $commit with the step-limit ladder of the benches."] "" \
        "The conditions are listed below." "" \
        [study::table {Condition Process {Supply and temperature} Passives} [condition_lines $conditions] "20 12 30 30"] "" \
        [study::title "2 Benches" =] "" \
        "The bench run for each block is given below." "" \
        [study::table {Block Bench Reason} $blocks "14 14 50"] "" \
        [wrap "The loop and model benches are not part of the crossings. The arm bench is left out because the testpump bench also drives kc_tsel into the test pump and is shorter. Where only the passives move, the [join $passive_free {, }] bench is not run, because its blocks hold no scaled resistor or capacitor and its figures are those of the plain corner, which CI runs."] ""]

    set path [write_doc $options $head $sections]
    puts "wrote $path: [llength $conditions] conditions, $missed rows not met or not run"
    return $missed
}

# Document of head lines, sections and the hand-written notes, if any
proc write_doc {options head sections} {
    set path [dict get $options -doc]
    set handle [open $path w]
    puts $handle [join $head "\n"]
    puts -nonewline $handle [join $sections "\n"]
    set notes [dict get $options -notes]
    if {$notes ne ""} { puts $handle "\n[string trim [study::read_text $notes]]" }
    close $handle
    return $path
}

proc crossing_heading {title} {
    return [string toupper $title 0 0]
}

proc change_words {changes} {
    set words {}
    foreach {name value} $changes {
        switch -- $name {
            vdd     { lappend words "VDD = $value V" }
            temp    { lappend words "$value C" }
            default { lappend words "$name = $value" }
        }
    }
    return [join $words ", "]
}

proc condition_lines {conditions} {
    global limits
    set corners [study::read_corners $limits]
    set lines {}
    foreach condition $conditions {
        lassign $condition name title corner changes
        set point [dict merge [dict get $corners $corner] $changes]
        lappend lines [list [crossing_heading $title] $corner \
            "[dict get $point vdd] V, [dict get $point temp] C" \
            "rscale [dict get $point rscale], cscale [dict get $point cscale]"]
    }
    return $lines
}

# Benches of a signoff sim log that gave no figures, as {bench reason ...}
proc bench_faults {log} {
    set faults {}
    foreach line [split [study::read_text $log] "\n"] {
        if {[regexp {^(\w+) (\S+(?: \S+=\S+)*): (.*)$} $line -> bench where text] && ![regexp {^\w+=} $text]} {
            # The reason alone, without the paths of the logs
            regsub {^the command of bench \S+ exited with \d+: (bench: )?} $text {} text
            regsub {;? ?see \S+.*$} $text {} text
            lappend faults $bench [string trimright [string trim $text] .]
        }
    }
    return $faults
}

# a, b and c
proc words {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Paragraph wrapped at 76 columns
proc wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$word eq ""} continue
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    if {$line ne ""} { lappend lines $line }
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Doubled wire loads
# ---------------------------------------------------------------------------

# The logic bench simulates no corner, so it runs once
proc bench_corners {bench corners} {
    if {$bench eq "logic"} { return [expr {"tt" in $corners ? "tt" : ""}] }
    return $corners
}

proc wire_out {folder side corner bench} {
    return [file join $folder $side $corner $bench]
}

# One signoff call for each side, corner and bench, every bench at one
# corner before the next corner. Each run keeps a record of its own, so a
# study can be made over several calls and a cut-short call keeps what ended.
proc run_wire_loads {options} {
    global config jobs signoff
    set benches [dict get $options -benches]
    set corners [dict get $options -corners]
    set sides [dict get $options -sides]
    set cwire [dict get $options -cwire]
    set folder [dict get $options -folder]
    foreach side $sides {
        if {$side ni {base doubled}} { study::fail "side '$side' is neither base nor doubled" }
    }

    set planned {}
    foreach corner $corners {
        foreach bench $benches {
            if {$corner in [bench_corners $bench $corners]} { lappend planned [list $corner $bench] }
        }
    }
    if {[llength $planned] == 0} { study::fail "no bench to run at $corners" }

    set hash [commit]
    set index 0
    foreach item $planned {
        lassign $item corner bench
        incr index
        foreach side $sides {
            set out [wire_out $folder $side $corner $bench]
            set record [file join $folder $side.$corner.$bench.record]
            file delete -force $out $out.log $record
            set at [expr {$side eq "doubled" ? [list --at cwire=$cwire] : {}}]
            set command [list $signoff sim $config $bench --corner $corner {*}$at -j $jobs --out $out]
            puts "\[[stamp]\] wire loads, run $index of [llength $planned]: $bench at $corner, $side"
            puts "    [join $command]"
            set started [clock seconds]
            set code [signoff_run $command $out.log]
            set minutes [expr {([clock seconds] - $started) / 60.0}]
            puts [format "\[%s\] %s at %s, %s, done in %.1f min, signoff exit %d" [stamp] $bench $corner $side $minutes $code]
            record $record [list "run $bench | $side | $corner | [join $command] | exit $code | [format %.1f $minutes] min | $hash"]
        }
    }
}

# Run records of a study folder, as lists of {bench side corner command
# status minutes commit}
proc wire_records {folder} {
    set runs {}
    foreach path [lsort [glob -nocomplain -directory $folder *.record]] {
        set line [string trim [study::read_text $path]]
        if {![string match "run *" $line]} { study::fail "$path: '$line' is not a run record" }
        set fields [lmap field [split [string range $line 4 end] |] { string trim $field }]
        if {[llength $fields] != 7} { study::fail "$path: [llength $fields] fields, 7 expected" }
        lappend runs $fields
    }
    if {[llength $runs] == 0} { study::fail "$folder holds no wire-load run" }
    return $runs
}

# Files that change a figure and differ between two commits, or an error
proc changed_sources {from to} {
    set paths [list cells spice model benches signoff \
        :(exclude)benches/study.tcl :(exclude)benches/lib/study.tcl \
        :(exclude)benches/datasheet.tcl :(exclude)benches/lib/datasheet.tcl :(exclude)signoff/pending]
    return [exec git diff --name-only $from $to -- {*}$paths]
}

# Base figures at the corners where the doubled side ran; a condition
# that names no corner is kept
proc base_at {values corners} {
    return [lmap item $values {
        set corner [lindex [split [lindex $item 1] " "] 0]
        expr {$corner in {tt ss ff} && $corner ni $corners ? [continue] : $item}
    }]
}

proc write_wire_doc {options} {
    global config wire_benches
    set rows [study::read_rows $config]
    set folder [dict get $options -folder]
    set base [dict get $options -base]
    set base_commit [dict get $options -base_commit]
    set runs [wire_records $folder]
    set failures 0

    # Base side: a given values.csv or base runs of the folder
    set given {}
    if {$base ne ""} {
        if {$base_commit eq ""} { study::fail "a base values.csv needs the commit that made it (-base_commit)" }
        set given [study::read_values $base]
    }

    set doubled_commits {}
    set base_commits {}
    set cwire ""
    foreach run $runs {
        lassign $run bench side corner command status minutes hash
        if {[string match "*uncommitted*" $hash]} { incr failures }
        if {$side eq "doubled"} {
            if {$hash ni $doubled_commits} { lappend doubled_commits $hash }
            regexp {cwire=(\S+)} $command -> cwire
        } elseif {$base eq "" && $hash ni $base_commits} {
            lappend base_commits $hash
        }
    }
    if {$base ne ""} { set base_commits [list $base_commit] }
    if {[llength $doubled_commits] == 0} { study::fail "$folder holds no doubled run" }
    if {[llength $base_commits] == 0} { incr failures }

    # Same cells and benches on both sides
    set differ {}
    set unchecked {}
    foreach from $base_commits {
        foreach to $doubled_commits {
            if {[catch {changed_sources [lindex $from 0] [lindex $to 0]} files]} {
                lappend unchecked "$from and $to"
                incr failures
            } else {
                foreach file [split $files "\n"] {
                    if {$file ne "" && $file ni $differ} { lappend differ $file }
                }
            }
        }
    }
    if {[llength $differ]} { incr failures }

    # Runs at each bench and corner
    set corners {}
    foreach corner {tt ss ff} {
        foreach run $runs {
            if {[lindex $run 2] eq $corner && $corner ni $corners} { lappend corners $corner }
        }
    }
    set coverage {}
    set unrun {}
    foreach bench $wire_benches {
        set line [list $bench]
        foreach corner {tt ss ff} {
            set cell "not run"
            if {$corner ni [bench_corners $bench {tt ss ff}]} { set cell "no corner" }
            foreach run $runs {
                lassign $run name side where command status minutes
                if {$name eq $bench && $side eq "doubled" && $where eq $corner} { set cell "$status, $minutes" }
            }
            if {$cell eq "not run"} { dict lappend unrun $corner $bench }
            lappend line $cell
        }
        lappend coverage $line
    }

    set sections {}
    set section 2
    set checked {}
    set behavioural {}
    set modelled {}
    foreach bench $wire_benches {
        set names [study::rows_of $rows $bench]
        set values(base) {}
        set values(doubled) {}
        set commands {}
        set faults {}
        set ran {}
        foreach run $runs {
            lassign $run name side corner command status minutes
            if {$name ne $bench} continue
            lappend commands "``$command`` ($minutes, $status)"
            if {$status ne "exit 0"} { incr failures }
            if {$side eq "doubled"} { lappend ran $corner }
            set out [wire_out $folder $side $corner $bench]
            if {[file exists $out.log]} {
                foreach {- fault} [bench_faults $out.log] { lappend faults "The $side run at $corner gave no figures: $fault." }
            }
            set csv [file join $out spec values.csv]
            if {[file exists $csv]} {
                set values($side) [concat $values($side) [study::read_values $csv]]
            } else {
                incr failures
            }
            if {$side eq "doubled"} {
                # Decks with the same nets left bare share one line
                set groups [dict create]
                foreach deck [lsort -dictionary [glob -nocomplain [file join $out spec $bench * *.sp]]] {
                    set text [study::read_text $deck]
                    if {[study::behavioural $text]} {
                        if {$bench ni $modelled} { lappend modelled $bench }
                        if {[file tail $deck] ni $behavioural} { lappend behavioural [file tail $deck] }
                        continue
                    }
                    set nets [study::unloaded_nets $text]
                    if {[llength $nets]} { dict lappend groups [join $nets ", "] "$corner/[file tail $deck]" }
                }
                dict for {nets decks} $groups { lappend checked [list $bench [join $decks ", "] $nets] }
            }
        }
        if {[llength $ran] == 0} continue
        if {$base ne ""} { set values(base) [base_at [lmap item $given { expr {[lindex $item 0] in $names ? $item : [continue]} }] $ran] }
        incr section
        set lines {}
        foreach line [study::compare $rows $names $values(base) $values(doubled)] {
            lassign $line row where limit base_value base_margin doubled_value doubled_margin shift
            set held [dict get $rows $row corners]
            if {$held ne "" && [lindex [split $where " "] 0] ni $held} { append limit " (held at [join $held {, }] only)" }
            lappend lines [list "``$row``" $where $limit [study::number $base_value] [study::number $base_margin] \
                [study::number $doubled_value] [study::number $doubled_margin] [study::number $shift]]
        }
        set text [list [study::title "$section [string toupper $bench 0 0] bench" =] ""]
        if {[llength $names] == 0} {
            lappend text [wrap "The $bench bench holds no row of its own, so it is left out of the table."] ""
        } else {
            lappend text [wrap "The figures and margins of the $bench bench at [words $ran] are given below, in the unit of each row."] ""
            lappend text [study::table {Row Condition Limit Base Margin Doubled Margin Change} $lines "16 10 12 10 10 10 10 10"] ""
        }
        foreach fault $faults { lappend text [wrap $fault] "" }
        lappend text [wrap "Runs: [join $commands {, }]."] ""
        lappend sections [join $text "\n"]
    }

    # Design
    set base_words "the figures of a sign-off run with the locked wire load"
    if {$base ne ""} {
        append base_words " ($base)"
    } elseif {[llength $base_commits]} {
        set base_words "base runs with the locked wire load, made with this script"
    }
    set design [list [wrap "The benches are rerun with the wire load doubled, from the locked 0.15 fF to cwire = $cwire on every local net of the cells and on every net of each bench's top deck, and each row's margin is set against $base_words. The product, its configuration and CI keep 0.15 fF. A margin is the distance from the figure to the nearer limit of the row, in the row's unit, and is negative where the row is missed. The change is the doubled margin less the base margin. Every figure comes from simulation of the schematics."] ""]
    set made "The doubled side was made on [expr {[llength $doubled_commits] > 1 ? "commits" : "commit"}] [words $doubled_commits] and the base side on [expr {[llength $base_commits] > 1 ? "commits" : "commit"}] [words $base_commits]."
    if {[llength $base_commits] == 0} {
        set made "The doubled side was made on [expr {[llength $doubled_commits] > 1 ? "commits" : "commit"}] [words $doubled_commits]. The base side has not been given yet, so its columns read none. It is to be the values.csv of a sign-off run, given with its commit as BASE and BASE_COMMIT to make wire_loads_doc."
    } elseif {[llength $unchecked]} {
        append made " The cells and benches of [words $unchecked] could not be compared, so the sides are not known to match."
    } elseif {[llength $differ]} {
        append made " The two sides differ in [words $differ], so a change below is not due to the wire load alone."
    } else {
        append made " Both sides have the same cells, decks and benches."
    }
    lappend design [wrap $made] ""

    set head [list [study::title "Katabatic-clock wire-load study" = 1] "" [study::title "1 Design" =] "" {*}$design]
    lappend head [wrap "The doubled runs made at each bench and corner are listed below, with their wall time."] "" \
        [study::table {Bench tt ss ff} $coverage "14 20 20 20"] ""
    if {[dict size $unrun]} {
        set missing {}
        foreach corner {tt ss ff} {
            if {![dict exists $unrun $corner]} continue
            set names [dict get $unrun $corner]
            set all [lmap bench $wire_benches { expr {$corner in [bench_corners $bench {tt ss ff}] ? $bench : [continue]} }]
            lappend missing [expr {$names eq $all ? "any bench at $corner" : "[words $names] at $corner"}]
        }
        lappend head [wrap "The doubled side was not run for [words $missing]."] ""
    } else {
        lappend head "The study covers every bench and corner." ""
    }
    lappend head [study::title "2 Nets without a wire load" =] ""
    if {[llength $checked]} {
        lappend head [wrap "The top-level nets of the doubled runs' decks that carry no {cwire} are listed below, so their load was not doubled. Nets held by a voltage source are left out."] "" \
            [study::table {Bench Decks Nets} $checked "12 30 50"] ""
    } else {
        lappend head [wrap "Every top-level net of the doubled runs' transistor decks carries {cwire}, apart from nets held by a voltage source."] ""
    }
    if {[llength $behavioural]} {
        lappend head [wrap "The behavioural loop decks of the [words $modelled] [expr {[llength $modelled] > 1 ? "benches" : "bench"}] ([join $behavioural {, }]) carry no wire load, because their nets hold model quantities such as the band code and the oscillator gain rather than wires. Their filter cell keeps the wire load of its own inner nets, and the control voltage carries the model's fixed parasitic capacitance (cpar), which does not follow cwire."] ""
    }
    set path [write_doc $options $head $sections]
    puts "wrote $path: [llength $runs] runs, $failures failed, without figures or unmatched"
    return [expr {$failures > 0}]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc options {words defaults} {
    if {[llength $words] % 2} { study::fail "options '$words' are not in pairs" }
    set options $defaults
    foreach {key value} $words {
        if {![dict exists $defaults $key]} { study::fail "unknown option $key; known: [dict keys $defaults]" }
        dict set options $key $value
    }
    return $options
}

proc main {argv} {
    global crossing_benches
    set action [lindex $argv 0]
    set words [lrange $argv 1 end]
    switch -- $action {
        crossings {
            set options [options $words [list -benches $crossing_benches -conditions "" -jobs $::jobs]]
            set ::jobs [dict get $options -jobs]
            run_crossings $options
        }
        crossings_doc {
            set missed [write_crossings_doc [options $words {-doc build/study/crossings/crossings.rst -notes ""}]]
            return [expr {$missed > 0}]
        }
        wire_loads {
            set options [options $words [list -benches $::wire_benches -corners "tt ss ff" -sides "base doubled" -cwire $::doubled -jobs $::jobs -folder $::wire_folder]]
            set ::jobs [dict get $options -jobs]
            run_wire_loads $options
        }
        wire_loads_doc {
            return [write_wire_doc [options $words [list -doc doc/wire_loads.rst -base "" -base_commit "" -notes "" -folder $::wire_folder]]]
        }
        default { study::fail "usage: study.tcl crossings|crossings_doc|wire_loads|wire_loads_doc ?-option value ...?" }
    }
    return 0
}

# The tests source this file for its procedures alone
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
