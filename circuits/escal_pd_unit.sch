v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 1 {name=p1 lab=PAD}
C {ipin.sym} -200 -570 0 0 {name=p2 lab=G}
C {iopin.sym} -200 -540 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=3.9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {six 0.65u fingers: 20 units make 40 ohm at tt} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=PAD}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=MID}
T {2.4k a finger, about half the impedance} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=PAD}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=MID}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R3 w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=PAD}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=MID}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l11 lab=PAD}
C {lab_pin.sym} 600 30 0 1 {name=l12 lab=MID}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R5 w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l13 lab=PAD}
C {lab_pin.sym} 700 30 0 1 {name=l14 lab=MID}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R6 w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=PAD}
C {lab_pin.sym} 800 30 0 1 {name=l16 lab=MID}
