v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 -130 0 0 {name=p3 lab=IN}
C {opin.sym} -140 -130 0 0 {name=p4 lab=OUT}
C {iopin.sym} -220 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -220 -170 0 1 {name=p2 lab=VSS}
T {inverter} -240 -260 0 0 0.4 0.4 {}
C {pfet.sym} 0 -60 0 0 {name=M1 model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 0 60 0 0 {name=M2 model=nmos_lvt nfin=2 l=20n}
T {2 fins: drives one small gate} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
