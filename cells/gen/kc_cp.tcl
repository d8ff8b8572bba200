#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# kc_cp.tcl    charge pump schematic
# ---------------------------------------------------------------------------
# usage: tclsh cells/gen/kc_cp.tcl ?FOLDER?
# Writes kc_cp.sch into FOLDER, by default cells/.

set here [file dirname [file normalize [info script]]]
set cells [expr {$argc > 0 ? [lindex $argv 0] : [file dirname $here]}]
set generator [file tail [info script]]
file mkdir $cells

# ---------------------------------------------------------------------------
# Device list
# ---------------------------------------------------------------------------

set sections {}

proc section {title} {
    global sections
    lappend sections $title {}
}

proc add {item} {
    global sections
    set last [expr {[llength $sections] - 1}]
    lset sections $last [linsert [lindex $sections $last] end $item]
}

proc m {name type d g s b l nfin note} { add [list m $name $type $d $g $s $b $l $nfin $note] }
proc r {name p q value note}          { add [list r $name $p $q $value $note] }
proc c {name p q value note}          { add [list c $name $p $q $value $note] }

section "Control logic"
m NCPENBP  p CPENB    CPEN  VDD      VDD 20n 2 "static, 2 fins for the gate load"
m NCPENBN  n CPENB    CPEN  VSS      VSS 20n 2 "static, 2 fins for the gate load"
m NTRIM2BP p TRIM2B   TRIM2 VDD      VDD 20n 1 "static, smallest"
m NTRIM2BN n TRIM2B   TRIM2 VSS      VSS 20n 1 "static, smallest"
m NTRIM3BP p TRIM3B   TRIM3 VDD      VDD 20n 1 "static, smallest"
m NTRIM3BN n TRIM3B   TRIM3 VSS      VSS 20n 1 "static, smallest"
m NPREBP   p PREB     PRE   VDD      VDD 20n 2 "static, 2 fins for the gate load"
m NPREBN   n PREB     PRE   VSS      VSS 20n 2 "static, 2 fins for the gate load"
m NUOBPA   p UPOUTB   UP    VDD      VDD 20n 2 "nand, drives 8+8 fins"
m NUOBPB   p UPOUTB   CPEN  VDD      VDD 20n 2 "nand, drives 8+8 fins"
m NUOBNA   n UPOUTB   UP    UPOUTB_M VSS 20n 3 "stacked pair, 3 fins"
m NUOBNB   n UPOUTB_M CPEN  VSS      VSS 20n 3 "stacked pair, 3 fins"
m NUOPA    p UPOUT_M  UPB   VDD      VDD 20n 3 "stacked pair, 3 fins"
m NUOPB    p UPOUT    CPENB UPOUT_M  VDD 20n 3 "stacked pair, 3 fins"
m NUONA    n UPOUT    UPB   VSS      VSS 20n 2 "nor, drives 8+8 fins"
m NUONB    n UPOUT    CPENB VSS      VSS 20n 2 "nor, drives 8+8 fins"
m NDOPA    p DNOUT_M  DNB   VDD      VDD 20n 3 "stacked pair, 3 fins"
m NDOPB    p DNOUT    CPENB DNOUT_M  VDD 20n 3 "stacked pair, 3 fins"
m NDONA    n DNOUT    DNB   VSS      VSS 20n 2 "nor, drives 8+8 fins"
m NDONB    n DNOUT    CPENB VSS      VSS 20n 2 "nor, drives 8+8 fins"
m NDOBPA   p DNOUTB   DN    VDD      VDD 20n 2 "nand, drives 8+8 fins"
m NDOBPB   p DNOUTB   CPEN  VDD      VDD 20n 2 "nand, drives 8+8 fins"
m NDOBNA   n DNOUTB   DN    DNOUTB_M VSS 20n 3 "stacked pair, 3 fins"
m NDOBNB   n DNOUTB_M CPEN  VSS      VSS 20n 3 "stacked pair, 3 fins"

