#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# kc_bias.tcl    bias generator schematic
# ---------------------------------------------------------------------------
# usage: tclsh cells/gen/kc_bias.tcl ?FOLDER?
# Writes kc_bias.sch into FOLDER, by default cells/.

set here [file dirname [file normalize [info script]]]
set cells [expr {$argc > 0 ? [lindex $argv 0] : [file dirname $here]}]
set generator [file tail [info script]]
source [file join $here osc_sheet.tcl]
file mkdir $cells

begin_sheet -400 -700 "kc_bias.sch    bias currents and precharge level"

# Ports in .subckt order
set y -600
foreach {kind name} {ipin PWREN iopin IBIAS_CP iopin IBIAS_VCO opin VPRE iopin VDD iopin VSS} {
    port $kind $name -380 $y
    incr y 30
}

# ---------------------------------------------------------------------------
# PTAT core
# ---------------------------------------------------------------------------

heading 0 -700 "Core, PTAT"
pfet N1 0   -600 PG PG VDD VDD pmos_lvt 40n 4  "2x min length, mirror accuracy"
pfet N2 200 -600 NG PG VDD VDD pmos_lvt 40n 4  ""
nfet N3 0   -480 PG NG NR  VSS nmos_lvt 40n 16 "K = 4"
nfet N4 200 -480 NG NG VSS VSS nmos_lvt 40n 4  "moderate inversion near 5 uA"
res  R1 0   -380 NR VSS 10k "about 5 uA"

# ---------------------------------------------------------------------------
# Temperature compensation
# ---------------------------------------------------------------------------

heading 500 -700 "Temperature compensation"
pfet N5  500  -600 B PG VDD VDD pmos_lvt 40n 1 "quarter of the core current"
nfet N6  500  -480 B A  VSS VSS nmos_lvt 40n 4 "its VGS falls with temperature"
nfet N7  700  -560 C B  A   VSS nmos_lvt 40n 4 "follower puts VGS across R2"
res  R2  700  -460 A VSS 15.7k "VGS/R2 cancels the PTAT slope"
pfet N8  900  -640 C C  VDD VDD pmos_lvt 40n 4 ""
pfet N9  1100 -640 E C  VDD VDD pmos_lvt 40n 4 ""
nfet N10 1100 -520 E E  VSS VSS nmos_lvt 40n 4 ""
note 500 -380 "Each output sums a PTAT share from NG and a VGS/R share from E,"
note 500 -355 "which holds IBIAS within -3 and +5 percent from -40 to 125 C at tt."

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

heading 0 -250 "Outputs"
nfet N11 0   -160 IBIAS_CP  NG VSS VSS nmos_lvt 40n 2 "10 uA with N13"
nfet N12 200 -160 IBIAS_VCO NG VSS VSS nmos_lvt 40n 4 "20 uA with N14"
nfet N13 400 -160 IBIAS_CP  E  VSS VSS nmos_lvt 40n 2 ""
nfet N14 600 -160 IBIAS_VCO E  VSS VSS nmos_lvt 40n 4 ""

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

heading 1400 -700 "Start-up"
pfet N15 1400 -640 SU PWRENB VDD VDD pmos_lvt 80n 1 "weak, long"
pfet N16 1400 -540 X  NG     SU  VDD pmos_lvt 80n 1 "weak, long"
nfet N17 1400 -440 X  NG     VSS VSS nmos_lvt 20n 2 "trips well below NG"
nfet N18 1600 -440 X  PWRENB VSS VSS nmos_lvt 20n 1 ""
nfet N19 1800 -560 PG X      NG  VSS nmos_lvt 20n 1 "kicks the core while NG is low"
note 1400 -360 "X is high only while PWREN is high and the core is off."

# ---------------------------------------------------------------------------
# Power down
# ---------------------------------------------------------------------------

heading 1400 -250 "Power down"
nfet N20 1400 -160 PWRENB PWREN  VSS VSS nmos_lvt 20n 1 ""
pfet N21 1400 -60  PWRENB PWREN  VDD VDD pmos_lvt 20n 1 ""
nfet N22 1600 -160 NG     PWRENB VSS VSS nmos_lvt 20n 1 "all currents off"
pfet N23 1800 -160 PG     PWREN  VDD VDD pmos_lvt 20n 1 ""
nfet N24 2000 -160 B      PWRENB VSS VSS nmos_lvt 20n 1 ""

# ---------------------------------------------------------------------------
# Precharge level
# ---------------------------------------------------------------------------

heading 0 0 "Precharge level"
pfet N25 0   100 VT PWRENB VDD VDD pmos_lvt 20n 4 "off while stopped, so VPRE falls to 0"
res  R3  200 100 VT   VPRE 17.8k "VPRE = 0.36 VDD"
res  R4  200 200 VPRE VSS  10k   "6.4 kOhm source, 3.1 pF settles in 100 ns"

write_sheet [file join $cells kc_bias.sch]
