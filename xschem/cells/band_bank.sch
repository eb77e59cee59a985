v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -940 0 0 {name=p1 lab=NODE}
C {ipin.sym} -300 -910 0 0 {name=p2 lab=BANDT0}
C {ipin.sym} -300 -880 0 0 {name=p3 lab=BANDT1}
C {ipin.sym} -300 -850 0 0 {name=p4 lab=BANDT2}
C {ipin.sym} -300 -820 0 0 {name=p5 lab=BANDT3}
C {ipin.sym} -300 -790 0 0 {name=p6 lab=BANDT4}
C {ipin.sym} -300 -760 0 0 {name=p7 lab=BANDT5}
C {ipin.sym} -300 -730 0 0 {name=p8 lab=BANDT6}
C {ipin.sym} -300 -700 0 0 {name=p9 lab=BANDT7}
C {ipin.sym} -300 -670 0 0 {name=p10 lab=BANDT8}
C {ipin.sym} -300 -640 0 0 {name=p11 lab=BANDT9}
C {ipin.sym} -300 -610 0 0 {name=p12 lab=BANDT10}
C {ipin.sym} -300 -580 0 0 {name=p13 lab=BANDT11}
C {ipin.sym} -300 -550 0 0 {name=p14 lab=BANDT12}
C {ipin.sym} -300 -520 0 0 {name=p15 lab=BANDT13}
C {ipin.sym} -300 -490 0 0 {name=p16 lab=BANDT14}
C {iopin.sym} -300 -460 0 0 {name=p17 lab=VDD}
C {iopin.sym} -300 -430 0 0 {name=p18 lab=VSS}
T {band_bank} -320 -980 0 0 0.4 0.4 {}
C {capa.sym} 0 100 0 0 {name=C1 value="\{8.307f*cscale\}" m=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 lab=NODE}
C {lab_pin.sym} 0 130 0 1 {name=l2 lab=x0}
T {8.307 fF: step from band 0 to band 1} 40 30 0 0 0.2 0.2 {}
C {pfet.sym} 420 100 0 0 {name=M1 model=pmos_lvt nfin=18 l=20n}
C {lab_pin.sym} 400 100 0 0 {name=l3 lab=BANDT0}
C {lab_pin.sym} 440 130 0 1 {name=l4 lab=x0}
C {lab_pin.sym} 440 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 440 100 0 1 {name=l6 lab=VDD}
T {18 fins: about 0.5 fF a fin, the same RC in every unit} 460 30 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=C2 value="\{5.803f*cscale\}" m=1}
C {lab_pin.sym} 0 370 0 1 {name=l7 lab=NODE}
C {lab_pin.sym} 0 430 0 1 {name=l8 lab=x1}
T {5.803 fF: step from band 1 to band 2} 40 330 0 0 0.2 0.2 {}
C {pfet.sym} 420 400 0 0 {name=M2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 400 400 0 0 {name=l9 lab=BANDT1}
C {lab_pin.sym} 440 430 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 440 370 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 440 400 0 1 {name=l12 lab=VDD}
T {12 fins: about 0.5 fF a fin, the same RC in every unit} 460 330 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=C3 value="\{4.224f*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 1 {name=l13 lab=NODE}
C {lab_pin.sym} 0 730 0 1 {name=l14 lab=x2}
T {4.224 fF: step from band 2 to band 3} 40 630 0 0 0.2 0.2 {}
C {pfet.sym} 420 700 0 0 {name=M3 model=pmos_lvt nfin=9 l=20n}
C {lab_pin.sym} 400 700 0 0 {name=l15 lab=BANDT2}
C {lab_pin.sym} 440 730 0 1 {name=l16 lab=x2}
C {lab_pin.sym} 440 670 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 440 700 0 1 {name=l18 lab=VDD}
T {9 fins: about 0.5 fF a fin, the same RC in every unit} 460 630 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C4 value="\{3.269f*cscale\}" m=1}
C {lab_pin.sym} 0 970 0 1 {name=l19 lab=NODE}
C {lab_pin.sym} 0 1030 0 1 {name=l20 lab=x3}
T {3.269 fF: step from band 3 to band 4} 40 930 0 0 0.2 0.2 {}
C {pfet.sym} 420 1000 0 0 {name=M4 model=pmos_lvt nfin=7 l=20n}
C {lab_pin.sym} 400 1000 0 0 {name=l21 lab=BANDT3}
C {lab_pin.sym} 440 1030 0 1 {name=l22 lab=x3}
C {lab_pin.sym} 440 970 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 440 1000 0 1 {name=l24 lab=VDD}
T {7 fins: about 0.5 fF a fin, the same RC in every unit} 460 930 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=C5 value="\{2.623f*cscale\}" m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l25 lab=NODE}
C {lab_pin.sym} 0 1330 0 1 {name=l26 lab=x4}
T {2.623 fF: step from band 4 to band 5} 40 1230 0 0 0.2 0.2 {}
C {pfet.sym} 420 1300 0 0 {name=M5 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 400 1300 0 0 {name=l27 lab=BANDT4}
C {lab_pin.sym} 440 1330 0 1 {name=l28 lab=x4}
C {lab_pin.sym} 440 1270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 440 1300 0 1 {name=l30 lab=VDD}
T {5 fins: about 0.5 fF a fin, the same RC in every unit} 460 1230 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=C6 value="\{2.116f*cscale\}" m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l31 lab=NODE}
C {lab_pin.sym} 0 1630 0 1 {name=l32 lab=x5}
T {2.116 fF: step from band 5 to band 6} 40 1530 0 0 0.2 0.2 {}
C {pfet.sym} 420 1600 0 0 {name=M6 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 400 1600 0 0 {name=l33 lab=BANDT5}
C {lab_pin.sym} 440 1630 0 1 {name=l34 lab=x5}
C {lab_pin.sym} 440 1570 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 1600 0 1 {name=l36 lab=VDD}
T {4 fins: about 0.5 fF a fin, the same RC in every unit} 460 1530 0 0 0.2 0.2 {}
C {capa.sym} 0 1900 0 0 {name=C7 value="\{1.780f*cscale\}" m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l37 lab=NODE}
C {lab_pin.sym} 0 1930 0 1 {name=l38 lab=x6}
T {1.780 fF: step from band 6 to band 7} 40 1830 0 0 0.2 0.2 {}
C {pfet.sym} 420 1900 0 0 {name=M7 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 400 1900 0 0 {name=l39 lab=BANDT6}
C {lab_pin.sym} 440 1930 0 1 {name=l40 lab=x6}
C {lab_pin.sym} 440 1870 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 440 1900 0 1 {name=l42 lab=VDD}
T {4 fins: about 0.5 fF a fin, the same RC in every unit} 460 1830 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=C8 value="\{1.514f*cscale\}" m=1}
C {lab_pin.sym} 0 2170 0 1 {name=l43 lab=NODE}
C {lab_pin.sym} 0 2230 0 1 {name=l44 lab=x7}
T {1.514 fF: step from band 7 to band 8} 40 2130 0 0 0.2 0.2 {}
C {pfet.sym} 420 2200 0 0 {name=M8 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 400 2200 0 0 {name=l45 lab=BANDT7}
C {lab_pin.sym} 440 2230 0 1 {name=l46 lab=x7}
C {lab_pin.sym} 440 2170 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 440 2200 0 1 {name=l48 lab=VDD}
T {3 fins: about 0.5 fF a fin, the same RC in every unit} 460 2130 0 0 0.2 0.2 {}
C {capa.sym} 0 2500 0 0 {name=C9 value="\{1.307f*cscale\}" m=1}
C {lab_pin.sym} 0 2470 0 1 {name=l49 lab=NODE}
C {lab_pin.sym} 0 2530 0 1 {name=l50 lab=x8}
T {1.307 fF: step from band 8 to band 9} 40 2430 0 0 0.2 0.2 {}
C {pfet.sym} 420 2500 0 0 {name=M9 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 400 2500 0 0 {name=l51 lab=BANDT8}
C {lab_pin.sym} 440 2530 0 1 {name=l52 lab=x8}
C {lab_pin.sym} 440 2470 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 440 2500 0 1 {name=l54 lab=VDD}
T {3 fins: about 0.5 fF a fin, the same RC in every unit} 460 2430 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=C10 value="\{1.160f*cscale\}" m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l55 lab=NODE}
C {lab_pin.sym} 0 2830 0 1 {name=l56 lab=x9}
T {1.160 fF: step from band 9 to band 10} 40 2730 0 0 0.2 0.2 {}
C {pfet.sym} 420 2800 0 0 {name=M10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 2800 0 0 {name=l57 lab=BANDT9}
C {lab_pin.sym} 440 2830 0 1 {name=l58 lab=x9}
C {lab_pin.sym} 440 2770 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 440 2800 0 1 {name=l60 lab=VDD}
T {2 fins: about 0.5 fF a fin, the same RC in every unit} 460 2730 0 0 0.2 0.2 {}
C {capa.sym} 0 3100 0 0 {name=C11 value="\{1.022f*cscale\}" m=1}
C {lab_pin.sym} 0 3070 0 1 {name=l61 lab=NODE}
C {lab_pin.sym} 0 3130 0 1 {name=l62 lab=x10}
T {1.022 fF: step from band 10 to band 11} 40 3030 0 0 0.2 0.2 {}
C {pfet.sym} 420 3100 0 0 {name=M11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 3100 0 0 {name=l63 lab=BANDT10}
C {lab_pin.sym} 440 3130 0 1 {name=l64 lab=x10}
C {lab_pin.sym} 440 3070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 440 3100 0 1 {name=l66 lab=VDD}
T {2 fins: about 0.5 fF a fin, the same RC in every unit} 460 3030 0 0 0.2 0.2 {}
C {capa.sym} 0 3400 0 0 {name=C12 value="\{0.914f*cscale\}" m=1}
C {lab_pin.sym} 0 3370 0 1 {name=l67 lab=NODE}
C {lab_pin.sym} 0 3430 0 1 {name=l68 lab=x11}
T {0.914 fF: step from band 11 to band 12} 40 3330 0 0 0.2 0.2 {}
C {pfet.sym} 420 3400 0 0 {name=M12 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 3400 0 0 {name=l69 lab=BANDT11}
C {lab_pin.sym} 440 3430 0 1 {name=l70 lab=x11}
C {lab_pin.sym} 440 3370 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 440 3400 0 1 {name=l72 lab=VDD}
T {2 fins: about 0.5 fF a fin, the same RC in every unit} 460 3330 0 0 0.2 0.2 {}
C {capa.sym} 0 3700 0 0 {name=C13 value="\{0.821f*cscale\}" m=1}
C {lab_pin.sym} 0 3670 0 1 {name=l73 lab=NODE}
C {lab_pin.sym} 0 3730 0 1 {name=l74 lab=x12}
T {0.821 fF: step from band 12 to band 13} 40 3630 0 0 0.2 0.2 {}
C {pfet.sym} 420 3700 0 0 {name=M13 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 3700 0 0 {name=l75 lab=BANDT12}
C {lab_pin.sym} 440 3730 0 1 {name=l76 lab=x12}
C {lab_pin.sym} 440 3670 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 440 3700 0 1 {name=l78 lab=VDD}
T {2 fins: about 0.5 fF a fin, the same RC in every unit} 460 3630 0 0 0.2 0.2 {}
C {capa.sym} 0 4000 0 0 {name=C14 value="\{0.744f*cscale\}" m=1}
C {lab_pin.sym} 0 3970 0 1 {name=l79 lab=NODE}
C {lab_pin.sym} 0 4030 0 1 {name=l80 lab=x13}
T {0.744 fF: step from band 13 to band 14} 40 3930 0 0 0.2 0.2 {}
C {pfet.sym} 420 4000 0 0 {name=M14 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 4000 0 0 {name=l81 lab=BANDT13}
C {lab_pin.sym} 440 4030 0 1 {name=l82 lab=x13}
C {lab_pin.sym} 440 3970 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 440 4000 0 1 {name=l84 lab=VDD}
T {2 fins: about 0.5 fF a fin, the same RC in every unit} 460 3930 0 0 0.2 0.2 {}
C {capa.sym} 0 4300 0 0 {name=C15 value="\{0.681f*cscale\}" m=1}
C {lab_pin.sym} 0 4270 0 1 {name=l85 lab=NODE}
C {lab_pin.sym} 0 4330 0 1 {name=l86 lab=x14}
T {0.681 fF: step from band 14 to band 15} 40 4230 0 0 0.2 0.2 {}
C {pfet.sym} 420 4300 0 0 {name=M15 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 4300 0 0 {name=l87 lab=BANDT14}
C {lab_pin.sym} 440 4330 0 1 {name=l88 lab=x14}
C {lab_pin.sym} 440 4270 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 440 4300 0 1 {name=l90 lab=VDD}
T {2 fins: about 0.5 fF a fin, the same RC in every unit} 460 4230 0 0 0.2 0.2 {}
