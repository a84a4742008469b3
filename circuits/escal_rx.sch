v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=PAD}
C {opin.sym} -300 -270 0 0 {name=p2 lab=DOUT}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=IE}
C {iopin.sym} -300 -240 0 1 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R1 w=2e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 1 {name=l1 lab=PAD}
C {lab_pin.sym} -200 30 0 1 {name=l2 lab=RXG}
T {500 ohm at tt, 2u wide for the few mA of an HBM pulse} -180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.3u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=RXG}
T {four fingers stay below imax at the 1 mA the resistor passes} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=RXG}
C {lab_pin.sym} -20 100 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=VSS}
T {matches the PMOS diode} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l12 lab=RXG}
C {lab_pin.sym} 320 -60 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=RXB}
T {1.5:1 puts the threshold near VDD/2 at tt} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=RXB}
C {lab_pin.sym} 280 60 0 0 {name=l16 lab=RXG}
C {lab_pin.sym} 320 60 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l18 lab=RXN}
T {2u in series with M7 acts as the 1u that sets the threshold} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l27 lab=RXN}
C {lab_pin.sym} 280 200 0 0 {name=l28 lab=IE}
C {lab_pin.sym} 320 200 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=VSS}
T {IE low opens the crowbar path at any PAD level} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l32 lab=IE}
C {lab_pin.sym} 320 -200 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l34 lab=RXB}
T {holds RXB high and DOUT low with IE low, minimum size for its load} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l20 lab=RXB}
C {lab_pin.sym} 620 -60 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=DOUT}
T {twice the input stage to drive DOUT wiring} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=DOUT}
C {lab_pin.sym} 580 60 0 0 {name=l24 lab=RXB}
C {lab_pin.sym} 620 60 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 90 0 1 {name=l26 lab=VSS}
