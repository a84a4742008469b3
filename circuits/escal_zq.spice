* escal_zq: calibration replicas and comparator inputs, typed out by tools/gen_zq.tcl
.subckt escal_zq ZQ ZQI VREF PDT0 PDT1 PDT2 PDT3 PDT4 PUT0 PUT1 PUT2 PUT3 PUT4
+ PD0 PD1 PD2 PD3 PD4 CAL_EN SEL_PU INP INN VDD VSS

* select decode
xselb SELB SEL_PU VDD VSS sg13g2_inv_1
xpuen PUEN CAL_EN SEL_PU VDD VSS sg13g2_and2_1

* PD replica at ZQ, trial code
xgzq0 GZQ0 PDT0 CAL_EN VDD VSS sg13g2_and2_1
xzq0_0 ZQ GZQ0 VSS escal_pd_rep
xgzq1 GZQ1 PDT1 CAL_EN VDD VSS sg13g2_and2_1
xzq1_0 ZQ GZQ1 VSS escal_pd_rep
xzq1_1 ZQ GZQ1 VSS escal_pd_rep
xgzq2 GZQ2 PDT2 CAL_EN VDD VSS sg13g2_and2_1
xzq2_0 ZQ GZQ2 VSS escal_pd_rep
xzq2_1 ZQ GZQ2 VSS escal_pd_rep
xzq2_2 ZQ GZQ2 VSS escal_pd_rep
xzq2_3 ZQ GZQ2 VSS escal_pd_rep
xgzq3 GZQ3 PDT3 CAL_EN VDD VSS sg13g2_and2_1
xzq3_0 ZQ GZQ3 VSS escal_pd_rep
xzq3_1 ZQ GZQ3 VSS escal_pd_rep
xzq3_2 ZQ GZQ3 VSS escal_pd_rep
xzq3_3 ZQ GZQ3 VSS escal_pd_rep
xzq3_4 ZQ GZQ3 VSS escal_pd_rep
xzq3_5 ZQ GZQ3 VSS escal_pd_rep
xzq3_6 ZQ GZQ3 VSS escal_pd_rep
xzq3_7 ZQ GZQ3 VSS escal_pd_rep
xgzq4 GZQ4 PDT4 CAL_EN VDD VSS sg13g2_and2_1
xzq4_0 ZQ GZQ4 VSS escal_pd_rep
xzq4_1 ZQ GZQ4 VSS escal_pd_rep
xzq4_2 ZQ GZQ4 VSS escal_pd_rep
xzq4_3 ZQ GZQ4 VSS escal_pd_rep
xzq4_4 ZQ GZQ4 VSS escal_pd_rep
xzq4_5 ZQ GZQ4 VSS escal_pd_rep
xzq4_6 ZQ GZQ4 VSS escal_pd_rep
xzq4_7 ZQ GZQ4 VSS escal_pd_rep
xzq4_8 ZQ GZQ4 VSS escal_pd_rep
xzq4_9 ZQ GZQ4 VSS escal_pd_rep
xzq4_10 ZQ GZQ4 VSS escal_pd_rep
xzq4_11 ZQ GZQ4 VSS escal_pd_rep
xzq4_12 ZQ GZQ4 VSS escal_pd_rep
xzq4_13 ZQ GZQ4 VSS escal_pd_rep
xzq4_14 ZQ GZQ4 VSS escal_pd_rep
xzq4_15 ZQ GZQ4 VSS escal_pd_rep

