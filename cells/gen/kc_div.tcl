#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# kc_div.tcl    divider and flip-flop schematics
# ---------------------------------------------------------------------------
# usage: tclsh cells/gen/kc_div.tcl ?FOLDER?
# Writes kc_div.sch and sub/div_* into FOLDER, by default cells/.

set here [file dirname [file normalize [info script]]]
set cells [expr {$argc > 0 ? [lindex $argv 0] : [file dirname $here]}]
set generator [file tail [info script]]
source [file join $here sheet.tcl]
file mkdir [file join $cells sub]

# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

set outputs {{Q out} {QN out} {VDD inout} {VSS inout}}
write_symbol [file join $cells sub div_tspc.sym]  {{D in} {CK in}}         $outputs
write_symbol [file join $cells sub div_dff.sym]   {{D in} {CK in}}         $outputs
write_symbol [file join $cells sub div_dffs.sym]  {{D in} {CK in} {SN in}} $outputs
write_symbol [file join $cells sub div_latch.sym] {{D in} {G in} {SN in}}  $outputs

# ---------------------------------------------------------------------------
# TSPC flip-flop
# ---------------------------------------------------------------------------

reset_sheet
foreach p {{ipin D} {ipin CK} {opin Q} {opin QN} {iopin VDD} {iopin VSS}} { port {*}$p }

group "input latch"
dev P1 p a D  VDD VDD 2 "nfin 2, series pair"
dev P2 p X CK a   VDD 2 "nfin 2, series pair"
dev N1 n X D  VSS VSS 1 "min, pulls X low"

group "precharge stage"
dev P3 p Y CK VDD VDD 2 "nfin 2, precharge"
dev N2 n Y X  b   VSS 3 "nfin 3, discharges Y ahead of QB"
dev N3 n b CK VSS VSS 3 "nfin 3, discharges Y ahead of QB"

group "output latch"
dev P4 p QB Y  VDD VDD 2 "nfin 2"
dev N4 n QB Y  c   VSS 2 "nfin 2, weaker than N2 N3 to keep the glitch small"
dev N5 n c  CK VSS VSS 2 "nfin 2, weaker than N2 N3 to keep the glitch small"

group "static outputs"
inv 6 QB Q  2 2 "nfin 2, filters the QB glitch"
inv 7 Q  QN 2 2 "nfin 2"

write_sheet [file join $cells sub div_tspc.sch] "div_tspc.sch    TSPC flip-flop, rising edge" {
    "QB dips when CK rises with D low, so only the buffered Q and QN leave the cell."
}

# ---------------------------------------------------------------------------
# Static flip-flop
# ---------------------------------------------------------------------------

reset_sheet
foreach p {{ipin D} {ipin CK} {opin Q} {opin QN} {iopin VDD} {iopin VSS}} { port {*}$p }

group "local clocks"
inv 1 CK  ckb 2 2 "nfin 2, local clock"
inv 2 ckb cki 2 2 "nfin 2, local clock"

group "master"
tgate 3  D  m  ckb cki 2 "nfin 2 pass gate"
inv   4  m  mb 2   2     "nfin 2"
inv   5  mb mf 1   1     "min, keeper"
tgate 6  mf m  cki ckb 1 "min, keeper gate"

group "slave"
tgate 7  mb sb cki ckb 2 "nfin 2 pass gate"
inv   8  sb s  2   2     "nfin 2"
inv   9  s  sf 1   1     "min, keeper"
tgate 10 sf sb ckb cki 1 "min, keeper gate"

group "outputs"
inv 11 sb Q  2 2 "nfin 2, output"
inv 12 s  QN 2 2 "nfin 2, output"

write_sheet [file join $cells sub div_dff.sch] "div_dff.sch    static flip-flop, rising edge" {}

# ---------------------------------------------------------------------------
# Static flip-flop with preset
# ---------------------------------------------------------------------------

reset_sheet
foreach p {{ipin D} {ipin CK} {ipin SN} {opin Q} {opin QN} {iopin VDD} {iopin VSS}} { port {*}$p }

group "clock side latch"
nand3 1 SN n4 n2 n1 1 1 "min, runs at the FB rate"
nand2 2 n1 CK n2    1 1 "min, runs at the FB rate"

group "data side latch"
nand3 3 n2 CK n4 n3 1 1 "min, runs at the FB rate"
nand2 4 n3 D  n4    1 1 "min, runs at the FB rate"

group "output latch"
nand3 5 SN n2 QN Q  1 1 "min, runs at the FB rate"
nand2 6 Q  n3 QN    1 1 "min, runs at the FB rate"

write_sheet [file join $cells sub div_dffs.sch] "div_dffs.sch    static flip-flop with preset" {
    "SN low forces Q high whatever CK does."
}

# ---------------------------------------------------------------------------
# Latch with preset
# ---------------------------------------------------------------------------

reset_sheet
foreach p {{ipin D} {ipin G} {ipin SN} {opin Q} {opin QN} {iopin VDD} {iopin VSS}} { port {*}$p }

group "gated inputs"
inv   1 D  db                1 1 "min, static input"
nand2 2 D  G  pass_high      1 1 "min, runs at the FB rate"
nand2 3 db G  pass_low       1 1 "min, runs at the FB rate"

group "storage"
nand3 4 pass_high QN SN Q    1 1 "min, runs at the FB rate"
nand2 5 pass_low  Q  QN      1 1 "min, runs at the FB rate"

write_sheet [file join $cells sub div_latch.sch] "div_latch.sch    transparent latch with preset" {
    "Q follows D while G is high. SN low forces Q high."
}

# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

reset_sheet
foreach p {{ipin CK} {ipin P3} {ipin P2} {ipin P1} {ipin P0} {ipin S} {ipin RSTN} {ipin TDEL} {ipin T0ARM}
           {opin FB} {opin T0P} {iopin VDD} {iopin VSS}} { port {*}$p }

