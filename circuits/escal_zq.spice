* escal_zq: calibration replicas and comparator inputs, typed out by tools/gen_zq.tcl
.subckt escal_zq ZQ ZQI VREF PDT0 PDT1 PDT2 PDT3 PDT4 PUT0 PUT1 PUT2 PUT3 PUT4
+ PD0 PD1 PD2 PD3 PD4 CAL_EN SEL_PU INP INN VDD VSS

* select decode
xselb SELB SEL_PU VDD VSS sg13g2_inv_1
xpuen PUEN CAL_EN SEL_PU VDD VSS sg13g2_and2_1

* replica gates: PD at ZQ on the trial code, PU over MID on the trial code,
* PD copy under MID on the calibrated code
xgzq0 GZQ0 PDT0 CAL_EN VDD VSS sg13g2_and2_1
xgzq1 GZQ1 PDT1 CAL_EN VDD VSS sg13g2_and2_1
xgzq2 GZQ2 PDT2 CAL_EN VDD VSS sg13g2_and2_1
xgzq3 GZQ3 PDT3 CAL_EN VDD VSS sg13g2_and2_1
xgzq4 GZQ4 PDT4 CAL_EN VDD VSS sg13g2_and2_1
xgpu0 GPU0 PUT0 PUEN VDD VSS sg13g2_nand2_1
xgpu1 GPU1 PUT1 PUEN VDD VSS sg13g2_nand2_1
xgpu2 GPU2 PUT2 PUEN VDD VSS sg13g2_nand2_1
xgpu3 GPU3 PUT3 PUEN VDD VSS sg13g2_nand2_1
xgpu4 GPU4 PUT4 PUEN VDD VSS sg13g2_nand2_1
xgpd0 GPD0 PD0 PUEN VDD VSS sg13g2_and2_1
xgpd1 GPD1 PD1 PUEN VDD VSS sg13g2_and2_1
xgpd2 GPD2 PD2 PUEN VDD VSS sg13g2_and2_1
xgpd3 GPD3 PD3 PUEN VDD VSS sg13g2_and2_1
xgpd4 GPD4 PD4 PUEN VDD VSS sg13g2_and2_1

* replica arrays, drawn (the half finger is on PUEN)
xrep ZQ MID GZQ0 GZQ1 GZQ2 GZQ3 GZQ4 GPU0 GPU1 GPU2 GPU3 GPU4 GPD0 GPD1 GPD2 GPD3 GPD4 PUEN VDD VSS escal_zq_rep

* comparator inputs: mux, INN gates, strips and 2 pF caps (escal_zq_mux)
* The INN on gate takes its drive from kit cells as the INP gates do, because
* the input pair's kickback bounces a cell output and that moved the
* threshold by about 1 mV when INN alone had its gates on the rails.
xgrn GRN VSS VDD VSS sg13g2_inv_1
xgrp GRP VDD VDD VSS sg13g2_inv_1
xmux ZQI MID VREF SEL_PU SELB GRN GRP INP INN VDD VSS escal_zq_mux

* estimated wiring between the blocks
xwzq ZQ VSS cparasitic c=100f
xwmid MID VSS cparasitic c=100f
.ends escal_zq
