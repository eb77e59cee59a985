v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -650 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 -620 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 -590 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=DNB}
C {ipin.sym} -400 -530 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=ICP0}
C {ipin.sym} -400 -470 0 0 {name=p7 lab=ICP1}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=ICP2}
C {ipin.sym} -400 -410 0 0 {name=p9 lab=ICP3}
C {ipin.sym} -400 -380 0 0 {name=p10 lab=ICP4}
C {iopin.sym} -400 -350 0 1 {name=p11 lab=IPUMP}
C {iopin.sym} -400 -320 0 1 {name=p12 lab=IOTA}
C {iopin.sym} -400 -290 0 1 {name=p13 lab=VCTRL}
C {iopin.sym} -400 -260 0 1 {name=p14 lab=VDD}
C {iopin.sym} -400 -230 0 1 {name=p15 lab=VSS}
T {charge_pump} -400 -710 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=M8 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=rep}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=repup}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins at 3 uA: same drop as M63 at code 16} 40 -60 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=M2 model=pmos_lvt nfin=20 l=60n}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=IPUMP}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {20 fins: 9 uA into M3} 440 -60 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=M1 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=IPUMP}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=IPUMP}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {4 fins: VDD - 0.3 V at the 1.8 uA unit} 840 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=M3 model=nmos_lvt nfin=21 l=60n}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {21 fins for 5 units: trims the 5 % that legs at VMID gain over the diode} 1240 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=M5 model=pmos_lvt nfin=8 l=60n}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=IOTA}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vbo}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {copies IOTA} 1640 -60 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=M4 model=pmos_lvt nfin=8 l=60n}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=IOTA}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=IOTA}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {8 fins: VDD - 0.3 V at 5 uA} 2040 -60 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=M6 model=nmos_lvt nfin=8 l=60n}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vbo}
C {lab_pin.sym} 2420 -30 0 1 {name=l26 lab=vbo}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
T {OTA tail reference, 5 uA} 2440 -60 0 0 0.2 0.2 {}
C {pfet.sym} 2800 0 0 0 {name=M7 model=pmos_lvt nfin=8 l=60n}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vbpa}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=repup}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDD}
T {2 units: replica at the switch density of code 16} 2840 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=M9 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=rep}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=repdn}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {2 fins at 3 uA: same drop as M65 at code 16} 40 240 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=M10 model=nmos_lvt nfin=8 l=60n}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 420 270 0 1 {name=l38 lab=repdn}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {2 down units} 440 240 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=C1 value="\{0.5p*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 270 0 0 {name=l41 lab=vbpa}
C {lab_pin.sym} 800 330 0 0 {name=l42 lab=zrep}
T {0.5p: replica loop near 9 MHz, no peaking} 840 240 0 0 0.2 0.2 {}
C {res.sym} 1200 300 0 0 {name=R1 value="\{40k*rscale\}" m=1 footprint=1206 device=resistor}
C {lab_pin.sym} 1200 270 0 0 {name=l43 lab=zrep}
C {lab_pin.sym} 1200 330 0 0 {name=l44 lab=rep}
T {40k: Miller zero into the left half plane} 1240 240 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=M11 model=nmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 1580 300 0 0 {name=l45 lab=vbo}
C {lab_pin.sym} 1620 270 0 1 {name=l46 lab=tail2}
C {lab_pin.sym} 1620 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l48 lab=VSS}
T {2.5 uA tail} 1640 240 0 0 0.2 0.2 {}
C {nfet.sym} 2000 300 0 0 {name=M12 model=nmos_slvt nfin=4 l=40n}
C {lab_pin.sym} 1980 300 0 0 {name=l49 lab=rep}
C {lab_pin.sym} 2020 270 0 1 {name=l50 lab=load2}
C {lab_pin.sym} 2020 330 0 1 {name=l51 lab=tail2}
C {lab_pin.sym} 2020 300 0 1 {name=l52 lab=VSS}
T {SLVT in weak inversion: input range down to VMID - 0.13 V at ff} 2040 240 0 0 0.2 0.2 {}
C {nfet.sym} 2400 300 0 0 {name=M13 model=nmos_slvt nfin=4 l=40n}
C {lab_pin.sym} 2380 300 0 0 {name=l53 lab=VCTRL}
C {lab_pin.sym} 2420 270 0 1 {name=l54 lab=vbpa}
C {lab_pin.sym} 2420 330 0 1 {name=l55 lab=tail2}
C {lab_pin.sym} 2420 300 0 1 {name=l56 lab=VSS}
T {matches M12} 2440 240 0 0 0.2 0.2 {}
C {pfet.sym} 2800 300 0 0 {name=M14 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 2780 300 0 0 {name=l57 lab=load2}
C {lab_pin.sym} 2820 330 0 1 {name=l58 lab=load2}
C {lab_pin.sym} 2820 270 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2820 300 0 1 {name=l60 lab=VDD}
T {vbpa rests near the unit gate voltage} 2840 240 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=M15 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} -20 600 0 0 {name=l61 lab=load2}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=vbpa}
C {lab_pin.sym} 20 570 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VDD}
T {matches M14} 40 540 0 0 0.2 0.2 {}
C {nfet.sym} 400 600 0 0 {name=M16 model=nmos_lvt nfin=8 l=60n}
C {lab_pin.sym} 380 600 0 0 {name=l65 lab=vbo}
C {lab_pin.sym} 420 570 0 1 {name=l66 lab=tail1}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=VSS}
T {5 uA tail} 440 540 0 0 0.2 0.2 {}
C {nfet.sym} 800 600 0 0 {name=M17 model=nmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 780 600 0 0 {name=l69 lab=dummy}
C {lab_pin.sym} 820 570 0 1 {name=l70 lab=load1}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=tail1}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=VSS}
T {SLVT in weak inversion, as M12} 840 540 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=M18 model=nmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 1180 600 0 0 {name=l73 lab=VCTRL}
C {lab_pin.sym} 1220 570 0 1 {name=l74 lab=stage1}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=tail1}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=VSS}
T {matches M17} 1240 540 0 0 0.2 0.2 {}
C {pfet.sym} 1600 600 0 0 {name=M19 model=pmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 1580 600 0 0 {name=l77 lab=load1}
C {lab_pin.sym} 1620 630 0 1 {name=l78 lab=load1}
C {lab_pin.sym} 1620 570 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l80 lab=VDD}
T {2 fins: M21 carries 40 uA at balance} 1640 540 0 0 0.2 0.2 {}
C {pfet.sym} 2000 600 0 0 {name=M20 model=pmos_lvt nfin=2 l=60n}
C {lab_pin.sym} 1980 600 0 0 {name=l81 lab=load1}
C {lab_pin.sym} 2020 630 0 1 {name=l82 lab=stage1}
C {lab_pin.sym} 2020 570 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2020 600 0 1 {name=l84 lab=VDD}
T {matches M19} 2040 540 0 0 0.2 0.2 {}
C {pfet.sym} 2400 600 0 0 {name=M21 model=pmos_lvt nfin=32 l=60n}
C {lab_pin.sym} 2380 600 0 0 {name=l85 lab=stage1}
C {lab_pin.sym} 2420 630 0 1 {name=l86 lab=dummy}
C {lab_pin.sym} 2420 570 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2420 600 0 1 {name=l88 lab=VDD}
T {32 fins: sources the down current while UP steers out} 2440 540 0 0 0.2 0.2 {}
C {nfet.sym} 2800 600 0 0 {name=M22 model=nmos_lvt nfin=64 l=60n}
C {lab_pin.sym} 2780 600 0 0 {name=l89 lab=vbo}
C {lab_pin.sym} 2820 570 0 1 {name=l90 lab=dummy}
C {lab_pin.sym} 2820 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l92 lab=VSS}
T {64 fins: sinks 40 uA, above code 18 at ss} 2840 540 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=C2 value="\{0.1p*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 0 {name=l93 lab=stage1}
C {lab_pin.sym} 0 930 0 0 {name=l94 lab=zbuf}
T {0.1p: follower bandwidth 50 MHz or more} 40 840 0 0 0.2 0.2 {}
C {res.sym} 400 900 0 0 {name=R2 value="\{5k*rscale\}" m=1 footprint=1206 device=resistor}
C {lab_pin.sym} 400 870 0 0 {name=l95 lab=zbuf}
C {lab_pin.sym} 400 930 0 0 {name=l96 lab=dummy}
T {5k: cancels the output-stage zero} 440 840 0 0 0.2 0.2 {}
C {pfet.sym} 800 900 0 0 {name=M23 model=pmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 780 900 0 0 {name=l97 lab=gateup0}
C {lab_pin.sym} 820 930 0 1 {name=l98 lab=upsum}
C {lab_pin.sym} 820 870 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l100 lab=VDD}
T {1 unit up, 4 fins a unit: weak inversion} 840 840 0 0 0.2 0.2 {}
C {nfet.sym} 1200 900 0 0 {name=M24 model=nmos_lvt nfin=4 l=60n}
C {lab_pin.sym} 1180 900 0 0 {name=l101 lab=gatedn0}
C {lab_pin.sym} 1220 870 0 1 {name=l102 lab=dnsum}
C {lab_pin.sym} 1220 930 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l104 lab=VSS}
T {1 unit down} 1240 840 0 0 0.2 0.2 {}
C {pfet.sym} 1600 900 0 0 {name=M25 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1580 900 0 0 {name=l105 lab=code0b}
C {lab_pin.sym} 1620 930 0 1 {name=l106 lab=gateup0}
C {lab_pin.sym} 1620 870 0 1 {name=l107 lab=vbpa}
C {lab_pin.sym} 1620 900 0 1 {name=l108 lab=VDD}
T {RVT pass: little leakage onto vbpa} 1640 840 0 0 0.2 0.2 {}
C {pfet.sym} 2000 900 0 0 {name=M26 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 900 0 0 {name=l109 lab=ICP0}
C {lab_pin.sym} 2020 930 0 1 {name=l110 lab=gateup0}
C {lab_pin.sym} 2020 870 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=l112 lab=VDD}
T {holds an unused leg off} 2040 840 0 0 0.2 0.2 {}
C {nfet.sym} 2400 900 0 0 {name=M27 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2380 900 0 0 {name=l113 lab=ICP0}
C {lab_pin.sym} 2420 870 0 1 {name=l114 lab=gatedn0}
C {lab_pin.sym} 2420 930 0 1 {name=l115 lab=vbn}
C {lab_pin.sym} 2420 900 0 1 {name=l116 lab=VSS}
T {RVT pass} 2440 840 0 0 0.2 0.2 {}
C {nfet.sym} 2800 900 0 0 {name=M28 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 900 0 0 {name=l117 lab=code0b}
C {lab_pin.sym} 2820 870 0 1 {name=l118 lab=gatedn0}
C {lab_pin.sym} 2820 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l120 lab=VSS}
T {holds an unused leg off} 2840 840 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=M29 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 1200 0 0 {name=l121 lab=ICP0}
C {lab_pin.sym} 20 1230 0 1 {name=l122 lab=code0b}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=VDD}
T {code inverter} 40 1140 0 0 0.2 0.2 {}
C {nfet.sym} 400 1200 0 0 {name=M30 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1200 0 0 {name=l125 lab=ICP0}
C {lab_pin.sym} 420 1170 0 1 {name=l126 lab=code0b}
C {lab_pin.sym} 420 1230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l128 lab=VSS}
T {code inverter} 440 1140 0 0 0.2 0.2 {}
C {pfet.sym} 800 1200 0 0 {name=M31 model=pmos_lvt nfin=8 l=60n}
C {lab_pin.sym} 780 1200 0 0 {name=l129 lab=gateup1}
C {lab_pin.sym} 820 1230 0 1 {name=l130 lab=upsum}
C {lab_pin.sym} 820 1170 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 820 1200 0 1 {name=l132 lab=VDD}
T {2 units up, 4 fins a unit: weak inversion} 840 1140 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=M32 model=nmos_lvt nfin=8 l=60n}
C {lab_pin.sym} 1180 1200 0 0 {name=l133 lab=gatedn1}
C {lab_pin.sym} 1220 1170 0 1 {name=l134 lab=dnsum}
C {lab_pin.sym} 1220 1230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l136 lab=VSS}
T {2 units down} 1240 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1200 0 0 {name=M33 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1200 0 0 {name=l137 lab=code1b}
C {lab_pin.sym} 1620 1230 0 1 {name=l138 lab=gateup1}
C {lab_pin.sym} 1620 1170 0 1 {name=l139 lab=vbpa}
C {lab_pin.sym} 1620 1200 0 1 {name=l140 lab=VDD}
T {RVT pass: little leakage onto vbpa} 1640 1140 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1200 0 0 {name=M34 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 1200 0 0 {name=l141 lab=ICP1}
C {lab_pin.sym} 2020 1230 0 1 {name=l142 lab=gateup1}
C {lab_pin.sym} 2020 1170 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2020 1200 0 1 {name=l144 lab=VDD}
T {holds an unused leg off} 2040 1140 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1200 0 0 {name=M35 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2380 1200 0 0 {name=l145 lab=ICP1}
C {lab_pin.sym} 2420 1170 0 1 {name=l146 lab=gatedn1}
C {lab_pin.sym} 2420 1230 0 1 {name=l147 lab=vbn}
C {lab_pin.sym} 2420 1200 0 1 {name=l148 lab=VSS}
T {RVT pass} 2440 1140 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1200 0 0 {name=M36 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 1200 0 0 {name=l149 lab=code1b}
C {lab_pin.sym} 2820 1170 0 1 {name=l150 lab=gatedn1}
C {lab_pin.sym} 2820 1230 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l152 lab=VSS}
T {holds an unused leg off} 2840 1140 0 0 0.2 0.2 {}
C {pfet.sym} 0 1500 0 0 {name=M37 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 1500 0 0 {name=l153 lab=ICP1}
C {lab_pin.sym} 20 1530 0 1 {name=l154 lab=code1b}
C {lab_pin.sym} 20 1470 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l156 lab=VDD}
T {code inverter} 40 1440 0 0 0.2 0.2 {}
C {nfet.sym} 400 1500 0 0 {name=M38 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1500 0 0 {name=l157 lab=ICP1}
C {lab_pin.sym} 420 1470 0 1 {name=l158 lab=code1b}
C {lab_pin.sym} 420 1530 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l160 lab=VSS}
T {code inverter} 440 1440 0 0 0.2 0.2 {}
C {pfet.sym} 800 1500 0 0 {name=M39 model=pmos_lvt nfin=16 l=60n}
C {lab_pin.sym} 780 1500 0 0 {name=l161 lab=gateup2}
C {lab_pin.sym} 820 1530 0 1 {name=l162 lab=upsum}
C {lab_pin.sym} 820 1470 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 820 1500 0 1 {name=l164 lab=VDD}
T {4 units up, 4 fins a unit: weak inversion} 840 1440 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1500 0 0 {name=M40 model=nmos_lvt nfin=16 l=60n}
C {lab_pin.sym} 1180 1500 0 0 {name=l165 lab=gatedn2}
C {lab_pin.sym} 1220 1470 0 1 {name=l166 lab=dnsum}
C {lab_pin.sym} 1220 1530 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l168 lab=VSS}
T {4 units down} 1240 1440 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1500 0 0 {name=M41 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1500 0 0 {name=l169 lab=code2b}
C {lab_pin.sym} 1620 1530 0 1 {name=l170 lab=gateup2}
C {lab_pin.sym} 1620 1470 0 1 {name=l171 lab=vbpa}
C {lab_pin.sym} 1620 1500 0 1 {name=l172 lab=VDD}
T {RVT pass: little leakage onto vbpa} 1640 1440 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1500 0 0 {name=M42 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 1500 0 0 {name=l173 lab=ICP2}
C {lab_pin.sym} 2020 1530 0 1 {name=l174 lab=gateup2}
C {lab_pin.sym} 2020 1470 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2020 1500 0 1 {name=l176 lab=VDD}
T {holds an unused leg off} 2040 1440 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1500 0 0 {name=M43 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2380 1500 0 0 {name=l177 lab=ICP2}
C {lab_pin.sym} 2420 1470 0 1 {name=l178 lab=gatedn2}
C {lab_pin.sym} 2420 1530 0 1 {name=l179 lab=vbn}
C {lab_pin.sym} 2420 1500 0 1 {name=l180 lab=VSS}
T {RVT pass} 2440 1440 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1500 0 0 {name=M44 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 1500 0 0 {name=l181 lab=code2b}
C {lab_pin.sym} 2820 1470 0 1 {name=l182 lab=gatedn2}
C {lab_pin.sym} 2820 1530 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2820 1500 0 1 {name=l184 lab=VSS}
T {holds an unused leg off} 2840 1440 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=M45 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 1800 0 0 {name=l185 lab=ICP2}
C {lab_pin.sym} 20 1830 0 1 {name=l186 lab=code2b}
C {lab_pin.sym} 20 1770 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l188 lab=VDD}
T {code inverter} 40 1740 0 0 0.2 0.2 {}
C {nfet.sym} 400 1800 0 0 {name=M46 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1800 0 0 {name=l189 lab=ICP2}
C {lab_pin.sym} 420 1770 0 1 {name=l190 lab=code2b}
C {lab_pin.sym} 420 1830 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l192 lab=VSS}
T {code inverter} 440 1740 0 0 0.2 0.2 {}
C {pfet.sym} 800 1800 0 0 {name=M47 model=pmos_lvt nfin=32 l=60n}
C {lab_pin.sym} 780 1800 0 0 {name=l193 lab=gateup3}
C {lab_pin.sym} 820 1830 0 1 {name=l194 lab=upsum}
C {lab_pin.sym} 820 1770 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 820 1800 0 1 {name=l196 lab=VDD}
T {8 units up, 4 fins a unit: weak inversion} 840 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1800 0 0 {name=M48 model=nmos_lvt nfin=32 l=60n}
C {lab_pin.sym} 1180 1800 0 0 {name=l197 lab=gatedn3}
C {lab_pin.sym} 1220 1770 0 1 {name=l198 lab=dnsum}
C {lab_pin.sym} 1220 1830 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l200 lab=VSS}
T {8 units down} 1240 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1800 0 0 {name=M49 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1800 0 0 {name=l201 lab=code3b}
C {lab_pin.sym} 1620 1830 0 1 {name=l202 lab=gateup3}
C {lab_pin.sym} 1620 1770 0 1 {name=l203 lab=vbpa}
C {lab_pin.sym} 1620 1800 0 1 {name=l204 lab=VDD}
T {RVT pass: little leakage onto vbpa} 1640 1740 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1800 0 0 {name=M50 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 1800 0 0 {name=l205 lab=ICP3}
C {lab_pin.sym} 2020 1830 0 1 {name=l206 lab=gateup3}
C {lab_pin.sym} 2020 1770 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2020 1800 0 1 {name=l208 lab=VDD}
T {holds an unused leg off} 2040 1740 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1800 0 0 {name=M51 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2380 1800 0 0 {name=l209 lab=ICP3}
C {lab_pin.sym} 2420 1770 0 1 {name=l210 lab=gatedn3}
C {lab_pin.sym} 2420 1830 0 1 {name=l211 lab=vbn}
C {lab_pin.sym} 2420 1800 0 1 {name=l212 lab=VSS}
T {RVT pass} 2440 1740 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1800 0 0 {name=M52 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 1800 0 0 {name=l213 lab=code3b}
C {lab_pin.sym} 2820 1770 0 1 {name=l214 lab=gatedn3}
C {lab_pin.sym} 2820 1830 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l216 lab=VSS}
T {holds an unused leg off} 2840 1740 0 0 0.2 0.2 {}
C {pfet.sym} 0 2100 0 0 {name=M53 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 2100 0 0 {name=l217 lab=ICP3}
C {lab_pin.sym} 20 2130 0 1 {name=l218 lab=code3b}
C {lab_pin.sym} 20 2070 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 20 2100 0 1 {name=l220 lab=VDD}
T {code inverter} 40 2040 0 0 0.2 0.2 {}
C {nfet.sym} 400 2100 0 0 {name=M54 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 2100 0 0 {name=l221 lab=ICP3}
C {lab_pin.sym} 420 2070 0 1 {name=l222 lab=code3b}
C {lab_pin.sym} 420 2130 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l224 lab=VSS}
T {code inverter} 440 2040 0 0 0.2 0.2 {}
C {pfet.sym} 800 2100 0 0 {name=M55 model=pmos_lvt nfin=64 l=60n}
C {lab_pin.sym} 780 2100 0 0 {name=l225 lab=gateup4}
C {lab_pin.sym} 820 2130 0 1 {name=l226 lab=upsum}
C {lab_pin.sym} 820 2070 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 820 2100 0 1 {name=l228 lab=VDD}
T {16 units up, 4 fins a unit: weak inversion} 840 2040 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2100 0 0 {name=M56 model=nmos_lvt nfin=64 l=60n}
C {lab_pin.sym} 1180 2100 0 0 {name=l229 lab=gatedn4}
C {lab_pin.sym} 1220 2070 0 1 {name=l230 lab=dnsum}
C {lab_pin.sym} 1220 2130 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=l232 lab=VSS}
T {16 units down} 1240 2040 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2100 0 0 {name=M57 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1580 2100 0 0 {name=l233 lab=code4b}
C {lab_pin.sym} 1620 2130 0 1 {name=l234 lab=gateup4}
C {lab_pin.sym} 1620 2070 0 1 {name=l235 lab=vbpa}
C {lab_pin.sym} 1620 2100 0 1 {name=l236 lab=VDD}
T {RVT pass: little leakage onto vbpa} 1640 2040 0 0 0.2 0.2 {}
C {pfet.sym} 2000 2100 0 0 {name=M58 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1980 2100 0 0 {name=l237 lab=ICP4}
C {lab_pin.sym} 2020 2130 0 1 {name=l238 lab=gateup4}
C {lab_pin.sym} 2020 2070 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2020 2100 0 1 {name=l240 lab=VDD}
T {holds an unused leg off} 2040 2040 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2100 0 0 {name=M59 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2380 2100 0 0 {name=l241 lab=ICP4}
C {lab_pin.sym} 2420 2070 0 1 {name=l242 lab=gatedn4}
C {lab_pin.sym} 2420 2130 0 1 {name=l243 lab=vbn}
C {lab_pin.sym} 2420 2100 0 1 {name=l244 lab=VSS}
T {RVT pass} 2440 2040 0 0 0.2 0.2 {}
C {nfet.sym} 2800 2100 0 0 {name=M60 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 2100 0 0 {name=l245 lab=code4b}
C {lab_pin.sym} 2820 2070 0 1 {name=l246 lab=gatedn4}
C {lab_pin.sym} 2820 2130 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2820 2100 0 1 {name=l248 lab=VSS}
T {holds an unused leg off} 2840 2040 0 0 0.2 0.2 {}
C {pfet.sym} 0 2400 0 0 {name=M61 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 2400 0 0 {name=l249 lab=ICP4}
C {lab_pin.sym} 20 2430 0 1 {name=l250 lab=code4b}
C {lab_pin.sym} 20 2370 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=l252 lab=VDD}
T {code inverter} 40 2340 0 0 0.2 0.2 {}
C {nfet.sym} 400 2400 0 0 {name=M62 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 2400 0 0 {name=l253 lab=ICP4}
C {lab_pin.sym} 420 2370 0 1 {name=l254 lab=code4b}
C {lab_pin.sym} 420 2430 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l256 lab=VSS}
T {code inverter} 440 2340 0 0 0.2 0.2 {}
C {pfet.sym} 800 2400 0 0 {name=M63 model=pmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 780 2400 0 0 {name=l257 lab=upon}
C {lab_pin.sym} 820 2430 0 1 {name=l258 lab=VCTRL}
C {lab_pin.sym} 820 2370 0 1 {name=l259 lab=upsum}
C {lab_pin.sym} 820 2400 0 1 {name=l260 lab=VDD}
T {16 fins RVT: 30 mV drop at code 16, reverse Vgs when off} 840 2340 0 0 0.2 0.2 {}
C {pfet.sym} 1200 2400 0 0 {name=M64 model=pmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 1180 2400 0 0 {name=l261 lab=upoff}
C {lab_pin.sym} 1220 2430 0 1 {name=l262 lab=dummy}
C {lab_pin.sym} 1220 2370 0 1 {name=l263 lab=upsum}
C {lab_pin.sym} 1220 2400 0 1 {name=l264 lab=VDD}
T {matches M63} 1240 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2400 0 0 {name=M65 model=nmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 1580 2400 0 0 {name=l265 lab=dnon}
C {lab_pin.sym} 1620 2370 0 1 {name=l266 lab=VCTRL}
C {lab_pin.sym} 1620 2430 0 1 {name=l267 lab=dnsum}
C {lab_pin.sym} 1620 2400 0 1 {name=l268 lab=VSS}
T {16 fins RVT, as M63} 1640 2340 0 0 0.2 0.2 {}
C {nfet.sym} 2000 2400 0 0 {name=M66 model=nmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 1980 2400 0 0 {name=l269 lab=dnoff}
C {lab_pin.sym} 2020 2370 0 1 {name=l270 lab=dummy}
C {lab_pin.sym} 2020 2430 0 1 {name=l271 lab=dnsum}
C {lab_pin.sym} 2020 2400 0 1 {name=l272 lab=VSS}
T {matches M65} 2040 2340 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2400 0 0 {name=M67 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2380 2400 0 0 {name=l273 lab=EN}
C {lab_pin.sym} 2420 2430 0 1 {name=l274 lab=enb}
C {lab_pin.sym} 2420 2370 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 2420 2400 0 1 {name=l276 lab=VDD}
T {EN inverter} 2440 2340 0 0 0.2 0.2 {}
C {nfet.sym} 2800 2400 0 0 {name=M68 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 2400 0 0 {name=l277 lab=EN}
C {lab_pin.sym} 2820 2370 0 1 {name=l278 lab=enb}
C {lab_pin.sym} 2820 2430 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2820 2400 0 1 {name=l280 lab=VSS}
T {EN inverter} 2840 2340 0 0 0.2 0.2 {}
C {pfet.sym} 0 2700 0 0 {name=M69 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 2700 0 0 {name=l281 lab=UP}
C {lab_pin.sym} 20 2730 0 1 {name=l282 lab=upon}
C {lab_pin.sym} 20 2670 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 20 2700 0 1 {name=l284 lab=VDD}
T {NAND of UP and EN, 2 fins: the load that the pfd expects} 40 2640 0 0 0.2 0.2 {}
C {pfet.sym} 400 2700 0 0 {name=M70 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 2700 0 0 {name=l285 lab=EN}
C {lab_pin.sym} 420 2730 0 1 {name=l286 lab=upon}
C {lab_pin.sym} 420 2670 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 420 2700 0 1 {name=l288 lab=VDD}
T {NAND} 440 2640 0 0 0.2 0.2 {}
C {nfet.sym} 800 2700 0 0 {name=M71 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 780 2700 0 0 {name=l289 lab=UP}
C {lab_pin.sym} 820 2670 0 1 {name=l290 lab=upon}
C {lab_pin.sym} 820 2730 0 1 {name=l291 lab=upstack}
C {lab_pin.sym} 820 2700 0 1 {name=l292 lab=VSS}
T {NAND} 840 2640 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2700 0 0 {name=M72 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1180 2700 0 0 {name=l293 lab=EN}
C {lab_pin.sym} 1220 2670 0 1 {name=l294 lab=upstack}
C {lab_pin.sym} 1220 2730 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1220 2700 0 1 {name=l296 lab=VSS}
T {NAND} 1240 2640 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2700 0 0 {name=M73 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 2700 0 0 {name=l297 lab=UPB}
C {lab_pin.sym} 1620 2730 0 1 {name=l298 lab=upoff}
C {lab_pin.sym} 1620 2670 0 1 {name=l299 lab=upfeed}
C {lab_pin.sym} 1620 2700 0 1 {name=l300 lab=VDD}
T {NOR of UPB and ENB} 1640 2640 0 0 0.2 0.2 {}
C {pfet.sym} 2000 2700 0 0 {name=M74 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1980 2700 0 0 {name=l301 lab=enb}
C {lab_pin.sym} 2020 2730 0 1 {name=l302 lab=upfeed}
C {lab_pin.sym} 2020 2670 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 2020 2700 0 1 {name=l304 lab=VDD}
T {NOR} 2040 2640 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2700 0 0 {name=M75 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2380 2700 0 0 {name=l305 lab=UPB}
C {lab_pin.sym} 2420 2670 0 1 {name=l306 lab=upoff}
C {lab_pin.sym} 2420 2730 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 2420 2700 0 1 {name=l308 lab=VSS}
T {NOR} 2440 2640 0 0 0.2 0.2 {}
C {nfet.sym} 2800 2700 0 0 {name=M76 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2780 2700 0 0 {name=l309 lab=enb}
C {lab_pin.sym} 2820 2670 0 1 {name=l310 lab=upoff}
C {lab_pin.sym} 2820 2730 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2820 2700 0 1 {name=l312 lab=VSS}
T {NOR} 2840 2640 0 0 0.2 0.2 {}
C {pfet.sym} 0 3000 0 0 {name=M77 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 3000 0 0 {name=l313 lab=DNB}
C {lab_pin.sym} 20 3030 0 1 {name=l314 lab=dnon}
C {lab_pin.sym} 20 2970 0 1 {name=l315 lab=dnfeed}
C {lab_pin.sym} 20 3000 0 1 {name=l316 lab=VDD}
T {NOR of DNB and ENB} 40 2940 0 0 0.2 0.2 {}
C {pfet.sym} 400 3000 0 0 {name=M78 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 3000 0 0 {name=l317 lab=enb}
C {lab_pin.sym} 420 3030 0 1 {name=l318 lab=dnfeed}
C {lab_pin.sym} 420 2970 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 420 3000 0 1 {name=l320 lab=VDD}
T {NOR} 440 2940 0 0 0.2 0.2 {}
C {nfet.sym} 800 3000 0 0 {name=M79 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 780 3000 0 0 {name=l321 lab=DNB}
C {lab_pin.sym} 820 2970 0 1 {name=l322 lab=dnon}
C {lab_pin.sym} 820 3030 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 820 3000 0 1 {name=l324 lab=VSS}
T {NOR} 840 2940 0 0 0.2 0.2 {}
C {nfet.sym} 1200 3000 0 0 {name=M80 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1180 3000 0 0 {name=l325 lab=enb}
C {lab_pin.sym} 1220 2970 0 1 {name=l326 lab=dnon}
C {lab_pin.sym} 1220 3030 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 1220 3000 0 1 {name=l328 lab=VSS}
T {NOR} 1240 2940 0 0 0.2 0.2 {}
C {pfet.sym} 1600 3000 0 0 {name=M81 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 3000 0 0 {name=l329 lab=DN}
C {lab_pin.sym} 1620 3030 0 1 {name=l330 lab=dnoff}
C {lab_pin.sym} 1620 2970 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 1620 3000 0 1 {name=l332 lab=VDD}
T {NAND of DN and EN} 1640 2940 0 0 0.2 0.2 {}
C {pfet.sym} 2000 3000 0 0 {name=M82 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1980 3000 0 0 {name=l333 lab=EN}
C {lab_pin.sym} 2020 3030 0 1 {name=l334 lab=dnoff}
C {lab_pin.sym} 2020 2970 0 1 {name=l335 lab=VDD}
C {lab_pin.sym} 2020 3000 0 1 {name=l336 lab=VDD}
T {NAND} 2040 2940 0 0 0.2 0.2 {}
C {nfet.sym} 2400 3000 0 0 {name=M83 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2380 3000 0 0 {name=l337 lab=DN}
C {lab_pin.sym} 2420 2970 0 1 {name=l338 lab=dnoff}
C {lab_pin.sym} 2420 3030 0 1 {name=l339 lab=dnstack}
C {lab_pin.sym} 2420 3000 0 1 {name=l340 lab=VSS}
T {NAND} 2440 2940 0 0 0.2 0.2 {}
C {nfet.sym} 2800 3000 0 0 {name=M84 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2780 3000 0 0 {name=l341 lab=EN}
C {lab_pin.sym} 2820 2970 0 1 {name=l342 lab=dnstack}
C {lab_pin.sym} 2820 3030 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 2820 3000 0 1 {name=l344 lab=VSS}
T {NAND} 2840 2940 0 0 0.2 0.2 {}