group "clock buffer"
inv ck1 CK  ckb 2 2 "nfin 2, sets the CK input load"
inv ck2 ckb cki 4 4 "nfin 4, drives four flip-flops"

group "2/3 prescaler"
aoi21 pre  b mc a da 2 2 "nfin 2, inside the 6 GHz loop"
sub   xa   sub/div_tspc.sym {D da CK cki Q a QN a_n VDD VDD VSS VSS} "prescaler state a"
sub   xb   sub/div_tspc.sym {D a  CK cki Q b QN b_n VDD VDD VSS VSS} "prescaler state b"
inv   pck1 a    pckb 2 2 "nfin 2"
inv   pck2 pckb pck  3 3 "nfin 3, clocks six flip-flops"

group "program counter"
sub xc0 sub/div_tspc.sym {D dc0 CK pck Q c0b QN c0  VDD VDD VSS VSS} "holds the complement of C0"
sub xc1 sub/div_tspc.sym {D dc1 CK pck Q c1b QN c1  VDD VDD VSS VSS} "holds the complement of C1"
sub xc2 sub/div_tspc.sym {D dc2 CK pck Q c2b QN c2  VDD VDD VSS VSS} "holds the complement of C2"
sub xc3 sub/div_tspc.sym {D dc3 CK pck Q c3b QN c3  VDD VDD VSS VSS} "holds the complement of C3"
sub xtc sub/div_tspc.sym {D dtc CK pck Q tcb QN tc  VDD VDD VSS VSS} "terminal count, C = 1"
sub xw  sub/div_tspc.sym {D dw  CK pck Q w   QN w_n VDD VDD VSS VSS} "FB window, C = 3 to 1"

group "load and swallow"
inv  rst RSTN rstb     1 1 "min, static"
nor2 ldb tc   rstb ldb 1 1 "min, half the prescaler rate"
inv  ld  ldb  ld       2 2 "nfin 2, four mux loads"
inv  sw  S    s_n      1 1 "min, static"
nor2 mc  s_n  tcb  mc  2 2 "nfin 2, mode control"

group "down count"
aoi22 m0  ld  P0  ldb c0b dc0 1 1 "min, half the prescaler rate"
aoi22 x1  c1  c0b c1b c0  x1  1 1 "min, XNOR"
aoi22 m1  ld  P1  ldb x1  dc1 1 1 "min, half the prescaler rate"
nand2 o1  c1b c0b o1          1 1 "min"
nor2  o1n c1  c0  o1b         1 1 "min"
aoi22 x2  c2  o1b c2b o1  x2  1 1 "min, XNOR"
aoi22 m2  ld  P2  ldb x2  dc2 1 1 "min, half the prescaler rate"

group "down count, MSB"
nand3 o2  c2b c1b c0b o2      1 1 "min"
nor3  o2n c2  c1  c0  o2b     1 1 "min"
aoi22 x3  c3  o2b c3b o2  x3  1 1 "min, XNOR"
aoi22 m3  ld  P3  ldb x3  dc3 1 1 "min, half the prescaler rate"

group "state decode"
nor2  z32 c3  c2  z32     1 1 "min"
nor2  q10 c1b c0  q10     1 1 "min"
nand3 tc  ldb z32 q10 dtc 1 1 "min, next C = 1"
nor2  t1  c2  c1b t1      1 1 "min"
nor3  t2  c2b c1  c0  t2  1 1 "min"
nor2  u   t1  t2  u       1 1 "min"
nor3  w   ld  c3  u   dw  1 1 "min, next C = 3 to 1"

group "retiming"
sub   xr1    sub/div_dff.sym   {D w CK cki Q r1 QN r1b VDD VDD VSS VSS} "FB retimed once"
sub   xr2    sub/div_dff.sym   {D r1 CK cki Q r2 QN r2b VDD VDD VSS VSS} "FB retimed twice"
sub   xtd    sub/div_latch.sym {D TDEL G armopen SN VDD Q tdel_held QN tdel_heldb VDD VDD VSS VSS} "TDEL taken while R1 and R2 are low"
inv   r1load r1  r1dummy                     4 2 "copy of the T0P gate input on R2, so both mux inputs carry the same load"
aoi22 fb     r1  tdel_heldb r2 tdel_held fbb 2 2 "nfin 2, both data inputs on top of their stacks"
inv   fbo    fbb FB                          4 4 "nfin 4, drives the PFD and the FB counter"

group "T0 pulse"
nor3  t0   r1b  r2    enb T0P 4 2 "pmos nfin 4 against nmos 2 balances the two edges of T0P"
inv   ack  r2b  armck         1 1 "min, FB rate"
nor2  open r1   r2    armopen 1 1 "min, high while FB and R2 are low"
sub   xa1  sub/div_latch.sym {D T0ARM G armopen SN RSTN Q arm1 QN arm1b VDD VDD VSS VSS} "T0ARM taken while FB is low"
sub   xa2  sub/div_dffs.sym  {D arm1 CK armck SN RSTN Q arm2 QN arm2b VDD VDD VSS VSS} "T0ARM one FB cycle later"
nand2 en   arm1 arm2b enb     1 1 "min, changes only while R2 is high"

write_sheet [file join $cells kc_div.sch] "kc_div.sch    pulse-swallow divider, N = 2P + S" {
    "The prescaler divides by 3 in the counter cycle with C = 1 when S is set."
    "RSTN acts through the counter load, so CK must run for it to take effect."
    "TDEL passes a latch that is open only while R1 and R2 are low, so the FB mux never switches between unequal inputs."
    "The arm latch shares that window, so the enable never changes inside a T0P pulse."
}
