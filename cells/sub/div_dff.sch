v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_dff.sch    static flip-flop, rising edge} -200 -320 0 0 0.4 0.4 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -90 0 0 {name=p2 lab=CK}
C {opin.sym} -200 -60 0 0 {name=p3 lab=Q}
C {opin.sym} -200 -30 0 0 {name=p4 lab=QN}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p6 lab=VSS}
T {local clocks} 0 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 40 40 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 10 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 20 40 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 60 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 60 40 0 1 {name=l4 lab=VDD}
T {nfin 2, local clock} 130 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 150 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 120 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 60 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 150 0 1 {name=l8 lab=VSS}
T {nfin 2, local clock} 130 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 260 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 230 0 1 {name=l9 lab=cki}
C {lab_pin.sym} 20 260 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 60 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 260 0 1 {name=l12 lab=VDD}
T {nfin 2, local clock} 130 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 370 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 340 0 1 {name=l13 lab=cki}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 60 400 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 60 370 0 1 {name=l16 lab=VSS}
T {nfin 2, local clock} 130 362 0 0 0.15 0.15 {}
T {master} 640 -60 0 0 0.3 0.3 {}
C {devices/nfet.sym} 680 40 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 10 0 1 {name=l17 lab=m}
C {lab_pin.sym} 660 40 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 700 70 0 1 {name=l19 lab=D}
C {lab_pin.sym} 700 40 0 1 {name=l20 lab=VSS}
T {nfin 2 pass gate} 770 32 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 150 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 120 0 1 {name=l21 lab=m}
C {lab_pin.sym} 660 150 0 0 {name=l22 lab=cki}
C {lab_pin.sym} 700 180 0 1 {name=l23 lab=D}
C {lab_pin.sym} 700 150 0 1 {name=l24 lab=VDD}
T {nfin 2 pass gate} 770 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 260 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 230 0 1 {name=l25 lab=mb}
C {lab_pin.sym} 660 260 0 0 {name=l26 lab=m}
C {lab_pin.sym} 700 290 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 700 260 0 1 {name=l28 lab=VDD}
T {nfin 2} 770 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 370 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 340 0 1 {name=l29 lab=mb}
C {lab_pin.sym} 660 370 0 0 {name=l30 lab=m}
C {lab_pin.sym} 700 400 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 700 370 0 1 {name=l32 lab=VSS}
T {nfin 2} 770 362 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 480 0 0 {name=NP5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 450 0 1 {name=l33 lab=mf}
C {lab_pin.sym} 660 480 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 700 510 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 700 480 0 1 {name=l36 lab=VDD}
T {min, keeper} 770 472 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 590 0 0 {name=NN5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 560 0 1 {name=l37 lab=mf}
C {lab_pin.sym} 660 590 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 700 620 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 590 0 1 {name=l40 lab=VSS}
T {min, keeper} 770 582 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 700 0 0 {name=NN6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 670 0 1 {name=l41 lab=m}
C {lab_pin.sym} 660 700 0 0 {name=l42 lab=cki}
C {lab_pin.sym} 700 730 0 1 {name=l43 lab=mf}
C {lab_pin.sym} 700 700 0 1 {name=l44 lab=VSS}
T {min, keeper gate} 770 692 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 810 0 0 {name=NP6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 780 0 1 {name=l45 lab=m}
C {lab_pin.sym} 660 810 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 700 840 0 1 {name=l47 lab=mf}
C {lab_pin.sym} 700 810 0 1 {name=l48 lab=VDD}
T {min, keeper gate} 770 802 0 0 0.15 0.15 {}
T {slave} 1280 -60 0 0 0.3 0.3 {}
C {devices/nfet.sym} 1320 40 0 0 {name=NN7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 10 0 1 {name=l49 lab=sb}
C {lab_pin.sym} 1300 40 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 1340 70 0 1 {name=l51 lab=mb}
C {lab_pin.sym} 1340 40 0 1 {name=l52 lab=VSS}
T {nfin 2 pass gate} 1410 32 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 150 0 0 {name=NP7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 120 0 1 {name=l53 lab=sb}
C {lab_pin.sym} 1300 150 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1340 180 0 1 {name=l55 lab=mb}
C {lab_pin.sym} 1340 150 0 1 {name=l56 lab=VDD}
T {nfin 2 pass gate} 1410 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 260 0 0 {name=NP8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 230 0 1 {name=l57 lab=s}
C {lab_pin.sym} 1300 260 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 1340 290 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1340 260 0 1 {name=l60 lab=VDD}
T {nfin 2} 1410 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 370 0 0 {name=NN8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 340 0 1 {name=l61 lab=s}
C {lab_pin.sym} 1300 370 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 1340 400 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1340 370 0 1 {name=l64 lab=VSS}
T {nfin 2} 1410 362 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 480 0 0 {name=NP9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 450 0 1 {name=l65 lab=sf}
C {lab_pin.sym} 1300 480 0 0 {name=l66 lab=s}
C {lab_pin.sym} 1340 510 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1340 480 0 1 {name=l68 lab=VDD}
T {min, keeper} 1410 472 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 590 0 0 {name=NN9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 560 0 1 {name=l69 lab=sf}
C {lab_pin.sym} 1300 590 0 0 {name=l70 lab=s}
C {lab_pin.sym} 1340 620 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1340 590 0 1 {name=l72 lab=VSS}
T {min, keeper} 1410 582 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 700 0 0 {name=NN10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 670 0 1 {name=l73 lab=sb}
C {lab_pin.sym} 1300 700 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1340 730 0 1 {name=l75 lab=sf}
C {lab_pin.sym} 1340 700 0 1 {name=l76 lab=VSS}
T {min, keeper gate} 1410 692 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 810 0 0 {name=NP10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 780 0 1 {name=l77 lab=sb}
C {lab_pin.sym} 1300 810 0 0 {name=l78 lab=cki}
C {lab_pin.sym} 1340 840 0 1 {name=l79 lab=sf}
C {lab_pin.sym} 1340 810 0 1 {name=l80 lab=VDD}
T {min, keeper gate} 1410 802 0 0 0.15 0.15 {}
T {outputs} 1920 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1960 40 0 0 {name=NP11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1980 10 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 1940 40 0 0 {name=l82 lab=sb}
C {lab_pin.sym} 1980 70 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1980 40 0 1 {name=l84 lab=VDD}
T {nfin 2, output} 2050 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 150 0 0 {name=NN11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1980 120 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1940 150 0 0 {name=l86 lab=sb}
C {lab_pin.sym} 1980 180 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1980 150 0 1 {name=l88 lab=VSS}
T {nfin 2, output} 2050 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1960 260 0 0 {name=NP12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1980 230 0 1 {name=l89 lab=QN}
C {lab_pin.sym} 1940 260 0 0 {name=l90 lab=s}
C {lab_pin.sym} 1980 290 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1980 260 0 1 {name=l92 lab=VDD}
T {nfin 2, output} 2050 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 370 0 0 {name=NN12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1980 340 0 1 {name=l93 lab=QN}
C {lab_pin.sym} 1940 370 0 0 {name=l94 lab=s}
C {lab_pin.sym} 1980 400 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1980 370 0 1 {name=l96 lab=VSS}
T {nfin 2, output} 2050 362 0 0 0.15 0.15 {}
