v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kc_lf.sch    loop filter, series RC with shunt C} -200 -260 0 0 0.4 0.4 {}
T {zero at 2.7 MHz, C1/C2 = 30 with the VCTRL parasitics} -200 -220 0 0 0.25 0.25 {}
T {C2 less about 20 fF of pump, oscillator and wire on VCTRL} 60 -40 0 0 0.2 0.2 {}
C {iopin.sym} -180 -160 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -180 -130 0 0 {name=p2 lab=VC1}
C {iopin.sym} -180 -100 0 0 {name=p3 lab=VSS}
C {res.sym} -60 -60 0 0 {name=R1 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} -60 -90 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} -60 -30 0 0 {name=l2 lab=VC1}
C {capa.sym} -60 60 0 0 {name=C1 value="\{3p*cscale\}" m=1}
C {lab_pin.sym} -60 30 0 0 {name=l3 lab=VC1}
C {lab_pin.sym} -60 90 0 0 {name=l4 lab=VSS}
C {capa.sym} 40 0 0 0 {name=C2 value="\{80f*cscale\}" m=1}
C {lab_pin.sym} 40 -30 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 40 30 0 0 {name=l6 lab=VSS}
