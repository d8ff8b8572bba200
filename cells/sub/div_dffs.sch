v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_dffs.sch    static flip-flop with preset} -200 -320 0 0 0.4 0.4 {}
T {SN low forces Q high whatever CK does.} -200 -250 0 0 0.25 0.25 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -90 0 0 {name=p2 lab=CK}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=SN}
C {opin.sym} -200 -30 0 0 {name=p4 lab=Q}
C {opin.sym} -200 0 0 0 {name=p5 lab=QN}
C {iopin.sym} -200 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p7 lab=VSS}
T {clock side latch} 0 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 40 40 0 0 {name=NP1a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 10 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 20 40 0 0 {name=l2 lab=SN}
C {lab_pin.sym} 60 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 60 40 0 1 {name=l4 lab=VDD}
T {min, runs at the FB rate} 130 32 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 150 0 0 {name=NP1b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 120 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=n4}
C {lab_pin.sym} 60 180 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 60 150 0 1 {name=l8 lab=VDD}
T {min, runs at the FB rate} 130 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 260 0 0 {name=NP1c model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 230 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 20 260 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 60 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 260 0 1 {name=l12 lab=VDD}
T {min, runs at the FB rate} 130 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 370 0 0 {name=NN1a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 340 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 60 400 0 1 {name=l15 lab=stack1_1}
C {lab_pin.sym} 60 370 0 1 {name=l16 lab=VSS}
T {min, runs at the FB rate} 130 362 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 480 0 0 {name=NN1b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 450 0 1 {name=l17 lab=stack1_1}
C {lab_pin.sym} 20 480 0 0 {name=l18 lab=n4}
C {lab_pin.sym} 60 510 0 1 {name=l19 lab=stack1_2}
C {lab_pin.sym} 60 480 0 1 {name=l20 lab=VSS}
T {min, runs at the FB rate} 130 472 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 590 0 0 {name=NN1c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 560 0 1 {name=l21 lab=stack1_2}
C {lab_pin.sym} 20 590 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 60 620 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 60 590 0 1 {name=l24 lab=VSS}
T {min, runs at the FB rate} 130 582 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 700 0 0 {name=NP2a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 670 0 1 {name=l25 lab=n2}
C {lab_pin.sym} 20 700 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 60 730 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 60 700 0 1 {name=l28 lab=VDD}
T {min, runs at the FB rate} 130 692 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 810 0 0 {name=NP2b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 780 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 20 810 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 60 840 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 60 810 0 1 {name=l32 lab=VDD}
T {min, runs at the FB rate} 130 802 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 920 0 0 {name=NN2a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 890 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 20 920 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 60 950 0 1 {name=l35 lab=stack2_1}
C {lab_pin.sym} 60 920 0 1 {name=l36 lab=VSS}
T {min, runs at the FB rate} 130 912 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 1030 0 0 {name=NN2b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 1000 0 1 {name=l37 lab=stack2_1}
C {lab_pin.sym} 20 1030 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 60 1060 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 60 1030 0 1 {name=l40 lab=VSS}
T {min, runs at the FB rate} 130 1022 0 0 0.15 0.15 {}
T {data side latch} 640 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 680 40 0 0 {name=NP3a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 10 0 1 {name=l41 lab=n3}
C {lab_pin.sym} 660 40 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 700 70 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 700 40 0 1 {name=l44 lab=VDD}
T {min, runs at the FB rate} 770 32 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 150 0 0 {name=NP3b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 120 0 1 {name=l45 lab=n3}
C {lab_pin.sym} 660 150 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 700 180 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 700 150 0 1 {name=l48 lab=VDD}
T {min, runs at the FB rate} 770 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 260 0 0 {name=NP3c model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 230 0 1 {name=l49 lab=n3}
C {lab_pin.sym} 660 260 0 0 {name=l50 lab=n4}
C {lab_pin.sym} 700 290 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 700 260 0 1 {name=l52 lab=VDD}
T {min, runs at the FB rate} 770 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 370 0 0 {name=NN3a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 340 0 1 {name=l53 lab=n3}
C {lab_pin.sym} 660 370 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 700 400 0 1 {name=l55 lab=stack3_1}
C {lab_pin.sym} 700 370 0 1 {name=l56 lab=VSS}
T {min, runs at the FB rate} 770 362 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 480 0 0 {name=NN3b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 450 0 1 {name=l57 lab=stack3_1}
C {lab_pin.sym} 660 480 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 700 510 0 1 {name=l59 lab=stack3_2}
C {lab_pin.sym} 700 480 0 1 {name=l60 lab=VSS}
T {min, runs at the FB rate} 770 472 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 590 0 0 {name=NN3c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 560 0 1 {name=l61 lab=stack3_2}
C {lab_pin.sym} 660 590 0 0 {name=l62 lab=n4}
C {lab_pin.sym} 700 620 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 700 590 0 1 {name=l64 lab=VSS}
T {min, runs at the FB rate} 770 582 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 700 0 0 {name=NP4a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 670 0 1 {name=l65 lab=n4}
C {lab_pin.sym} 660 700 0 0 {name=l66 lab=n3}
C {lab_pin.sym} 700 730 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 700 700 0 1 {name=l68 lab=VDD}
T {min, runs at the FB rate} 770 692 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 810 0 0 {name=NP4b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 780 0 1 {name=l69 lab=n4}
C {lab_pin.sym} 660 810 0 0 {name=l70 lab=D}
C {lab_pin.sym} 700 840 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 700 810 0 1 {name=l72 lab=VDD}
T {min, runs at the FB rate} 770 802 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 920 0 0 {name=NN4a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 890 0 1 {name=l73 lab=n4}
C {lab_pin.sym} 660 920 0 0 {name=l74 lab=n3}
C {lab_pin.sym} 700 950 0 1 {name=l75 lab=stack4_1}
C {lab_pin.sym} 700 920 0 1 {name=l76 lab=VSS}
T {min, runs at the FB rate} 770 912 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 1030 0 0 {name=NN4b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 1000 0 1 {name=l77 lab=stack4_1}
C {lab_pin.sym} 660 1030 0 0 {name=l78 lab=D}
C {lab_pin.sym} 700 1060 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 700 1030 0 1 {name=l80 lab=VSS}
T {min, runs at the FB rate} 770 1022 0 0 0.15 0.15 {}
T {output latch} 1280 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1320 40 0 0 {name=NP5a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 10 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 1300 40 0 0 {name=l82 lab=SN}
C {lab_pin.sym} 1340 70 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1340 40 0 1 {name=l84 lab=VDD}
T {min, runs at the FB rate} 1410 32 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 150 0 0 {name=NP5b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 120 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1300 150 0 0 {name=l86 lab=n2}
C {lab_pin.sym} 1340 180 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1340 150 0 1 {name=l88 lab=VDD}
T {min, runs at the FB rate} 1410 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 260 0 0 {name=NP5c model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 230 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 1300 260 0 0 {name=l90 lab=QN}
C {lab_pin.sym} 1340 290 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1340 260 0 1 {name=l92 lab=VDD}
T {min, runs at the FB rate} 1410 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 370 0 0 {name=NN5a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 340 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 1300 370 0 0 {name=l94 lab=SN}
C {lab_pin.sym} 1340 400 0 1 {name=l95 lab=stack5_1}
C {lab_pin.sym} 1340 370 0 1 {name=l96 lab=VSS}
T {min, runs at the FB rate} 1410 362 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 480 0 0 {name=NN5b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 450 0 1 {name=l97 lab=stack5_1}
C {lab_pin.sym} 1300 480 0 0 {name=l98 lab=n2}
C {lab_pin.sym} 1340 510 0 1 {name=l99 lab=stack5_2}
C {lab_pin.sym} 1340 480 0 1 {name=l100 lab=VSS}
T {min, runs at the FB rate} 1410 472 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 590 0 0 {name=NN5c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 560 0 1 {name=l101 lab=stack5_2}
C {lab_pin.sym} 1300 590 0 0 {name=l102 lab=QN}
C {lab_pin.sym} 1340 620 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1340 590 0 1 {name=l104 lab=VSS}
T {min, runs at the FB rate} 1410 582 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 700 0 0 {name=NP6a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 670 0 1 {name=l105 lab=QN}
C {lab_pin.sym} 1300 700 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 1340 730 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1340 700 0 1 {name=l108 lab=VDD}
T {min, runs at the FB rate} 1410 692 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 810 0 0 {name=NP6b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 780 0 1 {name=l109 lab=QN}
C {lab_pin.sym} 1300 810 0 0 {name=l110 lab=n3}
C {lab_pin.sym} 1340 840 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1340 810 0 1 {name=l112 lab=VDD}
T {min, runs at the FB rate} 1410 802 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 920 0 0 {name=NN6a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 890 0 1 {name=l113 lab=QN}
C {lab_pin.sym} 1300 920 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 1340 950 0 1 {name=l115 lab=stack6_1}
C {lab_pin.sym} 1340 920 0 1 {name=l116 lab=VSS}
T {min, runs at the FB rate} 1410 912 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 1030 0 0 {name=NN6b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 1000 0 1 {name=l117 lab=stack6_1}
C {lab_pin.sym} 1300 1030 0 0 {name=l118 lab=n3}
C {lab_pin.sym} 1340 1060 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1340 1030 0 1 {name=l120 lab=VSS}
T {min, runs at the FB rate} 1410 1022 0 0 0.15 0.15 {}
