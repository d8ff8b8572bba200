v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kc_bias.sch    bias currents and precharge level} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -380 -600 0 0 {name=p1 lab=PWREN}
C {iopin.sym} -380 -570 0 0 {name=p2 lab=IBIAS_CP}
C {iopin.sym} -380 -540 0 0 {name=p3 lab=IBIAS_VCO}
C {opin.sym} -380 -510 0 0 {name=p4 lab=VPRE}
C {iopin.sym} -380 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -380 -450 0 0 {name=p6 lab=VSS}
T {Core, PTAT} 0 -700 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 -600 0 0 {name=N1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=PG}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
T {2x min length, mirror accuracy} 40 -610 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 -600 0 0 {name=N2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 220 -630 0 0 {name=l5 lab=NG}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 220 -570 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -600 0 0 {name=l8 lab=VDD}
C {devices/nfet.sym} 0 -480 0 0 {name=N3 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 20 -510 0 0 {name=l9 lab=PG}
C {lab_pin.sym} -20 -480 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 20 -450 0 0 {name=l11 lab=NR}
C {lab_pin.sym} 20 -480 0 0 {name=l12 lab=VSS}
T {K = 4} 40 -490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 -480 0 0 {name=N4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 220 -510 0 0 {name=l13 lab=NG}
C {lab_pin.sym} 180 -480 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 220 -450 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -480 0 0 {name=l16 lab=VSS}
T {moderate inversion near 5 uA} 240 -490 0 0 0.2 0.2 {}
C {res.sym} 0 -380 0 0 {name=R1 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 0 -410 0 0 {name=l17 lab=NR}
C {lab_pin.sym} 0 -350 0 0 {name=l18 lab=VSS}
T {about 5 uA} 20 -390 0 0 0.2 0.2 {}
T {Temperature compensation} 500 -700 0 0 0.3 0.3 {}
C {devices/pfet.sym} 500 -600 0 0 {name=N5 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 520 -630 0 0 {name=l19 lab=B}
C {lab_pin.sym} 480 -600 0 0 {name=l20 lab=PG}
C {lab_pin.sym} 520 -570 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 520 -600 0 0 {name=l22 lab=VDD}
T {quarter of the core current} 540 -610 0 0 0.2 0.2 {}
C {devices/nfet.sym} 500 -480 0 0 {name=N6 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 520 -510 0 0 {name=l23 lab=B}
C {lab_pin.sym} 480 -480 0 0 {name=l24 lab=A}
C {lab_pin.sym} 520 -450 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 520 -480 0 0 {name=l26 lab=VSS}
T {its VGS falls with temperature} 540 -490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 700 -560 0 0 {name=N7 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 720 -590 0 0 {name=l27 lab=C}
C {lab_pin.sym} 680 -560 0 0 {name=l28 lab=B}
C {lab_pin.sym} 720 -530 0 0 {name=l29 lab=A}
C {lab_pin.sym} 720 -560 0 0 {name=l30 lab=VSS}
T {follower puts VGS across R2} 740 -570 0 0 0.2 0.2 {}
C {res.sym} 700 -460 0 0 {name=R2 value="\{15.7k*rscale\}" m=1}
C {lab_pin.sym} 700 -490 0 0 {name=l31 lab=A}
C {lab_pin.sym} 700 -430 0 0 {name=l32 lab=VSS}
T {VGS/R2 cancels the PTAT slope} 720 -470 0 0 0.2 0.2 {}
C {devices/pfet.sym} 900 -640 0 0 {name=N8 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 920 -670 0 0 {name=l33 lab=C}
C {lab_pin.sym} 880 -640 0 0 {name=l34 lab=C}
C {lab_pin.sym} 920 -610 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 920 -640 0 0 {name=l36 lab=VDD}
C {devices/pfet.sym} 1100 -640 0 0 {name=N9 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1120 -670 0 0 {name=l37 lab=E}
C {lab_pin.sym} 1080 -640 0 0 {name=l38 lab=C}
C {lab_pin.sym} 1120 -610 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1120 -640 0 0 {name=l40 lab=VDD}
C {devices/nfet.sym} 1100 -520 0 0 {name=N10 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1120 -550 0 0 {name=l41 lab=E}
C {lab_pin.sym} 1080 -520 0 0 {name=l42 lab=E}
C {lab_pin.sym} 1120 -490 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 -520 0 0 {name=l44 lab=VSS}
T {Each output sums a PTAT share from NG and a VGS/R share from E,} 500 -380 0 0 0.2 0.2 {}
T {which holds IBIAS within -3 and +5 percent from -40 to 125 C at tt.} 500 -355 0 0 0.2 0.2 {}
T {Outputs} 0 -250 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 -160 0 0 {name=N11 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 -190 0 0 {name=l45 lab=IBIAS_CP}
C {lab_pin.sym} -20 -160 0 0 {name=l46 lab=NG}
C {lab_pin.sym} 20 -130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l48 lab=VSS}
T {10 uA with N13} 40 -170 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 -160 0 0 {name=N12 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 220 -190 0 0 {name=l49 lab=IBIAS_VCO}
C {lab_pin.sym} 180 -160 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 220 -130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 220 -160 0 0 {name=l52 lab=VSS}
T {20 uA with N14} 240 -170 0 0 0.2 0.2 {}
C {devices/nfet.sym} 400 -160 0 0 {name=N13 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 420 -190 0 0 {name=l53 lab=IBIAS_CP}
C {lab_pin.sym} 380 -160 0 0 {name=l54 lab=E}
C {lab_pin.sym} 420 -130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 -160 0 0 {name=l56 lab=VSS}
C {devices/nfet.sym} 600 -160 0 0 {name=N14 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 620 -190 0 0 {name=l57 lab=IBIAS_VCO}
C {lab_pin.sym} 580 -160 0 0 {name=l58 lab=E}
C {lab_pin.sym} 620 -130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 -160 0 0 {name=l60 lab=VSS}
T {Start-up} 1400 -700 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1400 -640 0 0 {name=N15 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 -670 0 0 {name=l61 lab=SU}
C {lab_pin.sym} 1380 -640 0 0 {name=l62 lab=PWRENB}
C {lab_pin.sym} 1420 -610 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1420 -640 0 0 {name=l64 lab=VDD}
T {weak, long} 1440 -650 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1400 -540 0 0 {name=N16 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 1420 -570 0 0 {name=l65 lab=X}
C {lab_pin.sym} 1380 -540 0 0 {name=l66 lab=NG}
C {lab_pin.sym} 1420 -510 0 0 {name=l67 lab=SU}
C {lab_pin.sym} 1420 -540 0 0 {name=l68 lab=VDD}
T {weak, long} 1440 -550 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1400 -440 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -470 0 0 {name=l69 lab=X}
C {lab_pin.sym} 1380 -440 0 0 {name=l70 lab=NG}
C {lab_pin.sym} 1420 -410 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 -440 0 0 {name=l72 lab=VSS}
T {trips well below NG} 1440 -450 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1600 -440 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 -470 0 0 {name=l73 lab=X}
C {lab_pin.sym} 1580 -440 0 0 {name=l74 lab=PWRENB}
C {lab_pin.sym} 1620 -410 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 -440 0 0 {name=l76 lab=VSS}
C {devices/nfet.sym} 1800 -560 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -590 0 0 {name=l77 lab=PG}
C {lab_pin.sym} 1780 -560 0 0 {name=l78 lab=X}
C {lab_pin.sym} 1820 -530 0 0 {name=l79 lab=NG}
C {lab_pin.sym} 1820 -560 0 0 {name=l80 lab=VSS}
T {kicks the core while NG is low} 1840 -570 0 0 0.2 0.2 {}
T {X is high only while PWREN is high and the core is off.} 1400 -360 0 0 0.2 0.2 {}
T {Power down} 1400 -250 0 0 0.3 0.3 {}
C {devices/nfet.sym} 1400 -160 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -190 0 0 {name=l81 lab=PWRENB}
C {lab_pin.sym} 1380 -160 0 0 {name=l82 lab=PWREN}
C {lab_pin.sym} 1420 -130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 -160 0 0 {name=l84 lab=VSS}
C {devices/pfet.sym} 1400 -60 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -90 0 0 {name=l85 lab=PWRENB}
C {lab_pin.sym} 1380 -60 0 0 {name=l86 lab=PWREN}
C {lab_pin.sym} 1420 -30 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1420 -60 0 0 {name=l88 lab=VDD}
C {devices/nfet.sym} 1600 -160 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 -190 0 0 {name=l89 lab=NG}
C {lab_pin.sym} 1580 -160 0 0 {name=l90 lab=PWRENB}
C {lab_pin.sym} 1620 -130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 -160 0 0 {name=l92 lab=VSS}
T {all currents off} 1640 -170 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1800 -160 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -190 0 0 {name=l93 lab=PG}
C {lab_pin.sym} 1780 -160 0 0 {name=l94 lab=PWREN}
C {lab_pin.sym} 1820 -130 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1820 -160 0 0 {name=l96 lab=VDD}
C {devices/nfet.sym} 2000 -160 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -190 0 0 {name=l97 lab=B}
C {lab_pin.sym} 1980 -160 0 0 {name=l98 lab=PWRENB}
C {lab_pin.sym} 2020 -130 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2020 -160 0 0 {name=l100 lab=VSS}
T {Precharge level} 0 0 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 100 0 0 {name=N25 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 70 0 0 {name=l101 lab=VT}
C {lab_pin.sym} -20 100 0 0 {name=l102 lab=PWRENB}
C {lab_pin.sym} 20 130 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l104 lab=VDD}
T {off while stopped, so VPRE falls to 0} 40 90 0 0 0.2 0.2 {}
C {res.sym} 200 100 0 0 {name=R3 value="\{17.8k*rscale\}" m=1}
C {lab_pin.sym} 200 70 0 0 {name=l105 lab=VT}
C {lab_pin.sym} 200 130 0 0 {name=l106 lab=VPRE}
T {VPRE = 0.36 VDD} 220 90 0 0 0.2 0.2 {}
C {res.sym} 200 200 0 0 {name=R4 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 200 170 0 0 {name=l107 lab=VPRE}
C {lab_pin.sym} 200 230 0 0 {name=l108 lab=VSS}
T {6.4 kOhm source, 3.1 pF settles in 100 ns} 220 190 0 0 0.2 0.2 {}
