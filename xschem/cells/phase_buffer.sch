v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -550 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 -520 0 0 {name=p2 lab=EN}
C {opin.sym} -300 -490 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -460 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -430 0 0 {name=p5 lab=VSS}
T {phase_buffer} -320 -590 0 0 0.4 0.4 {}
C {pfet.sym} 0 100 0 0 {name=M1 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=inb}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
T {16 fins: its threshold on the slow ring node sets the edge, and mismatch falls as sqrt(nfin)} 40 30 0 0 0.2 0.2 {}
C {pfet.sym} 420 100 0 0 {name=M2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 100 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 440 130 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 440 70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 100 0 1 {name=l8 lab=VDD}
T {2 fins: only holds inb high, and OUT low, while EN is low} 460 30 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=M3 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=inb}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {24 fins: stacked pull-down matches M1, with as little mismatch} 40 330 0 0 0.2 0.2 {}
C {nfet.sym} 420 400 0 0 {name=M4 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 400 400 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 440 370 0 1 {name=l14 lab=stack}
C {lab_pin.sym} 440 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 400 0 1 {name=l16 lab=VSS}
T {24 fins, as M3, so the stack stays balanced} 460 330 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=M5 model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} -20 700 0 0 {name=l17 lab=inb}
C {lab_pin.sym} 20 730 0 1 {name=l18 lab=OUT}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=VDD}
T {20 fins: 6 fF of lane load plus wire at fanout 2.5, so its own mismatch stays small} 40 630 0 0 0.2 0.2 {}
C {nfet.sym} 420 700 0 0 {name=M6 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 400 700 0 0 {name=l21 lab=inb}
C {lab_pin.sym} 440 670 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 440 730 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 700 0 1 {name=l24 lab=VSS}
T {16 fins, balanced with M5} 460 630 0 0 0.2 0.2 {}
