v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -470 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -410 0 0 {name=p3 lab=RST}
C {opin.sym} -400 -380 0 0 {name=p4 lab=UP}
C {opin.sym} -400 -350 0 0 {name=p5 lab=UPB}
C {opin.sym} -400 -320 0 0 {name=p6 lab=DN}
C {opin.sym} -400 -290 0 0 {name=p7 lab=DNB}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p9 lab=VSS}
T {pfd} -400 -540 0 0 0.4 0.4 {}
T {slvt throughout: the reset pulse spreads least over corners} -200 -530 0 0 0.25 0.25 {}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=ckb_up}
T {1 fin: local clock complement} 40 -60 0 0 0.2 0.2 {}
C {nfet.sym} 420 0 0 0 {name=M2 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=REF}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=ckb_up}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=l8 lab=VSS}
T {1 fin: local clock complement} 460 -60 0 0 0.2 0.2 {}
C {nfet.sym} 840 0 0 0 {name=M3 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=ckb_up}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=mb_up}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 30 0 1 {name=l12 lab=VSS}
T {2 fins: sets the master while the clock is low} 880 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=M4 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=reset}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l16 lab=mnor_up_stack}
T {2 fins: master nor, reset wins} 1300 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1680 0 0 0 {name=M5 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=mb_up}
C {lab_pin.sym} 1700 -30 0 1 {name=l18 lab=mnor_up_stack}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1700 30 0 1 {name=l20 lab=m_up}
T {2 fins: master nor, reset wins} 1720 -60 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=M6 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=mb_up}
C {lab_pin.sym} 2120 -30 0 1 {name=l22 lab=m_up}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 30 0 1 {name=l24 lab=VSS}
T {2 fins: master nor, reset wins} 2140 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=M7 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=reset}
C {lab_pin.sym} 20 190 0 1 {name=l26 lab=m_up}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VSS}
T {2 fins: master nor, reset wins} 40 160 0 0 0.2 0.2 {}
C {pfet.sym} 420 220 0 0 {name=M8 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 220 0 0 {name=l29 lab=m_up}
C {lab_pin.sym} 440 190 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 440 220 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 440 250 0 1 {name=l32 lab=mkeep_up_pstack}
T {2 fins: master keeper, clock high} 460 160 0 0 0.2 0.2 {}
C {pfet.sym} 840 220 0 0 {name=M9 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=ckb_up}
C {lab_pin.sym} 860 190 0 1 {name=l34 lab=mkeep_up_pstack}
C {lab_pin.sym} 860 220 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 860 250 0 1 {name=l36 lab=mb_up}
T {2 fins: master keeper, clock high} 880 160 0 0 0.2 0.2 {}
C {nfet.sym} 1260 220 0 0 {name=M10 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1240 220 0 0 {name=l37 lab=REF}
C {lab_pin.sym} 1280 190 0 1 {name=l38 lab=mb_up}
C {lab_pin.sym} 1280 220 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 250 0 1 {name=l40 lab=mkeep_up_nstack}
T {2 fins: master keeper, clock high} 1300 160 0 0 0.2 0.2 {}
C {nfet.sym} 1680 220 0 0 {name=M11 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 220 0 0 {name=l41 lab=m_up}
C {lab_pin.sym} 1700 190 0 1 {name=l42 lab=mkeep_up_nstack}
C {lab_pin.sym} 1700 220 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1700 250 0 1 {name=l44 lab=VSS}
T {2 fins: master keeper, clock high} 1720 160 0 0 0.2 0.2 {}
C {pfet.sym} 2100 220 0 0 {name=M12 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 220 0 0 {name=l45 lab=m_up}
C {lab_pin.sym} 2120 190 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2120 220 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2120 250 0 1 {name=l48 lab=slave_up_pstack}
T {2 fins: slave input, clock high} 2140 160 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=M13 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=ckb_up}
C {lab_pin.sym} 20 410 0 1 {name=l50 lab=slave_up_pstack}
C {lab_pin.sym} 20 440 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l52 lab=qb_up}
T {2 fins: slave input, clock high} 40 380 0 0 0.2 0.2 {}
C {nfet.sym} 420 440 0 0 {name=M14 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 440 0 0 {name=l53 lab=REF}
C {lab_pin.sym} 440 410 0 1 {name=l54 lab=qb_up}
C {lab_pin.sym} 440 440 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 470 0 1 {name=l56 lab=slave_up_nstack}
T {2 fins: slave input, clock high} 460 380 0 0 0.2 0.2 {}
C {nfet.sym} 840 440 0 0 {name=M15 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 440 0 0 {name=l57 lab=m_up}
C {lab_pin.sym} 860 410 0 1 {name=l58 lab=slave_up_nstack}
C {lab_pin.sym} 860 440 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 860 470 0 1 {name=l60 lab=VSS}
T {2 fins: slave input, clock high} 880 380 0 0 0.2 0.2 {}
C {pfet.sym} 1260 440 0 0 {name=M16 model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 1240 440 0 0 {name=l61 lab=reset}
C {lab_pin.sym} 1280 410 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1280 440 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1280 470 0 1 {name=l64 lab=qnor_up_stack}
T {6 fins: fast rise of q, so a late pulse is not cut short} 1300 380 0 0 0.2 0.2 {}
C {pfet.sym} 1680 440 0 0 {name=M17 model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 1660 440 0 0 {name=l65 lab=qb_up}
C {lab_pin.sym} 1700 410 0 1 {name=l66 lab=qnor_up_stack}
C {lab_pin.sym} 1700 440 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1700 470 0 1 {name=l68 lab=q_up}
T {6 fins: fast rise of q, so a late pulse is not cut short} 1720 380 0 0 0.2 0.2 {}
C {nfet.sym} 2100 440 0 0 {name=M18 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 440 0 0 {name=l69 lab=qb_up}
C {lab_pin.sym} 2120 410 0 1 {name=l70 lab=q_up}
C {lab_pin.sym} 2120 440 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 470 0 1 {name=l72 lab=VSS}
T {2 fins: slave nor, reset wins} 2140 380 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=M19 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 660 0 0 {name=l73 lab=reset}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=q_up}
C {lab_pin.sym} 20 660 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 690 0 1 {name=l76 lab=VSS}
T {2 fins: slave nor, reset wins} 40 600 0 0 0.2 0.2 {}
C {pfet.sym} 420 660 0 0 {name=M20 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 660 0 0 {name=l77 lab=q_up}
C {lab_pin.sym} 440 630 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 440 660 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 440 690 0 1 {name=l80 lab=skeep_up_pstack}
T {2 fins: slave keeper, clock low} 460 600 0 0 0.2 0.2 {}
C {pfet.sym} 840 660 0 0 {name=M21 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 660 0 0 {name=l81 lab=REF}
C {lab_pin.sym} 860 630 0 1 {name=l82 lab=skeep_up_pstack}
C {lab_pin.sym} 860 660 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 860 690 0 1 {name=l84 lab=qb_up}
T {2 fins: slave keeper, clock low} 880 600 0 0 0.2 0.2 {}
C {nfet.sym} 1260 660 0 0 {name=M22 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1240 660 0 0 {name=l85 lab=ckb_up}
C {lab_pin.sym} 1280 630 0 1 {name=l86 lab=qb_up}
C {lab_pin.sym} 1280 660 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 690 0 1 {name=l88 lab=skeep_up_nstack}
T {2 fins: slave keeper, clock low} 1300 600 0 0 0.2 0.2 {}
C {nfet.sym} 1680 660 0 0 {name=M23 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 660 0 0 {name=l89 lab=q_up}
C {lab_pin.sym} 1700 630 0 1 {name=l90 lab=skeep_up_nstack}
C {lab_pin.sym} 1700 660 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 690 0 1 {name=l92 lab=VSS}
T {2 fins: slave keeper, clock low} 1720 600 0 0 0.2 0.2 {}
C {pfet.sym} 2100 660 0 0 {name=M24 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2080 660 0 0 {name=l93 lab=FB}
C {lab_pin.sym} 2120 630 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2120 660 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2120 690 0 1 {name=l96 lab=ckb_dn}
T {1 fin: local clock complement} 2140 600 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=M25 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 880 0 0 {name=l97 lab=FB}
C {lab_pin.sym} 20 850 0 1 {name=l98 lab=ckb_dn}
C {lab_pin.sym} 20 880 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 910 0 1 {name=l100 lab=VSS}
T {1 fin: local clock complement} 40 820 0 0 0.2 0.2 {}
C {nfet.sym} 420 880 0 0 {name=M26 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 880 0 0 {name=l101 lab=ckb_dn}
C {lab_pin.sym} 440 850 0 1 {name=l102 lab=mb_dn}
C {lab_pin.sym} 440 880 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 440 910 0 1 {name=l104 lab=VSS}
T {2 fins: sets the master while the clock is low} 460 820 0 0 0.2 0.2 {}
C {pfet.sym} 840 880 0 0 {name=M27 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 880 0 0 {name=l105 lab=reset}
C {lab_pin.sym} 860 850 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 860 880 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 860 910 0 1 {name=l108 lab=mnor_dn_stack}
T {2 fins: master nor, reset wins} 880 820 0 0 0.2 0.2 {}
C {pfet.sym} 1260 880 0 0 {name=M28 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1240 880 0 0 {name=l109 lab=mb_dn}
C {lab_pin.sym} 1280 850 0 1 {name=l110 lab=mnor_dn_stack}
C {lab_pin.sym} 1280 880 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1280 910 0 1 {name=l112 lab=m_dn}
T {2 fins: master nor, reset wins} 1300 820 0 0 0.2 0.2 {}
C {nfet.sym} 1680 880 0 0 {name=M29 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 880 0 0 {name=l113 lab=mb_dn}
C {lab_pin.sym} 1700 850 0 1 {name=l114 lab=m_dn}
C {lab_pin.sym} 1700 880 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1700 910 0 1 {name=l116 lab=VSS}
T {2 fins: master nor, reset wins} 1720 820 0 0 0.2 0.2 {}
C {nfet.sym} 2100 880 0 0 {name=M30 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 880 0 0 {name=l117 lab=reset}
C {lab_pin.sym} 2120 850 0 1 {name=l118 lab=m_dn}
C {lab_pin.sym} 2120 880 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 910 0 1 {name=l120 lab=VSS}
T {2 fins: master nor, reset wins} 2140 820 0 0 0.2 0.2 {}
C {pfet.sym} 0 1100 0 0 {name=M31 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 1100 0 0 {name=l121 lab=m_dn}
C {lab_pin.sym} 20 1070 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l124 lab=mkeep_dn_pstack}
T {2 fins: master keeper, clock high} 40 1040 0 0 0.2 0.2 {}
C {pfet.sym} 420 1100 0 0 {name=M32 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 1100 0 0 {name=l125 lab=ckb_dn}
C {lab_pin.sym} 440 1070 0 1 {name=l126 lab=mkeep_dn_pstack}
C {lab_pin.sym} 440 1100 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 440 1130 0 1 {name=l128 lab=mb_dn}
T {2 fins: master keeper, clock high} 460 1040 0 0 0.2 0.2 {}
C {nfet.sym} 840 1100 0 0 {name=M33 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 1100 0 0 {name=l129 lab=FB}
C {lab_pin.sym} 860 1070 0 1 {name=l130 lab=mb_dn}
C {lab_pin.sym} 860 1100 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 860 1130 0 1 {name=l132 lab=mkeep_dn_nstack}
T {2 fins: master keeper, clock high} 880 1040 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1100 0 0 {name=M34 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1240 1100 0 0 {name=l133 lab=m_dn}
C {lab_pin.sym} 1280 1070 0 1 {name=l134 lab=mkeep_dn_nstack}
C {lab_pin.sym} 1280 1100 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 1130 0 1 {name=l136 lab=VSS}
T {2 fins: master keeper, clock high} 1300 1040 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1100 0 0 {name=M35 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 1100 0 0 {name=l137 lab=m_dn}
C {lab_pin.sym} 1700 1070 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1700 1100 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1700 1130 0 1 {name=l140 lab=slave_dn_pstack}
T {2 fins: slave input, clock high} 1720 1040 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1100 0 0 {name=M36 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 1100 0 0 {name=l141 lab=ckb_dn}
C {lab_pin.sym} 2120 1070 0 1 {name=l142 lab=slave_dn_pstack}
C {lab_pin.sym} 2120 1100 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2120 1130 0 1 {name=l144 lab=qb_dn}
T {2 fins: slave input, clock high} 2140 1040 0 0 0.2 0.2 {}
C {nfet.sym} 0 1320 0 0 {name=M37 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 1320 0 0 {name=l145 lab=FB}
C {lab_pin.sym} 20 1290 0 1 {name=l146 lab=qb_dn}
C {lab_pin.sym} 20 1320 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1350 0 1 {name=l148 lab=slave_dn_nstack}
T {2 fins: slave input, clock high} 40 1260 0 0 0.2 0.2 {}
C {nfet.sym} 420 1320 0 0 {name=M38 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 1320 0 0 {name=l149 lab=m_dn}
C {lab_pin.sym} 440 1290 0 1 {name=l150 lab=slave_dn_nstack}
C {lab_pin.sym} 440 1320 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 440 1350 0 1 {name=l152 lab=VSS}
T {2 fins: slave input, clock high} 460 1260 0 0 0.2 0.2 {}
C {pfet.sym} 840 1320 0 0 {name=M39 model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 820 1320 0 0 {name=l153 lab=reset}
C {lab_pin.sym} 860 1290 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 860 1320 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 860 1350 0 1 {name=l156 lab=qnor_dn_stack}
T {6 fins: fast rise of q, so a late pulse is not cut short} 880 1260 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1320 0 0 {name=M40 model=pmos_slvt nfin=6 l=20n}
C {lab_pin.sym} 1240 1320 0 0 {name=l157 lab=qb_dn}
C {lab_pin.sym} 1280 1290 0 1 {name=l158 lab=qnor_dn_stack}
C {lab_pin.sym} 1280 1320 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1280 1350 0 1 {name=l160 lab=q_dn}
T {6 fins: fast rise of q, so a late pulse is not cut short} 1300 1260 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1320 0 0 {name=M41 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 1320 0 0 {name=l161 lab=qb_dn}
C {lab_pin.sym} 1700 1290 0 1 {name=l162 lab=q_dn}
C {lab_pin.sym} 1700 1320 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1700 1350 0 1 {name=l164 lab=VSS}
T {2 fins: slave nor, reset wins} 1720 1260 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1320 0 0 {name=M42 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 1320 0 0 {name=l165 lab=reset}
C {lab_pin.sym} 2120 1290 0 1 {name=l166 lab=q_dn}
C {lab_pin.sym} 2120 1320 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2120 1350 0 1 {name=l168 lab=VSS}
T {2 fins: slave nor, reset wins} 2140 1260 0 0 0.2 0.2 {}
C {pfet.sym} 0 1540 0 0 {name=M43 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 1540 0 0 {name=l169 lab=q_dn}
C {lab_pin.sym} 20 1510 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 20 1540 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 20 1570 0 1 {name=l172 lab=skeep_dn_pstack}
T {2 fins: slave keeper, clock low} 40 1480 0 0 0.2 0.2 {}
C {pfet.sym} 420 1540 0 0 {name=M44 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 1540 0 0 {name=l173 lab=FB}
C {lab_pin.sym} 440 1510 0 1 {name=l174 lab=skeep_dn_pstack}
C {lab_pin.sym} 440 1540 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 440 1570 0 1 {name=l176 lab=qb_dn}
T {2 fins: slave keeper, clock low} 460 1480 0 0 0.2 0.2 {}
C {nfet.sym} 840 1540 0 0 {name=M45 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 1540 0 0 {name=l177 lab=ckb_dn}
C {lab_pin.sym} 860 1510 0 1 {name=l178 lab=qb_dn}
C {lab_pin.sym} 860 1540 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 860 1570 0 1 {name=l180 lab=skeep_dn_nstack}
T {2 fins: slave keeper, clock low} 880 1480 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1540 0 0 {name=M46 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1240 1540 0 0 {name=l181 lab=q_dn}
C {lab_pin.sym} 1280 1510 0 1 {name=l182 lab=skeep_dn_nstack}
C {lab_pin.sym} 1280 1540 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1280 1570 0 1 {name=l184 lab=VSS}
T {2 fins: slave keeper, clock low} 1300 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1540 0 0 {name=M47 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 1540 0 0 {name=l185 lab=q_up}
C {lab_pin.sym} 1700 1510 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 1700 1540 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1700 1570 0 1 {name=l188 lab=both_set}
T {2 fins: both flip-flops set} 1720 1480 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1540 0 0 {name=M48 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 1540 0 0 {name=l189 lab=q_dn}
C {lab_pin.sym} 2120 1510 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 2120 1540 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 2120 1570 0 1 {name=l192 lab=both_set}
T {2 fins: both flip-flops set} 2140 1480 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=M49 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 1760 0 0 {name=l193 lab=q_up}
C {lab_pin.sym} 20 1730 0 1 {name=l194 lab=both_set}
C {lab_pin.sym} 20 1760 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20 1790 0 1 {name=l196 lab=and_stack}
T {2 fins: both flip-flops set} 40 1700 0 0 0.2 0.2 {}
C {nfet.sym} 420 1760 0 0 {name=M50 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 1760 0 0 {name=l197 lab=q_dn}
C {lab_pin.sym} 440 1730 0 1 {name=l198 lab=and_stack}
C {lab_pin.sym} 440 1760 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 440 1790 0 1 {name=l200 lab=VSS}
T {2 fins: both flip-flops set} 460 1700 0 0 0.2 0.2 {}
C {pfet.sym} 840 1760 0 0 {name=M51 model=pmos_slvt nfin=2 l=40n}
C {lab_pin.sym} 820 1760 0 0 {name=l201 lab=both_set}
C {lab_pin.sym} 860 1730 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 860 1760 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 860 1790 0 1 {name=l204 lab=delay1}
T {2 fins, 40 nm: reset pulse 29 to 49 ps over corners} 880 1700 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1760 0 0 {name=M52 model=nmos_slvt nfin=2 l=40n}
C {lab_pin.sym} 1240 1760 0 0 {name=l205 lab=both_set}
C {lab_pin.sym} 1280 1730 0 1 {name=l206 lab=delay1}
C {lab_pin.sym} 1280 1760 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1280 1790 0 1 {name=l208 lab=VSS}
T {2 fins, 40 nm: reset pulse 29 to 49 ps over corners} 1300 1700 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1760 0 0 {name=M53 model=pmos_slvt nfin=2 l=40n}
C {lab_pin.sym} 1660 1760 0 0 {name=l209 lab=delay1}
C {lab_pin.sym} 1700 1730 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 1700 1760 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1700 1790 0 1 {name=l212 lab=delay2}
T {2 fins, 40 nm: reset pulse 29 to 49 ps over corners} 1720 1700 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1760 0 0 {name=M54 model=nmos_slvt nfin=2 l=40n}
C {lab_pin.sym} 2080 1760 0 0 {name=l213 lab=delay1}
C {lab_pin.sym} 2120 1730 0 1 {name=l214 lab=delay2}
C {lab_pin.sym} 2120 1760 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2120 1790 0 1 {name=l216 lab=VSS}
T {2 fins, 40 nm: reset pulse 29 to 49 ps over corners} 2140 1700 0 0 0.2 0.2 {}
C {pfet.sym} 0 1980 0 0 {name=M55 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 1980 0 0 {name=l217 lab=RST}
C {lab_pin.sym} 20 1950 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 20 1980 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 20 2010 0 1 {name=l220 lab=rstb}
T {1 fin: external reset complement} 40 1920 0 0 0.2 0.2 {}
C {nfet.sym} 420 1980 0 0 {name=M56 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 400 1980 0 0 {name=l221 lab=RST}
C {lab_pin.sym} 440 1950 0 1 {name=l222 lab=rstb}
C {lab_pin.sym} 440 1980 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 440 2010 0 1 {name=l224 lab=VSS}
T {1 fin: external reset complement} 460 1920 0 0 0.2 0.2 {}
C {pfet.sym} 840 1980 0 0 {name=M57 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 1980 0 0 {name=l225 lab=delay2}
C {lab_pin.sym} 860 1950 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 860 1980 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 860 2010 0 1 {name=l228 lab=reset}
T {2 fins: drives four nor inputs} 880 1920 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1980 0 0 {name=M58 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1240 1980 0 0 {name=l229 lab=rstb}
C {lab_pin.sym} 1280 1950 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 1280 1980 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1280 2010 0 1 {name=l232 lab=reset}
T {2 fins: drives four nor inputs} 1300 1920 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1980 0 0 {name=M59 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 1980 0 0 {name=l233 lab=delay2}
C {lab_pin.sym} 1700 1950 0 1 {name=l234 lab=reset}
C {lab_pin.sym} 1700 1980 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1700 2010 0 1 {name=l236 lab=reset_stack}
T {2 fins: drives four nor inputs} 1720 1920 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1980 0 0 {name=M60 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 1980 0 0 {name=l237 lab=rstb}
C {lab_pin.sym} 2120 1950 0 1 {name=l238 lab=reset_stack}
C {lab_pin.sym} 2120 1980 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2120 2010 0 1 {name=l240 lab=VSS}
T {2 fins: drives four nor inputs} 2140 1920 0 0 0.2 0.2 {}
C {pfet.sym} 0 2200 0 0 {name=M61 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 2200 0 0 {name=l241 lab=q_up}
C {lab_pin.sym} 20 2170 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 20 2230 0 1 {name=l244 lab=qn_up}
T {2 fins: keeps the output load off the flip-flop} 40 2140 0 0 0.2 0.2 {}
C {nfet.sym} 420 2200 0 0 {name=M62 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 2200 0 0 {name=l245 lab=q_up}
C {lab_pin.sym} 440 2170 0 1 {name=l246 lab=qn_up}
C {lab_pin.sym} 440 2200 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 440 2230 0 1 {name=l248 lab=VSS}
T {2 fins: keeps the output load off the flip-flop} 460 2140 0 0 0.2 0.2 {}
C {pfet.sym} 840 2200 0 0 {name=M63 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 820 2200 0 0 {name=l249 lab=qn_up}
C {lab_pin.sym} 860 2170 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 860 2200 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 860 2230 0 1 {name=l252 lab=q2_up}
T {2 fins: first stage of the complement path} 880 2140 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2200 0 0 {name=M64 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1240 2200 0 0 {name=l253 lab=qn_up}
C {lab_pin.sym} 1280 2170 0 1 {name=l254 lab=q2_up}
C {lab_pin.sym} 1280 2200 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1280 2230 0 1 {name=l256 lab=VSS}
T {2 fins: first stage of the complement path} 1300 2140 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2200 0 0 {name=M65 model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1660 2200 0 0 {name=l257 lab=q2_up}
C {lab_pin.sym} 1700 2170 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} 1700 2200 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1700 2230 0 1 {name=l260 lab=UPB}
T {4 fins: drives the pump switch gates} 1720 2140 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2200 0 0 {name=M66 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 2080 2200 0 0 {name=l261 lab=q2_up}
C {lab_pin.sym} 2120 2170 0 1 {name=l262 lab=UPB}
C {lab_pin.sym} 2120 2200 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 2120 2230 0 1 {name=l264 lab=VSS}
T {4 fins: drives the pump switch gates} 2140 2140 0 0 0.2 0.2 {}
C {pfet.sym} 0 2420 0 0 {name=M67 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} -20 2420 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 20 2390 0 1 {name=l266 lab=qn_up}
C {lab_pin.sym} 20 2420 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 20 2450 0 1 {name=l268 lab=pass_up}
T {1 fin: always-on gate in place of an inverter delay} 40 2360 0 0 0.2 0.2 {}
C {nfet.sym} 420 2420 0 0 {name=M68 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 400 2420 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 440 2390 0 1 {name=l270 lab=pass_up}
C {lab_pin.sym} 440 2420 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 440 2450 0 1 {name=l272 lab=qn_up}
T {1 fin: always-on gate in place of an inverter delay} 460 2360 0 0 0.2 0.2 {}
C {pfet.sym} 840 2420 0 0 {name=M69 model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 820 2420 0 0 {name=l273 lab=pass_up}
C {lab_pin.sym} 860 2390 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} 860 2420 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 860 2450 0 1 {name=l276 lab=UP}
T {4 fins: same driver as the complement path} 880 2360 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2420 0 0 {name=M70 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1240 2420 0 0 {name=l277 lab=pass_up}
C {lab_pin.sym} 1280 2390 0 1 {name=l278 lab=UP}
C {lab_pin.sym} 1280 2420 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1280 2450 0 1 {name=l280 lab=VSS}
T {4 fins: same driver as the complement path} 1300 2360 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2420 0 0 {name=M71 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 1660 2420 0 0 {name=l281 lab=q_dn}
C {lab_pin.sym} 1700 2390 0 1 {name=l282 lab=VDD}
C {lab_pin.sym} 1700 2420 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 1700 2450 0 1 {name=l284 lab=qn_dn}
T {2 fins: keeps the output load off the flip-flop} 1720 2360 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2420 0 0 {name=M72 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 2080 2420 0 0 {name=l285 lab=q_dn}
C {lab_pin.sym} 2120 2390 0 1 {name=l286 lab=qn_dn}
C {lab_pin.sym} 2120 2420 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2120 2450 0 1 {name=l288 lab=VSS}
T {2 fins: keeps the output load off the flip-flop} 2140 2360 0 0 0.2 0.2 {}
C {pfet.sym} 0 2640 0 0 {name=M73 model=pmos_slvt nfin=2 l=20n}
C {lab_pin.sym} -20 2640 0 0 {name=l289 lab=qn_dn}
C {lab_pin.sym} 20 2610 0 1 {name=l290 lab=VDD}
C {lab_pin.sym} 20 2640 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 20 2670 0 1 {name=l292 lab=q2_dn}
T {2 fins: first stage of the complement path} 40 2580 0 0 0.2 0.2 {}
C {nfet.sym} 420 2640 0 0 {name=M74 model=nmos_slvt nfin=2 l=20n}
C {lab_pin.sym} 400 2640 0 0 {name=l293 lab=qn_dn}
C {lab_pin.sym} 440 2610 0 1 {name=l294 lab=q2_dn}
C {lab_pin.sym} 440 2640 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 440 2670 0 1 {name=l296 lab=VSS}
T {2 fins: first stage of the complement path} 460 2580 0 0 0.2 0.2 {}
C {pfet.sym} 840 2640 0 0 {name=M75 model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 820 2640 0 0 {name=l297 lab=q2_dn}
C {lab_pin.sym} 860 2610 0 1 {name=l298 lab=VDD}
C {lab_pin.sym} 860 2640 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 860 2670 0 1 {name=l300 lab=DNB}
T {4 fins: drives the pump switch gates} 880 2580 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2640 0 0 {name=M76 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 1240 2640 0 0 {name=l301 lab=q2_dn}
C {lab_pin.sym} 1280 2610 0 1 {name=l302 lab=DNB}
C {lab_pin.sym} 1280 2640 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1280 2670 0 1 {name=l304 lab=VSS}
T {4 fins: drives the pump switch gates} 1300 2580 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2640 0 0 {name=M77 model=pmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 1660 2640 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 1700 2610 0 1 {name=l306 lab=qn_dn}
C {lab_pin.sym} 1700 2640 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1700 2670 0 1 {name=l308 lab=pass_dn}
T {1 fin: always-on gate in place of an inverter delay} 1720 2580 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2640 0 0 {name=M78 model=nmos_slvt nfin=1 l=20n}
C {lab_pin.sym} 2080 2640 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 2120 2610 0 1 {name=l310 lab=pass_dn}
C {lab_pin.sym} 2120 2640 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2120 2670 0 1 {name=l312 lab=qn_dn}
T {1 fin: always-on gate in place of an inverter delay} 2140 2580 0 0 0.2 0.2 {}
C {pfet.sym} 0 2860 0 0 {name=M79 model=pmos_slvt nfin=4 l=20n}
C {lab_pin.sym} -20 2860 0 0 {name=l313 lab=pass_dn}
C {lab_pin.sym} 20 2830 0 1 {name=l314 lab=VDD}
C {lab_pin.sym} 20 2860 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 20 2890 0 1 {name=l316 lab=DN}
T {4 fins: same driver as the complement path} 40 2800 0 0 0.2 0.2 {}
C {nfet.sym} 420 2860 0 0 {name=M80 model=nmos_slvt nfin=4 l=20n}
C {lab_pin.sym} 400 2860 0 0 {name=l317 lab=pass_dn}
C {lab_pin.sym} 440 2830 0 1 {name=l318 lab=DN}
C {lab_pin.sym} 440 2860 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 440 2890 0 1 {name=l320 lab=VSS}
T {4 fins: same driver as the complement path} 460 2800 0 0 0.2 0.2 {}
