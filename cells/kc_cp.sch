v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kc_cp.sch    charge pump with trim, test pump and precharge} -900 -1300 0 0 0.4 0.4 {}
C {ipin.sym} -900 -1200 0 0 {name=p1 lab=UP}
C {ipin.sym} -900 -1170 0 0 {name=p2 lab=UPB}
C {ipin.sym} -900 -1140 0 0 {name=p3 lab=DN}
C {ipin.sym} -900 -1110 0 0 {name=p4 lab=DNB}
C {ipin.sym} -900 -1080 0 0 {name=p5 lab=TP}
C {ipin.sym} -900 -1050 0 0 {name=p6 lab=CPEN}
C {ipin.sym} -900 -1020 0 0 {name=p7 lab=PRE}
C {ipin.sym} -900 -990 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -900 -960 0 0 {name=p9 lab=TRIM2}
C {ipin.sym} -900 -930 0 0 {name=p10 lab=TRIM1}
C {ipin.sym} -900 -900 0 0 {name=p11 lab=TRIM0}
C {iopin.sym} -900 -870 0 0 {name=p12 lab=IBIAS}
C {ipin.sym} -900 -840 0 0 {name=p13 lab=VPRE}
C {iopin.sym} -900 -810 0 0 {name=p14 lab=OUT}
C {iopin.sym} -900 -780 0 0 {name=p15 lab=TPOUT}
C {iopin.sym} -900 -750 0 0 {name=p16 lab=VDD}
C {iopin.sym} -900 -720 0 0 {name=p17 lab=VSS}
T {Control logic} -500 -1260 0 0 0.35 0.35 {}
L 4 -500 -1225 1660 -1225 {}
C {devices/pfet.sym} -400 -1160 0 0 {name=NCPENBP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -1190 0 0 {name=l1 lab=CPENB}
C {lab_pin.sym} -420 -1160 0 0 {name=l2 lab=CPEN}
C {lab_pin.sym} -380 -1130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -1160 0 0 {name=l4 lab=VDD}
T {static, 2 fins for the gate load} -340 -1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 -1160 0 0 {name=NCPENBN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -1190 0 0 {name=l5 lab=CPENB}
C {lab_pin.sym} -60 -1160 0 0 {name=l6 lab=CPEN}
C {lab_pin.sym} -20 -1130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -20 -1160 0 0 {name=l8 lab=VSS}
T {static, 2 fins for the gate load} 20 -1120 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 -1160 0 0 {name=NTRIM2BP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 -1190 0 0 {name=l9 lab=TRIM2B}
C {lab_pin.sym} 300 -1160 0 0 {name=l10 lab=TRIM2}
C {lab_pin.sym} 340 -1130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 340 -1160 0 0 {name=l12 lab=VDD}
T {static, smallest} 380 -1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 -1160 0 0 {name=NTRIM2BN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 -1190 0 0 {name=l13 lab=TRIM2B}
C {lab_pin.sym} 660 -1160 0 0 {name=l14 lab=TRIM2}
C {lab_pin.sym} 700 -1130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 700 -1160 0 0 {name=l16 lab=VSS}
T {static, smallest} 740 -1120 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 -1160 0 0 {name=NTRIM3BP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 -1190 0 0 {name=l17 lab=TRIM3B}
C {lab_pin.sym} 1020 -1160 0 0 {name=l18 lab=TRIM3}
C {lab_pin.sym} 1060 -1130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 -1160 0 0 {name=l20 lab=VDD}
T {static, smallest} 1100 -1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 -1160 0 0 {name=NTRIM3BN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 -1190 0 0 {name=l21 lab=TRIM3B}
C {lab_pin.sym} 1380 -1160 0 0 {name=l22 lab=TRIM3}
C {lab_pin.sym} 1420 -1130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 -1160 0 0 {name=l24 lab=VSS}
T {static, smallest} 1460 -1120 0 0 0.15 0.15 {}
C {devices/pfet.sym} -400 -1010 0 0 {name=NPREBP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -1040 0 0 {name=l25 lab=PREB}
C {lab_pin.sym} -420 -1010 0 0 {name=l26 lab=PRE}
C {lab_pin.sym} -380 -980 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -380 -1010 0 0 {name=l28 lab=VDD}
T {static, 2 fins for the gate load} -340 -970 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 -1010 0 0 {name=NPREBN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -1040 0 0 {name=l29 lab=PREB}
C {lab_pin.sym} -60 -1010 0 0 {name=l30 lab=PRE}
C {lab_pin.sym} -20 -980 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -20 -1010 0 0 {name=l32 lab=VSS}
T {static, 2 fins for the gate load} 20 -970 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 -1010 0 0 {name=NUOBPA model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -1040 0 0 {name=l33 lab=UPOUTB}
C {lab_pin.sym} 300 -1010 0 0 {name=l34 lab=UP}
C {lab_pin.sym} 340 -980 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 340 -1010 0 0 {name=l36 lab=VDD}
T {nand, drives 8+8 fins} 380 -970 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 -1010 0 0 {name=NUOBPB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 -1040 0 0 {name=l37 lab=UPOUTB}
C {lab_pin.sym} 660 -1010 0 0 {name=l38 lab=CPEN}
C {lab_pin.sym} 700 -980 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 700 -1010 0 0 {name=l40 lab=VDD}
T {nand, drives 8+8 fins} 740 -970 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 -1010 0 0 {name=NUOBNA model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 -1040 0 0 {name=l41 lab=UPOUTB}
C {lab_pin.sym} 1020 -1010 0 0 {name=l42 lab=UP}
C {lab_pin.sym} 1060 -980 0 0 {name=l43 lab=UPOUTB_M}
C {lab_pin.sym} 1060 -1010 0 0 {name=l44 lab=VSS}
T {stacked pair, 3 fins} 1100 -970 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 -1010 0 0 {name=NUOBNB model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 -1040 0 0 {name=l45 lab=UPOUTB_M}
C {lab_pin.sym} 1380 -1010 0 0 {name=l46 lab=CPEN}
C {lab_pin.sym} 1420 -980 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 -1010 0 0 {name=l48 lab=VSS}
T {stacked pair, 3 fins} 1460 -970 0 0 0.15 0.15 {}
C {devices/pfet.sym} -400 -860 0 0 {name=NUOPA model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -380 -890 0 0 {name=l49 lab=UPOUT_M}
C {lab_pin.sym} -420 -860 0 0 {name=l50 lab=UPB}
C {lab_pin.sym} -380 -830 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -380 -860 0 0 {name=l52 lab=VDD}
T {stacked pair, 3 fins} -340 -820 0 0 0.15 0.15 {}
C {devices/pfet.sym} -40 -860 0 0 {name=NUOPB model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -20 -890 0 0 {name=l53 lab=UPOUT}
C {lab_pin.sym} -60 -860 0 0 {name=l54 lab=CPENB}
C {lab_pin.sym} -20 -830 0 0 {name=l55 lab=UPOUT_M}
C {lab_pin.sym} -20 -860 0 0 {name=l56 lab=VDD}
T {stacked pair, 3 fins} 20 -820 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 -860 0 0 {name=NUONA model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -890 0 0 {name=l57 lab=UPOUT}
C {lab_pin.sym} 300 -860 0 0 {name=l58 lab=UPB}
C {lab_pin.sym} 340 -830 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 340 -860 0 0 {name=l60 lab=VSS}
T {nor, drives 8+8 fins} 380 -820 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 -860 0 0 {name=NUONB model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 -890 0 0 {name=l61 lab=UPOUT}
C {lab_pin.sym} 660 -860 0 0 {name=l62 lab=CPENB}
C {lab_pin.sym} 700 -830 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 700 -860 0 0 {name=l64 lab=VSS}
T {nor, drives 8+8 fins} 740 -820 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 -860 0 0 {name=NDOPA model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 -890 0 0 {name=l65 lab=DNOUT_M}
C {lab_pin.sym} 1020 -860 0 0 {name=l66 lab=DNB}
C {lab_pin.sym} 1060 -830 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1060 -860 0 0 {name=l68 lab=VDD}
T {stacked pair, 3 fins} 1100 -820 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 -860 0 0 {name=NDOPB model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 -890 0 0 {name=l69 lab=DNOUT}
C {lab_pin.sym} 1380 -860 0 0 {name=l70 lab=CPENB}
C {lab_pin.sym} 1420 -830 0 0 {name=l71 lab=DNOUT_M}
C {lab_pin.sym} 1420 -860 0 0 {name=l72 lab=VDD}
T {stacked pair, 3 fins} 1460 -820 0 0 0.15 0.15 {}
C {devices/nfet.sym} -400 -710 0 0 {name=NDONA model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -740 0 0 {name=l73 lab=DNOUT}
C {lab_pin.sym} -420 -710 0 0 {name=l74 lab=DNB}
C {lab_pin.sym} -380 -680 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -380 -710 0 0 {name=l76 lab=VSS}
T {nor, drives 8+8 fins} -340 -670 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 -710 0 0 {name=NDONB model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -740 0 0 {name=l77 lab=DNOUT}
C {lab_pin.sym} -60 -710 0 0 {name=l78 lab=CPENB}
C {lab_pin.sym} -20 -680 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} -20 -710 0 0 {name=l80 lab=VSS}
T {nor, drives 8+8 fins} 20 -670 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 -710 0 0 {name=NDOBPA model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -740 0 0 {name=l81 lab=DNOUTB}
C {lab_pin.sym} 300 -710 0 0 {name=l82 lab=DN}
C {lab_pin.sym} 340 -680 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 340 -710 0 0 {name=l84 lab=VDD}
T {nand, drives 8+8 fins} 380 -670 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 -710 0 0 {name=NDOBPB model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 -740 0 0 {name=l85 lab=DNOUTB}
C {lab_pin.sym} 660 -710 0 0 {name=l86 lab=CPEN}
C {lab_pin.sym} 700 -680 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 700 -710 0 0 {name=l88 lab=VDD}
T {nand, drives 8+8 fins} 740 -670 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 -710 0 0 {name=NDOBNA model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 -740 0 0 {name=l89 lab=DNOUTB}
C {lab_pin.sym} 1020 -710 0 0 {name=l90 lab=DN}
C {lab_pin.sym} 1060 -680 0 0 {name=l91 lab=DNOUTB_M}
C {lab_pin.sym} 1060 -710 0 0 {name=l92 lab=VSS}
T {stacked pair, 3 fins} 1100 -670 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 -710 0 0 {name=NDOBNB model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 -740 0 0 {name=l93 lab=DNOUTB_M}
C {lab_pin.sym} 1380 -710 0 0 {name=l94 lab=CPEN}
C {lab_pin.sym} 1420 -680 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 -710 0 0 {name=l96 lab=VSS}
T {stacked pair, 3 fins} 1460 -670 0 0 0.15 0.15 {}
T {Test pulse drivers} -500 -500 0 0 0.35 0.35 {}
L 4 -500 -465 1660 -465 {}
C {devices/pfet.sym} -400 -400 0 0 {name=NTPINVP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -380 -430 0 0 {name=l97 lab=TPINV}
C {lab_pin.sym} -420 -400 0 0 {name=l98 lab=TP}
C {lab_pin.sym} -380 -370 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} -380 -400 0 0 {name=l100 lab=VDD}
T {12n/8p sets equal turn-on and turn-off delay} -340 -360 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 -400 0 0 {name=NTPINVN model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} -20 -430 0 0 {name=l101 lab=TPINV}
C {lab_pin.sym} -60 -400 0 0 {name=l102 lab=TP}
C {lab_pin.sym} -20 -370 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l104 lab=VSS}
T {strong fall: charge per T0 flat over width} 20 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 -400 0 0 {name=NTPBUFP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 -430 0 0 {name=l105 lab=TPBUF}
C {lab_pin.sym} 300 -400 0 0 {name=l106 lab=TPINV}
C {lab_pin.sym} 340 -370 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 340 -400 0 0 {name=l108 lab=VDD}
T {paired with the delay gate} 380 -360 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 -400 0 0 {name=NTPBUFN model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 700 -430 0 0 {name=l109 lab=TPBUF}
C {lab_pin.sym} 660 -400 0 0 {name=l110 lab=TPINV}
C {lab_pin.sym} 700 -370 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 700 -400 0 0 {name=l112 lab=VSS}
T {paired with the delay gate} 740 -360 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 -400 0 0 {name=NTPDELN model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1060 -430 0 0 {name=l113 lab=TPDEL}
C {lab_pin.sym} 1020 -400 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1060 -370 0 0 {name=l115 lab=TPINV}
C {lab_pin.sym} 1060 -400 0 0 {name=l116 lab=VSS}
T {always on, one inverter delay} 1100 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 -400 0 0 {name=NTPDELP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 -430 0 0 {name=l117 lab=TPDEL}
C {lab_pin.sym} 1380 -400 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1420 -370 0 0 {name=l119 lab=TPINV}
C {lab_pin.sym} 1420 -400 0 0 {name=l120 lab=VDD}
T {always on, one inverter delay} 1460 -360 0 0 0.15 0.15 {}
C {devices/pfet.sym} -400 -250 0 0 {name=NTON_P model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} -380 -280 0 0 {name=l121 lab=TPOUT_N}
C {lab_pin.sym} -420 -250 0 0 {name=l122 lab=TPDEL}
C {lab_pin.sym} -380 -220 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} -380 -250 0 0 {name=l124 lab=VDD}
T {drives 96 fins} -340 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 -250 0 0 {name=NTON_N model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} -20 -280 0 0 {name=l125 lab=TPOUT_N}
C {lab_pin.sym} -60 -250 0 0 {name=l126 lab=TPDEL}
C {lab_pin.sym} -20 -220 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=l128 lab=VSS}
T {drives 96 fins} 20 -210 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 -250 0 0 {name=NTOP_P model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 -280 0 0 {name=l129 lab=TPOUT_P}
C {lab_pin.sym} 300 -250 0 0 {name=l130 lab=TPBUF}
C {lab_pin.sym} 340 -220 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 340 -250 0 0 {name=l132 lab=VDD}
T {drives 96 fins} 380 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 -250 0 0 {name=NTOP_N model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 700 -280 0 0 {name=l133 lab=TPOUT_P}
C {lab_pin.sym} 660 -250 0 0 {name=l134 lab=TPBUF}
C {lab_pin.sym} 700 -220 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 700 -250 0 0 {name=l136 lab=VSS}
T {drives 96 fins} 740 -210 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 -250 0 0 {name=NTDN_P model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1060 -280 0 0 {name=l137 lab=TPDUM_N}
C {lab_pin.sym} 1020 -250 0 0 {name=l138 lab=TPBUF}
C {lab_pin.sym} 1060 -220 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1060 -250 0 0 {name=l140 lab=VDD}
T {drives 2x96 fins} 1100 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 -250 0 0 {name=NTDN_N model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 -280 0 0 {name=l141 lab=TPDUM_N}
C {lab_pin.sym} 1380 -250 0 0 {name=l142 lab=TPBUF}
C {lab_pin.sym} 1420 -220 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1420 -250 0 0 {name=l144 lab=VSS}
T {drives 2x96 fins} 1460 -210 0 0 0.15 0.15 {}
C {devices/pfet.sym} -400 -100 0 0 {name=NTDP_P model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} -380 -130 0 0 {name=l145 lab=TPDUM_P}
C {lab_pin.sym} -420 -100 0 0 {name=l146 lab=TPDEL}
C {lab_pin.sym} -380 -70 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} -380 -100 0 0 {name=l148 lab=VDD}
T {drives 2x96 fins} -340 -60 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 -100 0 0 {name=NTDP_N model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} -20 -130 0 0 {name=l149 lab=TPDUM_P}
C {lab_pin.sym} -60 -100 0 0 {name=l150 lab=TPDEL}
C {lab_pin.sym} -20 -70 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l152 lab=VSS}
T {drives 2x96 fins} 20 -60 0 0 0.15 0.15 {}
T {Reference and trim} -500 110 0 0 0.35 0.35 {}
L 4 -500 145 1660 145 {}
C {devices/pfet.sym} -400 210 0 0 {name=NREFS model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} -380 180 0 0 {name=l153 lab=S0}
C {lab_pin.sym} -420 210 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} -380 240 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} -380 210 0 0 {name=l156 lab=VDD}
T {dummy source switch} -340 250 0 0 0.15 0.15 {}
C {devices/pfet.sym} -40 210 0 0 {name=NREF model=pmos_lvt l=40n nfin=10}
C {lab_pin.sym} -20 180 0 0 {name=l157 lab=IBIAS}
C {lab_pin.sym} -60 210 0 0 {name=l158 lab=IBIAS}
C {lab_pin.sym} -20 240 0 0 {name=l159 lab=S0}
C {lab_pin.sym} -20 210 0 0 {name=l160 lab=VDD}
T {10 uA diode, 1 uA/fin} 20 250 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 210 0 0 {name=NC0S model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 340 180 0 0 {name=l161 lab=S1A}
C {lab_pin.sym} 300 210 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 340 210 0 0 {name=l164 lab=VDD}
T {dummy source switch} 380 250 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 210 0 0 {name=NC0 model=pmos_lvt l=40n nfin=12}
C {lab_pin.sym} 700 180 0 0 {name=l165 lab=VBTRIM}
C {lab_pin.sym} 660 210 0 0 {name=l166 lab=IBIAS}
C {lab_pin.sym} 700 240 0 0 {name=l167 lab=S1A}
C {lab_pin.sym} 700 210 0 0 {name=l168 lab=VDD}
T {12/10 of IBIAS} 740 250 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 210 0 0 {name=NC1S model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1060 180 0 0 {name=l169 lab=S1B}
C {lab_pin.sym} 1020 210 0 0 {name=l170 lab=TRIM2B}
C {lab_pin.sym} 1060 240 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1060 210 0 0 {name=l172 lab=VDD}
T {TRIM2 switch} 1100 250 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 210 0 0 {name=NC1 model=pmos_lvt l=40n nfin=6}
C {lab_pin.sym} 1420 180 0 0 {name=l173 lab=VBTRIM}
C {lab_pin.sym} 1380 210 0 0 {name=l174 lab=IBIAS}
C {lab_pin.sym} 1420 240 0 0 {name=l175 lab=S1B}
C {lab_pin.sym} 1420 210 0 0 {name=l176 lab=VDD}
T {18/12: 1.46 with the drain offset} 1460 250 0 0 0.15 0.15 {}
C {devices/nfet.sym} -400 360 0 0 {name=NCD0S model=nmos_lvt l=20n nfin=13}
C {lab_pin.sym} -380 330 0 0 {name=l177 lab=T1A}
C {lab_pin.sym} -420 360 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} -380 390 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} -380 360 0 0 {name=l180 lab=VSS}
T {dummy source switch} -340 400 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 360 0 0 {name=NCD0 model=nmos_lvt l=40n nfin=13}
C {lab_pin.sym} -20 330 0 0 {name=l181 lab=VBTRIM}
C {lab_pin.sym} -60 360 0 0 {name=l182 lab=VBTRIM}
C {lab_pin.sym} -20 390 0 0 {name=l183 lab=T1A}
C {lab_pin.sym} -20 360 0 0 {name=l184 lab=VSS}
T {coarse diode, 10/29 into the fine stage} 20 400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 360 0 0 {name=NCD1S model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 340 330 0 0 {name=l185 lab=T1B}
C {lab_pin.sym} 300 360 0 0 {name=l186 lab=TRIM3B}
C {lab_pin.sym} 340 390 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 340 360 0 0 {name=l188 lab=VSS}
T {off for TRIM3} 380 400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 360 0 0 {name=NCD1 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 700 330 0 0 {name=l189 lab=VBTRIM}
C {lab_pin.sym} 660 360 0 0 {name=l190 lab=VBTRIM}
C {lab_pin.sym} 700 390 0 0 {name=l191 lab=T1B}
C {lab_pin.sym} 700 360 0 0 {name=l192 lab=VSS}
T {29/13: 2.15 with the drain offset} 740 400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 360 0 0 {name=NF0S model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1060 330 0 0 {name=l193 lab=T2A}
C {lab_pin.sym} 1020 360 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 1060 390 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1060 360 0 0 {name=l196 lab=VSS}
T {dummy source switch} 1100 400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 360 0 0 {name=NF0 model=nmos_lvt l=40n nfin=10}
C {lab_pin.sym} 1420 330 0 0 {name=l197 lab=VBP}
C {lab_pin.sym} 1380 360 0 0 {name=l198 lab=VBTRIM}
C {lab_pin.sym} 1420 390 0 0 {name=l199 lab=T2A}
C {lab_pin.sym} 1420 360 0 0 {name=l200 lab=VSS}
T {fine stage, 10 fins} 1460 400 0 0 0.15 0.15 {}
C {devices/nfet.sym} -400 510 0 0 {name=NF1S model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -380 480 0 0 {name=l201 lab=T2B}
C {lab_pin.sym} -420 510 0 0 {name=l202 lab=TRIM0}
C {lab_pin.sym} -380 540 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} -380 510 0 0 {name=l204 lab=VSS}
T {TRIM0 switch} -340 550 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 510 0 0 {name=NF1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} -20 480 0 0 {name=l205 lab=VBP}
C {lab_pin.sym} -60 510 0 0 {name=l206 lab=VBTRIM}
C {lab_pin.sym} -20 540 0 0 {name=l207 lab=T2B}
C {lab_pin.sym} -20 510 0 0 {name=l208 lab=VSS}
T {11/10 = 1.10 with TRIM0} 20 550 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 510 0 0 {name=NFD0S model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 340 480 0 0 {name=l209 lab=S2A}
C {lab_pin.sym} 300 510 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 340 540 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 340 510 0 0 {name=l212 lab=VDD}
T {dummy source switch} 380 550 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 510 0 0 {name=NFD0 model=pmos_lvt l=80n nfin=28}
C {lab_pin.sym} 700 480 0 0 {name=l213 lab=VBP}
C {lab_pin.sym} 660 510 0 0 {name=l214 lab=VBP}
C {lab_pin.sym} 700 540 0 0 {name=l215 lab=S2A}
C {lab_pin.sym} 700 510 0 0 {name=l216 lab=VDD}
T {34/34: code 8 at 10.2 uA, codes 3 to 11 over the corners} 740 550 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 510 0 0 {name=NFD1S model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1060 480 0 0 {name=l217 lab=S2B}
C {lab_pin.sym} 1020 510 0 0 {name=l218 lab=TRIM1}
C {lab_pin.sym} 1060 540 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1060 510 0 0 {name=l220 lab=VDD}
T {off for TRIM1} 1100 550 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 510 0 0 {name=NFD1 model=pmos_lvt l=80n nfin=6}
C {lab_pin.sym} 1420 480 0 0 {name=l221 lab=VBP}
C {lab_pin.sym} 1380 510 0 0 {name=l222 lab=VBP}
C {lab_pin.sym} 1420 540 0 0 {name=l223 lab=S2B}
C {lab_pin.sym} 1420 510 0 0 {name=l224 lab=VDD}
T {34/28 = 1.21 with TRIM1} 1460 550 0 0 0.15 0.15 {}
C {capa.sym} -400 660 0 0 {name=CVBP value="\{4p*cscale\}" m=1}
C {lab_pin.sym} -400 630 0 0 {name=l225 lab=VBP}
C {lab_pin.sym} -400 690 0 0 {name=l226 lab=VDD}
T {holds VBP against the test pump Miller charge} -370 700 0 0 0.15 0.15 {}
C {devices/pfet.sym} -40 660 0 0 {name=NTAILS model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 630 0 0 {name=l227 lab=SB}
C {lab_pin.sym} -60 660 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} -20 690 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l230 lab=VDD}
T {dummy source switch} 20 700 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 660 0 0 {name=NTAILM model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 340 630 0 0 {name=l231 lab=VBTAIL}
C {lab_pin.sym} 300 660 0 0 {name=l232 lab=IBIAS}
C {lab_pin.sym} 340 690 0 0 {name=l233 lab=SB}
C {lab_pin.sym} 340 660 0 0 {name=l234 lab=VDD}
T {1 uA for both amplifiers} 380 700 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 660 0 0 {name=NTAILD model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 700 630 0 0 {name=l235 lab=VBTAIL}
C {lab_pin.sym} 660 660 0 0 {name=l236 lab=VBTAIL}
C {lab_pin.sym} 700 690 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 700 660 0 0 {name=l238 lab=VSS}
T {tail bias diode} 740 700 0 0 0.15 0.15 {}
T {Loop pump} -500 870 0 0 0.35 0.35 {}
L 4 -500 905 1660 905 {}
C {devices/pfet.sym} -400 970 0 0 {name=NUPS model=pmos_lvt l=20n nfin=34}
C {lab_pin.sym} -380 940 0 0 {name=l239 lab=S3}
C {lab_pin.sym} -420 970 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} -380 1000 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} -380 970 0 0 {name=l242 lab=VDD}
T {dummy source switch} -340 1010 0 0 0.15 0.15 {}
C {devices/pfet.sym} -40 970 0 0 {name=NUP model=pmos_lvt l=80n nfin=34}
C {lab_pin.sym} -20 940 0 0 {name=l243 lab=UPSRC}
C {lab_pin.sym} -60 970 0 0 {name=l244 lab=VBP}
C {lab_pin.sym} -20 1000 0 0 {name=l245 lab=S3}
C {lab_pin.sym} -20 970 0 0 {name=l246 lab=VDD}
T {0.30 uA/fin at code 8: holds Ip to OUT = 0.5 V} 20 1010 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 970 0 0 {name=NUOUTP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 940 0 0 {name=l247 lab=OUT}
C {lab_pin.sym} 300 970 0 0 {name=l248 lab=UPOUTB}
C {lab_pin.sym} 340 1000 0 0 {name=l249 lab=UPSRC}
C {lab_pin.sym} 340 970 0 0 {name=l250 lab=VDD}
T {TG, 20 mV at 17 uA} 380 1010 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 970 0 0 {name=NUOUTN model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 700 940 0 0 {name=l251 lab=OUT}
C {lab_pin.sym} 660 970 0 0 {name=l252 lab=UPOUT}
C {lab_pin.sym} 700 1000 0 0 {name=l253 lab=UPSRC}
C {lab_pin.sym} 700 970 0 0 {name=l254 lab=VSS}
T {TG, 20 mV at 17 uA} 740 1010 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 970 0 0 {name=NUDUMP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1060 940 0 0 {name=l255 lab=DUMMY}
C {lab_pin.sym} 1020 970 0 0 {name=l256 lab=UPOUT}
C {lab_pin.sym} 1060 1000 0 0 {name=l257 lab=UPSRC}
C {lab_pin.sym} 1060 970 0 0 {name=l258 lab=VDD}
T {matches the OUT gate} 1100 1010 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 970 0 0 {name=NUDUMN model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 940 0 0 {name=l259 lab=DUMMY}
C {lab_pin.sym} 1380 970 0 0 {name=l260 lab=UPOUTB}
C {lab_pin.sym} 1420 1000 0 0 {name=l261 lab=UPSRC}
C {lab_pin.sym} 1420 970 0 0 {name=l262 lab=VSS}
T {matches the OUT gate} 1460 1010 0 0 0.15 0.15 {}
C {devices/nfet.sym} -400 1120 0 0 {name=NDOUTN model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -380 1090 0 0 {name=l263 lab=OUT}
C {lab_pin.sym} -420 1120 0 0 {name=l264 lab=DNOUT}
C {lab_pin.sym} -380 1150 0 0 {name=l265 lab=DNSNK}
C {lab_pin.sym} -380 1120 0 0 {name=l266 lab=VSS}
T {TG, 20 mV at 17 uA} -340 1160 0 0 0.15 0.15 {}
C {devices/pfet.sym} -40 1120 0 0 {name=NDOUTP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -20 1090 0 0 {name=l267 lab=OUT}
C {lab_pin.sym} -60 1120 0 0 {name=l268 lab=DNOUTB}
C {lab_pin.sym} -20 1150 0 0 {name=l269 lab=DNSNK}
C {lab_pin.sym} -20 1120 0 0 {name=l270 lab=VDD}
T {TG, 20 mV at 17 uA} 20 1160 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1120 0 0 {name=NDDUMN model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 1090 0 0 {name=l271 lab=DUMMY}
C {lab_pin.sym} 300 1120 0 0 {name=l272 lab=DNOUTB}
C {lab_pin.sym} 340 1150 0 0 {name=l273 lab=DNSNK}
C {lab_pin.sym} 340 1120 0 0 {name=l274 lab=VSS}
T {matches the OUT gate} 380 1160 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 1120 0 0 {name=NDDUMP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 700 1090 0 0 {name=l275 lab=DUMMY}
C {lab_pin.sym} 660 1120 0 0 {name=l276 lab=DNOUT}
C {lab_pin.sym} 700 1150 0 0 {name=l277 lab=DNSNK}
C {lab_pin.sym} 700 1120 0 0 {name=l278 lab=VDD}
T {matches the OUT gate} 740 1160 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1120 0 0 {name=NDN model=nmos_lvt l=160n nfin=8}
C {lab_pin.sym} 1060 1090 0 0 {name=l279 lab=DNSNK}
C {lab_pin.sym} 1020 1120 0 0 {name=l280 lab=VBN}
C {lab_pin.sym} 1060 1150 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 1060 1120 0 0 {name=l282 lab=VSS}
T {long: VBN near 0.4 V keeps the amplifier out of triode} 1100 1160 0 0 0.15 0.15 {}
C {capa.sym} 1400 1120 0 0 {name=CDUM value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 1400 1090 0 0 {name=l283 lab=DUMMY}
C {lab_pin.sym} 1400 1150 0 0 {name=l284 lab=VSS}
T {slows the dummy node during one-sided pulses} 1430 1160 0 0 0.15 0.15 {}
C {devices/nfet.sym} -400 1270 0 0 {name=NA1T model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} -380 1240 0 0 {name=l285 lab=TAIL1}
C {lab_pin.sym} -420 1270 0 0 {name=l286 lab=VBTAIL}
C {lab_pin.sym} -380 1300 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} -380 1270 0 0 {name=l288 lab=VSS}
T {2.5 uA tail} -340 1310 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 1270 0 0 {name=NA1P model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} -20 1240 0 0 {name=l289 lab=MIRROR1}
C {lab_pin.sym} -60 1270 0 0 {name=l290 lab=DUMMY}
C {lab_pin.sym} -20 1300 0 0 {name=l291 lab=TAIL1}
C {lab_pin.sym} -20 1270 0 0 {name=l292 lab=VSS}
T {weak inversion, input down to 0.2 V} 20 1310 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1270 0 0 {name=NA1M model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 340 1240 0 0 {name=l293 lab=VBN}
C {lab_pin.sym} 300 1270 0 0 {name=l294 lab=OUT}
C {lab_pin.sym} 340 1300 0 0 {name=l295 lab=TAIL1}
C {lab_pin.sym} 340 1270 0 0 {name=l296 lab=VSS}
T {weak inversion, input down to 0.2 V} 380 1310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 1270 0 0 {name=NA1D model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 700 1240 0 0 {name=l297 lab=MIRROR1}
C {lab_pin.sym} 660 1270 0 0 {name=l298 lab=MIRROR1}
C {lab_pin.sym} 700 1300 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 700 1270 0 0 {name=l300 lab=VDD}
T {load, sets output near 0.4 V} 740 1310 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 1270 0 0 {name=NA1L model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1060 1240 0 0 {name=l301 lab=VBN}
C {lab_pin.sym} 1020 1270 0 0 {name=l302 lab=MIRROR1}
C {lab_pin.sym} 1060 1300 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1060 1270 0 0 {name=l304 lab=VDD}
T {load, sets output near 0.4 V} 1100 1310 0 0 0.15 0.15 {}
C {res.sym} 1400 1270 0 0 {name=RA1 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 1400 1240 0 0 {name=l305 lab=VBN}
C {lab_pin.sym} 1400 1300 0 0 {name=l306 lab=COMP1}
T {zero for the two-pole replica loop} 1430 1310 0 0 0.15 0.15 {}
C {capa.sym} -400 1420 0 0 {name=CA1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} -400 1390 0 0 {name=l307 lab=COMP1}
C {lab_pin.sym} -400 1450 0 0 {name=l308 lab=VSS}
T {dominant pole} -370 1460 0 0 0.15 0.15 {}
T {Test pump} -500 1630 0 0 0.35 0.35 {}
L 4 -500 1665 1660 1665 {}
C {devices/pfet.sym} -400 1730 0 0 {name=NTPS model=pmos_lvt l=20n nfin=544}
C {lab_pin.sym} -380 1700 0 0 {name=l309 lab=S4}
C {lab_pin.sym} -420 1730 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} -380 1760 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} -380 1730 0 0 {name=l312 lab=VDD}
T {dummy source switch} -340 1770 0 0 0.15 0.15 {}
C {devices/pfet.sym} -40 1730 0 0 {name=NTP model=pmos_lvt l=80n nfin=544}
C {lab_pin.sym} -20 1700 0 0 {name=l313 lab=TPSRC}
C {lab_pin.sym} -60 1730 0 0 {name=l314 lab=VBP}
C {lab_pin.sym} -20 1760 0 0 {name=l315 lab=S4}
C {lab_pin.sym} -20 1730 0 0 {name=l316 lab=VDD}
T {16 x NUP, 80n for 3% droop over a 0.15 V step} 20 1770 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 1730 0 0 {name=NTOUTP model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 340 1700 0 0 {name=l317 lab=TPOUT}
C {lab_pin.sym} 300 1730 0 0 {name=l318 lab=TPOUT_P}
C {lab_pin.sym} 340 1760 0 0 {name=l319 lab=TPSRC}
C {lab_pin.sym} 340 1730 0 0 {name=l320 lab=VDD}
T {TG, 20 mV at 290 uA} 380 1770 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 1730 0 0 {name=NTOUTN model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 700 1700 0 0 {name=l321 lab=TPOUT}
C {lab_pin.sym} 660 1730 0 0 {name=l322 lab=TPOUT_N}
C {lab_pin.sym} 700 1760 0 0 {name=l323 lab=TPSRC}
C {lab_pin.sym} 700 1730 0 0 {name=l324 lab=VSS}
T {TG, 20 mV at 290 uA} 740 1770 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 1730 0 0 {name=NTDUMP model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1060 1700 0 0 {name=l325 lab=TPDUMMY}
C {lab_pin.sym} 1020 1730 0 0 {name=l326 lab=TPDUM_P}
C {lab_pin.sym} 1060 1760 0 0 {name=l327 lab=TPSRC}
C {lab_pin.sym} 1060 1730 0 0 {name=l328 lab=VDD}
T {matches the TPOUT gate} 1100 1770 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 1730 0 0 {name=NTDUMN model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1420 1700 0 0 {name=l329 lab=TPDUMMY}
C {lab_pin.sym} 1380 1730 0 0 {name=l330 lab=TPDUM_N}
C {lab_pin.sym} 1420 1760 0 0 {name=l331 lab=TPSRC}
C {lab_pin.sym} 1420 1730 0 0 {name=l332 lab=VSS}
T {matches the TPOUT gate} 1460 1770 0 0 0.15 0.15 {}
C {devices/nfet.sym} -400 1880 0 0 {name=NTSNKN model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} -380 1850 0 0 {name=l333 lab=TPDUMMY}
C {lab_pin.sym} -420 1880 0 0 {name=l334 lab=TPDUM_N}
C {lab_pin.sym} -380 1910 0 0 {name=l335 lab=TPSNK}
C {lab_pin.sym} -380 1880 0 0 {name=l336 lab=VSS}
T {opens the sink during a pulse} -340 1920 0 0 0.15 0.15 {}
C {devices/pfet.sym} -40 1880 0 0 {name=NTSNKP model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} -20 1850 0 0 {name=l337 lab=TPDUMMY}
C {lab_pin.sym} -60 1880 0 0 {name=l338 lab=TPDUM_P}
C {lab_pin.sym} -20 1910 0 0 {name=l339 lab=TPSNK}
C {lab_pin.sym} -20 1880 0 0 {name=l340 lab=VDD}
T {opens the sink during a pulse} 20 1920 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1880 0 0 {name=NTSNK model=nmos_lvt l=160n nfin=128}
C {lab_pin.sym} 340 1850 0 0 {name=l341 lab=TPSNK}
C {lab_pin.sym} 300 1880 0 0 {name=l342 lab=VBNTEST}
C {lab_pin.sym} 340 1910 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 340 1880 0 0 {name=l344 lab=VSS}
T {16 x NDN} 380 1920 0 0 0.15 0.15 {}
C {capa.sym} 680 1880 0 0 {name=CTDUM value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 680 1850 0 0 {name=l345 lab=TPDUMMY}
C {lab_pin.sym} 680 1910 0 0 {name=l346 lab=VSS}
T {holds the dummy while the sink is open} 710 1920 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1040 1880 0 0 {name=NHOLDN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1850 0 0 {name=l347 lab=TPHOLD}
C {lab_pin.sym} 1020 1880 0 0 {name=l348 lab=TPDUM_N}
C {lab_pin.sym} 1060 1910 0 0 {name=l349 lab=TPSRC}
C {lab_pin.sym} 1060 1880 0 0 {name=l350 lab=VSS}
T {senses TPSRC only while idle} 1100 1920 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 1880 0 0 {name=NHOLDP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1850 0 0 {name=l351 lab=TPHOLD}
C {lab_pin.sym} 1380 1880 0 0 {name=l352 lab=TPDUM_P}
C {lab_pin.sym} 1420 1910 0 0 {name=l353 lab=TPSRC}
C {lab_pin.sym} 1420 1880 0 0 {name=l354 lab=VDD}
T {senses TPSRC only while idle} 1460 1920 0 0 0.15 0.15 {}
C {capa.sym} -400 2030 0 0 {name=CHOLD value="\{20f*cscale\}" m=1}
C {lab_pin.sym} -400 2000 0 0 {name=l355 lab=TPHOLD}
C {lab_pin.sym} -400 2060 0 0 {name=l356 lab=VSS}
T {hold} -370 2070 0 0 0.15 0.15 {}
C {devices/nfet.sym} -40 2030 0 0 {name=NA2T model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} -20 2000 0 0 {name=l357 lab=TAIL2}
C {lab_pin.sym} -60 2030 0 0 {name=l358 lab=VBTAIL}
C {lab_pin.sym} -20 2060 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} -20 2030 0 0 {name=l360 lab=VSS}
T {2.5 uA tail} 20 2070 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 2030 0 0 {name=NA2P model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 340 2000 0 0 {name=l361 lab=MIRROR2}
C {lab_pin.sym} 300 2030 0 0 {name=l362 lab=TPHOLD}
C {lab_pin.sym} 340 2060 0 0 {name=l363 lab=TAIL2}
C {lab_pin.sym} 340 2030 0 0 {name=l364 lab=VSS}
T {holds TPSRC at TPOUT: no Vds on the open gate} 380 2070 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 2030 0 0 {name=NA2M model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 700 2000 0 0 {name=l365 lab=VBNTEST}
C {lab_pin.sym} 660 2030 0 0 {name=l366 lab=TPOUT}
C {lab_pin.sym} 700 2060 0 0 {name=l367 lab=TAIL2}
C {lab_pin.sym} 700 2030 0 0 {name=l368 lab=VSS}
T {weak inversion, input down to 0.2 V} 740 2070 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1040 2030 0 0 {name=NA2D model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1060 2000 0 0 {name=l369 lab=MIRROR2}
C {lab_pin.sym} 1020 2030 0 0 {name=l370 lab=MIRROR2}
C {lab_pin.sym} 1060 2060 0 0 {name=l371 lab=VDD}
C {lab_pin.sym} 1060 2030 0 0 {name=l372 lab=VDD}
T {load, sets output near 0.4 V} 1100 2070 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 2030 0 0 {name=NA2L model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1420 2000 0 0 {name=l373 lab=VBNTEST}
C {lab_pin.sym} 1380 2030 0 0 {name=l374 lab=MIRROR2}
C {lab_pin.sym} 1420 2060 0 0 {name=l375 lab=VDD}
C {lab_pin.sym} 1420 2030 0 0 {name=l376 lab=VDD}
T {load, sets output near 0.4 V} 1460 2070 0 0 0.15 0.15 {}
C {res.sym} -400 2180 0 0 {name=RA2 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} -400 2150 0 0 {name=l377 lab=VBNTEST}
C {lab_pin.sym} -400 2210 0 0 {name=l378 lab=COMP2}
T {zero} -370 2220 0 0 0.15 0.15 {}
C {capa.sym} -40 2180 0 0 {name=CA2 value="\{300f*cscale\}" m=1}
C {lab_pin.sym} -40 2150 0 0 {name=l379 lab=COMP2}
C {lab_pin.sym} -40 2210 0 0 {name=l380 lab=VSS}
T {dominant pole} -10 2220 0 0 0.15 0.15 {}
T {Precharge} -500 2390 0 0 0.35 0.35 {}
L 4 -500 2425 1660 2425 {}
C {devices/nfet.sym} -400 2490 0 0 {name=NPREN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 2460 0 0 {name=l381 lab=OUT}
C {lab_pin.sym} -420 2490 0 0 {name=l382 lab=PRE}
C {lab_pin.sym} -380 2520 0 0 {name=l383 lab=VPRE}
C {lab_pin.sym} -380 2490 0 0 {name=l384 lab=VSS}
T {2 fins, leaks under 0.1 nA at 125 C} -340 2530 0 0 0.15 0.15 {}
C {devices/pfet.sym} -40 2490 0 0 {name=NPREP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 2460 0 0 {name=l385 lab=OUT}
C {lab_pin.sym} -60 2490 0 0 {name=l386 lab=PREB}
C {lab_pin.sym} -20 2520 0 0 {name=l387 lab=VPRE}
C {lab_pin.sym} -20 2490 0 0 {name=l388 lab=VDD}
T {2 fins, leaks under 0.1 nA at 125 C} 20 2530 0 0 0.15 0.15 {}
