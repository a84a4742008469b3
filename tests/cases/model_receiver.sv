`timescale 1ns/1ps

// Receiver and load inputs of the pad model, drivers off: the load steps the pad
module model_receiver;

  logic ie = 1'b1;
  real  load_s = 0.02;
  real  load_v = 0.0;
  real  load_f = 0.5e-12;
  real  pad_v;
  logic dout;

  escal_pad_model #(.STEP_NS(0.001)) model (
    .din(1'b0), .oe(1'b0), .ie, .pu_code(5'd19), .pd_code(5'd19), .load_s, .load_v, .load_f, .pad_v, .dout,
    .clk(1'b0), .cal_en(1'b0), .sel_pu(1'b0), .pd_try(5'd0), .pu_try(5'd0), .pd_copy(5'd0), .cmp_hi()
  );

  always @(dout)
    if ($realtime > 1.0)
      $display("dout %b at %.4f", dout, $realtime);

  initial begin
    #10 load_v = 1.0;
    #10 load_v = 0.0;
    #10 load_v = 1.0;
    #10 ie = 1'b0;
    #5 ie = 1'b1;

    // no load conductance: the pad keeps its level
    #5 load_s = 0.0;
    load_v = 0.0;
    #10 $display("floating_v = %.4f", pad_v);

    // the pad follows a load that changes while it is settled
    load_s = 0.04;
    load_v = 0.3;
    #1 $display("settled_v = %.4f", pad_v);
    $finish;
  end

endmodule
