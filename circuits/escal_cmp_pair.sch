v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -240 0 1 {name=p3 lab=XM}
C {iopin.sym} -300 -210 0 1 {name=p4 lab=XP}
C {iopin.sym} -300 -180 0 1 {name=p5 lab=TAIL}
C {iopin.sym} -300 -150 0 1 {name=p6 lab=VSS}
T {StrongARM input pair, drawn as a common centroid with dummies} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=XM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=TAIL}
T {long wide pair, 48 um2 for 0.8 mV offset sigma} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=XP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l8 lab=TAIL}
T {matches M1} 360 -10 0 0 0.2 0.2 {}
