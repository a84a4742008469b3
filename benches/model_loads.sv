`timescale 1ns/1fs

// Model edges into one load: OE rises at 1 ns, DIN rises at 5 ns and falls at
// 15 ns, and DIN and PAD are written every picosecond as ngspice's wrdata would
module model_loads;

  logic       din = 1'b0;
  logic       oe = 1'b0;
  logic [4:0] pu_code;
  logic [4:0] pd_code;
  real        load_ohm;
  real        load_fraction;
  real        load_s = 0.0;
  real        load_v = 0.0;
  real        load_f = 0.0;
  real        pad_v;
  int         code;
  int         fd;
  string      path;

  escal_pad_model #(.STEP_NS(0.001)) model (
    .din, .oe, .ie(1'b0), .pu_code, .pd_code, .load_s, .load_v, .load_f, .pad_v, .dout(),
    .clk(1'b0), .cal_en(1'b0), .sel_pu(1'b0), .pd_try(5'd0), .pu_try(5'd0), .pd_copy(5'd0), .cmp_hi()
  );

  initial begin
    if (!$value$plusargs("pu_code=%d", code))
      $fatal(1, "model_loads: give +pu_code=N");
    pu_code = code[4:0];
    if (!$value$plusargs("pd_code=%d", code))
      $fatal(1, "model_loads: give +pd_code=N");
    pd_code = code[4:0];
    if (!$value$plusargs("load_ohm=%f", load_ohm) || !(load_ohm > 0.0))
      $fatal(1, "model_loads: give +load_ohm=R, above zero");
    if (!$value$plusargs("load_f=%f", load_f) || load_f < 0.0)
      $fatal(1, "model_loads: give +load_f=C, not below zero");
    if (!$value$plusargs("term_fraction=%f", load_fraction))
      $fatal(1, "model_loads: give +term_fraction=X, the termination as a fraction of VDD");
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "model_loads: give +out=FILE");
    wait (model.loaded);
    load_s = 1.0 / load_ohm;
    load_v = load_fraction * model.vdd;
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "model_loads: cannot write %s", path);
    $fdisplay(fd, "time v(din) v(pad)");
    #1 oe = 1'b1;
    #4 din = 1'b1;
    #10 din = 1'b0;
    #10 $fclose(fd);
    $finish;
  end

  // Samples fall halfway between picoseconds, so that DIN's step at a whole
  // nanosecond lies between two of them and is read at its own time.
  initial begin
    #0.0005;
    forever begin
      $fdisplay(fd, "%.6e %.6e %.6e", 1.0e-9 * $realtime, din ? model.vdd : 0.0, pad_v);
      #0.001;
    end
  end

endmodule
