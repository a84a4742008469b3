v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=ZQI}
C {ipin.sym} -300 -570 0 0 {name=p2 lab=MID}
C {ipin.sym} -300 -540 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 -510 0 0 {name=p4 lab=SEL_PU}
C {ipin.sym} -300 -480 0 0 {name=p5 lab=SELB}
C {ipin.sym} -300 -450 0 0 {name=p6 lab=GRN}
C {ipin.sym} -300 -420 0 0 {name=p7 lab=GRP}
C {opin.sym} -300 -390 0 1 {name=p8 lab=INP}
C {opin.sym} -300 -360 0 1 {name=p9 lab=INN}
C {iopin.sym} -300 -330 0 1 {name=p10 lab=VDD}
C {iopin.sym} -300 -300 0 1 {name=p11 lab=VSS}
T {INP: ZQI or MID, picked by SEL_PU} 0 -700 0 0 0.3 0.3 {}
T {At slow the gates pass VDD/2 with only 0.54 V of drive, so they are wide:
2.3 kohm into the comparator's 0.9 pF settles within a third of a cycle} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mzn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=ZQI}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=SELB}
C {lab_pin.sym} 20 -500 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -470 0 1 {name=l4 lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=Mzp l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l5 lab=ZQI}
C {lab_pin.sym} -20 -350 0 0 {name=l6 lab=SEL_PU}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -320 0 1 {name=l8 lab=INP}
T {PMOS twice the NMOS, for equal drive at VDD/2} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=Mmn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l9 lab=MIDR}
C {lab_pin.sym} 180 -500 0 0 {name=l10 lab=SEL_PU}
C {lab_pin.sym} 220 -500 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -470 0 1 {name=l12 lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=Mmp l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l13 lab=MIDR}
C {lab_pin.sym} 180 -350 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} 220 -350 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -320 0 1 {name=l16 lab=INP}
T {Every path has the same 500 ohm strip as the ZQ protection, and MID gets the
2 pF that ZQ and VREF have, so the input pair's kickback is alike on INP and
INN and in both searches} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -450 0 0 {name=Rmid w=2e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -480 0 1 {name=l17 lab=MID}
C {lab_pin.sym} 400 -420 0 1 {name=l18 lab=MIDR}
C {sg13g2_pr/cap_cmim.sym} 500 -450 0 0 {name=Cmid model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -480 0 1 {name=l19 lab=MID}
C {lab_pin.sym} 500 -420 0 1 {name=l20 lab=VSS}
T {INN: an on gate and an off one like INP. The on gate takes its drive from
kit cells as the INP gates do, because the input pair's kickback bounces a
cell output, which moved the threshold by about 1 mV with the gates on the rails} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mrn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=VREFR}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=GRN}
C {lab_pin.sym} 20 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l24 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mrp l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=VREFR}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=GRP}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mdn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l29 lab=VREFR}
C {lab_pin.sym} 180 100 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l32 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=Mdp l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l33 lab=VREFR}
C {lab_pin.sym} 180 250 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 220 250 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 220 280 0 1 {name=l36 lab=INN}
T {off gate, the twin of the unselected INP gate} 260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=Rref w=2e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 120 0 1 {name=l37 lab=VREF}
C {lab_pin.sym} 400 180 0 1 {name=l38 lab=VREFR}
C {sg13g2_pr/cap_cmim.sym} 500 150 0 0 {name=Cref model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 120 0 1 {name=l39 lab=VREF}
C {lab_pin.sym} 500 180 0 1 {name=l40 lab=VSS}
T {2 pF takes up kickback within half a cycle} 540 140 0 0 0.2 0.2 {}
