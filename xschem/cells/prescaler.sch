v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=MC}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=RST}
C {opin.sym} -520 -310 0 0 {name=p4 lab=OUT}
C {iopin.sym} -600 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 1 {name=p6 lab=VSS}
T {prescaler} -620 -460 0 0 0.4 0.4 {}
T {DFF1} -40 -90 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=Q2B}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=a1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins: stage 1 charges X within half a cycle} 40 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 140 0 0 {name=M2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=x1}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=a1}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDD}
T {same as the data pfet above} 40 120 0 0 0.2 0.2 {}
C {nfet.sym} 0 280 0 0 {name=M3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 280 0 0 {name=l9 lab=Q2B}
C {lab_pin.sym} 20 250 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VSS}
T {1 fin: X falls while CLK is low} 40 260 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=M4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 300 0 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 340 30 0 1 {name=l14 lab=y1}
C {lab_pin.sym} 340 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l16 lab=VDD}
T {1 fin: precharges Y while CLK is low} 360 -20 0 0 0.2 0.2 {}
C {nfet.sym} 320 140 0 0 {name=M5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 300 140 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 340 110 0 1 {name=l18 lab=y1}
C {lab_pin.sym} 340 170 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 340 140 0 1 {name=l20 lab=VSS}
T {2 fins: the stack discharges Y early in CLK high} 360 120 0 0 0.2 0.2 {}
C {nfet.sym} 320 280 0 0 {name=M6 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 300 280 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 340 250 0 1 {name=l22 lab=b1}
C {lab_pin.sym} 340 310 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 280 0 1 {name=l24 lab=VSS}
T {same as the stack device above} 360 260 0 0 0.2 0.2 {}
C {pfet.sym} 640 0 0 0 {name=M7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 0 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 660 30 0 1 {name=l26 lab=Q1B}
C {lab_pin.sym} 660 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l28 lab=VDD}
T {2 fins: raises QB, which carries the loop load} 680 -20 0 0 0.2 0.2 {}
C {nfet.sym} 640 140 0 0 {name=M8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 140 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 660 110 0 1 {name=l30 lab=Q1B}
C {lab_pin.sym} 660 170 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 660 140 0 1 {name=l32 lab=VSS}
T {2 fins: stack lowers QB while CLK is high} 680 120 0 0 0.2 0.2 {}
C {nfet.sym} 640 280 0 0 {name=M9 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 280 0 0 {name=l33 lab=y1}
C {lab_pin.sym} 660 250 0 1 {name=l34 lab=c1}
C {lab_pin.sym} 660 310 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 280 0 1 {name=l36 lab=VSS}
T {same as the stack device above} 680 260 0 0 0.2 0.2 {}
T {DFF2} -40 470 0 0 0.3 0.3 {}
C {pfet.sym} 0 560 0 0 {name=M10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 560 0 0 {name=l37 lab=D2}
C {lab_pin.sym} 20 590 0 1 {name=l38 lab=a2}
C {lab_pin.sym} 20 530 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l40 lab=VDD}
T {2 fins: stage 1 charges X within half a cycle} 40 540 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=M11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 700 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 20 730 0 1 {name=l42 lab=x2}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=a2}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=VDD}
T {same as the data pfet above} 40 680 0 0 0.2 0.2 {}
C {nfet.sym} 0 840 0 0 {name=M12 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 840 0 0 {name=l45 lab=D2}
C {lab_pin.sym} 20 810 0 1 {name=l46 lab=x2}
C {lab_pin.sym} 20 870 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l48 lab=VSS}
T {1 fin: X falls while CLK is low} 40 820 0 0 0.2 0.2 {}
C {pfet.sym} 320 560 0 0 {name=M13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 300 560 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 340 590 0 1 {name=l50 lab=y2}
C {lab_pin.sym} 340 530 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 340 560 0 1 {name=l52 lab=VDD}
T {1 fin: precharges Y while CLK is low} 360 540 0 0 0.2 0.2 {}
C {nfet.sym} 320 700 0 0 {name=M14 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 300 700 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 340 670 0 1 {name=l54 lab=y2}
C {lab_pin.sym} 340 730 0 1 {name=l55 lab=b2}
C {lab_pin.sym} 340 700 0 1 {name=l56 lab=VSS}
T {2 fins: the stack discharges Y early in CLK high} 360 680 0 0 0.2 0.2 {}
C {nfet.sym} 320 840 0 0 {name=M15 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 300 840 0 0 {name=l57 lab=CLK}
C {lab_pin.sym} 340 810 0 1 {name=l58 lab=b2}
C {lab_pin.sym} 340 870 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 340 840 0 1 {name=l60 lab=VSS}
T {same as the stack device above} 360 820 0 0 0.2 0.2 {}
C {pfet.sym} 640 560 0 0 {name=M16 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 560 0 0 {name=l61 lab=y2}
C {lab_pin.sym} 660 590 0 1 {name=l62 lab=Q2B}
C {lab_pin.sym} 660 530 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 660 560 0 1 {name=l64 lab=VDD}
T {2 fins: raises QB, which carries the loop load} 680 540 0 0 0.2 0.2 {}
C {nfet.sym} 640 700 0 0 {name=M17 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 700 0 0 {name=l65 lab=CLK}
C {lab_pin.sym} 660 670 0 1 {name=l66 lab=Q2B}
C {lab_pin.sym} 660 730 0 1 {name=l67 lab=c2}
C {lab_pin.sym} 660 700 0 1 {name=l68 lab=VSS}
T {2 fins: stack lowers QB while CLK is high} 680 680 0 0 0.2 0.2 {}
C {nfet.sym} 640 840 0 0 {name=M18 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 840 0 0 {name=l69 lab=y2}
C {lab_pin.sym} 660 810 0 1 {name=l70 lab=c2}
C {lab_pin.sym} 660 870 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 660 840 0 1 {name=l72 lab=VSS}
T {same as the stack device above} 680 820 0 0 0.2 0.2 {}
T {Q1 and MUX} 1000 -90 0 0 0.3 0.3 {}
C {pfet.sym} 1040 0 0 0 {name=M19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1020 0 0 0 {name=l73 lab=Q1B}
C {lab_pin.sym} 1060 30 0 1 {name=l74 lab=Q1}
C {lab_pin.sym} 1060 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l76 lab=VDD}
T {2 fins: drives the MUX into D2} 1080 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1040 140 0 0 {name=M20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1020 140 0 0 {name=l77 lab=Q1B}
C {lab_pin.sym} 1060 110 0 1 {name=l78 lab=Q1}
C {lab_pin.sym} 1060 170 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1060 140 0 1 {name=l80 lab=VSS}
T {matches the pfet above} 1080 120 0 0 0.2 0.2 {}
C {nfet.sym} 1360 0 0 0 {name=M21 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1340 0 0 0 {name=l81 lab=SB}
C {lab_pin.sym} 1380 -30 0 1 {name=l82 lab=D2}
C {lab_pin.sym} 1380 30 0 1 {name=l83 lab=Q1}
C {lab_pin.sym} 1380 0 0 1 {name=l84 lab=VSS}
T {2 fins: low resistance from Q1 to D2} 1400 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1360 140 0 0 {name=M22 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1340 140 0 0 {name=l85 lab=S}
C {lab_pin.sym} 1380 170 0 1 {name=l86 lab=D2}
C {lab_pin.sym} 1380 110 0 1 {name=l87 lab=Q1}
C {lab_pin.sym} 1380 140 0 1 {name=l88 lab=VDD}
T {pairs with the nfet above} 1400 120 0 0 0.2 0.2 {}
C {nfet.sym} 1360 280 0 0 {name=M23 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1340 280 0 0 {name=l89 lab=S}
C {lab_pin.sym} 1380 250 0 1 {name=l90 lab=D2}
C {lab_pin.sym} 1380 310 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1380 280 0 1 {name=l92 lab=VSS}
T {2 fins: forces D2 to 0 for the /3 skip} 1400 260 0 0 0.2 0.2 {}
C {pfet.sym} 1360 420 0 0 {name=M24 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1340 420 0 0 {name=l93 lab=SB}
C {lab_pin.sym} 1380 450 0 1 {name=l94 lab=D2}
C {lab_pin.sym} 1380 390 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1380 420 0 1 {name=l96 lab=VDD}
T {pairs with the nfet above} 1400 400 0 0 0.2 0.2 {}
T {Q2 and OUT} 1000 470 0 0 0.3 0.3 {}
C {pfet.sym} 1040 560 0 0 {name=M25 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 560 0 0 {name=l97 lab=Q2B}
C {lab_pin.sym} 1060 590 0 1 {name=l98 lab=Q2}
C {lab_pin.sym} 1060 530 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1060 560 0 1 {name=l100 lab=VDD}
T {1 fin: feeds the select pass gate and latch clock} 1080 540 0 0 0.2 0.2 {}
C {nfet.sym} 1040 700 0 0 {name=M26 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 700 0 0 {name=l101 lab=Q2B}
C {lab_pin.sym} 1060 670 0 1 {name=l102 lab=Q2}
C {lab_pin.sym} 1060 730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1060 700 0 1 {name=l104 lab=VSS}
T {matches the pfet above} 1080 680 0 0 0.2 0.2 {}
C {pfet.sym} 1360 560 0 0 {name=M27 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1340 560 0 0 {name=l105 lab=Q2B}
C {lab_pin.sym} 1380 590 0 1 {name=l106 lab=OUT}
C {lab_pin.sym} 1380 530 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1380 560 0 1 {name=l108 lab=VDD}
T {2 fins: drives the counter clock input} 1400 540 0 0 0.2 0.2 {}
C {nfet.sym} 1360 700 0 0 {name=M28 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1340 700 0 0 {name=l109 lab=Q2B}
C {lab_pin.sym} 1380 670 0 1 {name=l110 lab=OUT}
C {lab_pin.sym} 1380 730 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1380 700 0 1 {name=l112 lab=VSS}
T {matches the pfet above} 1400 680 0 0 0.2 0.2 {}
T {select S = MCR ? Q2 : RST} 1680 -90 0 0 0.3 0.3 {}
C {nfet.sym} 1720 0 0 0 {name=M29 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1700 0 0 0 {name=l113 lab=MCR}
C {lab_pin.sym} 1740 -30 0 1 {name=l114 lab=S}
C {lab_pin.sym} 1740 30 0 1 {name=l115 lab=Q2}
C {lab_pin.sym} 1740 0 0 1 {name=l116 lab=VSS}
T {1 fin: passes Q2 to S while MCR is high} 1760 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1720 140 0 0 {name=M30 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1700 140 0 0 {name=l117 lab=MCRB}
C {lab_pin.sym} 1740 170 0 1 {name=l118 lab=S}
C {lab_pin.sym} 1740 110 0 1 {name=l119 lab=Q2}
C {lab_pin.sym} 1740 140 0 1 {name=l120 lab=VDD}
T {pairs with the nfet above} 1760 120 0 0 0.2 0.2 {}
C {nfet.sym} 1720 280 0 0 {name=M31 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1700 280 0 0 {name=l121 lab=MCRB}
C {lab_pin.sym} 1740 250 0 1 {name=l122 lab=S}
C {lab_pin.sym} 1740 310 0 1 {name=l123 lab=RST}
C {lab_pin.sym} 1740 280 0 1 {name=l124 lab=VSS}
T {1 fin: RST parks the prescaler in state 10} 1760 260 0 0 0.2 0.2 {}
C {pfet.sym} 1720 420 0 0 {name=M32 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1700 420 0 0 {name=l125 lab=MCR}
C {lab_pin.sym} 1740 450 0 1 {name=l126 lab=S}
C {lab_pin.sym} 1740 390 0 1 {name=l127 lab=RST}
C {lab_pin.sym} 1740 420 0 1 {name=l128 lab=VDD}
T {pairs with the nfet above} 1760 400 0 0 0.2 0.2 {}
C {nfet.sym} 2040 0 0 0 {name=M33 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 0 0 0 {name=l129 lab=MCR}
C {lab_pin.sym} 2060 -30 0 1 {name=l130 lab=SB}
C {lab_pin.sym} 2060 30 0 1 {name=l131 lab=Q2B}
C {lab_pin.sym} 2060 0 0 1 {name=l132 lab=VSS}
T {1 fin: passes Q2B to SB while MCR is high} 2080 -20 0 0 0.2 0.2 {}
C {pfet.sym} 2040 140 0 0 {name=M34 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 140 0 0 {name=l133 lab=MCRB}
C {lab_pin.sym} 2060 170 0 1 {name=l134 lab=SB}
C {lab_pin.sym} 2060 110 0 1 {name=l135 lab=Q2B}
C {lab_pin.sym} 2060 140 0 1 {name=l136 lab=VDD}
T {pairs with the nfet above} 2080 120 0 0 0.2 0.2 {}
C {nfet.sym} 2040 280 0 0 {name=M35 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 280 0 0 {name=l137 lab=MCRB}
C {lab_pin.sym} 2060 250 0 1 {name=l138 lab=SB}
C {lab_pin.sym} 2060 310 0 1 {name=l139 lab=RSTB}
C {lab_pin.sym} 2060 280 0 1 {name=l140 lab=VSS}
T {1 fin: SB follows RSTB while MCR is low} 2080 260 0 0 0.2 0.2 {}
C {pfet.sym} 2040 420 0 0 {name=M36 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 420 0 0 {name=l141 lab=MCR}
C {lab_pin.sym} 2060 450 0 1 {name=l142 lab=SB}
C {lab_pin.sym} 2060 390 0 1 {name=l143 lab=RSTB}
C {lab_pin.sym} 2060 420 0 1 {name=l144 lab=VDD}
T {pairs with the nfet above} 2080 400 0 0 0.2 0.2 {}
C {pfet.sym} 2040 560 0 0 {name=M37 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 560 0 0 {name=l145 lab=RST}
C {lab_pin.sym} 2060 590 0 1 {name=l146 lab=RSTB}
C {lab_pin.sym} 2060 530 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2060 560 0 1 {name=l148 lab=VDD}
T {1 fin: RST changes only at wake} 2080 540 0 0 0.2 0.2 {}
C {nfet.sym} 2040 700 0 0 {name=M38 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 700 0 0 {name=l149 lab=RST}
C {lab_pin.sym} 2060 670 0 1 {name=l150 lab=RSTB}
C {lab_pin.sym} 2060 730 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2060 700 0 1 {name=l152 lab=VSS}
T {1 fin: RST changes only at wake} 2080 680 0 0 0.2 0.2 {}
T {MC latch, open while Q2 is low} 2360 -90 0 0 0.3 0.3 {}
C {pfet.sym} 2400 0 0 0 {name=M39 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 0 0 0 {name=l153 lab=Q2}
C {lab_pin.sym} 2420 30 0 1 {name=l154 lab=Q2N}
C {lab_pin.sym} 2420 -30 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l156 lab=VDD}
T {1 fin: latch clock only} 2440 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2400 140 0 0 {name=M40 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 140 0 0 {name=l157 lab=Q2}
C {lab_pin.sym} 2420 110 0 1 {name=l158 lab=Q2N}
C {lab_pin.sym} 2420 170 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2420 140 0 1 {name=l160 lab=VSS}
T {1 fin: latch clock only} 2440 120 0 0 0.2 0.2 {}
C {nfet.sym} 2400 280 0 0 {name=M41 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 280 0 0 {name=l161 lab=Q2N}
C {lab_pin.sym} 2420 250 0 1 {name=l162 lab=M}
C {lab_pin.sym} 2420 310 0 1 {name=l163 lab=MC}
C {lab_pin.sym} 2420 280 0 1 {name=l164 lab=VSS}
T {1 fin: MC changes once per output cycle} 2440 260 0 0 0.2 0.2 {}
C {pfet.sym} 2400 420 0 0 {name=M42 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 420 0 0 {name=l165 lab=Q2}
C {lab_pin.sym} 2420 450 0 1 {name=l166 lab=M}
C {lab_pin.sym} 2420 390 0 1 {name=l167 lab=MC}
C {lab_pin.sym} 2420 420 0 1 {name=l168 lab=VDD}
T {pairs with the nfet above} 2440 400 0 0 0.2 0.2 {}
C {nfet.sym} 2400 560 0 0 {name=M43 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 560 0 0 {name=l169 lab=Q2}
C {lab_pin.sym} 2420 530 0 1 {name=l170 lab=M}
C {lab_pin.sym} 2420 590 0 1 {name=l171 lab=MCR}
C {lab_pin.sym} 2420 560 0 1 {name=l172 lab=VSS}
T {1 fin: feedback closes the latch while Q2 is high} 2440 540 0 0 0.2 0.2 {}
C {pfet.sym} 2400 700 0 0 {name=M44 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 700 0 0 {name=l173 lab=Q2N}
C {lab_pin.sym} 2420 730 0 1 {name=l174 lab=M}
C {lab_pin.sym} 2420 670 0 1 {name=l175 lab=MCR}
C {lab_pin.sym} 2420 700 0 1 {name=l176 lab=VDD}
T {pairs with the nfet above} 2440 680 0 0 0.2 0.2 {}
C {pfet.sym} 2720 0 0 0 {name=M45 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2700 0 0 0 {name=l177 lab=M}
C {lab_pin.sym} 2740 30 0 1 {name=l178 lab=MCRB}
C {lab_pin.sym} 2740 -30 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 2740 0 0 1 {name=l180 lab=VDD}
T {1 fin: static latch inverter} 2760 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2720 140 0 0 {name=M46 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2700 140 0 0 {name=l181 lab=M}
C {lab_pin.sym} 2740 110 0 1 {name=l182 lab=MCRB}
C {lab_pin.sym} 2740 170 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2740 140 0 1 {name=l184 lab=VSS}
T {1 fin: static latch inverter} 2760 120 0 0 0.2 0.2 {}
C {pfet.sym} 2720 280 0 0 {name=M47 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2700 280 0 0 {name=l185 lab=MCRB}
C {lab_pin.sym} 2740 310 0 1 {name=l186 lab=MCR}
C {lab_pin.sym} 2740 250 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2740 280 0 1 {name=l188 lab=VDD}
T {2 fins: drives the select pass gates and feedback} 2760 260 0 0 0.2 0.2 {}
C {nfet.sym} 2720 420 0 0 {name=M48 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2700 420 0 0 {name=l189 lab=MCRB}
C {lab_pin.sym} 2740 390 0 1 {name=l190 lab=MCR}
C {lab_pin.sym} 2740 450 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2740 420 0 1 {name=l192 lab=VSS}
T {matches the pfet above} 2760 400 0 0 0.2 0.2 {}
