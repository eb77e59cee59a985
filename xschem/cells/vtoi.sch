v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -1060 0 0 {name=p1 lab=VTUNE}
C {ipin.sym} -300 -1030 0 0 {name=p2 lab=VMID}
C {ipin.sym} -300 -1000 0 0 {name=p3 lab=BANDT0}
C {ipin.sym} -300 -970 0 0 {name=p4 lab=BANDT1}
C {ipin.sym} -300 -940 0 0 {name=p5 lab=BANDT2}
C {ipin.sym} -300 -910 0 0 {name=p6 lab=BANDT3}
C {ipin.sym} -300 -880 0 0 {name=p7 lab=BANDT4}
C {ipin.sym} -300 -850 0 0 {name=p8 lab=BANDT5}
C {ipin.sym} -300 -820 0 0 {name=p9 lab=BANDT6}
C {ipin.sym} -300 -790 0 0 {name=p10 lab=BANDT7}
C {ipin.sym} -300 -760 0 0 {name=p11 lab=BANDT8}
C {ipin.sym} -300 -730 0 0 {name=p12 lab=BANDT9}
C {ipin.sym} -300 -700 0 0 {name=p13 lab=BANDT10}
C {ipin.sym} -300 -670 0 0 {name=p14 lab=BANDT11}
C {ipin.sym} -300 -640 0 0 {name=p15 lab=BANDT12}
C {ipin.sym} -300 -610 0 0 {name=p16 lab=BANDT13}
C {ipin.sym} -300 -580 0 0 {name=p17 lab=BANDT14}
C {iopin.sym} -300 -550 0 0 {name=p18 lab=IVTOI}
C {ipin.sym} -300 -535 0 0 {name=p23 lab=HOLD}
C {opin.sym} -300 -520 0 0 {name=p19 lab=VBP}
C {opin.sym} -300 -490 0 0 {name=p20 lab=VBN}
C {iopin.sym} -300 -460 0 0 {name=p21 lab=VDD}
C {iopin.sym} -300 -430 0 0 {name=p22 lab=VSS}
T {vtoi} -320 -1100 0 0 0.4 0.4 {}
C {pfet.sym} 0 100 0 0 {name=M1 model=pmos_lvt nfin=256 l=40n}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=IVTOI}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=IVTOI}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
T {256 fins: diode for the bias's 0.75 mA Vgs-over-R current} 40 30 0 0 0.2 0.2 {}
C {pfet.sym} 420 100 0 0 {name=M2 model=pmos_lvt nfin=500 l=40n}
C {lab_pin.sym} 400 100 0 0 {name=l5 lab=quiet}
C {lab_pin.sym} 440 130 0 1 {name=l6 lab=VBN}
C {lab_pin.sym} 440 70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 100 0 1 {name=l8 lab=VDD}
T {500 fins: fixed starving current, about twice the bias's Vgs-over-R IVTOI, gated from the filtered copy} 460 30 0 0 0.2 0.2 {}
C {pfet.sym} 840 100 0 0 {name=M3 model=pmos_lvt nfin=288 l=40n}
C {lab_pin.sym} 820 100 0 0 {name=l9 lab=quiet}
C {lab_pin.sym} 860 130 0 1 {name=l10 lab=off}
C {lab_pin.sym} 860 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 860 100 0 1 {name=l12 lab=VDD}
T {288 fins: about 0.8 mA offset, from the filtered copy as M2} 880 30 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=M4 model=nmos_lvt nfin=3072 l=40n}
C {lab_pin.sym} -20 400 0 0 {name=l13 lab=off}
C {lab_pin.sym} 20 370 0 1 {name=l14 lab=off}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=VSS}
T {3072 fins, as M10, so each leg sinks what it sources at VMID} 40 330 0 0 0.2 0.2 {}
C {nfet.sym} 420 400 0 0 {name=M5 model=nmos_lvt nfin=3072 l=40n}
C {lab_pin.sym} 400 400 0 0 {name=l17 lab=off}
C {lab_pin.sym} 440 370 0 1 {name=l18 lab=tune}
C {lab_pin.sym} 440 430 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 400 0 1 {name=l20 lab=VSS}
T {offset into the tuning diode} 460 330 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=M6 model=nmos_slvt nfin=480 l=40n}
C {lab_pin.sym} -20 700 0 0 {name=l21 lab=VTUNE}
C {lab_pin.sym} 20 670 0 1 {name=l22 lab=tune}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=VSS}
T {480 fins SLVT: low Vgs leaves R1 the headroom} 40 630 0 0 0.2 0.2 {}
C {nfet.sym} 420 700 0 0 {name=M7 model=nmos_slvt nfin=480 l=40n}
C {lab_pin.sym} 400 700 0 0 {name=l25 lab=VMID}
C {lab_pin.sym} 440 670 0 1 {name=l26 lab=d2}
C {lab_pin.sym} 440 730 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 440 700 0 1 {name=l28 lab=VSS}
T {matches M6} 460 630 0 0 0.2 0.2 {}
C {res.sym} 840 700 0 0 {name=R1 value="\{208.3*rscale\}" m=1}
C {lab_pin.sym} 840 670 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 840 730 0 1 {name=l30 lab=VSS}
T {208.3 ohm: about 1.8 mA/V} 880 630 0 0 0.2 0.2 {}
C {res.sym} 0 1000 0 0 {name=R2 value="\{208.3*rscale\}" m=1}
C {lab_pin.sym} 0 970 0 1 {name=l31 lab=s2}
C {lab_pin.sym} 0 1030 0 1 {name=l32 lab=VSS}
T {matches R1} 40 930 0 0 0.2 0.2 {}
C {pfet.sym} 420 1000 0 0 {name=M8 model=pmos_lvt nfin=3072 l=40n}
C {lab_pin.sym} 400 1000 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 440 1030 0 1 {name=l34 lab=d2}
C {lab_pin.sym} 440 970 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 1000 0 1 {name=l36 lab=VDD}
T {VMID branch diode} 460 930 0 0 0.2 0.2 {}
C {pfet.sym} 840 1000 0 0 {name=M9 model=pmos_lvt nfin=3072 l=40n}
C {lab_pin.sym} 820 1000 0 0 {name=l37 lab=d2}
C {lab_pin.sym} 860 1030 0 1 {name=l38 lab=tune}
C {lab_pin.sym} 860 970 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 860 1000 0 1 {name=l40 lab=VDD}
T {subtracts the VMID branch} 880 930 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=M10 model=pmos_lvt nfin=3072 l=40n}
C {lab_pin.sym} -20 1300 0 0 {name=l41 lab=tune}
C {lab_pin.sym} 20 1330 0 1 {name=l42 lab=tune}
C {lab_pin.sym} 20 1270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l44 lab=VDD}
T {3072 fins: tuning diode, offset plus VTUNE minus VMID current} 40 1230 0 0 0.2 0.2 {}
C {pfet.sym} 420 1300 0 0 {name=M11 model=pmos_lvt nfin=1752 l=40n}
C {lab_pin.sym} 400 1300 0 0 {name=l45 lab=tune}
C {lab_pin.sym} 440 1330 0 1 {name=l46 lab=VBN}
C {lab_pin.sym} 440 1270 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 440 1300 0 1 {name=l48 lab=VDD}
T {1752 fins: tuning above band 5, the same in every band so that Kvco follows frequency there} 460 1230 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=M12 model=pmos_lvt nfin=828 l=40n}
C {lab_pin.sym} -20 1600 0 0 {name=l49 lab=tune}
C {lab_pin.sym} 20 1630 0 1 {name=l50 lab=leg0}
C {lab_pin.sym} 20 1570 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l52 lab=VDD}
T {828 fins: leg 0, keeps band 0 overlapping at ss and with R and C low} 40 1530 0 0 0.2 0.2 {}
C {nfet.sym} 420 1600 0 0 {name=M13 model=nmos_lvt nfin=828 l=40n}
C {lab_pin.sym} 400 1600 0 0 {name=l53 lab=off}
C {lab_pin.sym} 440 1570 0 1 {name=l54 lab=leg0}
C {lab_pin.sym} 440 1630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 1600 0 1 {name=l56 lab=VSS}
T {removes the offset} 460 1530 0 0 0.2 0.2 {}
C {pfet.sym} 840 1600 0 0 {name=M14 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 820 1600 0 0 {name=l57 lab=BANDT0}
C {lab_pin.sym} 860 1630 0 1 {name=l58 lab=VBN}
C {lab_pin.sym} 860 1570 0 1 {name=l59 lab=leg0}
C {lab_pin.sym} 860 1600 0 1 {name=l60 lab=VDD}
T {PMOS half of the leg 0 switch, on below band 1} 880 1530 0 0 0.2 0.2 {}
C {pfet.sym} 0 1900 0 0 {name=M15 model=pmos_lvt nfin=576 l=40n}
C {lab_pin.sym} -20 1900 0 0 {name=l61 lab=tune}
C {lab_pin.sym} 20 1930 0 1 {name=l62 lab=leg1}
C {lab_pin.sym} 20 1870 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 20 1900 0 1 {name=l64 lab=VDD}
T {576 fins: leg 1, keeps band 1 overlapping at ss and with R and C low} 40 1830 0 0 0.2 0.2 {}
C {nfet.sym} 420 1900 0 0 {name=M16 model=nmos_lvt nfin=576 l=40n}
C {lab_pin.sym} 400 1900 0 0 {name=l65 lab=off}
C {lab_pin.sym} 440 1870 0 1 {name=l66 lab=leg1}
C {lab_pin.sym} 440 1930 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 440 1900 0 1 {name=l68 lab=VSS}
T {removes the offset} 460 1830 0 0 0.2 0.2 {}
C {pfet.sym} 840 1900 0 0 {name=M17 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 820 1900 0 0 {name=l69 lab=BANDT1}
C {lab_pin.sym} 860 1930 0 1 {name=l70 lab=VBN}
C {lab_pin.sym} 860 1870 0 1 {name=l71 lab=leg1}
C {lab_pin.sym} 860 1900 0 1 {name=l72 lab=VDD}
T {PMOS half of the leg 1 switch, on below band 2} 880 1830 0 0 0.2 0.2 {}
C {pfet.sym} 0 2200 0 0 {name=M18 model=pmos_lvt nfin=408 l=40n}
C {lab_pin.sym} -20 2200 0 0 {name=l73 lab=tune}
C {lab_pin.sym} 20 2230 0 1 {name=l74 lab=leg2}
C {lab_pin.sym} 20 2170 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l76 lab=VDD}
T {408 fins: leg 2, keeps band 2 overlapping at ss and with R and C low} 40 2130 0 0 0.2 0.2 {}
C {nfet.sym} 420 2200 0 0 {name=M19 model=nmos_lvt nfin=408 l=40n}
C {lab_pin.sym} 400 2200 0 0 {name=l77 lab=off}
C {lab_pin.sym} 440 2170 0 1 {name=l78 lab=leg2}
C {lab_pin.sym} 440 2230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 440 2200 0 1 {name=l80 lab=VSS}
T {removes the offset} 460 2130 0 0 0.2 0.2 {}
C {pfet.sym} 840 2200 0 0 {name=M20 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 820 2200 0 0 {name=l81 lab=BANDT2}
C {lab_pin.sym} 860 2230 0 1 {name=l82 lab=VBN}
C {lab_pin.sym} 860 2170 0 1 {name=l83 lab=leg2}
C {lab_pin.sym} 860 2200 0 1 {name=l84 lab=VDD}
T {PMOS half of the leg 2 switch, on below band 3} 880 2130 0 0 0.2 0.2 {}
C {pfet.sym} 0 2500 0 0 {name=M21 model=pmos_lvt nfin=294 l=40n}
C {lab_pin.sym} -20 2500 0 0 {name=l85 lab=tune}
C {lab_pin.sym} 20 2530 0 1 {name=l86 lab=leg3}
C {lab_pin.sym} 20 2470 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 20 2500 0 1 {name=l88 lab=VDD}
T {294 fins: leg 3, keeps band 3 overlapping at ss and with R and C low} 40 2430 0 0 0.2 0.2 {}
C {nfet.sym} 420 2500 0 0 {name=M22 model=nmos_lvt nfin=294 l=40n}
C {lab_pin.sym} 400 2500 0 0 {name=l89 lab=off}
C {lab_pin.sym} 440 2470 0 1 {name=l90 lab=leg3}
C {lab_pin.sym} 440 2530 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 440 2500 0 1 {name=l92 lab=VSS}
T {removes the offset} 460 2430 0 0 0.2 0.2 {}
C {pfet.sym} 840 2500 0 0 {name=M23 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 820 2500 0 0 {name=l93 lab=BANDT3}
C {lab_pin.sym} 860 2530 0 1 {name=l94 lab=VBN}
C {lab_pin.sym} 860 2470 0 1 {name=l95 lab=leg3}
C {lab_pin.sym} 860 2500 0 1 {name=l96 lab=VDD}
T {PMOS half of the leg 3 switch, on below band 4} 880 2430 0 0 0.2 0.2 {}
C {pfet.sym} 0 2800 0 0 {name=M24 model=pmos_lvt nfin=90 l=40n}
C {lab_pin.sym} -20 2800 0 0 {name=l97 lab=tune}
C {lab_pin.sym} 20 2830 0 1 {name=l98 lab=leg4}
C {lab_pin.sym} 20 2770 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 2800 0 1 {name=l100 lab=VDD}
T {90 fins: leg 4, keeps band 4 overlapping at ss and with R and C low} 40 2730 0 0 0.2 0.2 {}
C {nfet.sym} 420 2800 0 0 {name=M25 model=nmos_lvt nfin=90 l=40n}
C {lab_pin.sym} 400 2800 0 0 {name=l101 lab=off}
C {lab_pin.sym} 440 2770 0 1 {name=l102 lab=leg4}
C {lab_pin.sym} 440 2830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 440 2800 0 1 {name=l104 lab=VSS}
T {removes the offset} 460 2730 0 0 0.2 0.2 {}
C {pfet.sym} 840 2800 0 0 {name=M26 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 820 2800 0 0 {name=l105 lab=BANDT4}
C {lab_pin.sym} 860 2830 0 1 {name=l106 lab=VBN}
C {lab_pin.sym} 860 2770 0 1 {name=l107 lab=leg4}
C {lab_pin.sym} 860 2800 0 1 {name=l108 lab=VDD}
T {PMOS half of the leg 4 switch, on below band 5} 880 2730 0 0 0.2 0.2 {}
C {pfet.sym} 0 3100 0 0 {name=M27 model=pmos_lvt nfin=168 l=40n}
C {lab_pin.sym} -20 3100 0 0 {name=l109 lab=tune}
C {lab_pin.sym} 20 3130 0 1 {name=l110 lab=leg5}
C {lab_pin.sym} 20 3070 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 20 3100 0 1 {name=l112 lab=VDD}
T {168 fins: leg 5, keeps band 5 overlapping at ss and with R and C low} 40 3030 0 0 0.2 0.2 {}
C {nfet.sym} 420 3100 0 0 {name=M28 model=nmos_lvt nfin=168 l=40n}
C {lab_pin.sym} 400 3100 0 0 {name=l113 lab=off}
C {lab_pin.sym} 440 3070 0 1 {name=l114 lab=leg5}
C {lab_pin.sym} 440 3130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 440 3100 0 1 {name=l116 lab=VSS}
T {removes the offset} 460 3030 0 0 0.2 0.2 {}
C {pfet.sym} 840 3100 0 0 {name=M29 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 820 3100 0 0 {name=l117 lab=BANDT5}
C {lab_pin.sym} 860 3130 0 1 {name=l118 lab=VBN}
C {lab_pin.sym} 860 3070 0 1 {name=l119 lab=leg5}
C {lab_pin.sym} 860 3100 0 1 {name=l120 lab=VDD}
T {PMOS half of the leg 5 switch, on below band 6} 880 3030 0 0 0.2 0.2 {}
C {nfet.sym} 0 6100 0 0 {name=M57 model=nmos_lvt nfin=8640 l=40n}
C {lab_pin.sym} -20 6100 0 0 {name=l229 lab=VBN}
C {lab_pin.sym} 20 6070 0 1 {name=l230 lab=VBN}
C {lab_pin.sym} 20 6130 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 20 6100 0 1 {name=l232 lab=VSS}
T {8640 fins: starving reference, 6 x a stage sink, so the stage current keeps its ratio} 40 6030 0 0 0.2 0.2 {}
C {nfet.sym} 420 6100 0 0 {name=M58 model=nmos_lvt nfin=8640 l=40n}
C {lab_pin.sym} 400 6100 0 0 {name=l233 lab=VBN}
C {lab_pin.sym} 440 6070 0 1 {name=l234 lab=VBP}
C {lab_pin.sym} 440 6130 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 440 6100 0 1 {name=l236 lab=VSS}
T {copy for VBP} 460 6030 0 0 0.2 0.2 {}
C {pfet.sym} 840 6100 0 0 {name=M59 model=pmos_lvt nfin=8640 l=40n}
C {lab_pin.sym} 820 6100 0 0 {name=l237 lab=VBP}
C {lab_pin.sym} 860 6130 0 1 {name=l238 lab=VBP}
C {lab_pin.sym} 860 6070 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 860 6100 0 1 {name=l240 lab=VDD}
T {8640 fins: PMOS starving reference, 6 x a stage source} 880 6030 0 0 0.2 0.2 {}
C {nfet.sym} 0 6400 0 0 {name=M60 model=nmos_lvt nfin=1752 l=40n}
C {lab_pin.sym} -20 6400 0 0 {name=l241 lab=off}
C {lab_pin.sym} 20 6370 0 1 {name=l242 lab=VBN}
C {lab_pin.sym} 20 6430 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 20 6400 0 1 {name=l244 lab=VSS}
T {matches M11: removes the offset share that M11 carries} 40 6330 0 0 0.2 0.2 {}
C {res.sym} 0 7000 0 0 {name=R3 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 0 6970 0 0 {name=l245 lab=IVTOI}
C {lab_pin.sym} 0 7030 0 0 {name=l246 lab=quiet}
T {200k with C1: a 40 kHz pole on the reference's white noise, far under the loop bandwidth, and its own noise lies under the ring's} 40 6940 0 0 0.2 0.2 {}
C {capa.sym} 420 7000 0 0 {name=C1 value="\{20p*cscale\}" m=1}
C {lab_pin.sym} 420 6970 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 420 7030 0 0 {name=l248 lab=quiet}
T {20p to VDD: holds the source-gate voltage of M2 and M3 against supply ripple above the pole} 460 6940 0 0 0.2 0.2 {}
C {nfet.sym} 840 7000 0 0 {name=M61 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 820 7000 0 0 {name=l249 lab=HOLD}
C {lab_pin.sym} 860 6970 0 1 {name=l250 lab=IVTOI}
C {lab_pin.sym} 860 7030 0 1 {name=l251 lab=quiet}
C {lab_pin.sym} 860 7000 0 1 {name=l252 lab=VSS}
T {bypass of R3 while HOLD is high: C1 follows within the bias wait, the search and every restart} 880 6940 0 0 0.2 0.2 {}
C {pfet.sym} 1260 7000 0 0 {name=M62 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1240 7000 0 0 {name=l253 lab=holdb}
C {lab_pin.sym} 1280 6970 0 1 {name=l254 lab=IVTOI}
C {lab_pin.sym} 1280 7030 0 1 {name=l255 lab=quiet}
C {lab_pin.sym} 1280 7000 0 1 {name=l256 lab=VDD}
T {PMOS half of the bypass: the gate sits near mid-supply, where one device alone conducts weakly at ss} 1300 6940 0 0 0.2 0.2 {}
C {pfet.sym} 1680 7000 0 0 {name=M63 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1660 7000 0 0 {name=l257 lab=HOLD}
C {lab_pin.sym} 1700 6970 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} 1700 7030 0 1 {name=l259 lab=holdb}
C {lab_pin.sym} 1700 7000 0 1 {name=l260 lab=VDD}
T {HOLD inverter} 1720 6940 0 0 0.2 0.2 {}
C {nfet.sym} 2100 7000 0 0 {name=M64 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2080 7000 0 0 {name=l261 lab=HOLD}
C {lab_pin.sym} 2120 6970 0 1 {name=l262 lab=holdb}
C {lab_pin.sym} 2120 7030 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 2120 7000 0 1 {name=l264 lab=VSS}
T {HOLD inverter} 2140 6940 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1600 0 0 {name=M65 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1240 1600 0 0 {name=l265 lab=bandb0}
C {lab_pin.sym} 1280 1570 0 1 {name=l266 lab=VBN}
C {lab_pin.sym} 1280 1630 0 1 {name=l267 lab=leg0}
C {lab_pin.sym} 1280 1600 0 1 {name=l268 lab=VSS}
T {NMOS half: carries the leg's sink below VMID, where VBN leaves the PMOS half little drive} 1300 1530 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1600 0 0 {name=M66 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1660 1600 0 0 {name=l269 lab=BANDT0}
C {lab_pin.sym} 1700 1570 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 1700 1630 0 1 {name=l271 lab=bandb0}
C {lab_pin.sym} 1700 1600 0 1 {name=l272 lab=VDD}
T {band bit inverter} 1720 1530 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1600 0 0 {name=M67 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2080 1600 0 0 {name=l273 lab=BANDT0}
C {lab_pin.sym} 2120 1570 0 1 {name=l274 lab=bandb0}
C {lab_pin.sym} 2120 1630 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2120 1600 0 1 {name=l276 lab=VSS}
T {band bit inverter} 2140 1530 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1900 0 0 {name=M68 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1240 1900 0 0 {name=l277 lab=bandb1}
C {lab_pin.sym} 1280 1870 0 1 {name=l278 lab=VBN}
C {lab_pin.sym} 1280 1930 0 1 {name=l279 lab=leg1}
C {lab_pin.sym} 1280 1900 0 1 {name=l280 lab=VSS}
T {NMOS half} 1300 1830 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1900 0 0 {name=M69 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1660 1900 0 0 {name=l281 lab=BANDT1}
C {lab_pin.sym} 1700 1870 0 1 {name=l282 lab=VDD}
C {lab_pin.sym} 1700 1930 0 1 {name=l283 lab=bandb1}
C {lab_pin.sym} 1700 1900 0 1 {name=l284 lab=VDD}
T {band bit inverter} 1720 1830 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1900 0 0 {name=M70 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2080 1900 0 0 {name=l285 lab=BANDT1}
C {lab_pin.sym} 2120 1870 0 1 {name=l286 lab=bandb1}
C {lab_pin.sym} 2120 1930 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2120 1900 0 1 {name=l288 lab=VSS}
T {band bit inverter} 2140 1830 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2200 0 0 {name=M71 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1240 2200 0 0 {name=l289 lab=bandb2}
C {lab_pin.sym} 1280 2170 0 1 {name=l290 lab=VBN}
C {lab_pin.sym} 1280 2230 0 1 {name=l291 lab=leg2}
C {lab_pin.sym} 1280 2200 0 1 {name=l292 lab=VSS}
T {NMOS half} 1300 2130 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2200 0 0 {name=M72 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1660 2200 0 0 {name=l293 lab=BANDT2}
C {lab_pin.sym} 1700 2170 0 1 {name=l294 lab=VDD}
C {lab_pin.sym} 1700 2230 0 1 {name=l295 lab=bandb2}
C {lab_pin.sym} 1700 2200 0 1 {name=l296 lab=VDD}
T {band bit inverter} 1720 2130 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2200 0 0 {name=M73 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2080 2200 0 0 {name=l297 lab=BANDT2}
C {lab_pin.sym} 2120 2170 0 1 {name=l298 lab=bandb2}
C {lab_pin.sym} 2120 2230 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 2120 2200 0 1 {name=l300 lab=VSS}
T {band bit inverter} 2140 2130 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2500 0 0 {name=M74 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1240 2500 0 0 {name=l301 lab=bandb3}
C {lab_pin.sym} 1280 2470 0 1 {name=l302 lab=VBN}
C {lab_pin.sym} 1280 2530 0 1 {name=l303 lab=leg3}
C {lab_pin.sym} 1280 2500 0 1 {name=l304 lab=VSS}
T {NMOS half} 1300 2430 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2500 0 0 {name=M75 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1660 2500 0 0 {name=l305 lab=BANDT3}
C {lab_pin.sym} 1700 2470 0 1 {name=l306 lab=VDD}
C {lab_pin.sym} 1700 2530 0 1 {name=l307 lab=bandb3}
C {lab_pin.sym} 1700 2500 0 1 {name=l308 lab=VDD}
T {band bit inverter} 1720 2430 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2500 0 0 {name=M76 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2080 2500 0 0 {name=l309 lab=BANDT3}
C {lab_pin.sym} 2120 2470 0 1 {name=l310 lab=bandb3}
C {lab_pin.sym} 2120 2530 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2120 2500 0 1 {name=l312 lab=VSS}
T {band bit inverter} 2140 2430 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2800 0 0 {name=M77 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1240 2800 0 0 {name=l313 lab=bandb4}
C {lab_pin.sym} 1280 2770 0 1 {name=l314 lab=VBN}
C {lab_pin.sym} 1280 2830 0 1 {name=l315 lab=leg4}
C {lab_pin.sym} 1280 2800 0 1 {name=l316 lab=VSS}
T {NMOS half} 1300 2730 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2800 0 0 {name=M78 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1660 2800 0 0 {name=l317 lab=BANDT4}
C {lab_pin.sym} 1700 2770 0 1 {name=l318 lab=VDD}
C {lab_pin.sym} 1700 2830 0 1 {name=l319 lab=bandb4}
C {lab_pin.sym} 1700 2800 0 1 {name=l320 lab=VDD}
T {band bit inverter} 1720 2730 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2800 0 0 {name=M79 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2080 2800 0 0 {name=l321 lab=BANDT4}
C {lab_pin.sym} 2120 2770 0 1 {name=l322 lab=bandb4}
C {lab_pin.sym} 2120 2830 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 2120 2800 0 1 {name=l324 lab=VSS}
T {band bit inverter} 2140 2730 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3100 0 0 {name=M80 model=nmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1240 3100 0 0 {name=l325 lab=bandb5}
C {lab_pin.sym} 1280 3070 0 1 {name=l326 lab=VBN}
C {lab_pin.sym} 1280 3130 0 1 {name=l327 lab=leg5}
C {lab_pin.sym} 1280 3100 0 1 {name=l328 lab=VSS}
T {NMOS half} 1300 3030 0 0 0.2 0.2 {}
C {pfet.sym} 1680 3100 0 0 {name=M81 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1660 3100 0 0 {name=l329 lab=BANDT5}
C {lab_pin.sym} 1700 3070 0 1 {name=l330 lab=VDD}
C {lab_pin.sym} 1700 3130 0 1 {name=l331 lab=bandb5}
C {lab_pin.sym} 1700 3100 0 1 {name=l332 lab=VDD}
T {band bit inverter} 1720 3030 0 0 0.2 0.2 {}
C {nfet.sym} 2100 3100 0 0 {name=M82 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2080 3100 0 0 {name=l333 lab=BANDT5}
C {lab_pin.sym} 2120 3070 0 1 {name=l334 lab=bandb5}
C {lab_pin.sym} 2120 3130 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2120 3100 0 1 {name=l336 lab=VSS}
T {band bit inverter} 2140 3030 0 0 0.2 0.2 {}
