#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# kc_vco.tcl    ring oscillator schematic
# ---------------------------------------------------------------------------
# usage: tclsh cells/gen/kc_vco.tcl ?FOLDER?
# Writes kc_vco.sch into FOLDER, by default cells/.

set here [file dirname [file normalize [info script]]]
set cells [expr {$argc > 0 ? [lindex $argv 0] : [file dirname $here]}]
set generator [file tail [info script]]
source [file join $here osc_sheet.tcl]
file mkdir $cells

# Sizes
set ring_length        40n
set ring_fins          72
set latch_fins         24
set enable_fins        144
set band_unit          2.3f
set switch_fins        2
set fixed_cap          3f
set mirror_length      80n
set diode_fins         32
set header_fins        800
set ring_supply_cap    300f
set converter_fins     32
set converter_length   40n
set degeneration       14k
set fine_enable_fins   8
set coupling_cap       10f
set feedback_res       50k
set hold_res           1meg
set first_buffer_fins  2
set second_buffer_fins 2

begin_sheet -400 -1000 "kc_vco.sch    four-stage ring oscillator with band bank"

# Ports in .subckt order. VCTRL is an iopin because the pump and filter
# drive it too, and the drive check treats only iopins as analog nets.
set y -900
foreach {kind name} {
    iopin VCTRL ipin BAND4 ipin BAND3 ipin BAND2 ipin BAND1 ipin BAND0
    iopin IBIAS ipin PWREN opin CKP opin CKN iopin VDD iopin VSS
} {
    port $kind $name -380 $y
    incr y 30
}

# ---------------------------------------------------------------------------
# Ring supply and fine path
# ---------------------------------------------------------------------------

heading 0 -1000 "Ring supply and fine path"
pfet [next N] 0   -900 IBIAS IBIAS  VDD VDD pmos_lvt $mirror_length    $diode_fins       "diode for IBIAS and the fine path, 4x min length for mirror accuracy"
pfet [next N] 300 -900 VR    IBIAS  VDD VDD pmos_lvt $mirror_length    $header_fins      "ring header, 25x the diode, saturated at 0.17 V"
nfet [next N] 0   -760 IBIAS ENABLE VX  VSS nmos_lvt 20n               $fine_enable_fins "fine path enable, wide to save headroom at ss"
nfet [next N] 0   -640 VX    VCTRL  VS  VSS nmos_lvt $converter_length $converter_fins   "V-to-I, wide so VGS stays near 0.2 V"
res  [next R] 0   -540 VS VSS $degeneration   "degeneration sets Kvco/f, 0.8/V at tt"
cap  [next C] 300 -760 VR VSS $ring_supply_cap "holds VR through the cycle"

# ---------------------------------------------------------------------------
# Power down and ring preset
# ---------------------------------------------------------------------------

heading 700 -1000 "Power down and ring preset"
nfet [next N] 700  -900 PWRENB PWREN  VSS VSS nmos_lvt 20n 4 "keeps the PWREN pin load small"
pfet [next N] 700  -820 PWRENB PWREN  VDD VDD pmos_lvt 20n 4 ""
nfet [next N] 1300 -900 ENABLE PWRENB VSS VSS nmos_lvt 20n 8 "drives the stage 1 enables"
pfet [next N] 1300 -820 ENABLE PWRENB VDD VDD pmos_lvt 20n 8 ""
pfet [next N] 900  -900 IBIAS  ENABLE VDD VDD pmos_lvt 20n 1 "turns the header off"
pfet [next N] 900  -820 VR     ENABLE VDD VDD pmos_lvt 20n 2 "ring at full rail while stopped"
pfet [next N] 1100 -900 OP1    ENABLE VDD VDD pmos_lvt 20n 1 "presets OP1 high"
nfet [next N] 1100 -820 ON1    PWRENB VSS VSS nmos_lvt 20n 1 "presets ON1 low"
note 700 -740 "PWREN low stops the ring in OP=1, ON=0 in every stage."
note 700 -715 "Stage 1 is gated so the preset never fights it. Without the preset the ring"
note 700 -690 "can latch in a common-mode state with both sides of every pair equal."

# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------

