v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -350 0 1 {name=p2 lab=VSS}
C {opin.sym} -400 -320 0 0 {name=p3 lab=IPUMP}
C {opin.sym} -400 -290 0 0 {name=p4 lab=IVTOI}
C {opin.sym} -400 -260 0 0 {name=p5 lab=IOTA}
C {opin.sym} -400 -230 0 0 {name=p6 lab=VMID}
T {bias} -400 -440 0 0 0.4 0.4 {}
C {nfet.sym} 0 0 0 0 {name=M2 model=nmos_lvt nfin=16 l=100n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {16 fins: K = 4, so I R = n Vt ln 4} 40 -60 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=M1 model=nmos_lvt nfin=4 l=100n}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {4 fins at 2 uA: weak inversion, 0.5 uA a fin} 440 -60 0 0 0.2 0.2 {}
C {res.sym} 800 0 0 0 {name=R1 value="\{26.2k*rscale\}" m=1 footprint=1206 device=resistor}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
T {26.2k: 0.5 uA a fin of the core mirrors at tt} 840 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=M6 model=nmos_lvt nfin=8 l=100n}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=start}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=VSS}
T {8 fins: 4 uA outruns M5 at every corner} 1240 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=M7 model=nmos_rvt nfin=2 l=40n}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=start}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=vbp}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=VSS}
T {RVT: pulls vbp down at power-up, leaks little at 125 C} 1640 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=M8 model=nmos_lvt nfin=5 l=100n}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=ctat}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=IPUMP}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=VSS}
T {5 fins of the Vgs-over-R current: with M16, a 1.8 uA pump unit that rises about 25 % from -40 to 125 C, as far as the ring's slope falls} 40 240 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=M9 model=nmos_lvt nfin=3840 l=100n}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=ctat}
C {lab_pin.sym} 420 270 0 1 {name=l24 lab=IVTOI}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=VSS}
T {3840 fins: about 0.75 mA of the Vgs-over-R current, the V-to-I's fixed branch itself} 440 240 0 0 0.2 0.2 {}
C {nfet.sym} 800 300 0 0 {name=M10 model=nmos_lvt nfin=10 l=100n}
C {lab_pin.sym} 780 300 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 820 270 0 1 {name=l28 lab=IOTA}
C {lab_pin.sym} 820 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=VSS}
T {10 fins: 5 uA} 840 240 0 0 0.2 0.2 {}
C {res.sym} 1200 300 0 0 {name=R2 value="\{10k*rscale\}" m=1 footprint=1206 device=resistor}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=VMID}
T {10k: VMID for the V-to-I's tuning branch alone} 1240 240 0 0 0.2 0.2 {}
C {pfet.sym} 1600 300 0 0 {name=M3 model=pmos_lvt nfin=4 l=100n}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 1620 330 0 1 {name=l34 lab=vbp}
C {lab_pin.sym} 1620 270 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l36 lab=VDD}
T {4 fins, 100n: 1:1 mirror, small Vds error} 1640 240 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=M4 model=pmos_lvt nfin=4 l=100n}
C {lab_pin.sym} -20 600 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 20 630 0 1 {name=l38 lab=vbn}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VDD}
T {matches M3} 40 540 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=M5 model=pmos_rvt nfin=1 l=1000n}
C {lab_pin.sym} 380 600 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 420 630 0 1 {name=l42 lab=start}
C {lab_pin.sym} 420 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=VDD}
T {1 fin, 1 um, gated by vbn: weak pull-up that fades once the core runs} 440 540 0 0 0.2 0.2 {}
C {res.sym} 800 600 0 0 {name=R3 value="\{10k*rscale\}" m=1 footprint=1206 device=resistor}
C {lab_pin.sym} 800 570 0 0 {name=l45 lab=VMID}
C {lab_pin.sym} 800 630 0 0 {name=l46 lab=VSS}
T {equal to R2: VMID = VDD/2} 840 540 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=C1 value="\{1p*cscale\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 570 0 0 {name=l47 lab=VMID}
C {lab_pin.sym} 1200 630 0 0 {name=l48 lab=VSS}
T {1p: holds VMID against gate kicks} 1240 540 0 0 0.2 0.2 {}
C {nfet.sym} 0 900 0 0 {name=M11 model=nmos_lvt nfin=2048 l=100n}
C {lab_pin.sym} -20 900 0 0 {name=l49 lab=ctat}
C {lab_pin.sym} 20 870 0 1 {name=l50 lab=cdrain}
C {lab_pin.sym} 20 900 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 930 0 1 {name=l52 lab=VSS}
T {2048 fins: senses its own Vgs across R4, so the current falls as Vth does. In weak inversion its white noise is 2qI whatever the fins, so the V-to-I filters this reference} 40 840 0 0 0.2 0.2 {}
C {nfet.sym} 400 900 0 0 {name=M12 model=nmos_slvt nfin=2048 l=100n}
C {lab_pin.sym} 380 900 0 0 {name=l53 lab=cdrain}
C {lab_pin.sym} 420 870 0 1 {name=l54 lab=cpmos}
C {lab_pin.sym} 420 900 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 930 0 1 {name=l56 lab=ctat}
T {SLVT, 2048 fins: follower that keeps M14 out of triode at ss and -40 C} 440 840 0 0 0.2 0.2 {}
C {res.sym} 800 900 0 0 {name=R4 value="\{625*rscale\}" m=1}
C {lab_pin.sym} 800 870 0 1 {name=l57 lab=ctat}
C {lab_pin.sym} 800 930 0 1 {name=l58 lab=VSS}
T {625 ohm: Vgs of M11 over R4 sets about 0.4 mA} 840 840 0 0 0.2 0.2 {}
C {pfet.sym} 1200 900 0 0 {name=M13 model=pmos_lvt nfin=2048 l=100n}
C {lab_pin.sym} 1180 900 0 0 {name=l59 lab=cpmos}
C {lab_pin.sym} 1220 870 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1220 930 0 1 {name=l62 lab=cpmos}
T {2048 fins: mirror diode} 1240 840 0 0 0.2 0.2 {}
C {pfet.sym} 1600 900 0 0 {name=M14 model=pmos_lvt nfin=2048 l=100n}
C {lab_pin.sym} 1580 900 0 0 {name=l63 lab=cpmos}
C {lab_pin.sym} 1620 870 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1620 900 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1620 930 0 1 {name=l66 lab=cdrain}
T {matches M13} 1640 840 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=M15 model=pmos_lvt nfin=16 l=100n}
C {lab_pin.sym} -20 1200 0 0 {name=l67 lab=vbp}
C {lab_pin.sym} 20 1170 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l70 lab=cdrain}
T {16 fins of the core current: starts the loop; kept small, since the core's 4-fin devices are noisy} 40 1140 0 0 0.2 0.2 {}
C {capa.sym} 400 1200 0 0 {name=C2 value="\{3.2p*cscale\}" m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l71 lab=cdrain}
C {lab_pin.sym} 400 1230 0 1 {name=l72 lab=VSS}
T {3.2 pF: compensates the reference loop, which rings with 0.2 pF, and keeps Newton from running this node to NaN} 440 1140 0 0 0.2 0.2 {}
C {capa.sym} 800 1200 0 0 {name=C3 value="\{3.2p*cscale\}" m=1}
C {lab_pin.sym} 800 1170 0 1 {name=l73 lab=cpmos}
C {lab_pin.sym} 800 1230 0 1 {name=l74 lab=VSS}
T {3.2 pF: the same for the mirror gate, to VSS so a bench can start it at its operating point under a supply ramp} 840 1140 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=M16 model=nmos_lvt nfin=3 l=200n}
C {lab_pin.sym} 1180 1200 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 1220 1170 0 1 {name=l76 lab=IPUMP}
C {lab_pin.sym} 1220 1200 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1220 1230 0 1 {name=l78 lab=VSS}
T {3 fins at twice the core's length: about 0.39 of the PTAT core current, the pump unit's PTAT share} 1240 1140 0 0 0.2 0.2 {}
