v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kc_tsel.sch    test pump pulse select: TP = UPSS at TSEL 1, T0P at TSEL 0} -60 -420 0 0 0.4 0.4 {}
C {ipin.sym} 50 -330 0 0 {name=p1 lab=UPSS}
C {ipin.sym} 160 -330 0 0 {name=p2 lab=T0P}
C {ipin.sym} 270 -330 0 0 {name=p3 lab=TSEL}
C {opin.sym} 380 -330 0 0 {name=p4 lab=TP}
C {iopin.sym} 490 -330 0 0 {name=p5 lab=VDD}
C {iopin.sym} 600 -330 0 0 {name=p6 lab=VSS}
T {Select} -60 -135 0 0 0.3 0.3 {}
T {nfin 1, select complement} -30 -75 0 0 0.16 0.16 {}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tsel_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TSEL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {devices/nfet.sym} 80 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=tsel_b}
C {lab_pin.sym} 60 0 0 0 {name=l6 lab=TSEL}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 100 0 0 0 {name=l8 lab=VSS}
T {nfin 2, UPSS path (TSEL 1)} 130 -75 0 0 0.16 0.16 {}
C {devices/pfet.sym} 160 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 -30 0 0 {name=l9 lab=shot_path_b}
C {lab_pin.sym} 140 0 0 0 {name=l10 lab=UPSS}
C {lab_pin.sym} 180 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=VDD}
C {devices/pfet.sym} 240 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 -30 0 0 {name=l13 lab=shot_path_b}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=TSEL}
C {lab_pin.sym} 260 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l16 lab=VDD}
C {devices/nfet.sym} 320 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l17 lab=shot_path_b}
C {lab_pin.sym} 300 0 0 0 {name=l18 lab=UPSS}
C {lab_pin.sym} 340 30 0 0 {name=l19 lab=shot_path_b_stack}
C {lab_pin.sym} 340 0 0 0 {name=l20 lab=VSS}
C {devices/nfet.sym} 400 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=shot_path_b_stack}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=TSEL}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VSS}
T {nfin 2, T0P path (TSEL 0), same gate} 450 -75 0 0 0.16 0.16 {}
C {devices/pfet.sym} 480 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=period_path_b}
C {lab_pin.sym} 460 0 0 0 {name=l26 lab=T0P}
C {lab_pin.sym} 500 30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l28 lab=VDD}
C {devices/pfet.sym} 560 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 -30 0 0 {name=l29 lab=period_path_b}
C {lab_pin.sym} 540 0 0 0 {name=l30 lab=tsel_b}
C {lab_pin.sym} 580 30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=VDD}
C {devices/nfet.sym} 640 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 -30 0 0 {name=l33 lab=period_path_b}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=T0P}
C {lab_pin.sym} 660 30 0 0 {name=l35 lab=period_path_b_stack}
C {lab_pin.sym} 660 0 0 0 {name=l36 lab=VSS}
C {devices/nfet.sym} 720 0 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l37 lab=period_path_b_stack}
C {lab_pin.sym} 700 0 0 0 {name=l38 lab=tsel_b}
C {lab_pin.sym} 740 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l40 lab=VSS}
T {Output} -60 65 0 0 0.3 0.3 {}
T {nfin 3, 2 fF test pump switch} -30 125 0 0 0.16 0.16 {}
C {devices/pfet.sym} 0 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=TP}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=shot_path_b}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=VDD}
C {devices/pfet.sym} 80 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 100 170 0 0 {name=l45 lab=TP}
C {lab_pin.sym} 60 200 0 0 {name=l46 lab=period_path_b}
C {lab_pin.sym} 100 230 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 100 200 0 0 {name=l48 lab=VDD}
C {devices/nfet.sym} 160 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 180 170 0 0 {name=l49 lab=TP}
C {lab_pin.sym} 140 200 0 0 {name=l50 lab=shot_path_b}
C {lab_pin.sym} 180 230 0 0 {name=l51 lab=TP_stack}
C {lab_pin.sym} 180 200 0 0 {name=l52 lab=VSS}
C {devices/nfet.sym} 240 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 260 170 0 0 {name=l53 lab=TP_stack}
C {lab_pin.sym} 220 200 0 0 {name=l54 lab=period_path_b}
C {lab_pin.sym} 260 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 260 200 0 0 {name=l56 lab=VSS}
