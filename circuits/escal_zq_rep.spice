* escal_zq_rep: calibration replica arrays, typed out by tools/gen_zq_rep.tcl
.subckt escal_zq_rep ZQ MID GZQ0 GZQ1 GZQ2 GZQ3 GZQ4 GPU0 GPU1 GPU2 GPU3 GPU4 GPD0 GPD1 GPD2 GPD3 GPD4 PUEN VDD VSS

* PD replica at ZQ
xzq0_0 ZQ GZQ0 VSS escal_pd_rep
xzq1_0 ZQ GZQ1 VSS escal_pd_rep
xzq1_1 ZQ GZQ1 VSS escal_pd_rep
xzq2_0 ZQ GZQ2 VSS escal_pd_rep
xzq2_1 ZQ GZQ2 VSS escal_pd_rep
xzq2_2 ZQ GZQ2 VSS escal_pd_rep
xzq2_3 ZQ GZQ2 VSS escal_pd_rep
xzq3_0 ZQ GZQ3 VSS escal_pd_rep
xzq3_1 ZQ GZQ3 VSS escal_pd_rep
xzq3_2 ZQ GZQ3 VSS escal_pd_rep
xzq3_3 ZQ GZQ3 VSS escal_pd_rep
xzq3_4 ZQ GZQ3 VSS escal_pd_rep
xzq3_5 ZQ GZQ3 VSS escal_pd_rep
xzq3_6 ZQ GZQ3 VSS escal_pd_rep
xzq3_7 ZQ GZQ3 VSS escal_pd_rep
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

* PU replica over MID
xpu0_0 MID GPU0 VDD escal_pu_rep
xpu1_0 MID GPU1 VDD escal_pu_rep
xpu1_1 MID GPU1 VDD escal_pu_rep
xpu2_0 MID GPU2 VDD escal_pu_rep
xpu2_1 MID GPU2 VDD escal_pu_rep
xpu2_2 MID GPU2 VDD escal_pu_rep
xpu2_3 MID GPU2 VDD escal_pu_rep
xpu3_0 MID GPU3 VDD escal_pu_rep
xpu3_1 MID GPU3 VDD escal_pu_rep
xpu3_2 MID GPU3 VDD escal_pu_rep
xpu3_3 MID GPU3 VDD escal_pu_rep
xpu3_4 MID GPU3 VDD escal_pu_rep
xpu3_5 MID GPU3 VDD escal_pu_rep
xpu3_6 MID GPU3 VDD escal_pu_rep
xpu3_7 MID GPU3 VDD escal_pu_rep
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

* PD copy under MID
xpd0_0 MID GPD0 VSS escal_pd_rep
xpd1_0 MID GPD1 VSS escal_pd_rep
xpd1_1 MID GPD1 VSS escal_pd_rep
xpd2_0 MID GPD2 VSS escal_pd_rep
xpd2_1 MID GPD2 VSS escal_pd_rep
xpd2_2 MID GPD2 VSS escal_pd_rep
xpd2_3 MID GPD2 VSS escal_pd_rep
xpd3_0 MID GPD3 VSS escal_pd_rep
xpd3_1 MID GPD3 VSS escal_pd_rep
xpd3_2 MID GPD3 VSS escal_pd_rep
xpd3_3 MID GPD3 VSS escal_pd_rep
xpd3_4 MID GPD3 VSS escal_pd_rep
xpd3_5 MID GPD3 VSS escal_pd_rep
xpd3_6 MID GPD3 VSS escal_pd_rep
xpd3_7 MID GPD3 VSS escal_pd_rep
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
.ends escal_zq_rep