section "Test pulse drivers"
m NTPINVP p TPINV   TP    VDD   VDD 20n 8  "12n/8p sets equal turn-on and turn-off delay"
m NTPINVN n TPINV   TP    VSS   VSS 20n 12 "strong fall: charge per T0 flat over width"
m NTPBUFP p TPBUF   TPINV VDD   VDD 20n 8  "paired with the delay gate"
m NTPBUFN n TPBUF   TPINV VSS   VSS 20n 6  "paired with the delay gate"
m NTPDELN n TPDEL   VDD   TPINV VSS 20n 6  "always on, one inverter delay"
m NTPDELP p TPDEL   VSS   TPINV VDD 20n 8  "always on, one inverter delay"
m NTON_P  p TPOUT_N TPDEL VDD   VDD 20n 12 "drives 96 fins"
m NTON_N  n TPOUT_N TPDEL VSS   VSS 20n 12 "drives 96 fins"
m NTOP_P  p TPOUT_P TPBUF VDD   VDD 20n 12 "drives 96 fins"
m NTOP_N  n TPOUT_P TPBUF VSS   VSS 20n 12 "drives 96 fins"
m NTDN_P  p TPDUM_N TPBUF VDD   VDD 20n 12 "drives 2x96 fins"
m NTDN_N  n TPDUM_N TPBUF VSS   VSS 20n 12 "drives 2x96 fins"
m NTDP_P  p TPDUM_P TPDEL VDD   VDD 20n 12 "drives 2x96 fins"
m NTDP_N  n TPDUM_P TPDEL VSS   VSS 20n 12 "drives 2x96 fins"

section "Reference and trim"
m NREFS  p S0     VSS    VDD VDD 20n 10 "dummy source switch"
m NREF   p IBIAS  IBIAS  S0  VDD 40n 10 "10 uA diode, 1 uA/fin"
m NC0S   p S1A    VSS    VDD VDD 20n 12 "dummy source switch"
m NC0    p VBTRIM IBIAS  S1A VDD 40n 12 "12/10 of IBIAS"
m NC1S   p S1B    TRIM2B VDD VDD 20n 6  "TRIM2 switch"
m NC1    p VBTRIM IBIAS  S1B VDD 40n 6  "18/12: 1.46 with the drain offset"
m NCD0S  n T1A    VDD    VSS VSS 20n 8  "dummy source switch"
m NCD0   n VBTRIM VBTRIM T1A VSS 40n 8  "coarse diode, 8 fins"
m NCD1S  n T1B    TRIM3B VSS VSS 20n 10 "off for TRIM3"
m NCD1   n VBTRIM VBTRIM T1B VSS 40n 10 "18/8: 2.13 with the drain offset"
m NF0S   n T2A    VDD    VSS VSS 20n 10 "dummy source switch"
m NF0    n VBP    VBTRIM T2A VSS 40n 10 "fine stage, 10 fins"
m NF1S   n T2B    TRIM0  VSS VSS 20n 1  "TRIM0 switch"
m NF1    n VBP    VBTRIM T2B VSS 40n 1  "11/10 = 1.10 with TRIM0"
m NFD0S  p S2A    VSS    VDD VDD 20n 28 "dummy source switch"
m NFD0   p VBP    VBP    S2A VDD 80n 28 "0.5 uA/fin, sets VBP for NUP and NTP"
m NFD1S  p S2B    TRIM1  VDD VDD 20n 6  "off for TRIM1"
m NFD1   p VBP    VBP    S2B VDD 80n 6  "34/28 = 1.21 with TRIM1"
c CVBP VBP VDD 4p "holds VBP against the test pump Miller charge"
m NTAILS p SB     VSS    VDD VDD 20n 1  "dummy source switch"
m NTAILM p VBTAIL IBIAS  SB  VDD 40n 1  "1 uA for both amplifiers"
m NTAILD n VBTAIL VBTAIL VSS VSS 40n 1  "tail bias diode"

