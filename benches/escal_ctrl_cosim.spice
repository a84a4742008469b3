* Calibration controller in Icarus through d_cosim, for benches only
*
* A deck that includes this file also includes the kit's stdcell SPICE.
* d_cosim maps the first node of each list to the MSB of its vector:
*
* | vector | bits  | signal       | node       |
* | ------ | ----- | ------------ | ---------- |
* | in     | 4     | clk          | CLK        |
* | in     | 3     | rst_n        | RST_N      |
* | in     | 2     | cmp_hi       | CMP_HI     |
* | in     | 1     | cal_req      | CAL_REQ    |
* | in     | 0     | oe           | OE         |
* | out    | 27    | cal_en       | CAL_EN     |
* | out    | 26    | sel_pu       | SEL_PU     |
* | out    | 25:21 | pd_try[4:0]  | PDT4..PDT0 |
* | out    | 20:16 | pu_try[4:0]  | PUT4..PUT0 |
* | out    | 15:11 | pd_copy[4:0] | PDC4..PDC0 |
* | out    | 10:6  | pd_code[4:0] | PD4..PD0   |
* | out    | 5:1   | pu_code[4:0] | PU4..PU0   |
* | out    | 0     | done         | DONE       |

.subckt escal_ctrl_cosim CLK RST_N CMP_HI CAL_REQ OE CAL_EN SEL_PU PDT0 PDT1 PDT2 PDT3 PDT4
+ PUT0 PUT1 PUT2 PUT3 PUT4 PDC0 PDC1 PDC2 PDC3 PDC4 PD0 PD1 PD2 PD3 PD4 PU0 PU1 PU2 PU3 PU4 DONE VDD VSS

* input buffers and bridges
* The thresholds are equal, so a slow edge never reaches Icarus as x (an x on
* clk would count as an extra edge).
xbuf_clk clk_b CLK VDD VSS sg13g2_buf_1
xbuf_rst rst_b RST_N VDD VSS sg13g2_buf_1
xbuf_cmp cmp_b CMP_HI VDD VSS sg13g2_buf_1
xbuf_req req_b CAL_REQ VDD VSS sg13g2_buf_1
xbuf_oe oe_b OE VDD VSS sg13g2_buf_1
aadc [clk_b rst_b cmp_b req_b oe_b] [clk_d rst_d cmp_d req_d oe_d] adc_in
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller
actrl [clk_d rst_d cmp_d req_d oe_d]
+ [cal_en_d sel_pu_d pdt4_d pdt3_d pdt2_d pdt1_d pdt0_d put4_d put3_d put2_d put1_d put0_d
+  pdc4_d pdc3_d pdc2_d pdc1_d pdc0_d pd4_d pd3_d pd2_d pd1_d pd0_d pu4_d pu3_d pu2_d pu1_d pu0_d done_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/escal_ctrl_cosim.vvp"] delay=100p

* output bridges and buffers
adac [cal_en_d sel_pu_d pdt4_d pdt3_d pdt2_d pdt1_d pdt0_d put4_d put3_d put2_d put1_d put0_d
+  pdc4_d pdc3_d pdc2_d pdc1_d pdc0_d pd4_d pd3_d pd2_d pd1_d pd0_d pu4_d pu3_d pu2_d pu1_d pu0_d done_d]
+ [cal_en_a sel_pu_a pdt4_a pdt3_a pdt2_a pdt1_a pdt0_a put4_a put3_a put2_a put1_a put0_a
+  pdc4_a pdc3_a pdc2_a pdc1_a pdc0_a pd4_a pd3_a pd2_a pd1_a pd0_a pu4_a pu3_a pu2_a pu1_a pu0_a done_a] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

xbuf_cal_en CAL_EN cal_en_a VDD VSS sg13g2_buf_2
xbuf_sel_pu SEL_PU sel_pu_a VDD VSS sg13g2_buf_2
xbuf_pdt0 PDT0 pdt0_a VDD VSS sg13g2_buf_1
xbuf_pdt1 PDT1 pdt1_a VDD VSS sg13g2_buf_1
xbuf_pdt2 PDT2 pdt2_a VDD VSS sg13g2_buf_1
xbuf_pdt3 PDT3 pdt3_a VDD VSS sg13g2_buf_1
xbuf_pdt4 PDT4 pdt4_a VDD VSS sg13g2_buf_1
xbuf_put0 PUT0 put0_a VDD VSS sg13g2_buf_1
xbuf_put1 PUT1 put1_a VDD VSS sg13g2_buf_1
xbuf_put2 PUT2 put2_a VDD VSS sg13g2_buf_1
xbuf_put3 PUT3 put3_a VDD VSS sg13g2_buf_1
xbuf_put4 PUT4 put4_a VDD VSS sg13g2_buf_1
xbuf_pdc0 PDC0 pdc0_a VDD VSS sg13g2_buf_1
xbuf_pdc1 PDC1 pdc1_a VDD VSS sg13g2_buf_1
xbuf_pdc2 PDC2 pdc2_a VDD VSS sg13g2_buf_1
xbuf_pdc3 PDC3 pdc3_a VDD VSS sg13g2_buf_1
xbuf_pdc4 PDC4 pdc4_a VDD VSS sg13g2_buf_1
xbuf_pd0 PD0 pd0_a VDD VSS sg13g2_buf_1
xbuf_pd1 PD1 pd1_a VDD VSS sg13g2_buf_1
xbuf_pd2 PD2 pd2_a VDD VSS sg13g2_buf_1
xbuf_pd3 PD3 pd3_a VDD VSS sg13g2_buf_1
xbuf_pd4 PD4 pd4_a VDD VSS sg13g2_buf_1
xbuf_pu0 PU0 pu0_a VDD VSS sg13g2_buf_1
xbuf_pu1 PU1 pu1_a VDD VSS sg13g2_buf_1
xbuf_pu2 PU2 pu2_a VDD VSS sg13g2_buf_1
xbuf_pu3 PU3 pu3_a VDD VSS sg13g2_buf_1
xbuf_pu4 PU4 pu4_a VDD VSS sg13g2_buf_1
xbuf_done DONE done_a VDD VSS sg13g2_buf_1

.ends escal_ctrl_cosim
