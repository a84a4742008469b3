v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=DIN}
C {ipin.sym} -200 -570 0 0 {name=p2 lab=OE}
C {ipin.sym} -200 -540 0 0 {name=p3 lab=PU0}
C {ipin.sym} -200 -510 0 0 {name=p4 lab=PU1}
C {ipin.sym} -200 -480 0 0 {name=p5 lab=PU2}
C {ipin.sym} -200 -450 0 0 {name=p6 lab=PU3}
C {ipin.sym} -200 -420 0 0 {name=p7 lab=PU4}
C {ipin.sym} -200 -390 0 0 {name=p8 lab=PD0}
C {ipin.sym} -200 -360 0 0 {name=p9 lab=PD1}
C {ipin.sym} -200 -330 0 0 {name=p10 lab=PD2}
C {ipin.sym} -200 -300 0 0 {name=p11 lab=PD3}
C {ipin.sym} -200 -270 0 0 {name=p12 lab=PD4}
C {opin.sym} -200 -240 0 1 {name=p13 lab=PUG0}
C {opin.sym} -200 -210 0 1 {name=p14 lab=PUG1}
C {opin.sym} -200 -180 0 1 {name=p15 lab=PUG2}
C {opin.sym} -200 -150 0 1 {name=p16 lab=PUG3}
C {opin.sym} -200 -120 0 1 {name=p17 lab=PUG4}
C {opin.sym} -200 -90 0 1 {name=p18 lab=PUG5}
C {opin.sym} -200 -60 0 1 {name=p19 lab=PDG0}
C {opin.sym} -200 -30 0 1 {name=p20 lab=PDG1}
C {opin.sym} -200 0 0 1 {name=p21 lab=PDG2}
C {opin.sym} -200 30 0 1 {name=p22 lab=PDG3}
C {opin.sym} -200 60 0 1 {name=p23 lab=PDG4}
C {opin.sym} -200 90 0 1 {name=p24 lab=PDG5}
C {iopin.sym} -200 120 0 1 {name=p25 lab=VDD}
C {iopin.sym} -200 150 0 1 {name=p26 lab=VSS}
T {DIN is buffered once, then fans out to twelve gates} 0 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=DIN1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=DIN}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=DINB}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
T {input buffer} 40 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=DIN1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l5 lab=DINB}
C {lab_pin.sym} -20 -700 0 0 {name=l6 lab=DIN}
C {lab_pin.sym} 20 -670 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=DIN2P l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=l10 lab=DINB}
C {lab_pin.sym} 220 -770 0 1 {name=l11 lab=DATA}
C {lab_pin.sym} 220 -800 0 1 {name=l12 lab=VDD}
T {drives twelve gate inputs} 240 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=DIN2N l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l13 lab=DATA}
C {lab_pin.sym} 180 -700 0 0 {name=l14 lab=DINB}
C {lab_pin.sym} 220 -670 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -700 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=OEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l18 lab=OE}
C {lab_pin.sym} 420 -770 0 1 {name=l19 lab=OEB}
C {lab_pin.sym} 420 -800 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=OEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l21 lab=OEB}
C {lab_pin.sym} 380 -700 0 0 {name=l22 lab=OE}
C {lab_pin.sym} 420 -670 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -700 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=UN00 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=UG0}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=DATA}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=UN0_1}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=UN01 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 40 0 1 {name=l29 lab=UN0_1}
C {lab_pin.sym} -20 70 0 0 {name=l30 lab=OE}
C {lab_pin.sym} 20 100 0 1 {name=l31 lab=UN0_2}
C {lab_pin.sym} 20 70 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=UN02 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l33 lab=UN0_2}
C {lab_pin.sym} -20 140 0 0 {name=l34 lab=PU0}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=UP00 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l38 lab=DATA}
C {lab_pin.sym} 220 30 0 1 {name=l39 lab=UG0}
C {lab_pin.sym} 220 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=UP01 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l42 lab=OE}
C {lab_pin.sym} 340 30 0 1 {name=l43 lab=UG0}
C {lab_pin.sym} 340 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=UP02 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l46 lab=PU0}
C {lab_pin.sym} 460 30 0 1 {name=l47 lab=UG0}
C {lab_pin.sym} 460 0 0 1 {name=l48 lab=VDD}
T {NAND gate of PU leg 0} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=UA0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=UG0}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=UM0}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=VDD}
T {a quarter of the last stage} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=UA0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l53 lab=UM0}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=UG0}
C {lab_pin.sym} 20 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=UB0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l58 lab=UM0}
C {lab_pin.sym} 220 330 0 1 {name=l59 lab=PUG0}
C {lab_pin.sym} 220 300 0 1 {name=l60 lab=VDD}
T {1u NMOS for each 80 fF unit gate} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=UB0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l61 lab=PUG0}
C {lab_pin.sym} 180 400 0 0 {name=l62 lab=UM0}
C {lab_pin.sym} 220 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=DB0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l66 lab=PD0}
C {lab_pin.sym} 420 530 0 1 {name=l67 lab=PDB0}
C {lab_pin.sym} 420 500 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=DB0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=PDB0}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=PD0}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=DP00 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l73 lab=DG0}
C {lab_pin.sym} -20 700 0 0 {name=l74 lab=DATA}
C {lab_pin.sym} 20 730 0 1 {name=l75 lab=DP0_1}
C {lab_pin.sym} 20 700 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 770 0 0 {name=DP01 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 740 0 1 {name=l77 lab=DP0_1}
C {lab_pin.sym} -20 770 0 0 {name=l78 lab=OEB}
C {lab_pin.sym} 20 800 0 1 {name=l79 lab=DP0_2}
C {lab_pin.sym} 20 770 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=DP02 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l81 lab=DP0_2}
C {lab_pin.sym} -20 840 0 0 {name=l82 lab=PDB0}
C {lab_pin.sym} 20 870 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 840 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=DN00 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l85 lab=DG0}
C {lab_pin.sym} 180 700 0 0 {name=l86 lab=DATA}
C {lab_pin.sym} 220 730 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 700 0 0 {name=DN01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l89 lab=DG0}
C {lab_pin.sym} 300 700 0 0 {name=l90 lab=OEB}
C {lab_pin.sym} 340 730 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 340 700 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 700 0 0 {name=DN02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l93 lab=DG0}
C {lab_pin.sym} 420 700 0 0 {name=l94 lab=PDB0}
C {lab_pin.sym} 460 730 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 460 700 0 1 {name=l96 lab=VSS}
T {NOR gate of PD leg 0} 0 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=DA0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=DG0}
C {lab_pin.sym} 20 1030 0 1 {name=l99 lab=DM0}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=VDD}
T {a quarter of the last stage} 40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=DA0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l101 lab=DM0}
C {lab_pin.sym} -20 1100 0 0 {name=l102 lab=DG0}
C {lab_pin.sym} 20 1130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=DC0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l106 lab=DM0}
C {lab_pin.sym} 220 1030 0 1 {name=l107 lab=PDG0}
C {lab_pin.sym} 220 1000 0 1 {name=l108 lab=VDD}
T {0.6u PMOS for each 25 fF unit gate} 240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=DC0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l109 lab=PDG0}
C {lab_pin.sym} 180 1100 0 0 {name=l110 lab=DM0}
C {lab_pin.sym} 220 1130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=UN10 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l113 lab=UG1}
C {lab_pin.sym} 680 0 0 0 {name=l114 lab=DATA}
C {lab_pin.sym} 720 30 0 1 {name=l115 lab=UN1_1}
C {lab_pin.sym} 720 0 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 70 0 0 {name=UN11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 40 0 1 {name=l117 lab=UN1_1}
C {lab_pin.sym} 680 70 0 0 {name=l118 lab=OE}
C {lab_pin.sym} 720 100 0 1 {name=l119 lab=UN1_2}
C {lab_pin.sym} 720 70 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=UN12 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l121 lab=UN1_2}
C {lab_pin.sym} 680 140 0 0 {name=l122 lab=PU1}
C {lab_pin.sym} 720 170 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 720 140 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=UP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l126 lab=DATA}
C {lab_pin.sym} 920 30 0 1 {name=l127 lab=UG1}
C {lab_pin.sym} 920 0 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=UP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1000 0 0 0 {name=l130 lab=OE}
C {lab_pin.sym} 1040 30 0 1 {name=l131 lab=UG1}
C {lab_pin.sym} 1040 0 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=UP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1120 0 0 0 {name=l134 lab=PU1}
C {lab_pin.sym} 1160 30 0 1 {name=l135 lab=UG1}
C {lab_pin.sym} 1160 0 0 1 {name=l136 lab=VDD}
T {NAND gate of PU leg 1} 700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=UA1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l138 lab=UG1}
C {lab_pin.sym} 720 330 0 1 {name=l139 lab=UM1}
C {lab_pin.sym} 720 300 0 1 {name=l140 lab=VDD}
T {a quarter of the last stage} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=UA1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l141 lab=UM1}
C {lab_pin.sym} 680 400 0 0 {name=l142 lab=UG1}
C {lab_pin.sym} 720 430 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=UB1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l146 lab=UM1}
C {lab_pin.sym} 920 330 0 1 {name=l147 lab=PUG1}
C {lab_pin.sym} 920 300 0 1 {name=l148 lab=VDD}
T {1u NMOS for each 80 fF unit gate} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=UB1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l149 lab=PUG1}
C {lab_pin.sym} 880 400 0 0 {name=l150 lab=UM1}
C {lab_pin.sym} 920 430 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=DB1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1080 500 0 0 {name=l154 lab=PD1}
C {lab_pin.sym} 1120 530 0 1 {name=l155 lab=PDB1}
C {lab_pin.sym} 1120 500 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=DB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l157 lab=PDB1}
C {lab_pin.sym} 1080 600 0 0 {name=l158 lab=PD1}
C {lab_pin.sym} 1120 630 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=DP10 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l161 lab=DG1}
C {lab_pin.sym} 680 700 0 0 {name=l162 lab=DATA}
C {lab_pin.sym} 720 730 0 1 {name=l163 lab=DP1_1}
C {lab_pin.sym} 720 700 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 770 0 0 {name=DP11 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 740 0 1 {name=l165 lab=DP1_1}
C {lab_pin.sym} 680 770 0 0 {name=l166 lab=OEB}
C {lab_pin.sym} 720 800 0 1 {name=l167 lab=DP1_2}
C {lab_pin.sym} 720 770 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 840 0 0 {name=DP12 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 810 0 1 {name=l169 lab=DP1_2}
C {lab_pin.sym} 680 840 0 0 {name=l170 lab=PDB1}
C {lab_pin.sym} 720 870 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 720 840 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=DN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l173 lab=DG1}
C {lab_pin.sym} 880 700 0 0 {name=l174 lab=DATA}
C {lab_pin.sym} 920 730 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 700 0 0 {name=DN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 670 0 1 {name=l177 lab=DG1}
C {lab_pin.sym} 1000 700 0 0 {name=l178 lab=OEB}
C {lab_pin.sym} 1040 730 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1040 700 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 700 0 0 {name=DN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 670 0 1 {name=l181 lab=DG1}
C {lab_pin.sym} 1120 700 0 0 {name=l182 lab=PDB1}
C {lab_pin.sym} 1160 730 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1160 700 0 1 {name=l184 lab=VSS}
T {NOR gate of PD leg 1} 700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=DA1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 680 1000 0 0 {name=l186 lab=DG1}
C {lab_pin.sym} 720 1030 0 1 {name=l187 lab=DM1}
C {lab_pin.sym} 720 1000 0 1 {name=l188 lab=VDD}
T {a quarter of the last stage} 740 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=DA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l189 lab=DM1}
C {lab_pin.sym} 680 1100 0 0 {name=l190 lab=DG1}
C {lab_pin.sym} 720 1130 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 720 1100 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=DC1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=l194 lab=DM1}
C {lab_pin.sym} 920 1030 0 1 {name=l195 lab=PDG1}
C {lab_pin.sym} 920 1000 0 1 {name=l196 lab=VDD}
T {0.6u PMOS for each 25 fF unit gate} 940 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=DC1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l197 lab=PDG1}
C {lab_pin.sym} 880 1100 0 0 {name=l198 lab=DM1}
C {lab_pin.sym} 920 1130 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=UN20 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l201 lab=UG2}
C {lab_pin.sym} 1380 0 0 0 {name=l202 lab=DATA}
C {lab_pin.sym} 1420 30 0 1 {name=l203 lab=UN2_1}
C {lab_pin.sym} 1420 0 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 70 0 0 {name=UN21 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 40 0 1 {name=l205 lab=UN2_1}
C {lab_pin.sym} 1380 70 0 0 {name=l206 lab=OE}
C {lab_pin.sym} 1420 100 0 1 {name=l207 lab=UN2_2}
C {lab_pin.sym} 1420 70 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=UN22 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l209 lab=UN2_2}
C {lab_pin.sym} 1380 140 0 0 {name=l210 lab=PU2}
C {lab_pin.sym} 1420 170 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1420 140 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=UP20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l214 lab=DATA}
C {lab_pin.sym} 1620 30 0 1 {name=l215 lab=UG2}
C {lab_pin.sym} 1620 0 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 0 0 0 {name=UP21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1700 0 0 0 {name=l218 lab=OE}
C {lab_pin.sym} 1740 30 0 1 {name=l219 lab=UG2}
C {lab_pin.sym} 1740 0 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 0 0 0 {name=UP22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l222 lab=PU2}
C {lab_pin.sym} 1860 30 0 1 {name=l223 lab=UG2}
C {lab_pin.sym} 1860 0 0 1 {name=l224 lab=VDD}
T {NAND gate of PU leg 2} 1400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=UA2P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l226 lab=UG2}
C {lab_pin.sym} 1420 330 0 1 {name=l227 lab=UM2}
C {lab_pin.sym} 1420 300 0 1 {name=l228 lab=VDD}
T {a quarter of the last stage} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=UA2N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l229 lab=UM2}
C {lab_pin.sym} 1380 400 0 0 {name=l230 lab=UG2}
C {lab_pin.sym} 1420 430 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=UB2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l234 lab=UM2}
C {lab_pin.sym} 1620 330 0 1 {name=l235 lab=PUG2}
C {lab_pin.sym} 1620 300 0 1 {name=l236 lab=VDD}
T {1u NMOS for each 80 fF unit gate} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=UB2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l237 lab=PUG2}
C {lab_pin.sym} 1580 400 0 0 {name=l238 lab=UM2}
C {lab_pin.sym} 1620 430 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=DB2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 1780 500 0 0 {name=l242 lab=PD2}
C {lab_pin.sym} 1820 530 0 1 {name=l243 lab=PDB2}
C {lab_pin.sym} 1820 500 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=DB2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l245 lab=PDB2}
C {lab_pin.sym} 1780 600 0 0 {name=l246 lab=PD2}
C {lab_pin.sym} 1820 630 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=DP20 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l249 lab=DG2}
C {lab_pin.sym} 1380 700 0 0 {name=l250 lab=DATA}
C {lab_pin.sym} 1420 730 0 1 {name=l251 lab=DP2_1}
C {lab_pin.sym} 1420 700 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 770 0 0 {name=DP21 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 740 0 1 {name=l253 lab=DP2_1}
C {lab_pin.sym} 1380 770 0 0 {name=l254 lab=OEB}
C {lab_pin.sym} 1420 800 0 1 {name=l255 lab=DP2_2}
C {lab_pin.sym} 1420 770 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 840 0 0 {name=DP22 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l257 lab=DP2_2}
C {lab_pin.sym} 1380 840 0 0 {name=l258 lab=PDB2}
C {lab_pin.sym} 1420 870 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1420 840 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=DN20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l261 lab=DG2}
C {lab_pin.sym} 1580 700 0 0 {name=l262 lab=DATA}
C {lab_pin.sym} 1620 730 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 700 0 0 {name=DN21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 670 0 1 {name=l265 lab=DG2}
C {lab_pin.sym} 1700 700 0 0 {name=l266 lab=OEB}
C {lab_pin.sym} 1740 730 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1740 700 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 700 0 0 {name=DN22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 670 0 1 {name=l269 lab=DG2}
C {lab_pin.sym} 1820 700 0 0 {name=l270 lab=PDB2}
C {lab_pin.sym} 1860 730 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1860 700 0 1 {name=l272 lab=VSS}
T {NOR gate of PD leg 2} 1400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=DA2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l274 lab=DG2}
C {lab_pin.sym} 1420 1030 0 1 {name=l275 lab=DM2}
C {lab_pin.sym} 1420 1000 0 1 {name=l276 lab=VDD}
T {a quarter of the last stage} 1440 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=DA2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l277 lab=DM2}
C {lab_pin.sym} 1380 1100 0 0 {name=l278 lab=DG2}
C {lab_pin.sym} 1420 1130 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1420 1100 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=DC2P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l282 lab=DM2}
C {lab_pin.sym} 1620 1030 0 1 {name=l283 lab=PDG2}
C {lab_pin.sym} 1620 1000 0 1 {name=l284 lab=VDD}
T {0.6u PMOS for each 25 fF unit gate} 1640 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=DC2N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l285 lab=PDG2}
C {lab_pin.sym} 1580 1100 0 0 {name=l286 lab=DM2}
C {lab_pin.sym} 1620 1130 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1620 1100 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=UN30 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l289 lab=UG3}
C {lab_pin.sym} 2080 0 0 0 {name=l290 lab=DATA}
C {lab_pin.sym} 2120 30 0 1 {name=l291 lab=UN3_1}
C {lab_pin.sym} 2120 0 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 70 0 0 {name=UN31 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 40 0 1 {name=l293 lab=UN3_1}
C {lab_pin.sym} 2080 70 0 0 {name=l294 lab=OE}
C {lab_pin.sym} 2120 100 0 1 {name=l295 lab=UN3_2}
C {lab_pin.sym} 2120 70 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 140 0 0 {name=UN32 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 110 0 1 {name=l297 lab=UN3_2}
C {lab_pin.sym} 2080 140 0 0 {name=l298 lab=PU3}
C {lab_pin.sym} 2120 170 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 2120 140 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=UP30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 2280 0 0 0 {name=l302 lab=DATA}
C {lab_pin.sym} 2320 30 0 1 {name=l303 lab=UG3}
C {lab_pin.sym} 2320 0 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 0 0 0 {name=UP31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 2400 0 0 0 {name=l306 lab=OE}
C {lab_pin.sym} 2440 30 0 1 {name=l307 lab=UG3}
C {lab_pin.sym} 2440 0 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 0 0 0 {name=UP32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2520 0 0 0 {name=l310 lab=PU3}
C {lab_pin.sym} 2560 30 0 1 {name=l311 lab=UG3}
C {lab_pin.sym} 2560 0 0 1 {name=l312 lab=VDD}
T {NAND gate of PU leg 3} 2100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=UA3P l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 2080 300 0 0 {name=l314 lab=UG3}
C {lab_pin.sym} 2120 330 0 1 {name=l315 lab=UM3}
C {lab_pin.sym} 2120 300 0 1 {name=l316 lab=VDD}
T {a quarter of the last stage} 2140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=UA3N l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l317 lab=UM3}
C {lab_pin.sym} 2080 400 0 0 {name=l318 lab=UG3}
C {lab_pin.sym} 2120 430 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=UB3P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2280 300 0 0 {name=l322 lab=UM3}
C {lab_pin.sym} 2320 330 0 1 {name=l323 lab=PUG3}
C {lab_pin.sym} 2320 300 0 1 {name=l324 lab=VDD}
T {1u NMOS for each 80 fF unit gate} 2340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=UB3N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l325 lab=PUG3}
C {lab_pin.sym} 2280 400 0 0 {name=l326 lab=UM3}
C {lab_pin.sym} 2320 430 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 2320 400 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 500 0 0 {name=DB3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 2480 500 0 0 {name=l330 lab=PD3}
C {lab_pin.sym} 2520 530 0 1 {name=l331 lab=PDB3}
C {lab_pin.sym} 2520 500 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=DB3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l333 lab=PDB3}
C {lab_pin.sym} 2480 600 0 0 {name=l334 lab=PD3}
C {lab_pin.sym} 2520 630 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2520 600 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=DP30 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l337 lab=DG3}
C {lab_pin.sym} 2080 700 0 0 {name=l338 lab=DATA}
C {lab_pin.sym} 2120 730 0 1 {name=l339 lab=DP3_1}
C {lab_pin.sym} 2120 700 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 770 0 0 {name=DP31 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 740 0 1 {name=l341 lab=DP3_1}
C {lab_pin.sym} 2080 770 0 0 {name=l342 lab=OEB}
C {lab_pin.sym} 2120 800 0 1 {name=l343 lab=DP3_2}
C {lab_pin.sym} 2120 770 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 840 0 0 {name=DP32 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 1 {name=l345 lab=DP3_2}
C {lab_pin.sym} 2080 840 0 0 {name=l346 lab=PDB3}
C {lab_pin.sym} 2120 870 0 1 {name=l347 lab=VDD}
C {lab_pin.sym} 2120 840 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=DN30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l349 lab=DG3}
C {lab_pin.sym} 2280 700 0 0 {name=l350 lab=DATA}
C {lab_pin.sym} 2320 730 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 2320 700 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 700 0 0 {name=DN31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 670 0 1 {name=l353 lab=DG3}
C {lab_pin.sym} 2400 700 0 0 {name=l354 lab=OEB}
C {lab_pin.sym} 2440 730 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 2440 700 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 700 0 0 {name=DN32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 670 0 1 {name=l357 lab=DG3}
C {lab_pin.sym} 2520 700 0 0 {name=l358 lab=PDB3}
C {lab_pin.sym} 2560 730 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 2560 700 0 1 {name=l360 lab=VSS}
T {NOR gate of PD leg 3} 2100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=DA3P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 2080 1000 0 0 {name=l362 lab=DG3}
C {lab_pin.sym} 2120 1030 0 1 {name=l363 lab=DM3}
C {lab_pin.sym} 2120 1000 0 1 {name=l364 lab=VDD}
T {a quarter of the last stage} 2140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=DA3N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l365 lab=DM3}
C {lab_pin.sym} 2080 1100 0 0 {name=l366 lab=DG3}
C {lab_pin.sym} 2120 1130 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2120 1100 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=DC3P l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 2280 1000 0 0 {name=l370 lab=DM3}
C {lab_pin.sym} 2320 1030 0 1 {name=l371 lab=PDG3}
C {lab_pin.sym} 2320 1000 0 1 {name=l372 lab=VDD}
T {0.6u PMOS for each 25 fF unit gate} 2340 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=DC3N l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l373 lab=PDG3}
C {lab_pin.sym} 2280 1100 0 0 {name=l374 lab=DM3}
C {lab_pin.sym} 2320 1130 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 2320 1100 0 1 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=UN40 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l377 lab=UG4}
C {lab_pin.sym} 2780 0 0 0 {name=l378 lab=DATA}
C {lab_pin.sym} 2820 30 0 1 {name=l379 lab=UN4_1}
C {lab_pin.sym} 2820 0 0 1 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 70 0 0 {name=UN41 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 40 0 1 {name=l381 lab=UN4_1}
C {lab_pin.sym} 2780 70 0 0 {name=l382 lab=OE}
C {lab_pin.sym} 2820 100 0 1 {name=l383 lab=UN4_2}
C {lab_pin.sym} 2820 70 0 1 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 140 0 0 {name=UN42 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=l385 lab=UN4_2}
C {lab_pin.sym} 2780 140 0 0 {name=l386 lab=PU4}
C {lab_pin.sym} 2820 170 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 2820 140 0 1 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=UP40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l389 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l390 lab=DATA}
C {lab_pin.sym} 3020 30 0 1 {name=l391 lab=UG4}
C {lab_pin.sym} 3020 0 0 1 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=UP41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 3100 0 0 0 {name=l394 lab=OE}
C {lab_pin.sym} 3140 30 0 1 {name=l395 lab=UG4}
C {lab_pin.sym} 3140 0 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 0 0 {name=UP42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l397 lab=VDD}
C {lab_pin.sym} 3220 0 0 0 {name=l398 lab=PU4}
C {lab_pin.sym} 3260 30 0 1 {name=l399 lab=UG4}
C {lab_pin.sym} 3260 0 0 1 {name=l400 lab=VDD}
T {NAND gate of PU leg 4} 2800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=UA4P l=0.13u w=9.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l402 lab=UG4}
C {lab_pin.sym} 2820 330 0 1 {name=l403 lab=UM4}
C {lab_pin.sym} 2820 300 0 1 {name=l404 lab=VDD}
T {a quarter of the last stage} 2840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=UA4N l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l405 lab=UM4}
C {lab_pin.sym} 2780 400 0 0 {name=l406 lab=UG4}
C {lab_pin.sym} 2820 430 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 2820 400 0 1 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=UB4P l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 2980 300 0 0 {name=l410 lab=UM4}
C {lab_pin.sym} 3020 330 0 1 {name=l411 lab=PUG4}
C {lab_pin.sym} 3020 300 0 1 {name=l412 lab=VDD}
T {1u NMOS for each 80 fF unit gate} 3040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=UB4N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l413 lab=PUG4}
C {lab_pin.sym} 2980 400 0 0 {name=l414 lab=UM4}
C {lab_pin.sym} 3020 430 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 3020 400 0 1 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=DB4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 1 {name=l417 lab=VDD}
C {lab_pin.sym} 3180 500 0 0 {name=l418 lab=PD4}
C {lab_pin.sym} 3220 530 0 1 {name=l419 lab=PDB4}
C {lab_pin.sym} 3220 500 0 1 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=DB4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l421 lab=PDB4}
C {lab_pin.sym} 3180 600 0 0 {name=l422 lab=PD4}
C {lab_pin.sym} 3220 630 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 3220 600 0 1 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=DP40 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l425 lab=DG4}
C {lab_pin.sym} 2780 700 0 0 {name=l426 lab=DATA}
C {lab_pin.sym} 2820 730 0 1 {name=l427 lab=DP4_1}
C {lab_pin.sym} 2820 700 0 1 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 770 0 0 {name=DP41 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 740 0 1 {name=l429 lab=DP4_1}
C {lab_pin.sym} 2780 770 0 0 {name=l430 lab=OEB}
C {lab_pin.sym} 2820 800 0 1 {name=l431 lab=DP4_2}
C {lab_pin.sym} 2820 770 0 1 {name=l432 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 840 0 0 {name=DP42 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l433 lab=DP4_2}
C {lab_pin.sym} 2780 840 0 0 {name=l434 lab=PDB4}
C {lab_pin.sym} 2820 870 0 1 {name=l435 lab=VDD}
C {lab_pin.sym} 2820 840 0 1 {name=l436 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=DN40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l437 lab=DG4}
C {lab_pin.sym} 2980 700 0 0 {name=l438 lab=DATA}
C {lab_pin.sym} 3020 730 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 3020 700 0 1 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 700 0 0 {name=DN41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 670 0 1 {name=l441 lab=DG4}
C {lab_pin.sym} 3100 700 0 0 {name=l442 lab=OEB}
C {lab_pin.sym} 3140 730 0 1 {name=l443 lab=VSS}
C {lab_pin.sym} 3140 700 0 1 {name=l444 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 700 0 0 {name=DN42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 670 0 1 {name=l445 lab=DG4}
C {lab_pin.sym} 3220 700 0 0 {name=l446 lab=PDB4}
C {lab_pin.sym} 3260 730 0 1 {name=l447 lab=VSS}
C {lab_pin.sym} 3260 700 0 1 {name=l448 lab=VSS}
T {NOR gate of PD leg 4} 2800 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=DA4P l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l449 lab=VDD}
C {lab_pin.sym} 2780 1000 0 0 {name=l450 lab=DG4}
C {lab_pin.sym} 2820 1030 0 1 {name=l451 lab=DM4}
C {lab_pin.sym} 2820 1000 0 1 {name=l452 lab=VDD}
T {a quarter of the last stage} 2840 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=DA4N l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l453 lab=DM4}
C {lab_pin.sym} 2780 1100 0 0 {name=l454 lab=DG4}
C {lab_pin.sym} 2820 1130 0 1 {name=l455 lab=VSS}
C {lab_pin.sym} 2820 1100 0 1 {name=l456 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=DC4P l=0.13u w=9.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l457 lab=VDD}
C {lab_pin.sym} 2980 1000 0 0 {name=l458 lab=DM4}
C {lab_pin.sym} 3020 1030 0 1 {name=l459 lab=PDG4}
C {lab_pin.sym} 3020 1000 0 1 {name=l460 lab=VDD}
T {0.6u PMOS for each 25 fF unit gate} 3040 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=DC4N l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l461 lab=PDG4}
C {lab_pin.sym} 2980 1100 0 0 {name=l462 lab=DM4}
C {lab_pin.sym} 3020 1130 0 1 {name=l463 lab=VSS}
C {lab_pin.sym} 3020 1100 0 1 {name=l464 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=UN50 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l465 lab=UG5}
C {lab_pin.sym} 3480 0 0 0 {name=l466 lab=DATA}
C {lab_pin.sym} 3520 30 0 1 {name=l467 lab=UN5_1}
C {lab_pin.sym} 3520 0 0 1 {name=l468 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 70 0 0 {name=UN51 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 40 0 1 {name=l469 lab=UN5_1}
C {lab_pin.sym} 3480 70 0 0 {name=l470 lab=OE}
C {lab_pin.sym} 3520 100 0 1 {name=l471 lab=VSS}
C {lab_pin.sym} 3520 70 0 1 {name=l472 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=UP50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 1 {name=l473 lab=VDD}
C {lab_pin.sym} 3680 0 0 0 {name=l474 lab=DATA}
C {lab_pin.sym} 3720 30 0 1 {name=l475 lab=UG5}
C {lab_pin.sym} 3720 0 0 1 {name=l476 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 0 0 0 {name=UP51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3840 -30 0 1 {name=l477 lab=VDD}
C {lab_pin.sym} 3800 0 0 0 {name=l478 lab=OE}
C {lab_pin.sym} 3840 30 0 1 {name=l479 lab=UG5}
C {lab_pin.sym} 3840 0 0 1 {name=l480 lab=VDD}
T {NAND gate of PU leg 5} 3500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=UA5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l481 lab=VDD}
C {lab_pin.sym} 3480 300 0 0 {name=l482 lab=UG5}
C {lab_pin.sym} 3520 330 0 1 {name=l483 lab=UM5}
C {lab_pin.sym} 3520 300 0 1 {name=l484 lab=VDD}
T {a quarter of the last stage} 3540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=UA5N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l485 lab=UM5}
C {lab_pin.sym} 3480 400 0 0 {name=l486 lab=UG5}
C {lab_pin.sym} 3520 430 0 1 {name=l487 lab=VSS}
C {lab_pin.sym} 3520 400 0 1 {name=l488 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 300 0 0 {name=UB5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 270 0 1 {name=l489 lab=VDD}
C {lab_pin.sym} 3680 300 0 0 {name=l490 lab=UM5}
C {lab_pin.sym} 3720 330 0 1 {name=l491 lab=PUG5}
C {lab_pin.sym} 3720 300 0 1 {name=l492 lab=VDD}
T {1u NMOS for each 80 fF unit gate} 3740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 400 0 0 {name=UB5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 370 0 1 {name=l493 lab=PUG5}
C {lab_pin.sym} 3680 400 0 0 {name=l494 lab=UM5}
C {lab_pin.sym} 3720 430 0 1 {name=l495 lab=VSS}
C {lab_pin.sym} 3720 400 0 1 {name=l496 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 700 0 0 {name=DP50 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 670 0 1 {name=l497 lab=DG5}
C {lab_pin.sym} 3480 700 0 0 {name=l498 lab=DATA}
C {lab_pin.sym} 3520 730 0 1 {name=l499 lab=DP5_1}
C {lab_pin.sym} 3520 700 0 1 {name=l500 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 770 0 0 {name=DP51 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 740 0 1 {name=l501 lab=DP5_1}
C {lab_pin.sym} 3480 770 0 0 {name=l502 lab=OEB}
C {lab_pin.sym} 3520 800 0 1 {name=l503 lab=VDD}
C {lab_pin.sym} 3520 770 0 1 {name=l504 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 700 0 0 {name=DN50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 670 0 1 {name=l505 lab=DG5}
C {lab_pin.sym} 3680 700 0 0 {name=l506 lab=DATA}
C {lab_pin.sym} 3720 730 0 1 {name=l507 lab=VSS}
C {lab_pin.sym} 3720 700 0 1 {name=l508 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 700 0 0 {name=DN51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3840 670 0 1 {name=l509 lab=DG5}
C {lab_pin.sym} 3800 700 0 0 {name=l510 lab=OEB}
C {lab_pin.sym} 3840 730 0 1 {name=l511 lab=VSS}
C {lab_pin.sym} 3840 700 0 1 {name=l512 lab=VSS}
T {NOR gate of PD leg 5} 3500 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1000 0 0 {name=DA5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 970 0 1 {name=l513 lab=VDD}
C {lab_pin.sym} 3480 1000 0 0 {name=l514 lab=DG5}
C {lab_pin.sym} 3520 1030 0 1 {name=l515 lab=DM5}
C {lab_pin.sym} 3520 1000 0 1 {name=l516 lab=VDD}
T {a quarter of the last stage} 3540 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1100 0 0 {name=DA5N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1070 0 1 {name=l517 lab=DM5}
C {lab_pin.sym} 3480 1100 0 0 {name=l518 lab=DG5}
C {lab_pin.sym} 3520 1130 0 1 {name=l519 lab=VSS}
C {lab_pin.sym} 3520 1100 0 1 {name=l520 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1000 0 0 {name=DC5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 1 {name=l521 lab=VDD}
C {lab_pin.sym} 3680 1000 0 0 {name=l522 lab=DM5}
C {lab_pin.sym} 3720 1030 0 1 {name=l523 lab=PDG5}
C {lab_pin.sym} 3720 1000 0 1 {name=l524 lab=VDD}
T {0.6u PMOS for each 25 fF unit gate} 3740 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1100 0 0 {name=DC5N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1070 0 1 {name=l525 lab=PDG5}
C {lab_pin.sym} 3680 1100 0 0 {name=l526 lab=DM5}
C {lab_pin.sym} 3720 1130 0 1 {name=l527 lab=VSS}
C {lab_pin.sym} 3720 1100 0 1 {name=l528 lab=VSS}
