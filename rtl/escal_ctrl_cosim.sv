`timescale 1ns/1ps

// Bench-only wrapper for d_cosim, one input and one output vector
module escal_ctrl_cosim (
  input  logic [2:0]  in,
  output logic [22:0] out
);

  escal_ctrl ctrl (
    .clk     (in[2]),
    .rst_n   (in[1]),
    .cmp_hi  (in[0]),
    .cal_en  (out[22]),
    .sel_pu  (out[21]),
    .pd_try  (out[20:16]),
    .pu_try  (out[15:11]),
    .pd_code (out[10:6]),
    .pu_code (out[5:1]),
    .done    (out[0])
  );

endmodule