heading 0 -640 "Ring"
for {set stage 1} {$stage <= 4} {incr stage} {
    set x [expr {($stage - 1) * 700}]
    if {$stage == 1} {
        set in_p ON4
        set in_n OP4
    } else {
        set in_p OP[expr {$stage - 1}]
        set in_n ON[expr {$stage - 1}]
    }

    # Inverters
    set reason "2x min length for flicker, sized for 0.8 mA"
    if {$stage == 1} {
        set enable_x [expr {$x + 250}]
        nfet [next N] $x        -360 ON1  $in_p  VSS  VSS nmos_lvt $ring_length $ring_fins   $reason
        pfet [next N] $x        -460 ON1  $in_p  SON1 VR  pmos_lvt $ring_length $ring_fins   $reason
        pfet [next N] $enable_x -540 SON1 PWRENB VR   VR  pmos_lvt 20n          $enable_fins "enable, 2x the inverter"
        nfet [next N] $x        -160 OP1  $in_n  TOP1 VSS nmos_lvt $ring_length $ring_fins   $reason
        nfet [next N] $enable_x -100 TOP1 ENABLE VSS  VSS nmos_lvt 20n          $enable_fins "enable, 2x the inverter"
        pfet [next N] $x        -260 OP1  $in_n  VR   VR  pmos_lvt $ring_length $ring_fins   $reason
    } else {
        nfet [next N] $x -360 ON$stage $in_p VSS VSS nmos_lvt $ring_length $ring_fins $reason
        pfet [next N] $x -460 ON$stage $in_p VR  VR  pmos_lvt $ring_length $ring_fins $reason
        nfet [next N] $x -160 OP$stage $in_n VSS VSS nmos_lvt $ring_length $ring_fins $reason
        pfet [next N] $x -260 OP$stage $in_n VR  VR  pmos_lvt $ring_length $ring_fins $reason
    }

    # Cross-coupled latch
    set reason "latch, 1/3 of the inverter"
    nfet [next N] $x 40  OP$stage ON$stage VSS VSS nmos_lvt $ring_length $latch_fins $reason
    pfet [next N] $x -60 OP$stage ON$stage VR  VR  pmos_lvt $ring_length $latch_fins $reason
    nfet [next N] $x 240 ON$stage OP$stage VSS VSS nmos_lvt $ring_length $latch_fins $reason
    pfet [next N] $x 140 ON$stage OP$stage VR  VR  pmos_lvt $ring_length $latch_fins $reason
}
note 0 320 "The last stage is crossed (IP1 = ON4, IN1 = OP4)."

# ---------------------------------------------------------------------------
# Band bank
# ---------------------------------------------------------------------------

heading 0 380 "Band bank"

# Notes on the OP1 row only
set y 480
foreach node {OP1 ON1 OP2 ON2 OP3 ON3 OP4 ON4} {
    set first [expr {$node eq "OP1"}]
    cap [next C] -200 $y $node VSS $fixed_cap [expr {$first ? "fixed load, sets the top band" : ""}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set x [expr {$bit * 400}]
        set weight [expr {1 << $bit}]
        set value [format %.3gf [expr {$weight * [string trimright $band_unit f]}]]
        set tap K${node}_$bit
        cap  [next C] $x $y $node $tap $value ""
        nfet [next N] [expr {$x+100}] [expr {$y+60}] $tap BAND$bit VSS VSS nmos_lvt 20n [expr {$weight * $switch_fins}] \
            [expr {$first ? "switch, RC well under a period" : ""}]
        res  [next R] [expr {$x+250}] [expr {$y+60}] $tap BANDB$bit $hold_res \
            [expr {$first ? "holds an off unit at VDD, slow against a period" : ""}]
    }
    incr y 200
}
note -200 [expr {$y+20}] "An off unit is held at VDD, so its switch never conducts on the negative swing."

# Hold drivers
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$bit * 400 + 100}]
    nfet [next N] $x [expr {$y+120}] BANDB$bit BAND$bit VSS VSS nmos_lvt 20n 1 [expr {$bit == 0 ? "drives the hold resistors only" : ""}]
    pfet [next N] $x [expr {$y+200}] BANDB$bit BAND$bit VDD VDD pmos_lvt 20n 1 ""
}

# ---------------------------------------------------------------------------
# Output buffers
# ---------------------------------------------------------------------------

heading 2200 -420 "Output buffers"
set y -340
foreach in {ON4 OP4} clock {CKP CKN} {
    set below [expr {$y+80}]
    cap  [next C] 2200 $y $in A$clock $coupling_cap "ac coupling, the ring swings 0 to VR"
    nfet [next N] 2400 $y A$clock ENABLE M$clock VSS nmos_lvt 20n 1 ""
    res  [next R] 2600 $y M$clock Y$clock $feedback_res "self bias at the trip point"
    nfet [next N] 2400 [expr {$y+100}] A$clock PWRENB VSS VSS nmos_lvt 20n 1 "parks the buffer while stopped"
    nfet [next N] 2800 $below Y$clock A$clock VSS VSS nmos_lvt 20n $first_buffer_fins  ""
    pfet [next N] 2800 $y     Y$clock A$clock VDD VDD pmos_lvt 20n $first_buffer_fins  ""
    nfet [next N] 3000 $below $clock  Y$clock VSS VSS nmos_lvt 20n $second_buffer_fins "drives about 2 fF"
    pfet [next N] 3000 $y     $clock  Y$clock VDD VDD pmos_lvt 20n $second_buffer_fins ""
    incr y 300
}

write_sheet [file join $cells kc_vco.sch]
