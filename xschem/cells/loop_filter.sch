v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VCTRL}
C {opin.sym} -400 -350 0 0 {name=p2 lab=VTUNE}
C {ipin.sym} -400 -290 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p6 lab=VSS}
T {loop_filter} -400 -450 0 0 0.4 0.4 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{8k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=c1top}
T {R1 8 kohm: sets the zero with C1, low enough that the PFD delay leaves the widest bandwidth under 15 MHz} 40 -60 0 0 0.2 0.2 {}
C {capa.sym} 420 0 0 0 {name=C1 value="\{12p*cscale\}" m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=c1top}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=VSS}
T {C1 12 pF: integrating capacitor, zero at 1.66 MHz with R1} 460 -60 0 0 0.2 0.2 {}
C {capa.sym} 840 0 0 0 {name=C2 value="\{0.25p*cscale\}" m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=VCTRL}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=VSS}
T {C2 0.25 pF: ripple pole} 880 -60 0 0 0.2 0.2 {}
C {res.sym} 1260 0 0 0 {name=R3 value="\{3k*rscale\}" m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=VCTRL}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=VTUNE}
T {R3 3 kohm: low to keep its noise small} 1300 -60 0 0 0.2 0.2 {}
C {capa.sym} 1680 0 0 0 {name=C3 value="\{0.3p*cscale\}" m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 lab=VTUNE}
C {lab_pin.sym} 1680 30 0 1 {name=l10 lab=VSS}
T {C3 0.3 pF: third pole} 1720 -60 0 0 0.2 0.2 {}
C {pfet.sym} 2100 0 0 0 {name=M1 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 2080 0 0 0 {name=l11 lab=HOLD}
C {lab_pin.sym} 2120 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l14 lab=holdb}
T {6 fins: drives the clamp's gates} 2140 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=M2 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} -20 220 0 0 {name=l15 lab=HOLD}
C {lab_pin.sym} 20 190 0 1 {name=l16 lab=holdb}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=VSS}
T {6 fins: drives the clamp's gates} 40 160 0 0 0.2 0.2 {}
C {nfet.sym} 420 220 0 0 {name=M3 model=nmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 400 220 0 0 {name=l19 lab=HOLD}
C {lab_pin.sym} 440 190 0 1 {name=l20 lab=VCTRL}
C {lab_pin.sym} 440 220 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 440 250 0 1 {name=l22 lab=vhold}
T {16 fins rvt: about 1.3 kohm hot, under 0.1 nA off, clamps VCTRL} 460 160 0 0 0.2 0.2 {}
C {pfet.sym} 840 220 0 0 {name=M4 model=pmos_rvt nfin=16 l=20n}
C {lab_pin.sym} 820 220 0 0 {name=l23 lab=holdb}
C {lab_pin.sym} 860 190 0 1 {name=l24 lab=vhold}
C {lab_pin.sym} 860 220 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 860 250 0 1 {name=l26 lab=VCTRL}
T {16 fins rvt: about 1.3 kohm hot, under 0.1 nA off} 880 160 0 0 0.2 0.2 {}
C {nfet.sym} 1260 220 0 0 {name=M5 model=nmos_rvt nfin=48 l=20n}
C {lab_pin.sym} 1240 220 0 0 {name=l27 lab=HOLD}
C {lab_pin.sym} 1280 190 0 1 {name=l28 lab=c1top}
C {lab_pin.sym} 1280 220 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1280 250 0 1 {name=l30 lab=vhold}
T {48 fins rvt: presets C1 itself, about 0.45 kohm hot} 1300 160 0 0 0.2 0.2 {}
C {pfet.sym} 1680 220 0 0 {name=M6 model=pmos_rvt nfin=48 l=20n}
C {lab_pin.sym} 1660 220 0 0 {name=l31 lab=holdb}
C {lab_pin.sym} 1700 190 0 1 {name=l32 lab=vhold}
C {lab_pin.sym} 1700 220 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1700 250 0 1 {name=l34 lab=c1top}
T {48 fins rvt: presets C1 itself, about 0.45 kohm hot} 1720 160 0 0 0.2 0.2 {}
C {res.sym} 0 440 0 0 {name=R4 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 0 410 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 0 470 0 1 {name=l36 lab=vhold}
T {1 kohm: 0.5 kohm clamp source, divides VDD exactly as the bias; always on, since switching it left vhold floating and let the switches leak 29 nA into C1 at ss} 40 380 0 0 0.2 0.2 {}
C {res.sym} 420 440 0 0 {name=R5 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 420 410 0 1 {name=l37 lab=vhold}
C {lab_pin.sym} 420 470 0 1 {name=l38 lab=VSS}
T {matches R4} 460 380 0 0 0.2 0.2 {}