section "Loop pump"
m NUPS   p S3      VSS     VDD   VDD 20n  34 "dummy source switch"
m NUP    p UPSRC   VBP     S3    VDD 80n  34 "0.5 uA/fin: holds Ip to OUT = 0.5 V"
m NUOUTP p OUT     UPOUTB  UPSRC VDD 20n  8  "TG, 20 mV at 17 uA"
m NUOUTN n OUT     UPOUT   UPSRC VSS 20n  8  "TG, 20 mV at 17 uA"
m NUDUMP p DUMMY   UPOUT   UPSRC VDD 20n  8  "matches the OUT gate"
m NUDUMN n DUMMY   UPOUTB  UPSRC VSS 20n  8  "matches the OUT gate"
m NDOUTN n OUT     DNOUT   DNSNK VSS 20n  8  "TG, 20 mV at 17 uA"
m NDOUTP p OUT     DNOUTB  DNSNK VDD 20n  8  "TG, 20 mV at 17 uA"
m NDDUMN n DUMMY   DNOUTB  DNSNK VSS 20n  8  "matches the OUT gate"
m NDDUMP p DUMMY   DNOUT   DNSNK VDD 20n  8  "matches the OUT gate"
m NDN    n DNSNK   VBN     VSS   VSS 160n 8  "long: VBN near 0.4 V keeps the amplifier out of triode"
c CDUM DUMMY VSS 1p "slows the dummy node during one-sided pulses"
m NA1T   n TAIL1   VBTAIL  VSS   VSS 40n  2  "2.5 uA tail"
m NA1P   n MIRROR1 DUMMY   TAIL1 VSS 40n  4  "weak inversion, input down to 0.2 V"
m NA1M   n VBN     OUT     TAIL1 VSS 40n  4  "weak inversion, input down to 0.2 V"
m NA1D   p MIRROR1 MIRROR1 VDD   VDD 40n  2  "load, sets output near 0.4 V"
m NA1L   p VBN     MIRROR1 VDD   VDD 40n  2  "load, sets output near 0.4 V"
r RA1 VBN COMP1 10k "zero for the two-pole replica loop"
c CA1 COMP1 VSS 1p "dominant pole"

section "Test pump"
m NTPS   p S4      VSS     VDD   VDD 20n  544 "dummy source switch"
m NTP    p TPSRC   VBP     S4    VDD 80n  544 "16 x NUP, 80n for 3% droop over a 0.15 V step"
m NTOUTP p TPOUT   TPOUT_P TPSRC VDD 20n  96  "TG, 20 mV at 290 uA"
m NTOUTN n TPOUT   TPOUT_N TPSRC VSS 20n  96  "TG, 20 mV at 290 uA"
m NTDUMP p TPDUMMY TPDUM_P TPSRC VDD 20n  96  "matches the TPOUT gate"
m NTDUMN n TPDUMMY TPDUM_N TPSRC VSS 20n  96  "matches the TPOUT gate"
m NTSNKN n TPDUMMY TPDUM_N TPSNK VSS 20n  96  "opens the sink during a pulse"
m NTSNKP p TPDUMMY TPDUM_P TPSNK VDD 20n  96  "opens the sink during a pulse"
m NTSNK  n TPSNK   VBNTEST VSS   VSS 160n 128 "16 x NDN"
c CTDUM TPDUMMY VSS 200f "holds the dummy while the sink is open"
m NHOLDN n TPHOLD  TPDUM_N TPSRC VSS 20n  1   "senses TPSRC only while idle"
m NHOLDP p TPHOLD  TPDUM_P TPSRC VDD 20n  1   "senses TPSRC only while idle"
c CHOLD TPHOLD VSS 20f "hold"
m NA2T   n TAIL2   VBTAIL  VSS   VSS 40n  2   "2.5 uA tail"
m NA2P   n MIRROR2 TPHOLD  TAIL2 VSS 40n  4   "holds TPSRC at TPOUT: no Vds on the open gate"
m NA2M   n VBNTEST TPOUT   TAIL2 VSS 40n  4   "weak inversion, input down to 0.2 V"
m NA2D   p MIRROR2 MIRROR2 VDD   VDD 40n  2   "load, sets output near 0.4 V"
m NA2L   p VBNTEST MIRROR2 VDD   VDD 40n  2   "load, sets output near 0.4 V"
r RA2 VBNTEST COMP2 20k "zero"
c CA2 COMP2 VSS 300f "dominant pole"

