`timescale 1ns/1ps

// Model calibration with the controller, then one rising and one falling edge
// at the codes given by +edge_pu and +edge_pd
module model_cal;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       din = 1'b0;
  logic       oe = 1'b0;
  logic       cal_en;
  logic       sel_pu;
  logic       done;
  logic       cmp_hi;
  logic [4:0] pd_try;
  logic [4:0] pu_try;
  logic [4:0] pd_code;
  logic [4:0] pu_code;
  logic [4:0] pad_pu;
  logic [4:0] pad_pd;
  logic       edges = 1'b0;
  int         edge_pu;
  int         edge_pd;
  real        pad_v;
  real        t_release;
  real        t_edge;
  real        low;
  real        high;

  escal_ctrl ctrl (.*);

  escal_pad_model #(.STEP_NS(0.001)) model (
    .din, .oe, .pu_code(pad_pu), .pd_code(pad_pd), .pad_v,
    .clk, .cal_en, .sel_pu, .pd_try, .pu_try, .cmp_hi
  );

  assign pad_pu = edges ? edge_pu[4:0] : pu_code;
  assign pad_pd = edges ? edge_pd[4:0] : pd_code;

  always #5 clk = !clk;

  initial begin
    if (!$value$plusargs("edge_pu=%d", edge_pu) || !$value$plusargs("edge_pd=%d", edge_pd))
      $fatal(1, "model_cal: give +edge_pu=N and +edge_pd=N");

    // calibration
    #22 rst_n = 1'b1;
    t_release = $realtime;
    fork
      wait (done);
      #1000 $fatal(1, "model_cal: no done within 100 cycles");
    join_any
    disable fork;
    $display("model_done_cycles = %0d", $rtoi(($realtime - t_release + 9.999) / 10.0));
    $display("model_pu_code = %0d", pu_code);
    $display("model_pd_code = %0d", pd_code);
    $display("model_zpu_ohm = %.6g", model.zpu_ohm(pu_code));
    $display("model_zpd_ohm = %.6g", model.zpd_ohm(pd_code));

    // edges into the model's load
    edges = 1'b1;
    oe = 1'b1;
    #20 low = pad_v;
    din = 1'b1;
    t_edge = $realtime;
    wait (model.pu_on && !model.pd_on) #0.001 high = model.v_target;
    wait (pad_v >= 0.5 * (low + high));
    $display("model_rise_ps = %.6g", 1000.0 * ($realtime - t_edge));
    #20 din = 1'b0;
    t_edge = $realtime;
    wait (model.pd_on && !model.pu_on) #0.001 low = model.v_target;
    wait (pad_v <= 0.5 * (low + high));
    $display("model_fall_ps = %.6g", 1000.0 * ($realtime - t_edge));
    $finish;
  end

endmodule
