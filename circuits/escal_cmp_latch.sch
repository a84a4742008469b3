v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -1800 0 0 {name=p1 lab=CLK}
C {iopin.sym} 40 -1760 0 1 {name=p2 lab=XM}
C {iopin.sym} 40 -1720 0 1 {name=p3 lab=XP}
C {iopin.sym} 40 -1560 0 1 {name=p7 lab=TAIL}
C {opin.sym} 40 -1680 0 0 {name=p4 lab=CMP_HI}
C {iopin.sym} 40 -1640 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 -1600 0 1 {name=p6 lab=VSS}
T {StrongARM around its drawn input pair (escal_cmp_pair on XM, XP, TAIL): PMOS precharge, cross-coupled latch} 200 -1600 0 0 0.3 0.3 {}
T {Clock phases. The tail follows the precharge clock by two inverters, so the precharge} 200 -650 0 0 0.3 0.3 {}
T {devices are off before the pair draws current. Their mismatch would otherwise add a few mV of offset.} 200 -620 0 0 0.3 0.3 {}
T {The tail gate rises slowly on purpose. The pair pulls both inputs down by about 80 mV as it turns on, and} 200 -590 0 0 0.3 0.3 {}
T {the ZQ, MID and VREF paths only follow that dip alike if it is slow. A fast edge left 7 mV of offset at ss.} 200 -560 0 0 0.3 0.3 {}
T {Output buffers. The latch load depends on its state and made the StrongARM favour} 3450 -1600 0 0 0.3 0.3 {}
T {the previous decision, so inverters isolate OUTM and OUTP from it. Their low threshold} 3450 -1570 0 0 0.3 0.3 {}
T {ignores the dip that both outputs share early in the evaluation, which held CMP_HI back.} 3450 -1540 0 0 0.3 0.3 {}
T {NAND SR latch: CMP_HI holds the last decision while CLK is low} 4800 -1650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1200 0 0 {name=M3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -1200 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 320 -1230 0 1 {name=l10 lab=OUTM}
C {lab_pin.sym} 320 -1170 0 1 {name=l11 lab=XM}
C {lab_pin.sym} 320 -1200 0 1 {name=l12 lab=VSS}
T {wide for matching, short enough to regenerate fast} 390 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -1200 0 0 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 -1200 0 0 {name=l13 lab=OUTM}
C {lab_pin.sym} 1070 -1230 0 1 {name=l14 lab=OUTP}
C {lab_pin.sym} 1070 -1170 0 1 {name=l15 lab=XP}
C {lab_pin.sym} 1070 -1200 0 1 {name=l16 lab=VSS}
T {matches M3} 1140 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1400 0 0 {name=M5 l=0.4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -1400 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 320 -1430 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 320 -1370 0 1 {name=l19 lab=OUTM}
C {lab_pin.sym} 320 -1400 0 1 {name=l20 lab=VDD}
T {weak PMOS latch keeps its offset share small} 390 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -1400 0 0 {name=M6 l=0.4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 -1400 0 0 {name=l21 lab=OUTM}
C {lab_pin.sym} 1070 -1430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1070 -1370 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} 1070 -1400 0 1 {name=l24 lab=VDD}
T {matches M5} 1140 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1400 0 0 {name=M7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -1400 0 0 {name=l25 lab=CKP}
C {lab_pin.sym} 1820 -1430 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1820 -1370 0 1 {name=l27 lab=OUTM}
C {lab_pin.sym} 1820 -1400 0 1 {name=l28 lab=VDD}
T {small precharge limits feedthrough} 1890 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -1400 0 0 {name=M8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 -1400 0 0 {name=l29 lab=CKP}
C {lab_pin.sym} 2570 -1430 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2570 -1370 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 2570 -1400 0 1 {name=l32 lab=VDD}
T {matches M7} 2640 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1150 0 0 {name=M9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -1150 0 0 {name=l33 lab=CKP}
C {lab_pin.sym} 1820 -1180 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1820 -1120 0 1 {name=l35 lab=XM}
C {lab_pin.sym} 1820 -1150 0 1 {name=l36 lab=VDD}
T {resets XM within the low phase} 1890 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -1150 0 0 {name=M10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2530 -1150 0 0 {name=l37 lab=CKP}
C {lab_pin.sym} 2570 -1180 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 2570 -1120 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 2570 -1150 0 1 {name=l40 lab=VDD}
T {matches M9} 2640 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 675 -800 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 655 -800 0 0 {name=l41 lab=CKT}
C {lab_pin.sym} 695 -830 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 695 -770 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 695 -800 0 1 {name=l44 lab=VSS}
T {limits current so the pair integrates longer} 765 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 320 -530 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 320 -470 0 1 {name=l47 lab=CKB}
C {lab_pin.sym} 320 -500 0 1 {name=l48 lab=VDD}
T {small load on CLK} 390 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l49 lab=CLK}
C {lab_pin.sym} 320 -330 0 1 {name=l50 lab=CKB}
C {lab_pin.sym} 320 -270 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l52 lab=VSS}
T {pulls CKB down fast for M14} 390 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M14 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -500 0 0 {name=l53 lab=CKB}
C {lab_pin.sym} 920 -530 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 920 -470 0 1 {name=l55 lab=CKP}
C {lab_pin.sym} 920 -500 0 1 {name=l56 lab=VDD}
T {raises CKP and its long wire quickly} 990 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l57 lab=CKB}
C {lab_pin.sym} 920 -330 0 1 {name=l58 lab=CKP}
C {lab_pin.sym} 920 -270 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l60 lab=VSS}
T {drives four precharge gates} 990 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l61 lab=CKP}
C {lab_pin.sym} 1520 -530 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1520 -470 0 1 {name=l63 lab=CKD}
C {lab_pin.sym} 1520 -500 0 1 {name=l64 lab=VDD}
T {delay stage} 1590 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l65 lab=CKP}
C {lab_pin.sym} 1520 -330 0 1 {name=l66 lab=CKD}
C {lab_pin.sym} 1520 -270 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 -300 0 1 {name=l68 lab=VSS}
T {drops CKD quickly, so M18 starts early} 1590 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=M18 l=1.4u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -500 0 0 {name=l69 lab=CKD}
C {lab_pin.sym} 2120 -530 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2120 -470 0 1 {name=l71 lab=CKT}
C {lab_pin.sym} 2120 -500 0 1 {name=l72 lab=VDD}
T {weak, so the tail turns on over about 1 ns with its 2 fF of drawn wire} 2190 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l73 lab=CKD}
C {lab_pin.sym} 2120 -330 0 1 {name=l74 lab=CKT}
C {lab_pin.sym} 2120 -270 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2120 -300 0 1 {name=l76 lab=VSS}
T {drives the tail gate} 2190 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -1400 0 0 {name=M20 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3430 -1400 0 0 {name=l77 lab=OUTM}
C {lab_pin.sym} 3470 -1430 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 3470 -1370 0 1 {name=l79 lab=SM}
C {lab_pin.sym} 3470 -1400 0 1 {name=l80 lab=VDD}
T {weak pull-up sets a low threshold, short for speed} 3540 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -1200 0 0 {name=M21 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3430 -1200 0 0 {name=l81 lab=OUTM}
C {lab_pin.sym} 3470 -1230 0 1 {name=l82 lab=SM}
C {lab_pin.sym} 3470 -1170 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3470 -1200 0 1 {name=l84 lab=VSS}
T {keeps the threshold near 0.5 V with the shorter M20} 3540 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 -1400 0 0 {name=M22 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 -1400 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 4070 -1430 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 4070 -1370 0 1 {name=l87 lab=SP}
C {lab_pin.sym} 4070 -1400 0 1 {name=l88 lab=VDD}
T {matches M20} 4140 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 -1200 0 0 {name=M23 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 -1200 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} 4070 -1230 0 1 {name=l90 lab=SP}
C {lab_pin.sym} 4070 -1170 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 4070 -1200 0 1 {name=l92 lab=VSS}
T {matches M21} 4140 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -900 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3430 -900 0 0 {name=l93 lab=SM}
C {lab_pin.sym} 3470 -930 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 3470 -870 0 1 {name=l95 lab=SN}
C {lab_pin.sym} 3470 -900 0 1 {name=l96 lab=VDD}
T {only restores SN in the low phase} 3540 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -700 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3430 -700 0 0 {name=l97 lab=SM}
C {lab_pin.sym} 3470 -730 0 1 {name=l98 lab=SN}
C {lab_pin.sym} 3470 -670 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3470 -700 0 1 {name=l100 lab=VSS}
T {sets the latch, so it pulls SN down fast} 3540 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 -900 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 -900 0 0 {name=l101 lab=SP}
C {lab_pin.sym} 4070 -930 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 4070 -870 0 1 {name=l103 lab=RN}
C {lab_pin.sym} 4070 -900 0 1 {name=l104 lab=VDD}
T {matches M24} 4140 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 -700 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 -700 0 0 {name=l105 lab=SP}
C {lab_pin.sym} 4070 -730 0 1 {name=l106 lab=RN}
C {lab_pin.sym} 4070 -670 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 4070 -700 0 1 {name=l108 lab=VSS}
T {matches M25} 4140 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -1400 0 0 {name=M28 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -1400 0 0 {name=l109 lab=SN}
C {lab_pin.sym} 4820 -1430 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 4820 -1370 0 1 {name=l111 lab=CMP_HI}
C {lab_pin.sym} 4820 -1400 0 1 {name=l112 lab=VDD}
T {sets CMP_HI high as soon as SN falls} 4890 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1400 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -1400 0 0 {name=l113 lab=QB}
C {lab_pin.sym} 5420 -1430 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 5420 -1370 0 1 {name=l115 lab=CMP_HI}
C {lab_pin.sym} 5420 -1400 0 1 {name=l116 lab=VDD}
T {latch, drives the output load} 5490 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -1150 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -1150 0 0 {name=l117 lab=SN}
C {lab_pin.sym} 4820 -1180 0 1 {name=l118 lab=CMP_HI}
C {lab_pin.sym} 4820 -1120 0 1 {name=l119 lab=NS}
C {lab_pin.sym} 4820 -1150 0 1 {name=l120 lab=VSS}
T {wide, so CMP_HI falls soon after QB rises} 4890 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -950 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -950 0 0 {name=l121 lab=QB}
C {lab_pin.sym} 4820 -980 0 1 {name=l122 lab=NS}
C {lab_pin.sym} 4820 -920 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 4820 -950 0 1 {name=l124 lab=VSS}
T {wide, so CMP_HI falls soon after QB rises} 4890 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -700 0 0 {name=M32 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -700 0 0 {name=l125 lab=RN}
C {lab_pin.sym} 4820 -730 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 4820 -670 0 1 {name=l127 lab=QB}
C {lab_pin.sym} 4820 -700 0 1 {name=l128 lab=VDD}
T {raises QB as soon as RN falls, which ends CMP_HI} 4890 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -700 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -700 0 0 {name=l129 lab=CMP_HI}
C {lab_pin.sym} 5420 -730 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 5420 -670 0 1 {name=l131 lab=QB}
C {lab_pin.sym} 5420 -700 0 1 {name=l132 lab=VDD}
T {same as the CMP_HI side} 5490 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -450 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -450 0 0 {name=l133 lab=RN}
C {lab_pin.sym} 4820 -480 0 1 {name=l134 lab=QB}
C {lab_pin.sym} 4820 -420 0 1 {name=l135 lab=NR}
C {lab_pin.sym} 4820 -450 0 1 {name=l136 lab=VSS}
T {same as the CMP_HI side} 4890 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -250 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -250 0 0 {name=l137 lab=CMP_HI}
C {lab_pin.sym} 4820 -280 0 1 {name=l138 lab=NR}
C {lab_pin.sym} 4820 -220 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 4820 -250 0 1 {name=l140 lab=VSS}
T {same as the CMP_HI side} 4890 -260 0 0 0.2 0.2 {}
