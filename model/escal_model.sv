`timescale 1ns/1ps

// Real-number model of escal, the pad with its calibration controller, for a
// processor simulation. ZQ, VREF and the supply come from the parameter file
// (+escal_params=FILE), and the controller is rtl/escal_ctrl.sv itself.
module escal_model #(parameter real STEP_NS = 0.005) (
  output real  pad_v,
  input  real  load_s, load_v, load_f,
  input  logic din, oe, ie,
  output logic dout,
  input  logic clk, rst_n, cal_req,
  output logic done);

  logic       cal_en;
  logic       sel_pu;
  logic       cmp_hi;
  logic [4:0] pd_try;
  logic [4:0] pu_try;
  logic [4:0] pd_copy;
  logic [4:0] pd_code;
  logic [4:0] pu_code;

  escal_ctrl ctrl (
    .clk, .rst_n, .cmp_hi, .cal_req, .oe, .cal_en, .sel_pu, .done,
    .pd_try, .pu_try, .pd_copy, .pd_code, .pu_code
  );

  escal_pad_model #(.STEP_NS(STEP_NS)) pad (
    .din, .oe, .ie, .pu_code, .pd_code, .load_s, .load_v, .load_f, .pad_v, .dout,
    .clk, .cal_en, .sel_pu, .pd_try, .pu_try, .pd_copy, .cmp_hi
  );

endmodule
