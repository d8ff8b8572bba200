v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kc_obuf.sch    clock output buffer into 50 fF} -200 -320 0 0 0.4 0.4 {}
T {CKOUT is CKP inverted. CKN carries a copy of the first two stages and of the kc_div clock input, so the ring sees equal loads on CKP and CKN.} -200 -250 0 0 0.25 0.25 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=CKP}
C {ipin.sym} -200 -90 0 0 {name=p2 lab=CKN}
C {opin.sym} -200 -60 0 0 {name=p3 lab=CKOUT}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VSS}
T {output chain} 0 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 40 40 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 10 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 20 40 0 0 {name=l2 lab=CKP}
C {lab_pin.sym} 60 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 60 40 0 1 {name=l4 lab=VDD}
T {nfin 2, sets the CKP load} 130 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 150 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 120 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=CKP}
C {lab_pin.sym} 60 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 150 0 1 {name=l8 lab=VSS}
T {nfin 2, sets the CKP load} 130 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 260 0 0 {name=NP2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 60 230 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 20 260 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 60 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 260 0 1 {name=l12 lab=VDD}
T {nfin 8, taper of 4} 130 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 370 0 0 {name=NN2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 60 340 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 60 400 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 60 370 0 1 {name=l16 lab=VSS}
T {nfin 8, taper of 4} 130 362 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 480 0 0 {name=NP3 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 60 450 0 1 {name=l17 lab=CKOUT}
C {lab_pin.sym} 20 480 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 60 510 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 60 480 0 1 {name=l20 lab=VDD}
T {nfin 32, 50 fF in about 25 ps} 130 472 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 590 0 0 {name=NN3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 60 560 0 1 {name=l21 lab=CKOUT}
C {lab_pin.sym} 20 590 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 60 620 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 60 590 0 1 {name=l24 lab=VSS}
T {nfin 32, 50 fF in about 25 ps} 130 582 0 0 0.15 0.15 {}
T {CKN dummy} 640 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 680 40 0 0 {name=NPd1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 10 0 1 {name=l25 lab=d1}
C {lab_pin.sym} 660 40 0 0 {name=l26 lab=CKN}
C {lab_pin.sym} 700 70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 700 40 0 1 {name=l28 lab=VDD}
T {copy of the first stage} 770 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 150 0 0 {name=NNd1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 120 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 660 150 0 0 {name=l30 lab=CKN}
C {lab_pin.sym} 700 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 700 150 0 1 {name=l32 lab=VSS}
T {copy of the first stage} 770 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 260 0 0 {name=NPd2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 700 230 0 1 {name=l33 lab=d2}
C {lab_pin.sym} 660 260 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 700 290 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 700 260 0 1 {name=l36 lab=VDD}
T {copy of the second stage, so the first sees the same Miller load} 770 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 370 0 0 {name=NNd2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 700 340 0 1 {name=l37 lab=d2}
C {lab_pin.sym} 660 370 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 700 400 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 700 370 0 1 {name=l40 lab=VSS}
T {copy of the second stage, so the first sees the same Miller load} 770 362 0 0 0.15 0.15 {}
T {kc_div clock input copy} 1280 -60 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1320 40 0 0 {name=NPd3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 10 0 1 {name=l41 lab=d3}
C {lab_pin.sym} 1300 40 0 0 {name=l42 lab=CKN}
C {lab_pin.sym} 1340 70 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1340 40 0 1 {name=l44 lab=VDD}
T {copy of the kc_div CK input stage} 1410 32 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 150 0 0 {name=NNd3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 120 0 1 {name=l45 lab=d3}
C {lab_pin.sym} 1300 150 0 0 {name=l46 lab=CKN}
C {lab_pin.sym} 1340 180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1340 150 0 1 {name=l48 lab=VSS}
T {copy of the kc_div CK input stage} 1410 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1320 260 0 0 {name=NPd4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1340 230 0 1 {name=l49 lab=d4}
C {lab_pin.sym} 1300 260 0 0 {name=l50 lab=d3}
C {lab_pin.sym} 1340 290 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1340 260 0 1 {name=l52 lab=VDD}
T {copy of the kc_div second clock stage} 1410 252 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 370 0 0 {name=NNd4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1340 340 0 1 {name=l53 lab=d4}
C {lab_pin.sym} 1300 370 0 0 {name=l54 lab=d3}
C {lab_pin.sym} 1340 400 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1340 370 0 1 {name=l56 lab=VSS}
T {copy of the kc_div second clock stage} 1410 362 0 0 0.15 0.15 {}
