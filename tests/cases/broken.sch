v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {broken.sch    resistor drawn with a symbol that does not exist} -200 -160 0 0 0.4 0.4 {}
C {ipin.sym} -180 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} -180 -70 0 0 {name=p2 lab=VSS}
C {nokit_res.sym} 0 0 0 0 {name=R1 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