section "Precharge"
m NPREN n OUT PRE  VPRE VSS 20n 2 "2 fins, leaks under 0.1 nA at 125 C"
m NPREP p OUT PREB VPRE VDD 20n 2 "2 fins, leaks under 0.1 nA at 125 C"

set ports {
    ipin UP ipin UPB ipin DN ipin DNB ipin TP ipin CPEN ipin PRE
    ipin TRIM3 ipin TRIM2 ipin TRIM1 ipin TRIM0
    iopin IBIAS ipin VPRE iopin OUT iopin TPOUT iopin VDD iopin VSS
}

# ---------------------------------------------------------------------------
# Sheet
# ---------------------------------------------------------------------------

set out [list "v {xschem version=3.4.6 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
lappend out "T {kc_cp.sch    charge pump with trim, test pump and precharge} -900 -1300 0 0 0.4 0.4 {}"
lappend out "T {Generated by cells/gen/$generator. Edit the generator, not this sheet.} -900 -1272 0 0 0.2 0.2 {}"

# Ports
set count 0
foreach {kind name} $ports {
    lappend out "C {$kind.sym} -900 [expr {-1200 + 30 * $count}] 0 0 {name=p[incr count] lab=$name}"
}

proc label {x y net} {
    global out labels
    lappend out "C {lab_pin.sym} $x $y 0 0 {name=l[incr labels] lab=$net}"
}

# Sections in a grid of six columns
set labels 0
set column_width 360
set row_height   150
set columns      6
set y0 -1200
foreach {title items} $sections {
    lappend out "T {$title} -500 [expr {$y0 - 60}] 0 0 0.35 0.35 {}"
    lappend out "L 4 -500 [expr {$y0 - 25}] [expr {-500 + $column_width * $columns}] [expr {$y0 - 25}] {}"
    set k 0
    foreach item $items {
        set x [expr {-400 + ($k % $columns) * $column_width}]
        set y [expr {$y0 + 40 + ($k / $columns) * $row_height}]
        if {[lindex $item 0] eq "m"} {
            lassign $item - name type d g s b l nfin note
            if {$type eq "p"} {
                lassign {devices/pfet.sym pmos_lvt} sym model
            } else {
                lassign {devices/nfet.sym nmos_lvt} sym model
            }
            lappend out "C {$sym} $x $y 0 0 {name=$name model=$model l=$l nfin=$nfin}"
            label [expr {$x + 20}] [expr {$y - 30}] $d
            label [expr {$x - 20}] $y $g
            label [expr {$x + 20}] [expr {$y + 30}] $s
            label [expr {$x + 20}] $y $b
            lappend out "T {$note} [expr {$x + 60}] [expr {$y + 40}] 0 0 0.15 0.15 {}"
        } else {
            lassign $item kind name p q value note
            if {$kind eq "r"} {
                lassign {res.sym rscale} sym scale
            } else {
                lassign {capa.sym cscale} sym scale
            }
            lappend out "C {$sym} $x $y 0 0 {name=$name value=\"\\{$value*$scale\\}\" m=1}"
            label $x [expr {$y - 30}] $p
            label $x [expr {$y + 30}] $q
            lappend out "T {$note} [expr {$x + 30}] [expr {$y + 40}] 0 0 0.15 0.15 {}"
        }
        incr k
    }
    set rows [expr {($k + $columns - 1) / $columns}]
    set y0 [expr {$y0 + 40 + $rows * $row_height + 120}]
}

set handle [open [file join $cells kc_cp.sch] w]
puts $handle [join $out "\n"]
close $handle
