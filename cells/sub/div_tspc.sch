v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_tspc.sch    TSPC flip-flop, rising edge} -200 -320 0 0 0.4 0.4 {}
T {QB dips when CK rises with D low, so only the buffered Q and QN leave the cell.} -200 -250 0 0 0.25 0.25 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -90 0 0 {name=p2 lab=CK}
C {opin.sym} -200 -60 0 0 {name=p3 lab=Q}
C {opin.sym} -200 -30 0 0 {name=p4 lab=QN}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p6 lab=VSS}
T {input latch} 0 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 40 40 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 10 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 40 0 0 {name=l2 lab=D}
C {lab_pin.sym} 60 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 60 40 0 1 {name=l4 lab=VDD}
T {nfin 2, series pair} 130 32 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 150 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 120 0 1 {name=l5 lab=X}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 60 180 0 1 {name=l7 lab=a}
C {lab_pin.sym} 60 150 0 1 {name=l8 lab=VDD}
T {nfin 2, series pair} 130 142 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 260 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 230 0 1 {name=l9 lab=X}
C {lab_pin.sym} 20 260 0 0 {name=l10 lab=D}
C {lab_pin.sym} 60 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 60 260 0 1 {name=l12 lab=VSS}
T {min, pulls X low} 130 252 0 0 0.15 0.15 {}
T {precharge stage} 640 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 680 40 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 10 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 660 40 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 700 70 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 700 40 0 1 {name=l16 lab=VDD}
T {nfin 2, precharge} 770 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 150 0 0 {name=NN2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 120 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 660 150 0 0 {name=l18 lab=X}
C {lab_pin.sym} 700 180 0 1 {name=l19 lab=b}
C {lab_pin.sym} 700 150 0 1 {name=l20 lab=VSS}
T {nfin 3, discharges Y ahead of QB} 770 142 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 260 0 0 {name=NN3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 230 0 1 {name=l21 lab=b}
C {lab_pin.sym} 660 260 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 700 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 700 260 0 1 {name=l24 lab=VSS}
T {nfin 3, discharges Y ahead of QB} 770 252 0 0 0.15 0.15 {}
T {output latch} 1280 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1320 40 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 10 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 1300 40 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 1340 70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1340 40 0 1 {name=l28 lab=VDD}
T {nfin 2} 1410 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 150 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 120 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 1300 150 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 1340 180 0 1 {name=l31 lab=c}
C {lab_pin.sym} 1340 150 0 1 {name=l32 lab=VSS}
T {nfin 2, weaker than N2 N3 to keep the glitch small} 1410 142 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 260 0 0 {name=NN5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 230 0 1 {name=l33 lab=c}
C {lab_pin.sym} 1300 260 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 1340 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1340 260 0 1 {name=l36 lab=VSS}
T {nfin 2, weaker than N2 N3 to keep the glitch small} 1410 252 0 0 0.15 0.15 {}
T {static outputs} 1920 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1960 40 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1980 10 0 1 {name=l37 lab=Q}
C {lab_pin.sym} 1940 40 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 1980 70 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1980 40 0 1 {name=l40 lab=VDD}
T {nfin 2, filters the QB glitch} 2050 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 150 0 0 {name=NN6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1980 120 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 1940 150 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 1980 180 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1980 150 0 1 {name=l44 lab=VSS}
T {nfin 2, filters the QB glitch} 2050 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1960 260 0 0 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1980 230 0 1 {name=l45 lab=QN}
C {lab_pin.sym} 1940 260 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 1980 290 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1980 260 0 1 {name=l48 lab=VDD}
T {nfin 2} 2050 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 370 0 0 {name=NN7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1980 340 0 1 {name=l49 lab=QN}
C {lab_pin.sym} 1940 370 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 1980 400 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1980 370 0 1 {name=l52 lab=VSS}
T {nfin 2} 2050 362 0 0 0.15 0.15 {}
