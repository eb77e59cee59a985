v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -640 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -610 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -580 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -550 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -520 0 0 {name=p5 lab=VBP}
C {ipin.sym} -300 -490 0 0 {name=p6 lab=VBN}
C {iopin.sym} -300 -460 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -430 0 0 {name=p8 lab=VSS}
T {ring_stage} -320 -680 0 0 0.4 0.4 {}
C {pfet.sym} 0 100 0 0 {name=M1 model=pmos_lvt nfin=1440 l=40n}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=vp}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
T {1440 fins, 2 x minimum length: starving source shared by both halves, its mismatch sets the even-odd phase skew} 40 30 0 0 0.2 0.2 {}
C {nfet.sym} 420 100 0 0 {name=M2 model=nmos_lvt nfin=1440 l=40n}
C {lab_pin.sym} 400 100 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 440 70 0 1 {name=l6 lab=vn}
C {lab_pin.sym} 440 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 100 0 1 {name=l8 lab=VSS}
T {1440 fins, 2 x minimum length: starving sink, a sixth of the vtoi reference} 460 30 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=M3 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=OUTP}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vp}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {16 fins SLVT: strong at mid-swing so the rails, not the inverter, set the delay} 40 330 0 0 0.2 0.2 {}
C {pfet.sym} 420 400 0 0 {name=M4 model=pmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 400 400 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 440 430 0 1 {name=l14 lab=OUTN}
C {lab_pin.sym} 440 370 0 1 {name=l15 lab=vp}
C {lab_pin.sym} 440 400 0 1 {name=l16 lab=VDD}
T {matches M3} 460 330 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=M5 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} -20 700 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 20 670 0 1 {name=l18 lab=OUTP}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=vn}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=VSS}
T {16 fins SLVT, balanced with M3} 40 630 0 0 0.2 0.2 {}
C {nfet.sym} 420 700 0 0 {name=M6 model=nmos_slvt nfin=16 l=20n}
C {lab_pin.sym} 400 700 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 440 670 0 1 {name=l22 lab=OUTN}
C {lab_pin.sym} 440 730 0 1 {name=l23 lab=vn}
C {lab_pin.sym} 440 700 0 1 {name=l24 lab=VSS}
T {matches M5} 460 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=M7 model=pmos_slvt nfin=20 l=20n}
C {lab_pin.sym} -20 1000 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 20 1030 0 1 {name=l26 lab=OUTP}
C {lab_pin.sym} 20 970 0 1 {name=l27 lab=vp}
C {lab_pin.sym} 20 1000 0 1 {name=l28 lab=VDD}
T {20 fins keeper, 1.25 x the inverter: common-mode loop gain 0.27 to 0.33, so no latched state} 40 930 0 0 0.2 0.2 {}
C {pfet.sym} 420 1000 0 0 {name=M8 model=pmos_slvt nfin=20 l=20n}
C {lab_pin.sym} 400 1000 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 440 1030 0 1 {name=l30 lab=OUTN}
C {lab_pin.sym} 440 970 0 1 {name=l31 lab=vp}
C {lab_pin.sym} 440 1000 0 1 {name=l32 lab=VDD}
T {matches M7} 460 930 0 0 0.2 0.2 {}
C {nfet.sym} 0 1300 0 0 {name=M9 model=nmos_slvt nfin=20 l=20n}
C {lab_pin.sym} -20 1300 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 20 1270 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} 20 1330 0 1 {name=l35 lab=vn}
C {lab_pin.sym} 20 1300 0 1 {name=l36 lab=VSS}
T {20 fins keeper, as M7} 40 1230 0 0 0.2 0.2 {}
C {nfet.sym} 420 1300 0 0 {name=M10 model=nmos_slvt nfin=20 l=20n}
C {lab_pin.sym} 400 1300 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 440 1270 0 1 {name=l38 lab=OUTN}
C {lab_pin.sym} 440 1330 0 1 {name=l39 lab=vn}
C {lab_pin.sym} 440 1300 0 1 {name=l40 lab=VSS}
T {matches M9} 460 1230 0 0 0.2 0.2 {}