* PU replica over MID, trial code
xgpu0 GPU0 PUT0 PUEN VDD VSS sg13g2_nand2_1
xpu0_0 MID GPU0 VDD escal_pu_rep
xgpu1 GPU1 PUT1 PUEN VDD VSS sg13g2_nand2_1
xpu1_0 MID GPU1 VDD escal_pu_rep
xpu1_1 MID GPU1 VDD escal_pu_rep
xgpu2 GPU2 PUT2 PUEN VDD VSS sg13g2_nand2_1
xpu2_0 MID GPU2 VDD escal_pu_rep
xpu2_1 MID GPU2 VDD escal_pu_rep
xpu2_2 MID GPU2 VDD escal_pu_rep
xpu2_3 MID GPU2 VDD escal_pu_rep
xgpu3 GPU3 PUT3 PUEN VDD VSS sg13g2_nand2_1
xpu3_0 MID GPU3 VDD escal_pu_rep
xpu3_1 MID GPU3 VDD escal_pu_rep
xpu3_2 MID GPU3 VDD escal_pu_rep
xpu3_3 MID GPU3 VDD escal_pu_rep
xpu3_4 MID GPU3 VDD escal_pu_rep
xpu3_5 MID GPU3 VDD escal_pu_rep
xpu3_6 MID GPU3 VDD escal_pu_rep
xpu3_7 MID GPU3 VDD escal_pu_rep
xgpu4 GPU4 PUT4 PUEN VDD VSS sg13g2_nand2_1
xpu4_0 MID GPU4 VDD escal_pu_rep
xpu4_1 MID GPU4 VDD escal_pu_rep
xpu4_2 MID GPU4 VDD escal_pu_rep
xpu4_3 MID GPU4 VDD escal_pu_rep
xpu4_4 MID GPU4 VDD escal_pu_rep
xpu4_5 MID GPU4 VDD escal_pu_rep
xpu4_6 MID GPU4 VDD escal_pu_rep
xpu4_7 MID GPU4 VDD escal_pu_rep
xpu4_8 MID GPU4 VDD escal_pu_rep
xpu4_9 MID GPU4 VDD escal_pu_rep
xpu4_10 MID GPU4 VDD escal_pu_rep
xpu4_11 MID GPU4 VDD escal_pu_rep
xpu4_12 MID GPU4 VDD escal_pu_rep
xpu4_13 MID GPU4 VDD escal_pu_rep
xpu4_14 MID GPU4 VDD escal_pu_rep
xpu4_15 MID GPU4 VDD escal_pu_rep

* PD replica copy under MID, calibrated code and the half unit
xgpd0 GPD0 PD0 PUEN VDD VSS sg13g2_and2_1
xpd0_0 MID GPD0 VSS escal_pd_rep
xgpd1 GPD1 PD1 PUEN VDD VSS sg13g2_and2_1
xpd1_0 MID GPD1 VSS escal_pd_rep
xpd1_1 MID GPD1 VSS escal_pd_rep
xgpd2 GPD2 PD2 PUEN VDD VSS sg13g2_and2_1
xpd2_0 MID GPD2 VSS escal_pd_rep
xpd2_1 MID GPD2 VSS escal_pd_rep
xpd2_2 MID GPD2 VSS escal_pd_rep
xpd2_3 MID GPD2 VSS escal_pd_rep
xgpd3 GPD3 PD3 PUEN VDD VSS sg13g2_and2_1
xpd3_0 MID GPD3 VSS escal_pd_rep
xpd3_1 MID GPD3 VSS escal_pd_rep
xpd3_2 MID GPD3 VSS escal_pd_rep
xpd3_3 MID GPD3 VSS escal_pd_rep
xpd3_4 MID GPD3 VSS escal_pd_rep
xpd3_5 MID GPD3 VSS escal_pd_rep
xpd3_6 MID GPD3 VSS escal_pd_rep
xpd3_7 MID GPD3 VSS escal_pd_rep
xgpd4 GPD4 PD4 PUEN VDD VSS sg13g2_and2_1
xpd4_0 MID GPD4 VSS escal_pd_rep
xpd4_1 MID GPD4 VSS escal_pd_rep
xpd4_2 MID GPD4 VSS escal_pd_rep
xpd4_3 MID GPD4 VSS escal_pd_rep
xpd4_4 MID GPD4 VSS escal_pd_rep
xpd4_5 MID GPD4 VSS escal_pd_rep
xpd4_6 MID GPD4 VSS escal_pd_rep
xpd4_7 MID GPD4 VSS escal_pd_rep
xpd4_8 MID GPD4 VSS escal_pd_rep
xpd4_9 MID GPD4 VSS escal_pd_rep
xpd4_10 MID GPD4 VSS escal_pd_rep
xpd4_11 MID GPD4 VSS escal_pd_rep
xpd4_12 MID GPD4 VSS escal_pd_rep
xpd4_13 MID GPD4 VSS escal_pd_rep
xpd4_14 MID GPD4 VSS escal_pd_rep
xpd4_15 MID GPD4 VSS escal_pd_rep
xpdh MID PUEN VSS escal_pd_rep_half

* comparator inputs: mux, INN gates, strips and 2 pF caps (escal_zq_mux)
* The INN on gate takes its drive from kit cells as the INP gates do, because
* the input pair's kickback bounces a cell output and that moved the
* threshold by about 1 mV when INN alone had its gates on the rails.
xgrn GRN VSS VDD VSS sg13g2_inv_1
xgrp GRP VDD VDD VSS sg13g2_inv_1
xmux ZQI MID VREF SEL_PU SELB GRN GRP INP INN VDD VSS escal_zq_mux

* estimated wire loads
xwzq ZQ VSS cparasitic c=100f
xwmid MID VSS cparasitic c=100f
.ends escal_zq
