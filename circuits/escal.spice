* escal: the pad with its calibration
.subckt escal PAD ZQ DIN OE DOUT VREF CLK RST_N DONE VDD VSS
xpad PAD DIN OE PU0 PU1 PU2 PU3 PU4 PD0 PD1 PD2 PD3 PD4 DOUT VDD VSS escal_pad

* calibration
xzqesd ZQ ZQI VDD VSS escal_zq_esd
xzq ZQ ZQI VREF PDT0 PDT1 PDT2 PDT3 PDT4 PUT0 PUT1 PUT2 PUT3 PUT4
+ PD0 PD1 PD2 PD3 PD4 CAL_EN SEL_PU INP INN VDD VSS escal_zq
xckg CMPCLK CLK CAL_EN VDD VSS sg13g2_and2_1
xcmp CMPCLK INP INN CMP_HI VDD VSS escal_cmp

* controller (in simulation, the bench-only co-simulation wrapper)
xctrl CLK RST_N CMP_HI CAL_EN SEL_PU PDT0 PDT1 PDT2 PDT3 PDT4 PUT0 PUT1 PUT2 PUT3 PUT4
+ PD0 PD1 PD2 PD3 PD4 PU0 PU1 PU2 PU3 PU4 DONE VDD VSS escal_ctrl_cosim
.ends escal
