v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 -130 0 0 {name=p1 lab=IN}
C {opin.sym} -140 -130 0 0 {name=p2 lab=OUT}
C {iopin.sym} -220 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} -220 -170 0 1 {name=p4 lab=VSS}
T {rc_ladder: netlisting test case} -240 -260 0 0 0.4 0.4 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{10k*rscale\}"}
T {braces escaped, or xschem drops the value for the symbol default} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=mid}
C {capa.sym} 200 0 0 0 {name=C1 value="\{10p*cscale\}"}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=VSS}
C {res.sym} 400 0 0 0 {name=R2 value="\{3k*rscale\}"}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=OUT}
