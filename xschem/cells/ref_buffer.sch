v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=REFCLK}
C {opin.sym} -400 -290 0 0 {name=p2 lab=REF}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=VSS}
T {ref_buffer} -400 -390 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REFCLK}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=refb}
T {2 fins: light load on the 100 ohm source} 40 -60 0 0 0.2 0.2 {}
C {nfet.sym} 420 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=REFCLK}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=refb}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=l8 lab=VSS}
T {2 fins: light load on the 100 ohm source} 460 -60 0 0 0.2 0.2 {}
C {pfet.sym} 840 0 0 0 {name=M3 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=refb}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 860 30 0 1 {name=l12 lab=REF}
T {4 fins: sharp edge into the pfd clock} 880 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1260 0 0 0 {name=M4 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=refb}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=REF}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 30 0 1 {name=l16 lab=VSS}
T {4 fins: sharp edge into the pfd clock} 1300 -60 0 0 0.2 0.2 {}
