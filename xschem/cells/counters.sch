v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=P0}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=P1}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=P2}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=S0}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=S1}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=S2}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=RST}
C {opin.sym} -520 -160 0 0 {name=p9 lab=MC}
C {opin.sym} -520 -130 0 0 {name=p10 lab=FB}
C {iopin.sym} -600 -100 0 1 {name=p11 lab=VDD}
C {iopin.sym} -600 -70 0 1 {name=p12 lab=VSS}
T {counters} -620 -460 0 0 0.4 0.4 {}
T {clock buffer} 360 -90 0 0 0.3 0.3 {}
C {pfet.sym} 400 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 420 30 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VDD}
T {2 fins: light load on the prescaler output} 440 -20 0 0 0.2 0.2 {}
C {nfet.sym} 400 140 0 0 {name=M2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 140 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 420 110 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 420 170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 140 0 1 {name=l8 lab=VSS}
C {pfet.sym} 720 0 0 0 {name=M3 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=ck}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {6 fins: clocks five flip-flops} 760 -20 0 0 0.2 0.2 {}
C {nfet.sym} 720 140 0 0 {name=M4 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 700 140 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 740 110 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 740 170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 740 140 0 1 {name=l16 lab=VSS}
C {pfet.sym} 1040 0 0 0 {name=M5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=RST}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=rstb}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VDD}
T {1 fin: reset changes only at wake} 1080 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1040 140 0 0 {name=M6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 140 0 0 {name=l21 lab=RST}
C {lab_pin.sym} 1060 110 0 1 {name=l22 lab=rstb}
C {lab_pin.sym} 1060 170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1060 140 0 1 {name=l24 lab=VSS}
T {count and FB flip-flops} -440 330 0 0 0.3 0.3 {}
C {counter_dff.sym} -400 400 0 0 {name=x1}
C {lab_pin.sym} -420 540 0 0 {name=l401 lab=p0b}
C {lab_pin.sym} -420 400 0 0 {name=l25 lab=ck}
C {lab_pin.sym} -420 420 0 0 {name=l26 lab=n0}
C {lab_pin.sym} -420 440 0 0 {name=l27 lab=RST}
C {lab_pin.sym} -420 460 0 0 {name=l28 lab=rstb}
C {lab_pin.sym} -420 480 0 0 {name=l29 lab=c0}
C {lab_pin.sym} -420 500 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -420 520 0 0 {name=l31 lab=VSS}
C {counter_dff.sym} -400 560 0 0 {name=x2}
C {lab_pin.sym} -420 700 0 0 {name=l402 lab=p1b}
C {lab_pin.sym} -420 560 0 0 {name=l32 lab=ck}
C {lab_pin.sym} -420 580 0 0 {name=l33 lab=n1}
C {lab_pin.sym} -420 600 0 0 {name=l34 lab=RST}
C {lab_pin.sym} -420 620 0 0 {name=l35 lab=rstb}
C {lab_pin.sym} -420 640 0 0 {name=l36 lab=c1}
C {lab_pin.sym} -420 660 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -420 680 0 0 {name=l38 lab=VSS}
C {counter_dff.sym} -400 720 0 0 {name=x3}
C {lab_pin.sym} -420 860 0 0 {name=l403 lab=p2b}
C {lab_pin.sym} -420 720 0 0 {name=l39 lab=ck}
C {lab_pin.sym} -420 740 0 0 {name=l40 lab=n2}
C {lab_pin.sym} -420 760 0 0 {name=l41 lab=RST}
C {lab_pin.sym} -420 780 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} -420 800 0 0 {name=l43 lab=c2}
C {lab_pin.sym} -420 820 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} -420 840 0 0 {name=l45 lab=VSS}
C {counter_dff.sym} -400 880 0 0 {name=x4}
C {lab_pin.sym} -420 1020 0 0 {name=l404 lab=VDD}
C {lab_pin.sym} -420 880 0 0 {name=l46 lab=ck}
C {lab_pin.sym} -420 900 0 0 {name=l47 lab=loaded}
C {lab_pin.sym} -420 920 0 0 {name=l48 lab=RST}
C {lab_pin.sym} -420 940 0 0 {name=l49 lab=rstb}
C {lab_pin.sym} -420 960 0 0 {name=l50 lab=fbq}
C {lab_pin.sym} -420 980 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -420 1000 0 0 {name=l52 lab=VSS}
C {counter_dff.sym} -400 1040 0 0 {name=x5}
C {lab_pin.sym} -420 1180 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} -420 1040 0 0 {name=l389 lab=ck}
C {lab_pin.sym} -420 1060 0 0 {name=l390 lab=load}
C {lab_pin.sym} -420 1080 0 0 {name=l391 lab=RST}
C {lab_pin.sym} -420 1100 0 0 {name=l392 lab=rstb}
C {lab_pin.sym} -420 1120 0 0 {name=l393 lab=loaded}
C {lab_pin.sym} -420 1140 0 0 {name=l394 lab=VDD}
C {lab_pin.sym} -420 1160 0 0 {name=l395 lab=VSS}
T {marks the count after a load, P, where RST parks the count} -280 1040 0 0 0.2 0.2 {}
T {count complements} 1320 -90 0 0 0.3 0.3 {}
C {pfet.sym} 1360 0 0 0 {name=M7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1340 0 0 0 {name=l53 lab=c0}
C {lab_pin.sym} 1380 30 0 1 {name=l54 lab=c0b}
C {lab_pin.sym} 1380 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1380 0 0 1 {name=l56 lab=VDD}
T {1 fin: static complement of the count} 1400 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1360 140 0 0 {name=M8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1340 140 0 0 {name=l57 lab=c0}
C {lab_pin.sym} 1380 110 0 1 {name=l58 lab=c0b}
C {lab_pin.sym} 1380 170 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1380 140 0 1 {name=l60 lab=VSS}
C {pfet.sym} 1680 0 0 0 {name=M9 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1660 0 0 0 {name=l61 lab=c1}
C {lab_pin.sym} 1700 30 0 1 {name=l62 lab=c1b}
C {lab_pin.sym} 1700 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l64 lab=VDD}
T {1 fin: static complement of the count} 1720 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1680 140 0 0 {name=M10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1660 140 0 0 {name=l65 lab=c1}
C {lab_pin.sym} 1700 110 0 1 {name=l66 lab=c1b}
C {lab_pin.sym} 1700 170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1700 140 0 1 {name=l68 lab=VSS}
C {pfet.sym} 2000 0 0 0 {name=M11 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 0 0 0 {name=l69 lab=c2}
C {lab_pin.sym} 2020 30 0 1 {name=l70 lab=c2b}
C {lab_pin.sym} 2020 -30 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l72 lab=VDD}
T {1 fin: static complement of the count} 2040 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2000 140 0 0 {name=M12 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 140 0 0 {name=l73 lab=c2}
C {lab_pin.sym} 2020 110 0 1 {name=l74 lab=c2b}
C {lab_pin.sym} 2020 170 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2020 140 0 1 {name=l76 lab=VSS}
T {count down} 2280 -90 0 0 0.3 0.3 {}
C {nfet.sym} 2320 0 0 0 {name=M13 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2300 0 0 0 {name=l77 lab=c0}
C {lab_pin.sym} 2340 -30 0 1 {name=l78 lab=d1}
C {lab_pin.sym} 2340 30 0 1 {name=l79 lab=c1}
C {lab_pin.sym} 2340 0 0 1 {name=l80 lab=VSS}
T {1 fin: bit 1 toggles when bit 0 is 0} 2360 -20 0 0 0.2 0.2 {}
C {pfet.sym} 2320 140 0 0 {name=M14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2300 140 0 0 {name=l81 lab=c0b}
C {lab_pin.sym} 2340 170 0 1 {name=l82 lab=d1}
C {lab_pin.sym} 2340 110 0 1 {name=l83 lab=c1}
C {lab_pin.sym} 2340 140 0 1 {name=l84 lab=VDD}
C {nfet.sym} 2320 280 0 0 {name=M15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2300 280 0 0 {name=l85 lab=c0b}
C {lab_pin.sym} 2340 250 0 1 {name=l86 lab=d1}
C {lab_pin.sym} 2340 310 0 1 {name=l87 lab=c1b}
C {lab_pin.sym} 2340 280 0 1 {name=l88 lab=VSS}
C {pfet.sym} 2320 420 0 0 {name=M16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2300 420 0 0 {name=l89 lab=c0}
C {lab_pin.sym} 2340 450 0 1 {name=l90 lab=d1}
C {lab_pin.sym} 2340 390 0 1 {name=l91 lab=c1b}
C {lab_pin.sym} 2340 420 0 1 {name=l92 lab=VDD}
C {pfet.sym} 2640 0 0 0 {name=M17 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2620 0 0 0 {name=l93 lab=c1b}
C {lab_pin.sym} 2660 30 0 1 {name=l94 lab=zb}
C {lab_pin.sym} 2660 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2660 0 0 1 {name=l96 lab=VDD}
T {1 fin: bit 2 toggles when bits 1 and 0 are 0} 2680 -20 0 0 0.2 0.2 {}
C {pfet.sym} 2640 140 0 0 {name=M18 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2620 140 0 0 {name=l97 lab=c0b}
C {lab_pin.sym} 2660 170 0 1 {name=l98 lab=zb}
C {lab_pin.sym} 2660 110 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2660 140 0 1 {name=l100 lab=VDD}
C {nfet.sym} 2640 280 0 0 {name=M19 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2620 280 0 0 {name=l101 lab=c1b}
C {lab_pin.sym} 2660 250 0 1 {name=l102 lab=zb}
C {lab_pin.sym} 2660 310 0 1 {name=l103 lab=zb_s}
C {lab_pin.sym} 2660 280 0 1 {name=l104 lab=VSS}
C {nfet.sym} 2640 420 0 0 {name=M20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2620 420 0 0 {name=l105 lab=c0b}
C {lab_pin.sym} 2660 390 0 1 {name=l106 lab=zb_s}
C {lab_pin.sym} 2660 450 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2660 420 0 1 {name=l108 lab=VSS}
C {pfet.sym} 2960 0 0 0 {name=M21 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2940 0 0 0 {name=l109 lab=zb}
C {lab_pin.sym} 2980 30 0 1 {name=l110 lab=z}
C {lab_pin.sym} 2980 -30 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2980 0 0 1 {name=l112 lab=VDD}
T {1 fin: complement of the borrow} 3000 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2960 140 0 0 {name=M22 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2940 140 0 0 {name=l113 lab=zb}
C {lab_pin.sym} 2980 110 0 1 {name=l114 lab=z}
C {lab_pin.sym} 2980 170 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2980 140 0 1 {name=l116 lab=VSS}
C {nfet.sym} 3280 0 0 0 {name=M23 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3260 0 0 0 {name=l117 lab=z}
C {lab_pin.sym} 3300 -30 0 1 {name=l118 lab=d2}
C {lab_pin.sym} 3300 30 0 1 {name=l119 lab=c2b}
C {lab_pin.sym} 3300 0 0 1 {name=l120 lab=VSS}
T {1 fin: bit 2 toggles on a borrow} 3320 -20 0 0 0.2 0.2 {}
C {pfet.sym} 3280 140 0 0 {name=M24 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3260 140 0 0 {name=l121 lab=zb}
C {lab_pin.sym} 3300 170 0 1 {name=l122 lab=d2}
C {lab_pin.sym} 3300 110 0 1 {name=l123 lab=c2b}
C {lab_pin.sym} 3300 140 0 1 {name=l124 lab=VDD}
C {nfet.sym} 3280 280 0 0 {name=M25 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3260 280 0 0 {name=l125 lab=zb}
C {lab_pin.sym} 3300 250 0 1 {name=l126 lab=d2}
C {lab_pin.sym} 3300 310 0 1 {name=l127 lab=c2}
C {lab_pin.sym} 3300 280 0 1 {name=l128 lab=VSS}
C {pfet.sym} 3280 420 0 0 {name=M26 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3260 420 0 0 {name=l129 lab=z}
C {lab_pin.sym} 3300 450 0 1 {name=l130 lab=d2}
C {lab_pin.sym} 3300 390 0 1 {name=l131 lab=c2}
C {lab_pin.sym} 3300 420 0 1 {name=l132 lab=VDD}
T {load P at 1} 3560 -90 0 0 0.3 0.3 {}
C {pfet.sym} 3600 140 0 0 {name=M28 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3580 140 0 0 {name=l137 lab=c2b}
C {lab_pin.sym} 3620 170 0 1 {name=l138 lab=loadb}
C {lab_pin.sym} 3620 110 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 3620 140 0 1 {name=l140 lab=VDD}
C {pfet.sym} 3600 280 0 0 {name=M29 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3580 280 0 0 {name=l141 lab=c1b}
C {lab_pin.sym} 3620 310 0 1 {name=l142 lab=loadb}
C {lab_pin.sym} 3620 250 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 3620 280 0 1 {name=l144 lab=VDD}
C {pfet.sym} 3600 420 0 0 {name=M30 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3580 420 0 0 {name=l145 lab=c0}
C {lab_pin.sym} 3620 450 0 1 {name=l146 lab=loadb}
C {lab_pin.sym} 3620 390 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 3620 420 0 1 {name=l148 lab=VDD}
C {nfet.sym} 3600 700 0 0 {name=M32 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3580 700 0 0 {name=l153 lab=c2b}
C {lab_pin.sym} 3620 670 0 1 {name=l154 lab=loadb}
C {lab_pin.sym} 3620 730 0 1 {name=l155 lab=l1}
C {lab_pin.sym} 3620 700 0 1 {name=l156 lab=VSS}
T {2 fins: three-high stack} 3640 680 0 0 0.2 0.2 {}
C {nfet.sym} 3600 840 0 0 {name=M33 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3580 840 0 0 {name=l157 lab=c1b}
C {lab_pin.sym} 3620 810 0 1 {name=l158 lab=l1}
C {lab_pin.sym} 3620 870 0 1 {name=l159 lab=l2}
C {lab_pin.sym} 3620 840 0 1 {name=l160 lab=VSS}
C {nfet.sym} 3600 980 0 0 {name=M34 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3580 980 0 0 {name=l161 lab=c0}
C {lab_pin.sym} 3620 950 0 1 {name=l162 lab=l2}
C {lab_pin.sym} 3620 1010 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3620 980 0 1 {name=l164 lab=VSS}
C {pfet.sym} 3920 0 0 0 {name=M35 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3900 0 0 0 {name=l165 lab=loadb}
C {lab_pin.sym} 3940 30 0 1 {name=l166 lab=load}
C {lab_pin.sym} 3940 -30 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 3940 0 0 1 {name=l168 lab=VDD}
T {1 fin: selects P into the count} 3960 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3920 140 0 0 {name=M36 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3900 140 0 0 {name=l169 lab=loadb}
C {lab_pin.sym} 3940 110 0 1 {name=l170 lab=load}
C {lab_pin.sym} 3940 170 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3940 140 0 1 {name=l172 lab=VSS}
C {nfet.sym} 4240 0 0 0 {name=M37 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4220 0 0 0 {name=l173 lab=load}
C {lab_pin.sym} 4260 -30 0 1 {name=l174 lab=n0}
C {lab_pin.sym} 4260 30 0 1 {name=l175 lab=P0}
C {lab_pin.sym} 4260 0 0 1 {name=l176 lab=VSS}
T {1 fin: next count bit 0} 4280 -20 0 0 0.2 0.2 {}
C {pfet.sym} 4240 140 0 0 {name=M38 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4220 140 0 0 {name=l177 lab=loadb}
C {lab_pin.sym} 4260 170 0 1 {name=l178 lab=n0}
C {lab_pin.sym} 4260 110 0 1 {name=l179 lab=P0}
C {lab_pin.sym} 4260 140 0 1 {name=l180 lab=VDD}
C {nfet.sym} 4240 280 0 0 {name=M39 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4220 280 0 0 {name=l181 lab=loadb}
C {lab_pin.sym} 4260 250 0 1 {name=l182 lab=n0}
C {lab_pin.sym} 4260 310 0 1 {name=l183 lab=c0b}
C {lab_pin.sym} 4260 280 0 1 {name=l184 lab=VSS}
C {pfet.sym} 4240 420 0 0 {name=M40 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4220 420 0 0 {name=l185 lab=load}
C {lab_pin.sym} 4260 450 0 1 {name=l186 lab=n0}
C {lab_pin.sym} 4260 390 0 1 {name=l187 lab=c0b}
C {lab_pin.sym} 4260 420 0 1 {name=l188 lab=VDD}
C {nfet.sym} 4560 0 0 0 {name=M41 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4540 0 0 0 {name=l189 lab=load}
C {lab_pin.sym} 4580 -30 0 1 {name=l190 lab=n1}
C {lab_pin.sym} 4580 30 0 1 {name=l191 lab=P1}
C {lab_pin.sym} 4580 0 0 1 {name=l192 lab=VSS}
T {1 fin: next count bit 1} 4600 -20 0 0 0.2 0.2 {}
C {pfet.sym} 4560 140 0 0 {name=M42 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4540 140 0 0 {name=l193 lab=loadb}
C {lab_pin.sym} 4580 170 0 1 {name=l194 lab=n1}
C {lab_pin.sym} 4580 110 0 1 {name=l195 lab=P1}
C {lab_pin.sym} 4580 140 0 1 {name=l196 lab=VDD}
C {nfet.sym} 4560 280 0 0 {name=M43 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4540 280 0 0 {name=l197 lab=loadb}
C {lab_pin.sym} 4580 250 0 1 {name=l198 lab=n1}
C {lab_pin.sym} 4580 310 0 1 {name=l199 lab=d1}
C {lab_pin.sym} 4580 280 0 1 {name=l200 lab=VSS}
C {pfet.sym} 4560 420 0 0 {name=M44 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4540 420 0 0 {name=l201 lab=load}
C {lab_pin.sym} 4580 450 0 1 {name=l202 lab=n1}
C {lab_pin.sym} 4580 390 0 1 {name=l203 lab=d1}
C {lab_pin.sym} 4580 420 0 1 {name=l204 lab=VDD}
C {nfet.sym} 4880 0 0 0 {name=M45 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4860 0 0 0 {name=l205 lab=load}
C {lab_pin.sym} 4900 -30 0 1 {name=l206 lab=n2}
C {lab_pin.sym} 4900 30 0 1 {name=l207 lab=P2}
C {lab_pin.sym} 4900 0 0 1 {name=l208 lab=VSS}
T {1 fin: next count bit 2} 4920 -20 0 0 0.2 0.2 {}
C {pfet.sym} 4880 140 0 0 {name=M46 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4860 140 0 0 {name=l209 lab=loadb}
C {lab_pin.sym} 4900 170 0 1 {name=l210 lab=n2}
C {lab_pin.sym} 4900 110 0 1 {name=l211 lab=P2}
C {lab_pin.sym} 4900 140 0 1 {name=l212 lab=VDD}
C {nfet.sym} 4880 280 0 0 {name=M47 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4860 280 0 0 {name=l213 lab=loadb}
C {lab_pin.sym} 4900 250 0 1 {name=l214 lab=n2}
C {lab_pin.sym} 4900 310 0 1 {name=l215 lab=d2}
C {lab_pin.sym} 4900 280 0 1 {name=l216 lab=VSS}
C {pfet.sym} 4880 420 0 0 {name=M48 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 4860 420 0 0 {name=l217 lab=load}
C {lab_pin.sym} 4900 450 0 1 {name=l218 lab=n2}
C {lab_pin.sym} 4900 390 0 1 {name=l219 lab=d2}
C {lab_pin.sym} 4900 420 0 1 {name=l220 lab=VDD}
T {MC while the count is at most S} 5160 -90 0 0 0.3 0.3 {}
C {pfet.sym} 5200 0 0 0 {name=M49 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 5180 0 0 0 {name=l221 lab=S0}
C {lab_pin.sym} 5220 30 0 1 {name=l222 lab=s0b}
C {lab_pin.sym} 5220 -30 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 5220 0 0 1 {name=l224 lab=VDD}
T {1 fin: static select} 5240 -20 0 0 0.2 0.2 {}
C {nfet.sym} 5200 140 0 0 {name=M50 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 5180 140 0 0 {name=l225 lab=S0}
C {lab_pin.sym} 5220 110 0 1 {name=l226 lab=s0b}
C {lab_pin.sym} 5220 170 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 5220 140 0 1 {name=l228 lab=VSS}
C {pfet.sym} 5520 0 0 0 {name=M51 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 5500 0 0 0 {name=l229 lab=S1}
C {lab_pin.sym} 5540 30 0 1 {name=l230 lab=s1b}
C {lab_pin.sym} 5540 -30 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 5540 0 0 1 {name=l232 lab=VDD}
T {1 fin: static select} 5560 -20 0 0 0.2 0.2 {}
C {nfet.sym} 5520 140 0 0 {name=M52 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 5500 140 0 0 {name=l233 lab=S1}
C {lab_pin.sym} 5540 110 0 1 {name=l234 lab=s1b}
C {lab_pin.sym} 5540 170 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 5540 140 0 1 {name=l236 lab=VSS}
C {pfet.sym} 5840 0 0 0 {name=M53 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 5820 0 0 0 {name=l237 lab=S2}
C {lab_pin.sym} 5860 30 0 1 {name=l238 lab=s2b}
C {lab_pin.sym} 5860 -30 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 5860 0 0 1 {name=l240 lab=VDD}
T {1 fin: static select} 5880 -20 0 0 0.2 0.2 {}
C {nfet.sym} 5840 140 0 0 {name=M54 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 5820 140 0 0 {name=l241 lab=S2}
C {lab_pin.sym} 5860 110 0 1 {name=l242 lab=s2b}
C {lab_pin.sym} 5860 170 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 5860 140 0 1 {name=l244 lab=VSS}
C {pfet.sym} 6160 0 0 0 {name=M55 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6140 0 0 0 {name=l245 lab=c0}
C {lab_pin.sym} 6180 30 0 1 {name=l246 lab=le0}
C {lab_pin.sym} 6180 -30 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 6180 0 0 1 {name=l248 lab=VDD}
T {1 fin: bit 0 of count <= S} 6200 -20 0 0 0.2 0.2 {}
C {pfet.sym} 6160 140 0 0 {name=M56 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6140 140 0 0 {name=l249 lab=s0b}
C {lab_pin.sym} 6180 170 0 1 {name=l250 lab=le0}
C {lab_pin.sym} 6180 110 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 6180 140 0 1 {name=l252 lab=VDD}
C {nfet.sym} 6160 280 0 0 {name=M57 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6140 280 0 0 {name=l253 lab=c0}
C {lab_pin.sym} 6180 250 0 1 {name=l254 lab=le0}
C {lab_pin.sym} 6180 310 0 1 {name=l255 lab=le0_s}
C {lab_pin.sym} 6180 280 0 1 {name=l256 lab=VSS}
C {nfet.sym} 6160 420 0 0 {name=M58 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6140 420 0 0 {name=l257 lab=s0b}
C {lab_pin.sym} 6180 390 0 1 {name=l258 lab=le0_s}
C {lab_pin.sym} 6180 450 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 6180 420 0 1 {name=l260 lab=VSS}
C {nfet.sym} 6480 0 0 0 {name=M59 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6460 0 0 0 {name=l261 lab=S1}
C {lab_pin.sym} 6500 -30 0 1 {name=l262 lab=eq1}
C {lab_pin.sym} 6500 30 0 1 {name=l263 lab=c1}
C {lab_pin.sym} 6500 0 0 1 {name=l264 lab=VSS}
T {1 fin: bit 1 of the count equals S1} 6520 -20 0 0 0.2 0.2 {}
C {pfet.sym} 6480 140 0 0 {name=M60 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6460 140 0 0 {name=l265 lab=s1b}
C {lab_pin.sym} 6500 170 0 1 {name=l266 lab=eq1}
C {lab_pin.sym} 6500 110 0 1 {name=l267 lab=c1}
C {lab_pin.sym} 6500 140 0 1 {name=l268 lab=VDD}
C {nfet.sym} 6480 280 0 0 {name=M61 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6460 280 0 0 {name=l269 lab=s1b}
C {lab_pin.sym} 6500 250 0 1 {name=l270 lab=eq1}
C {lab_pin.sym} 6500 310 0 1 {name=l271 lab=c1b}
C {lab_pin.sym} 6500 280 0 1 {name=l272 lab=VSS}
C {pfet.sym} 6480 420 0 0 {name=M62 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6460 420 0 0 {name=l273 lab=S1}
C {lab_pin.sym} 6500 450 0 1 {name=l274 lab=eq1}
C {lab_pin.sym} 6500 390 0 1 {name=l275 lab=c1b}
C {lab_pin.sym} 6500 420 0 1 {name=l276 lab=VDD}
C {pfet.sym} 6800 0 0 0 {name=M63 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6780 0 0 0 {name=l277 lab=eq1}
C {lab_pin.sym} 6820 30 0 1 {name=l278 lab=eq1b}
C {lab_pin.sym} 6820 -30 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 6820 0 0 1 {name=l280 lab=VDD}
T {1 fin: select complement} 6840 -20 0 0 0.2 0.2 {}
C {nfet.sym} 6800 140 0 0 {name=M64 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 6780 140 0 0 {name=l281 lab=eq1}
C {lab_pin.sym} 6820 110 0 1 {name=l282 lab=eq1b}
C {lab_pin.sym} 6820 170 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 6820 140 0 1 {name=l284 lab=VSS}
C {nfet.sym} 7120 0 0 0 {name=M65 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7100 0 0 0 {name=l285 lab=eq1}
C {lab_pin.sym} 7140 -30 0 1 {name=l286 lab=le1}
C {lab_pin.sym} 7140 30 0 1 {name=l287 lab=le0}
C {lab_pin.sym} 7140 0 0 1 {name=l288 lab=VSS}
T {1 fin: ripple of count <= S} 7160 -20 0 0 0.2 0.2 {}
C {pfet.sym} 7120 140 0 0 {name=M66 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7100 140 0 0 {name=l289 lab=eq1b}
C {lab_pin.sym} 7140 170 0 1 {name=l290 lab=le1}
C {lab_pin.sym} 7140 110 0 1 {name=l291 lab=le0}
C {lab_pin.sym} 7140 140 0 1 {name=l292 lab=VDD}
C {nfet.sym} 7120 280 0 0 {name=M67 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7100 280 0 0 {name=l293 lab=eq1b}
C {lab_pin.sym} 7140 250 0 1 {name=l294 lab=le1}
C {lab_pin.sym} 7140 310 0 1 {name=l295 lab=S1}
C {lab_pin.sym} 7140 280 0 1 {name=l296 lab=VSS}
C {pfet.sym} 7120 420 0 0 {name=M68 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7100 420 0 0 {name=l297 lab=eq1}
C {lab_pin.sym} 7140 450 0 1 {name=l298 lab=le1}
C {lab_pin.sym} 7140 390 0 1 {name=l299 lab=S1}
C {lab_pin.sym} 7140 420 0 1 {name=l300 lab=VDD}
C {nfet.sym} 7440 0 0 0 {name=M69 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7420 0 0 0 {name=l301 lab=S2}
C {lab_pin.sym} 7460 -30 0 1 {name=l302 lab=eq2}
C {lab_pin.sym} 7460 30 0 1 {name=l303 lab=c2}
C {lab_pin.sym} 7460 0 0 1 {name=l304 lab=VSS}
T {1 fin: bit 2 of the count equals S2} 7480 -20 0 0 0.2 0.2 {}
C {pfet.sym} 7440 140 0 0 {name=M70 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7420 140 0 0 {name=l305 lab=s2b}
C {lab_pin.sym} 7460 170 0 1 {name=l306 lab=eq2}
C {lab_pin.sym} 7460 110 0 1 {name=l307 lab=c2}
C {lab_pin.sym} 7460 140 0 1 {name=l308 lab=VDD}
C {nfet.sym} 7440 280 0 0 {name=M71 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7420 280 0 0 {name=l309 lab=s2b}
C {lab_pin.sym} 7460 250 0 1 {name=l310 lab=eq2}
C {lab_pin.sym} 7460 310 0 1 {name=l311 lab=c2b}
C {lab_pin.sym} 7460 280 0 1 {name=l312 lab=VSS}
C {pfet.sym} 7440 420 0 0 {name=M72 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7420 420 0 0 {name=l313 lab=S2}
C {lab_pin.sym} 7460 450 0 1 {name=l314 lab=eq2}
C {lab_pin.sym} 7460 390 0 1 {name=l315 lab=c2b}
C {lab_pin.sym} 7460 420 0 1 {name=l316 lab=VDD}
C {pfet.sym} 7760 0 0 0 {name=M73 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7740 0 0 0 {name=l317 lab=eq2}
C {lab_pin.sym} 7780 30 0 1 {name=l318 lab=eq2b}
C {lab_pin.sym} 7780 -30 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 7780 0 0 1 {name=l320 lab=VDD}
T {1 fin: select complement} 7800 -20 0 0 0.2 0.2 {}
C {nfet.sym} 7760 140 0 0 {name=M74 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 7740 140 0 0 {name=l321 lab=eq2}
C {lab_pin.sym} 7780 110 0 1 {name=l322 lab=eq2b}
C {lab_pin.sym} 7780 170 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 7780 140 0 1 {name=l324 lab=VSS}
C {nfet.sym} 8080 0 0 0 {name=M75 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 8060 0 0 0 {name=l325 lab=eq2}
C {lab_pin.sym} 8100 -30 0 1 {name=l326 lab=le2}
C {lab_pin.sym} 8100 30 0 1 {name=l327 lab=le1}
C {lab_pin.sym} 8100 0 0 1 {name=l328 lab=VSS}
T {1 fin: count <= S} 8120 -20 0 0 0.2 0.2 {}
C {pfet.sym} 8080 140 0 0 {name=M76 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 8060 140 0 0 {name=l329 lab=eq2b}
C {lab_pin.sym} 8100 170 0 1 {name=l330 lab=le2}
C {lab_pin.sym} 8100 110 0 1 {name=l331 lab=le1}
C {lab_pin.sym} 8100 140 0 1 {name=l332 lab=VDD}
C {nfet.sym} 8080 280 0 0 {name=M77 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 8060 280 0 0 {name=l333 lab=eq2b}
C {lab_pin.sym} 8100 250 0 1 {name=l334 lab=le2}
C {lab_pin.sym} 8100 310 0 1 {name=l335 lab=S2}
C {lab_pin.sym} 8100 280 0 1 {name=l336 lab=VSS}
C {pfet.sym} 8080 420 0 0 {name=M78 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 8060 420 0 0 {name=l337 lab=eq2}
C {lab_pin.sym} 8100 450 0 1 {name=l338 lab=le2}
C {lab_pin.sym} 8100 390 0 1 {name=l339 lab=S2}
C {lab_pin.sym} 8100 420 0 1 {name=l340 lab=VDD}
C {pfet.sym} 8400 0 0 0 {name=M79 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 8380 0 0 0 {name=l341 lab=le2}
C {lab_pin.sym} 8420 30 0 1 {name=l342 lab=mcb}
C {lab_pin.sym} 8420 -30 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 8420 0 0 1 {name=l344 lab=VDD}
T {1 fin: buffers the pass-gate output} 8440 -20 0 0 0.2 0.2 {}
C {nfet.sym} 8400 140 0 0 {name=M80 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 8380 140 0 0 {name=l345 lab=le2}
C {lab_pin.sym} 8420 110 0 1 {name=l346 lab=mcb}
C {lab_pin.sym} 8420 170 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 8420 140 0 1 {name=l348 lab=VSS}
C {pfet.sym} 8720 0 0 0 {name=M81 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 8700 0 0 0 {name=l349 lab=mcb}
C {lab_pin.sym} 8740 30 0 1 {name=l350 lab=MC}
C {lab_pin.sym} 8740 -30 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} 8740 0 0 1 {name=l352 lab=VDD}
T {2 fins: drives the prescaler latch} 8760 -20 0 0 0.2 0.2 {}
C {nfet.sym} 8720 140 0 0 {name=M82 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 8700 140 0 0 {name=l353 lab=mcb}
C {lab_pin.sym} 8740 110 0 1 {name=l354 lab=MC}
C {lab_pin.sym} 8740 170 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 8740 140 0 1 {name=l356 lab=VSS}
T {retimed FB out} 9320 -90 0 0 0.3 0.3 {}
C {pfet.sym} 9360 0 0 0 {name=M87 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 9340 0 0 0 {name=l373 lab=fbq}
C {lab_pin.sym} 9380 30 0 1 {name=l374 lab=fbb}
C {lab_pin.sym} 9380 -30 0 1 {name=l375 lab=VDD}
C {lab_pin.sym} 9380 0 0 1 {name=l376 lab=VDD}
T {2 fins: output buffer} 9400 -20 0 0 0.2 0.2 {}
C {nfet.sym} 9360 140 0 0 {name=M88 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 9340 140 0 0 {name=l377 lab=fbq}
C {lab_pin.sym} 9380 110 0 1 {name=l378 lab=fbb}
C {lab_pin.sym} 9380 170 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 9380 140 0 1 {name=l380 lab=VSS}
C {pfet.sym} 9680 0 0 0 {name=M89 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 9660 0 0 0 {name=l381 lab=fbb}
C {lab_pin.sym} 9700 30 0 1 {name=l382 lab=FB}
C {lab_pin.sym} 9700 -30 0 1 {name=l383 lab=VDD}
C {lab_pin.sym} 9700 0 0 1 {name=l384 lab=VDD}
T {6 fins: drives the phase detector} 9720 -20 0 0 0.2 0.2 {}
C {nfet.sym} 9680 140 0 0 {name=M90 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 9660 140 0 0 {name=l385 lab=fbb}
C {lab_pin.sym} 9700 110 0 1 {name=l386 lab=FB}
C {lab_pin.sym} 9700 170 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 9700 140 0 1 {name=l388 lab=VSS}
T {P complements} 9960 -90 0 0 0.3 0.3 {}
C {pfet.sym} 10000 0 0 0 {name=M91 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 9980 0 0 0 {name=l410 lab=P0}
C {lab_pin.sym} 10020 30 0 1 {name=l411 lab=p0b}
C {lab_pin.sym} 10020 -30 0 1 {name=l412 lab=VDD}
C {lab_pin.sym} 10020 0 0 1 {name=l413 lab=VDD}
T {1 fin: parking value of the count} 10040 -20 0 0 0.2 0.2 {}
C {nfet.sym} 10000 140 0 0 {name=M92 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 9980 140 0 0 {name=l414 lab=P0}
C {lab_pin.sym} 10020 110 0 1 {name=l415 lab=p0b}
C {lab_pin.sym} 10020 170 0 1 {name=l416 lab=VSS}
C {lab_pin.sym} 10020 140 0 1 {name=l417 lab=VSS}
C {pfet.sym} 10320 0 0 0 {name=M93 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 10300 0 0 0 {name=l418 lab=P1}
C {lab_pin.sym} 10340 30 0 1 {name=l419 lab=p1b}
C {lab_pin.sym} 10340 -30 0 1 {name=l420 lab=VDD}
C {lab_pin.sym} 10340 0 0 1 {name=l421 lab=VDD}
C {nfet.sym} 10320 140 0 0 {name=M94 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 10300 140 0 0 {name=l422 lab=P1}
C {lab_pin.sym} 10340 110 0 1 {name=l423 lab=p1b}
C {lab_pin.sym} 10340 170 0 1 {name=l424 lab=VSS}
C {lab_pin.sym} 10340 140 0 1 {name=l425 lab=VSS}
C {pfet.sym} 10640 0 0 0 {name=M95 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 10620 0 0 0 {name=l426 lab=P2}
C {lab_pin.sym} 10660 30 0 1 {name=l427 lab=p2b}
C {lab_pin.sym} 10660 -30 0 1 {name=l428 lab=VDD}
C {lab_pin.sym} 10660 0 0 1 {name=l429 lab=VDD}
C {nfet.sym} 10640 140 0 0 {name=M96 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 10620 140 0 0 {name=l430 lab=P2}
C {lab_pin.sym} 10660 110 0 1 {name=l431 lab=p2b}
C {lab_pin.sym} 10660 170 0 1 {name=l432 lab=VSS}
C {lab_pin.sym} 10660 140 0 1 {name=l433 lab=VSS}
