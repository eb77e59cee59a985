v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=D}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=RST}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=RSTB}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=PARKB}
C {opin.sym} -520 -280 0 0 {name=p5 lab=Q}
C {iopin.sym} -600 -250 0 1 {name=p6 lab=VDD}
C {iopin.sym} -600 -220 0 1 {name=p7 lab=VSS}
T {counter_dff} -620 -460 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {1 fin: counters run at a third of the input} 40 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 140 0 0 {name=M2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=x}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=a}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDD}
T {1 fin: stage 1 opens while CLK is low} 40 120 0 0 0.2 0.2 {}
C {nfet.sym} 0 280 0 0 {name=M3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -20 280 0 0 {name=l9 lab=D}
C {lab_pin.sym} 20 250 0 1 {name=l10 lab=x}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VSS}
T {1 fin: minimum load on the logic} 40 260 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=M4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 300 0 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 340 30 0 1 {name=l14 lab=y}
C {lab_pin.sym} 340 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l16 lab=VDD}
T {1 fin: precharges Y while CLK is low} 360 -20 0 0 0.2 0.2 {}
C {nfet.sym} 320 140 0 0 {name=M5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 300 140 0 0 {name=l17 lab=x}
C {lab_pin.sym} 340 110 0 1 {name=l18 lab=y}
C {lab_pin.sym} 340 170 0 1 {name=l19 lab=b}
C {lab_pin.sym} 340 140 0 1 {name=l20 lab=VSS}
T {1 fin: Y evaluates early in CLK high} 360 120 0 0 0.2 0.2 {}
C {nfet.sym} 320 280 0 0 {name=M6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 300 280 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 340 250 0 1 {name=l22 lab=b}
C {lab_pin.sym} 340 310 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 280 0 1 {name=l24 lab=VSS}
T {same as the stack device above it} 360 260 0 0 0.2 0.2 {}
C {pfet.sym} 640 0 0 0 {name=M7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 0 0 0 {name=l25 lab=y}
C {lab_pin.sym} 660 30 0 1 {name=l26 lab=qb}
C {lab_pin.sym} 660 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l28 lab=VDD}
T {1 fin: drives only the output inverter} 680 -20 0 0 0.2 0.2 {}
C {nfet.sym} 640 140 0 0 {name=M8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 140 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 660 110 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 660 170 0 1 {name=l31 lab=c}
C {lab_pin.sym} 660 140 0 1 {name=l32 lab=VSS}
T {1 fin: stack that lowers QB while CLK is high} 680 120 0 0 0.2 0.2 {}
C {nfet.sym} 640 280 0 0 {name=M9 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 280 0 0 {name=l33 lab=y}
C {lab_pin.sym} 660 250 0 1 {name=l34 lab=c}
C {lab_pin.sym} 660 310 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 280 0 1 {name=l36 lab=VSS}
T {same as the stack device above it} 680 260 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=M10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 940 0 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 980 30 0 1 {name=l38 lab=Q}
C {lab_pin.sym} 980 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l40 lab=VDD}
T {2 fins: static output for pass-gate logic} 1000 -20 0 0 0.2 0.2 {}
C {nfet.sym} 960 140 0 0 {name=M11 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 940 140 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 980 110 0 1 {name=l42 lab=Q}
C {lab_pin.sym} 980 170 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 980 140 0 1 {name=l44 lab=VSS}
T {matches the pfet above} 1000 120 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=M12 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 0 0 0 {name=l45 lab=RST}
C {lab_pin.sym} 1300 -30 0 1 {name=l46 lab=qb}
C {lab_pin.sym} 1300 30 0 1 {name=l47 lab=PARKB}
C {lab_pin.sym} 1300 0 0 1 {name=l48 lab=VSS}
T {1 fin: parks QB at PARKB, so Q does not wait for D to settle after RST} 1320 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1280 140 0 0 {name=M13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 140 0 0 {name=l49 lab=RSTB}
C {lab_pin.sym} 1300 170 0 1 {name=l50 lab=qb}
C {lab_pin.sym} 1300 110 0 1 {name=l51 lab=PARKB}
C {lab_pin.sym} 1300 140 0 1 {name=l52 lab=VDD}
T {pairs with the nfet above} 1320 120 0 0 0.2 0.2 {}
