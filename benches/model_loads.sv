`timescale 1ns/1fs

// Model edges into one load: OE rises at 1 ns, DIN rises at 5 ns and falls at
// 15 ns, and DIN and PAD are written every picosecond as ngspice's wrdata would
module model_loads #(
  parameter real LOAD_OHM      = 50.0,
  parameter real LOAD_F        = 3.0e-12,
  parameter real TERM_FRACTION = 0.5
);

  logic       din = 1'b0;
  logic       oe = 1'b0;
  logic [4:0] pu_code;
  logic [4:0] pd_code;
  real        pad_v;
  int         code;
  int         fd;
  string      path;

  escal_pad_model #(
    .LOAD_OHM(LOAD_OHM), .LOAD_F(LOAD_F), .TERM_FRACTION(TERM_FRACTION), .STEP_NS(0.001)
  ) model (
    .din, .oe, .pu_code, .pd_code, .pad_v,
    .clk(1'b0), .cal_en(1'b0), .sel_pu(1'b0), .pd_try(5'd0), .pu_try(5'd0), .cmp_hi()
  );

  initial begin
    if (!$value$plusargs("pu_code=%d", code))
      $fatal(1, "model_loads: give +pu_code=N");
    pu_code = code[4:0];
    if (!$value$plusargs("pd_code=%d", code))
      $fatal(1, "model_loads: give +pd_code=N");
    pd_code = code[4:0];
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "model_loads: give +out=FILE");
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
