v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch    RC ladder with two local nets} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -180 -100 0 0 {name=p1 lab=IN}
C {opin.sym} -120 -100 0 0 {name=p2 lab=OUT}
C {iopin.sym} -180 -70 0 0 {name=p3 lab=VSS}
C {res.sym} 0 0 0 0 {name=R1 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=MID}
C {res.sym} 100 0 0 0 {name=R2 value="\{2k*rscale\}" m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=TAP}
C {capa.sym} 200 0 0 0 {name=C1 value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=TAP}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
C {res.sym} 300 0 0 0 {name=R3 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=TAP}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=OUT}
