v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_latch.sch    transparent latch with preset} -200 -320 0 0 0.4 0.4 {}
T {Q follows D while G is high. SN low forces Q high.} -200 -250 0 0 0.25 0.25 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -90 0 0 {name=p2 lab=G}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=SN}
C {opin.sym} -200 -30 0 0 {name=p4 lab=Q}
C {opin.sym} -200 0 0 0 {name=p5 lab=QN}
C {iopin.sym} -200 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p7 lab=VSS}
T {gated inputs} 0 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 40 40 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 10 0 1 {name=l1 lab=db}
C {lab_pin.sym} 20 40 0 0 {name=l2 lab=D}
C {lab_pin.sym} 60 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 60 40 0 1 {name=l4 lab=VDD}
T {min, static input} 130 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 150 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 120 0 1 {name=l5 lab=db}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=D}
C {lab_pin.sym} 60 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 150 0 1 {name=l8 lab=VSS}
T {min, static input} 130 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 260 0 0 {name=NP2a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 230 0 1 {name=l9 lab=pass_high}
C {lab_pin.sym} 20 260 0 0 {name=l10 lab=D}
C {lab_pin.sym} 60 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 260 0 1 {name=l12 lab=VDD}
T {min, runs at the FB rate} 130 252 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 370 0 0 {name=NP2b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 340 0 1 {name=l13 lab=pass_high}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=G}
C {lab_pin.sym} 60 400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 60 370 0 1 {name=l16 lab=VDD}
T {min, runs at the FB rate} 130 362 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 480 0 0 {name=NN2a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 450 0 1 {name=l17 lab=pass_high}
C {lab_pin.sym} 20 480 0 0 {name=l18 lab=D}
C {lab_pin.sym} 60 510 0 1 {name=l19 lab=stack2_1}
C {lab_pin.sym} 60 480 0 1 {name=l20 lab=VSS}
T {min, runs at the FB rate} 130 472 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 590 0 0 {name=NN2b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 560 0 1 {name=l21 lab=stack2_1}
C {lab_pin.sym} 20 590 0 0 {name=l22 lab=G}
C {lab_pin.sym} 60 620 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 60 590 0 1 {name=l24 lab=VSS}
T {min, runs at the FB rate} 130 582 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 700 0 0 {name=NP3a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 670 0 1 {name=l25 lab=pass_low}
C {lab_pin.sym} 20 700 0 0 {name=l26 lab=db}
C {lab_pin.sym} 60 730 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 60 700 0 1 {name=l28 lab=VDD}
T {min, runs at the FB rate} 130 692 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 810 0 0 {name=NP3b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 780 0 1 {name=l29 lab=pass_low}
C {lab_pin.sym} 20 810 0 0 {name=l30 lab=G}
C {lab_pin.sym} 60 840 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 60 810 0 1 {name=l32 lab=VDD}
T {min, runs at the FB rate} 130 802 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 920 0 0 {name=NN3a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 890 0 1 {name=l33 lab=pass_low}
C {lab_pin.sym} 20 920 0 0 {name=l34 lab=db}
C {lab_pin.sym} 60 950 0 1 {name=l35 lab=stack3_1}
C {lab_pin.sym} 60 920 0 1 {name=l36 lab=VSS}
T {min, runs at the FB rate} 130 912 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 1030 0 0 {name=NN3b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 1000 0 1 {name=l37 lab=stack3_1}
C {lab_pin.sym} 20 1030 0 0 {name=l38 lab=G}
C {lab_pin.sym} 60 1060 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 60 1030 0 1 {name=l40 lab=VSS}
T {min, runs at the FB rate} 130 1022 0 0 0.15 0.15 {}
T {storage} 640 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 680 40 0 0 {name=NP4a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 10 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 660 40 0 0 {name=l42 lab=pass_high}
C {lab_pin.sym} 700 70 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 700 40 0 1 {name=l44 lab=VDD}
T {min, runs at the FB rate} 770 32 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 150 0 0 {name=NP4b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 120 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 660 150 0 0 {name=l46 lab=QN}
C {lab_pin.sym} 700 180 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 700 150 0 1 {name=l48 lab=VDD}
T {min, runs at the FB rate} 770 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 260 0 0 {name=NP4c model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 230 0 1 {name=l49 lab=Q}
C {lab_pin.sym} 660 260 0 0 {name=l50 lab=SN}
C {lab_pin.sym} 700 290 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 700 260 0 1 {name=l52 lab=VDD}
T {min, runs at the FB rate} 770 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 370 0 0 {name=NN4a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 340 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 660 370 0 0 {name=l54 lab=pass_high}
C {lab_pin.sym} 700 400 0 1 {name=l55 lab=stack4_1}
C {lab_pin.sym} 700 370 0 1 {name=l56 lab=VSS}
T {min, runs at the FB rate} 770 362 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 480 0 0 {name=NN4b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 450 0 1 {name=l57 lab=stack4_1}
C {lab_pin.sym} 660 480 0 0 {name=l58 lab=QN}
C {lab_pin.sym} 700 510 0 1 {name=l59 lab=stack4_2}
C {lab_pin.sym} 700 480 0 1 {name=l60 lab=VSS}
T {min, runs at the FB rate} 770 472 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 590 0 0 {name=NN4c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 560 0 1 {name=l61 lab=stack4_2}
C {lab_pin.sym} 660 590 0 0 {name=l62 lab=SN}
C {lab_pin.sym} 700 620 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 700 590 0 1 {name=l64 lab=VSS}
T {min, runs at the FB rate} 770 582 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 700 0 0 {name=NP5a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 670 0 1 {name=l65 lab=QN}
C {lab_pin.sym} 660 700 0 0 {name=l66 lab=pass_low}
C {lab_pin.sym} 700 730 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 700 700 0 1 {name=l68 lab=VDD}
T {min, runs at the FB rate} 770 692 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 810 0 0 {name=NP5b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 780 0 1 {name=l69 lab=QN}
C {lab_pin.sym} 660 810 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 700 840 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 700 810 0 1 {name=l72 lab=VDD}
T {min, runs at the FB rate} 770 802 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 920 0 0 {name=NN5a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 890 0 1 {name=l73 lab=QN}
C {lab_pin.sym} 660 920 0 0 {name=l74 lab=pass_low}
C {lab_pin.sym} 700 950 0 1 {name=l75 lab=stack5_1}
C {lab_pin.sym} 700 920 0 1 {name=l76 lab=VSS}
T {min, runs at the FB rate} 770 912 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 1030 0 0 {name=NN5b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 1000 0 1 {name=l77 lab=stack5_1}
C {lab_pin.sym} 660 1030 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 700 1060 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 700 1030 0 1 {name=l80 lab=VSS}
T {min, runs at the FB rate} 770 1022 0 0 0.15 0.15 {}
