v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=REF}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=UP}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=DN}
C {opin.sym} -520 -310 0 0 {name=p4 lab=LATE}
C {iopin.sym} -600 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 1 {name=p6 lab=VSS}
T {late_sampler} -620 -460 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=refb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {1 fin: the only load on REF beside the pfd} 40 -60 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=M2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=REF}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=refb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {pfet.sym} 800 0 0 0 {name=M3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=refb}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {clock of the lead flip-flop} 840 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=M4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=refb}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {pfet.sym} 1600 0 0 0 {name=M5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=ckb}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
C {nfet.sym} 2000 0 0 0 {name=M6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=ckb}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
C {pfet.sym} 2400 0 0 0 {name=M7 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=refb}
C {lab_pin.sym} 2420 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=r1}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDD}
T {190 nm, six stages: about 300 ps, since UP already carries the pfd delay and the reset pulse} 2440 -60 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=M8 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=refb}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 lab=r1}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSS}
C {pfet.sym} 0 300 0 0 {name=M9 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=r1}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=r2}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
C {nfet.sym} 400 300 0 0 {name=M10 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=r1}
C {lab_pin.sym} 420 270 0 1 {name=l38 lab=r2}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
C {pfet.sym} 800 300 0 0 {name=M11 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=r2}
C {lab_pin.sym} 820 270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=r3}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VDD}
C {nfet.sym} 1200 300 0 0 {name=M12 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=r2}
C {lab_pin.sym} 1220 270 0 1 {name=l46 lab=r3}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
C {pfet.sym} 1600 300 0 0 {name=M13 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=r3}
C {lab_pin.sym} 1620 270 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=r4}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDD}
C {nfet.sym} 2000 300 0 0 {name=M14 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=r3}
C {lab_pin.sym} 2020 270 0 1 {name=l54 lab=r4}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=VSS}
C {pfet.sym} 2400 300 0 0 {name=M15 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 2380 300 0 0 {name=l57 lab=r4}
C {lab_pin.sym} 2420 270 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2420 330 0 1 {name=l59 lab=r5}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=VDD}
C {nfet.sym} 2800 300 0 0 {name=M16 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 2780 300 0 0 {name=l61 lab=r4}
C {lab_pin.sym} 2820 270 0 1 {name=l62 lab=r5}
C {lab_pin.sym} 2820 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=VSS}
C {pfet.sym} 0 600 0 0 {name=M17 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=r5}
C {lab_pin.sym} 20 570 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=r6}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VDD}
C {nfet.sym} 400 600 0 0 {name=M18 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 380 600 0 0 {name=l69 lab=r5}
C {lab_pin.sym} 420 570 0 1 {name=l70 lab=r6}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=VSS}
C {pfet.sym} 800 600 0 0 {name=M19 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 780 600 0 0 {name=l73 lab=r6}
C {lab_pin.sym} 820 570 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=dck}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VDD}
T {sharpens the delayed clock} 840 540 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=M20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=r6}
C {lab_pin.sym} 1220 570 0 1 {name=l78 lab=dck}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=VSS}
C {pfet.sym} 1600 600 0 0 {name=M21 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 600 0 0 {name=l81 lab=dck}
C {lab_pin.sym} 1620 570 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1620 630 0 1 {name=l83 lab=dckb}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=VDD}
C {nfet.sym} 2000 600 0 0 {name=M22 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 600 0 0 {name=l85 lab=dck}
C {lab_pin.sym} 2020 570 0 1 {name=l86 lab=dckb}
C {lab_pin.sym} 2020 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l88 lab=VSS}
C {pfet.sym} 2400 600 0 0 {name=M23 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 600 0 0 {name=l89 lab=DN}
C {lab_pin.sym} 2420 570 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2420 630 0 1 {name=l91 lab=dnb}
C {lab_pin.sym} 2420 600 0 1 {name=l92 lab=VDD}
T {1 fin: light load on DN} 2440 540 0 0 0.2 0.2 {}
C {nfet.sym} 2800 600 0 0 {name=M24 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 600 0 0 {name=l93 lab=DN}
C {lab_pin.sym} 2820 570 0 1 {name=l94 lab=dnb}
C {lab_pin.sym} 2820 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l96 lab=VSS}
C {pfet.sym} 0 900 0 0 {name=M25 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=dnb}
C {lab_pin.sym} 20 870 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=e1}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=VDD}
T {190 nm, four stages: about 200 ps} 40 840 0 0 0.2 0.2 {}
C {nfet.sym} 400 900 0 0 {name=M26 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 380 900 0 0 {name=l101 lab=dnb}
C {lab_pin.sym} 420 870 0 1 {name=l102 lab=e1}
C {lab_pin.sym} 420 930 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l104 lab=VSS}
C {pfet.sym} 800 900 0 0 {name=M27 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 780 900 0 0 {name=l105 lab=e1}
C {lab_pin.sym} 820 870 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 820 930 0 1 {name=l107 lab=e2}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=VDD}
C {nfet.sym} 1200 900 0 0 {name=M28 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 1180 900 0 0 {name=l109 lab=e1}
C {lab_pin.sym} 1220 870 0 1 {name=l110 lab=e2}
C {lab_pin.sym} 1220 930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=VSS}
C {pfet.sym} 1600 900 0 0 {name=M29 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 1580 900 0 0 {name=l113 lab=e2}
C {lab_pin.sym} 1620 870 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1620 930 0 1 {name=l115 lab=e3}
C {lab_pin.sym} 1620 900 0 1 {name=l116 lab=VDD}
C {nfet.sym} 2000 900 0 0 {name=M30 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 1980 900 0 0 {name=l117 lab=e2}
C {lab_pin.sym} 2020 870 0 1 {name=l118 lab=e3}
C {lab_pin.sym} 2020 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=VSS}
C {pfet.sym} 2400 900 0 0 {name=M31 model=pmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 2380 900 0 0 {name=l121 lab=e3}
C {lab_pin.sym} 2420 870 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 2420 930 0 1 {name=l123 lab=e4}
C {lab_pin.sym} 2420 900 0 1 {name=l124 lab=VDD}
C {nfet.sym} 2800 900 0 0 {name=M32 model=nmos_lvt nfin=1 l=190n}
C {lab_pin.sym} 2780 900 0 0 {name=l125 lab=e3}
C {lab_pin.sym} 2820 870 0 1 {name=l126 lab=e4}
C {lab_pin.sym} 2820 930 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l128 lab=VSS}
C {pfet.sym} 0 1200 0 0 {name=M33 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 1200 0 0 {name=l129 lab=UP}
C {lab_pin.sym} 20 1170 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=upb}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=VDD}
T {1 fin: light load on UP} 40 1140 0 0 0.2 0.2 {}
C {nfet.sym} 400 1200 0 0 {name=M34 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1200 0 0 {name=l133 lab=UP}
C {lab_pin.sym} 420 1170 0 1 {name=l134 lab=upb}
C {lab_pin.sym} 420 1230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l136 lab=VSS}
C {nfet.sym} 800 1200 0 0 {name=M35 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 780 1200 0 0 {name=l137 lab=dckb}
C {lab_pin.sym} 820 1170 0 1 {name=l138 lab=upb}
C {lab_pin.sym} 820 1230 0 1 {name=l139 lab=lag_m}
C {lab_pin.sym} 820 1200 0 1 {name=l140 lab=VSS}
T {static: LATE must hold for a 4 ns period at 125 C, where a TSPC node leaks; 250 MHz needs no speed} 840 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1200 0 0 {name=M36 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 1200 0 0 {name=l141 lab=dck}
C {lab_pin.sym} 1220 1170 0 1 {name=l142 lab=lag_m}
C {lab_pin.sym} 1220 1230 0 1 {name=l143 lab=upb}
C {lab_pin.sym} 1220 1200 0 1 {name=l144 lab=VDD}
C {pfet.sym} 1600 1200 0 0 {name=M37 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1200 0 0 {name=l145 lab=lag_m}
C {lab_pin.sym} 1620 1170 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1620 1230 0 1 {name=l147 lab=lag_mb}
C {lab_pin.sym} 1620 1200 0 1 {name=l148 lab=VDD}
C {nfet.sym} 2000 1200 0 0 {name=M38 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 1200 0 0 {name=l149 lab=lag_m}
C {lab_pin.sym} 2020 1170 0 1 {name=l150 lab=lag_mb}
C {lab_pin.sym} 2020 1230 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l152 lab=VSS}
C {pfet.sym} 2400 1200 0 0 {name=M39 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 1200 0 0 {name=l153 lab=lag_mb}
C {lab_pin.sym} 2420 1170 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 2420 1230 0 1 {name=l155 lab=lag_mf}
C {lab_pin.sym} 2420 1200 0 1 {name=l156 lab=VDD}
T {master keeper} 2440 1140 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1200 0 0 {name=M40 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 1200 0 0 {name=l157 lab=lag_mb}
C {lab_pin.sym} 2820 1170 0 1 {name=l158 lab=lag_mf}
C {lab_pin.sym} 2820 1230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l160 lab=VSS}
C {nfet.sym} 0 1500 0 0 {name=M41 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 1500 0 0 {name=l161 lab=dck}
C {lab_pin.sym} 20 1470 0 1 {name=l162 lab=lag_mf}
C {lab_pin.sym} 20 1530 0 1 {name=l163 lab=lag_m}
C {lab_pin.sym} 20 1500 0 1 {name=l164 lab=VSS}
C {pfet.sym} 400 1500 0 0 {name=M42 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1500 0 0 {name=l165 lab=dckb}
C {lab_pin.sym} 420 1470 0 1 {name=l166 lab=lag_m}
C {lab_pin.sym} 420 1530 0 1 {name=l167 lab=lag_mf}
C {lab_pin.sym} 420 1500 0 1 {name=l168 lab=VDD}
C {nfet.sym} 800 1500 0 0 {name=M43 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 780 1500 0 0 {name=l169 lab=dck}
C {lab_pin.sym} 820 1470 0 1 {name=l170 lab=lag_mb}
C {lab_pin.sym} 820 1530 0 1 {name=l171 lab=lag_s}
C {lab_pin.sym} 820 1500 0 1 {name=l172 lab=VSS}
T {slave opens while the clock is high} 840 1440 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1500 0 0 {name=M44 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 1500 0 0 {name=l173 lab=dckb}
C {lab_pin.sym} 1220 1470 0 1 {name=l174 lab=lag_s}
C {lab_pin.sym} 1220 1530 0 1 {name=l175 lab=lag_mb}
C {lab_pin.sym} 1220 1500 0 1 {name=l176 lab=VDD}
C {pfet.sym} 1600 1500 0 0 {name=M45 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1500 0 0 {name=l177 lab=lag_s}
C {lab_pin.sym} 1620 1470 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1620 1530 0 1 {name=l179 lab=lag_sb}
C {lab_pin.sym} 1620 1500 0 1 {name=l180 lab=VDD}
C {nfet.sym} 2000 1500 0 0 {name=M46 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 1500 0 0 {name=l181 lab=lag_s}
C {lab_pin.sym} 2020 1470 0 1 {name=l182 lab=lag_sb}
C {lab_pin.sym} 2020 1530 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l184 lab=VSS}
C {pfet.sym} 2400 1500 0 0 {name=M47 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 1500 0 0 {name=l185 lab=lag_sb}
C {lab_pin.sym} 2420 1470 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 2420 1530 0 1 {name=l187 lab=lag_sf}
C {lab_pin.sym} 2420 1500 0 1 {name=l188 lab=VDD}
T {slave keeper} 2440 1440 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1500 0 0 {name=M48 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 1500 0 0 {name=l189 lab=lag_sb}
C {lab_pin.sym} 2820 1470 0 1 {name=l190 lab=lag_sf}
C {lab_pin.sym} 2820 1530 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2820 1500 0 1 {name=l192 lab=VSS}
C {nfet.sym} 0 1800 0 0 {name=M49 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 1800 0 0 {name=l193 lab=dckb}
C {lab_pin.sym} 20 1770 0 1 {name=l194 lab=lag_sf}
C {lab_pin.sym} 20 1830 0 1 {name=l195 lab=lag_s}
C {lab_pin.sym} 20 1800 0 1 {name=l196 lab=VSS}
C {pfet.sym} 400 1800 0 0 {name=M50 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1800 0 0 {name=l197 lab=dck}
C {lab_pin.sym} 420 1770 0 1 {name=l198 lab=lag_s}
C {lab_pin.sym} 420 1830 0 1 {name=l199 lab=lag_sf}
C {lab_pin.sym} 420 1800 0 1 {name=l200 lab=VDD}
C {nfet.sym} 800 1800 0 0 {name=M51 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 780 1800 0 0 {name=l201 lab=ckb}
C {lab_pin.sym} 820 1770 0 1 {name=l202 lab=e4}
C {lab_pin.sym} 820 1830 0 1 {name=l203 lab=lead_m}
C {lab_pin.sym} 820 1800 0 1 {name=l204 lab=VSS}
T {master opens while the clock is low} 840 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1800 0 0 {name=M52 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 1800 0 0 {name=l205 lab=ck}
C {lab_pin.sym} 1220 1770 0 1 {name=l206 lab=lead_m}
C {lab_pin.sym} 1220 1830 0 1 {name=l207 lab=e4}
C {lab_pin.sym} 1220 1800 0 1 {name=l208 lab=VDD}
C {pfet.sym} 1600 1800 0 0 {name=M53 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1800 0 0 {name=l209 lab=lead_m}
C {lab_pin.sym} 1620 1770 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 1620 1830 0 1 {name=l211 lab=lead_mb}
C {lab_pin.sym} 1620 1800 0 1 {name=l212 lab=VDD}
C {nfet.sym} 2000 1800 0 0 {name=M54 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 1800 0 0 {name=l213 lab=lead_m}
C {lab_pin.sym} 2020 1770 0 1 {name=l214 lab=lead_mb}
C {lab_pin.sym} 2020 1830 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2020 1800 0 1 {name=l216 lab=VSS}
C {pfet.sym} 2400 1800 0 0 {name=M55 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 1800 0 0 {name=l217 lab=lead_mb}
C {lab_pin.sym} 2420 1770 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 2420 1830 0 1 {name=l219 lab=lead_mf}
C {lab_pin.sym} 2420 1800 0 1 {name=l220 lab=VDD}
T {master keeper} 2440 1740 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1800 0 0 {name=M56 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 1800 0 0 {name=l221 lab=lead_mb}
C {lab_pin.sym} 2820 1770 0 1 {name=l222 lab=lead_mf}
C {lab_pin.sym} 2820 1830 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l224 lab=VSS}
C {nfet.sym} 0 2100 0 0 {name=M57 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 2100 0 0 {name=l225 lab=ck}
C {lab_pin.sym} 20 2070 0 1 {name=l226 lab=lead_mf}
C {lab_pin.sym} 20 2130 0 1 {name=l227 lab=lead_m}
C {lab_pin.sym} 20 2100 0 1 {name=l228 lab=VSS}
C {pfet.sym} 400 2100 0 0 {name=M58 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 2100 0 0 {name=l229 lab=ckb}
C {lab_pin.sym} 420 2070 0 1 {name=l230 lab=lead_m}
C {lab_pin.sym} 420 2130 0 1 {name=l231 lab=lead_mf}
C {lab_pin.sym} 420 2100 0 1 {name=l232 lab=VDD}
C {nfet.sym} 800 2100 0 0 {name=M59 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 780 2100 0 0 {name=l233 lab=ck}
C {lab_pin.sym} 820 2070 0 1 {name=l234 lab=lead_mb}
C {lab_pin.sym} 820 2130 0 1 {name=l235 lab=lead_s}
C {lab_pin.sym} 820 2100 0 1 {name=l236 lab=VSS}
T {slave opens while the clock is high} 840 2040 0 0 0.2 0.2 {}
C {pfet.sym} 1200 2100 0 0 {name=M60 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 2100 0 0 {name=l237 lab=ckb}
C {lab_pin.sym} 1220 2070 0 1 {name=l238 lab=lead_s}
C {lab_pin.sym} 1220 2130 0 1 {name=l239 lab=lead_mb}
C {lab_pin.sym} 1220 2100 0 1 {name=l240 lab=VDD}
C {pfet.sym} 1600 2100 0 0 {name=M61 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2100 0 0 {name=l241 lab=lead_s}
C {lab_pin.sym} 1620 2070 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 1620 2130 0 1 {name=l243 lab=lead_sb}
C {lab_pin.sym} 1620 2100 0 1 {name=l244 lab=VDD}
C {nfet.sym} 2000 2100 0 0 {name=M62 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 2100 0 0 {name=l245 lab=lead_s}
C {lab_pin.sym} 2020 2070 0 1 {name=l246 lab=lead_sb}
C {lab_pin.sym} 2020 2130 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2020 2100 0 1 {name=l248 lab=VSS}
C {pfet.sym} 2400 2100 0 0 {name=M63 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 2100 0 0 {name=l249 lab=lead_sb}
C {lab_pin.sym} 2420 2070 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 2420 2130 0 1 {name=l251 lab=lead_sf}
C {lab_pin.sym} 2420 2100 0 1 {name=l252 lab=VDD}
T {slave keeper} 2440 2040 0 0 0.2 0.2 {}
C {nfet.sym} 2800 2100 0 0 {name=M64 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 2100 0 0 {name=l253 lab=lead_sb}
C {lab_pin.sym} 2820 2070 0 1 {name=l254 lab=lead_sf}
C {lab_pin.sym} 2820 2130 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2820 2100 0 1 {name=l256 lab=VSS}
C {nfet.sym} 0 2400 0 0 {name=M65 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 2400 0 0 {name=l257 lab=ckb}
C {lab_pin.sym} 20 2370 0 1 {name=l258 lab=lead_sf}
C {lab_pin.sym} 20 2430 0 1 {name=l259 lab=lead_s}
C {lab_pin.sym} 20 2400 0 1 {name=l260 lab=VSS}
C {pfet.sym} 400 2400 0 0 {name=M66 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 2400 0 0 {name=l261 lab=ck}
C {lab_pin.sym} 420 2370 0 1 {name=l262 lab=lead_s}
C {lab_pin.sym} 420 2430 0 1 {name=l263 lab=lead_sf}
C {lab_pin.sym} 420 2400 0 1 {name=l264 lab=VDD}
C {pfet.sym} 800 2400 0 0 {name=M67 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 780 2400 0 0 {name=l265 lab=lag_sb}
C {lab_pin.sym} 820 2370 0 1 {name=l266 lab=VDD}
C {lab_pin.sym} 820 2430 0 1 {name=l267 lab=LATE}
C {lab_pin.sym} 820 2400 0 1 {name=l268 lab=VDD}
T {NAND of the complements: LATE is the OR, 2 fins} 840 2340 0 0 0.2 0.2 {}
C {pfet.sym} 1200 2400 0 0 {name=M68 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1180 2400 0 0 {name=l269 lab=lead_sb}
C {lab_pin.sym} 1220 2370 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 1220 2430 0 1 {name=l271 lab=LATE}
C {lab_pin.sym} 1220 2400 0 1 {name=l272 lab=VDD}
C {nfet.sym} 1600 2400 0 0 {name=M69 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 2400 0 0 {name=l273 lab=lag_sb}
C {lab_pin.sym} 1620 2370 0 1 {name=l274 lab=LATE}
C {lab_pin.sym} 1620 2430 0 1 {name=l275 lab=nand_stack}
C {lab_pin.sym} 1620 2400 0 1 {name=l276 lab=VSS}
C {nfet.sym} 2000 2400 0 0 {name=M70 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1980 2400 0 0 {name=l277 lab=lead_sb}
C {lab_pin.sym} 2020 2370 0 1 {name=l278 lab=nand_stack}
C {lab_pin.sym} 2020 2430 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2020 2400 0 1 {name=l280 lab=VSS}
